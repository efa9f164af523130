* nbc_div4: CML divide-by-four with I/Q outputs and CMOS converters
.subckt nbc_div4 vcc vdd vss ib_cml ib_conv inp inn clk_i clk_q fb tap_i

* references
Xbias vss ib_cml ib_conv nbc_div4_bias

* input buffer, down to the clock level of TFF1
Xin vcc vss ib_cml inp inn ck1 ck1n nbc_div4_cbuf

* TFF1: master gives I, slave gives Q a half DCO period later
Xm1 vcc vss ib_cml ck1 ck1n d1 d1n i in nbc_div4_latch
Xs1 vcc vss ib_cml ck1n ck1 i in q qn nbc_div4_latch
Xf1 vcc vss ib_cml qn q d1 d1n nbc_div4_buf

* clock for TFF2 from I, and the same buffer on Q so both see one load
Xbi vcc vss ib_cml i in ck2 ck2n nbc_div4_cbuf
Xbq vcc vss ib_cml q qn dq dqn nbc_div4_cbuf

* The feedback buffer on Q is always on, while the slave track pair on I is off when I
* switches, so Q sees more load. The drawn wiring of i and in, which is longer than that of
* q and qn, balances it. 30 fF on the dummy followers stands for the clock input of TFF2.
Xload vss dq dqn nbc_div4_load

* TFF2
Xm2 vcc vss ib_cml ck2 ck2n d2 d2n m2 m2n nbc_div4_latch2
Xs2 vcc vss ib_cml ck2n ck2 m2 m2n s2 s2n nbc_div4_latch2
Xf2 vcc vss ib_cml s2n s2 d2 d2n nbc_div4_buf2

* converters
Xci vcc vdd vss ib_conv i in clk_i nbc_div4_conv
Xcq vcc vdd vss ib_conv q qn clk_q nbc_div4_conv
Xcf vcc vdd vss ib_conv m2 m2n fb nbc_div4_conv

* Calibration tap of I for the PFD, and the same tap with its wire on Q, left open, so both
* converters carry one load. The first stage is small against the driver's 1.5 um input.
XMtapi1n tapi_n clk_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMtapi1p tapi_n clk_i vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtapi2n tap_i tapi_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMtapi2p tap_i tapi_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XCtapi tap_i vss cparasitic C=10f $ route to the PFD
XMtapq1n tapq_n clk_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMtapq1p tapq_n clk_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtapq2n tap_q tapq_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMtapq2p tap_q tapq_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XCtapq tap_q vss cparasitic C=10f $ the same route, open at its end
.ends nbc_div4
