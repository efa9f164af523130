* nbc_div4: CML divide-by-four with I/Q outputs and CMOS converters
.subckt nbc_div4 vcc vdd vss ib_cml ib_conv inp inn clk_i clk_q fb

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
* switches, so Q sees more load. 4 fF on I balances that to within 1 ps at tt, and
* 30 fF on the dummy followers stands for the clock input of TFF2.
Xload vss i in dq dqn nbc_div4_load

* TFF2
Xm2 vcc vss ib_cml ck2 ck2n d2 d2n m2 m2n nbc_div4_latch2
Xs2 vcc vss ib_cml ck2n ck2 m2 m2n s2 s2n nbc_div4_latch2
Xf2 vcc vss ib_cml s2n s2 d2 d2n nbc_div4_buf2

* converters
Xci vcc vdd vss ib_conv i in clk_i nbc_div4_conv
Xcq vcc vdd vss ib_conv q qn clk_q nbc_div4_conv
Xcf vcc vdd vss ib_conv m2 m2n fb nbc_div4_conv
.ends nbc_div4
