* nbc_dco: three-stage HBT ring with cap bank and fine latch DAC
.subckt nbc_dco vcc vdd vss ib_tail ib_latch ib_fine band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 outp outn

* code buffers and thermometer decode of fine7..6
Xbandbuf vdd vss band0 band1 band2 band3 band4 on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 nbc_dco_bandbuf
Xfinebuf vdd vss fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 p0 p1 p2 p3 p4 p5 s1 s2 s3 nbc_dco_finebuf

* tail references: ib_tail to vbt, ib_latch less the DAC sink to vbl
Xref vdd vss ib_tail ib_latch sink nbc_dco_ref
Xdac vss ib_fine sink p0 p1 p2 p3 p4 p5 s1 s2 s3 nbc_dco_dac

* ring, crossed once at the third stage; stage 1 drives the divider
Xstage1 vcc vss ring_ap ring_an outp outn ib_tail ib_latch nbc_dco_stage
Xstage2 vcc vss outp outn ring_bp ring_bn ib_tail ib_latch nbc_dco_stage
Xstage3 vcc vss ring_bp ring_bn ring_an ring_ap ib_tail ib_latch nbc_dco_stage

* one bank a stage
Xbank1 vss outp outn on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 nbc_dco_bank
Xbank2 vss ring_bp ring_bn on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 nbc_dco_bank
Xbank3 vss ring_an ring_ap on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 nbc_dco_bank

* fixed ring capacitance; with the bank and the divider's input it puts 3.2 GHz near band 8
XCfix1p outp vss cap_cmim w=7.53e-6 l=7.53e-6 m=1 $ 85 fF fixed, sets the band plan with the bank
XCfix1n outn vss cap_cmim w=7.53e-6 l=7.53e-6 m=1 $ 85 fF fixed, sets the band plan with the bank
XCfix2p ring_bp vss cap_cmim w=7.53e-6 l=7.53e-6 m=1 $ 85 fF fixed, sets the band plan with the bank
XCfix2n ring_bn vss cap_cmim w=7.53e-6 l=7.53e-6 m=1 $ 85 fF fixed, sets the band plan with the bank
XCfix3p ring_ap vss cap_cmim w=7.53e-6 l=7.53e-6 m=1 $ 85 fF fixed, sets the band plan with the bank
XCfix3n ring_an vss cap_cmim w=7.53e-6 l=7.53e-6 m=1 $ 85 fF fixed, sets the band plan with the bank

* dummy divider inputs keep the three stages equally loaded
Xload2 vcc vss ring_bp ring_bn nbc_dco_load
Xload3 vcc vss ring_an ring_ap nbc_dco_load
.ends nbc_dco
