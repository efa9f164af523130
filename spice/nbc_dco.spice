* nbc_dco: three-stage HBT ring with cap bank and fine latch DAC
.subckt nbc_dco vcc vdd vss ib_tail ib_latch ib_fine band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 outp outn

* band buffers with the off level
Xbandbuf vdd vss band0 band1 band2 band3 band4 on0 on1 on2 on3 on4 mid0 mid1 mid2 mid3 mid4 nbc_dco_bandbuf

* fine switch drivers, sink and dump gate of each bit
Xdrv0 vdd vss fine0 gs0 gd0 nbc_dco_finedrv
Xdrv1 vdd vss fine1 gs1 gd1 nbc_dco_finedrv
Xdrv2 vdd vss fine2 gs2 gd2 nbc_dco_finedrv
Xdrv3 vdd vss fine3 gs3 gd3 nbc_dco_finedrv
Xdrv4 vdd vss fine4 gs4 gd4 nbc_dco_finedrv
Xdrv5 vdd vss fine5 gs5 gd5 nbc_dco_finedrv
Xdrv6 vdd vss fine6 gs6 gd6 nbc_dco_finedrv
Xdrv7 vdd vss fine7 gs7 gd7 nbc_dco_finedrv

* tail references: ib_tail to vbt, ib_latch less the DAC sink to vbl
Xref vcc vdd vss ib_tail ib_latch sink nbc_dco_ref
Xdac vdd vss ib_fine sink gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 nbc_dco_dac

* ring, crossed once at the third stage; stage 1 drives the divider
Xstage1 vcc vss ring_ap ring_an outp outn ib_tail ib_latch nbc_dco_stage
Xstage2 vcc vss outp outn ring_bp ring_bn ib_tail ib_latch nbc_dco_stage
Xstage3 vcc vss ring_bp ring_bn ring_an ring_ap ib_tail ib_latch nbc_dco_stage

* one bank a stage
Xbank1 vss outp outn on0 on1 on2 on3 on4 mid0 mid1 mid2 mid3 mid4 nbc_dco_bank
Xbank2 vss ring_bp ring_bn on0 on1 on2 on3 on4 mid0 mid1 mid2 mid3 mid4 nbc_dco_bank
Xbank3 vss ring_an ring_ap on0 on1 on2 on3 on4 mid0 mid1 mid2 mid3 mid4 nbc_dco_bank

* fixed ring capacitance
* 88 fF with the bank's 48 fF off-state puts band 0 at 4.8 GHz at tt, so the slow corner
* still holds 3.4 GHz near the centre of a band; the top was 4.3 GHz while the bank read 66 fF off
XCfix1p outp vss cap_cmim w=7.651e-6 l=7.651e-6 m=1 $ 88 fF
XCfix1n outn vss cap_cmim w=7.651e-6 l=7.651e-6 m=1 $ 88 fF
XCfix2p ring_bp vss cap_cmim w=7.651e-6 l=7.651e-6 m=1 $ 88 fF
XCfix2n ring_bn vss cap_cmim w=7.651e-6 l=7.651e-6 m=1 $ 88 fF
XCfix3p ring_ap vss cap_cmim w=7.651e-6 l=7.651e-6 m=1 $ 88 fF
XCfix3n ring_an vss cap_cmim w=7.651e-6 l=7.651e-6 m=1 $ 88 fF

* dummy divider inputs keep the three stages equally loaded
Xload2 vcc vss ring_bp ring_bn nbc_dco_load
Xload3 vcc vss ring_an ring_ap nbc_dco_load
.ends nbc_dco
