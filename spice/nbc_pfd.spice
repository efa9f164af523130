* nbc_pfd: dithered reference, PFD of kit flip-flops with a delayed reset, calibration path
.subckt nbc_pfd vdd vss ref fb tap_i cal dith0 dith1 dith2 up dn fb_clk

* feedback clock to the logic, and the same buffer on ref so both ports carry one load
Xfbclk fb_clk fb vdd vss sg13g2_buf_2
Xrefbuf ref_arm ref vdd vss sg13g2_buf_2

* Calibration: while ref is high, the first rising edge of the I tap sets cal_a and the next one
* cal_b. Both clear when ref falls, so one pair of edges one I period apart reaches the PFD in
* every reference cycle. A tap edge right at the release is taken either then or one period later.
Xcala cal_a tap_i cal ref_arm vdd vss sg13g2_dfrbpq_1
Xcalb cal_b tap_i cal_a ref_arm vdd vss sg13g2_dfrbpq_1
* cal_a also drives the D input of cal_b; the same gates on cal_b keep both edges equally loaded
XMcalbn vss cal_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMcalbp vdd cal_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* one mux on each side, so the normal path sees equal delays for ref and fb
Xmuxref refm ref cal_a cal vdd vss sg13g2_mux2_1
Xmuxfb fbm fb cal_b cal vdd vss sg13g2_mux2_1

* dither on ref, and the same cell at code 0 on fb so that zero delta at the ports is zero at the flops
Xdither vdd vss refm dith0 dith1 dith2 refd nbc_pfd_dither
Xmatch vdd vss fbm vss vss vss fbd nbc_pfd_dither

* phase-frequency detector
Xflopup up up_n refd vdd reset_n vdd vss sg13g2_dfrbp_1
Xflopdn dn dn_n fbd vdd reset_n vdd vss sg13g2_dfrbp_1

* The reset waits one delay gate after both outputs are high, so that up and dn overlap long
* enough for the TDC capture clock and its flops (a 450 ps capture pulse at tt).
Xboth both_n up dn vdd vss sg13g2_nand2_1
Xreset reset_n both_n vdd vss sg13g2_dlygate4sd1_1

* wires
XCup up vss cparasitic C=4f $ route to the TDC
XCdn dn vss cparasitic C=4f $ route to the TDC
XCreset reset_n vss cparasitic C=2f $ reset to both flops
XCcala cal_a vss cparasitic C=1f
XCcalb cal_b vss cparasitic C=1f
.ends nbc_pfd
