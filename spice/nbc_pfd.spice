* nbc_pfd: dithered reference, PFD of kit flip-flops with a delayed reset
.subckt nbc_pfd vdd vss ref fb dith0 dith1 dith2 up dn

* dither on ref, and the same cell at code 0 on fb so that zero delta at the ports is zero at the flops
Xdither vdd vss ref dith0 dith1 dith2 refd nbc_pfd_dither
Xmatch vdd vss fb vss vss vss fbd nbc_pfd_dither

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
.ends nbc_pfd
