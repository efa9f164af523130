* nbc_tdc: inverter-chain TDC, capture and retiming flops
.subckt nbc_tdc vdd vss ref up dn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 sign

* start edge, capture clock and retiming clock
Xstart start up dn vdd vss sg13g2_or2_1
Xboth both_n up dn vdd vss sg13g2_nand2_2
Xboth1 both both_n vdd vss sg13g2_inv_2
Xboth2 capclk_pre both vdd vss sg13g2_inv_4
Xcapclk capclk capclk_pre vdd vss sg13g2_inv_16
* clkb has one stage less, on a lighter load, and falls when clk rises within a few ps
Xcapclkb capclkb both vdd vss sg13g2_inv_2
Xretclk retclk ref vdd vss sg13g2_buf_8
XCcap capclk vss cparasitic C=40f $ clock line along 49 capture flops
XCcapb capclkb vss cparasitic C=40f $ clock line along 49 capture flops
XCret retclk vss cparasitic C=40f $ clock line along 49 retiming flops

* lead-in, 1 stage, so that tap 0 is taken as passed from a delta of about one step
Xlead0 vdd vss start lead0 nbc_tdc_delay
Xleadload0 vdd vss lead0 leadout0 nbc_tdc_inv

* delay line, one tap a stage; even taps rise and odd taps fall when the edge passes
Xdelay0 vdd vss lead0 s0 nbc_tdc_delay
Xdelay1 vdd vss s0 s1 nbc_tdc_delay
Xdelay2 vdd vss s1 s2 nbc_tdc_delay
Xdelay3 vdd vss s2 s3 nbc_tdc_delay
Xdelay4 vdd vss s3 s4 nbc_tdc_delay
Xdelay5 vdd vss s4 s5 nbc_tdc_delay
Xdelay6 vdd vss s5 s6 nbc_tdc_delay
Xdelay7 vdd vss s6 s7 nbc_tdc_delay
Xdelay8 vdd vss s7 s8 nbc_tdc_delay
Xdelay9 vdd vss s8 s9 nbc_tdc_delay
Xdelay10 vdd vss s9 s10 nbc_tdc_delay
Xdelay11 vdd vss s10 s11 nbc_tdc_delay
Xdelay12 vdd vss s11 s12 nbc_tdc_delay
Xdelay13 vdd vss s12 s13 nbc_tdc_delay
Xdelay14 vdd vss s13 s14 nbc_tdc_delay
Xdelay15 vdd vss s14 s15 nbc_tdc_delay
Xdelay16 vdd vss s15 s16 nbc_tdc_delay
Xdelay17 vdd vss s16 s17 nbc_tdc_delay
Xdelay18 vdd vss s17 s18 nbc_tdc_delay
Xdelay19 vdd vss s18 s19 nbc_tdc_delay
Xdelay20 vdd vss s19 s20 nbc_tdc_delay
Xdelay21 vdd vss s20 s21 nbc_tdc_delay
Xdelay22 vdd vss s21 s22 nbc_tdc_delay
Xdelay23 vdd vss s22 s23 nbc_tdc_delay
Xdelay24 vdd vss s23 s24 nbc_tdc_delay
Xdelay25 vdd vss s24 s25 nbc_tdc_delay
Xdelay26 vdd vss s25 s26 nbc_tdc_delay
Xdelay27 vdd vss s26 s27 nbc_tdc_delay
Xdelay28 vdd vss s27 s28 nbc_tdc_delay
Xdelay29 vdd vss s28 s29 nbc_tdc_delay
Xdelay30 vdd vss s29 s30 nbc_tdc_delay
Xdelay31 vdd vss s30 s31 nbc_tdc_delay
Xdelay32 vdd vss s31 s32 nbc_tdc_delay
Xdelay33 vdd vss s32 s33 nbc_tdc_delay
Xdelay34 vdd vss s33 s34 nbc_tdc_delay
Xdelay35 vdd vss s34 s35 nbc_tdc_delay
Xdelay36 vdd vss s35 s36 nbc_tdc_delay
Xdelay37 vdd vss s36 s37 nbc_tdc_delay
Xdelay38 vdd vss s37 s38 nbc_tdc_delay
Xdelay39 vdd vss s38 s39 nbc_tdc_delay
Xdelay40 vdd vss s39 s40 nbc_tdc_delay
Xdelay41 vdd vss s40 s41 nbc_tdc_delay
Xdelay42 vdd vss s41 s42 nbc_tdc_delay
Xdelay43 vdd vss s42 s43 nbc_tdc_delay
Xdelay44 vdd vss s43 s44 nbc_tdc_delay
Xdelay45 vdd vss s44 s45 nbc_tdc_delay
Xdelay46 vdd vss s45 s46 nbc_tdc_delay
Xdelay47 vdd vss s46 s47 nbc_tdc_delay
Xdelayend vdd vss s47 send nbc_tdc_delay

* capture at the later edge; rising taps get one more inversion, so tk = 1 once the edge has passed tap k
Xcapture0 vdd vss capclk capclkb s0 cn0 nbc_tdc_capture
Xflip0 vdd vss cn0 c0 nbc_tdc_inv
Xcapture1 vdd vss capclk capclkb s1 c1 nbc_tdc_capture
Xcapture2 vdd vss capclk capclkb s2 cn2 nbc_tdc_capture
Xflip2 vdd vss cn2 c2 nbc_tdc_inv
Xcapture3 vdd vss capclk capclkb s3 c3 nbc_tdc_capture
Xcapture4 vdd vss capclk capclkb s4 cn4 nbc_tdc_capture
Xflip4 vdd vss cn4 c4 nbc_tdc_inv
Xcapture5 vdd vss capclk capclkb s5 c5 nbc_tdc_capture
Xcapture6 vdd vss capclk capclkb s6 cn6 nbc_tdc_capture
Xflip6 vdd vss cn6 c6 nbc_tdc_inv
Xcapture7 vdd vss capclk capclkb s7 c7 nbc_tdc_capture
Xcapture8 vdd vss capclk capclkb s8 cn8 nbc_tdc_capture
Xflip8 vdd vss cn8 c8 nbc_tdc_inv
Xcapture9 vdd vss capclk capclkb s9 c9 nbc_tdc_capture
Xcapture10 vdd vss capclk capclkb s10 cn10 nbc_tdc_capture
Xflip10 vdd vss cn10 c10 nbc_tdc_inv
Xcapture11 vdd vss capclk capclkb s11 c11 nbc_tdc_capture
Xcapture12 vdd vss capclk capclkb s12 cn12 nbc_tdc_capture
Xflip12 vdd vss cn12 c12 nbc_tdc_inv
Xcapture13 vdd vss capclk capclkb s13 c13 nbc_tdc_capture
Xcapture14 vdd vss capclk capclkb s14 cn14 nbc_tdc_capture
Xflip14 vdd vss cn14 c14 nbc_tdc_inv
Xcapture15 vdd vss capclk capclkb s15 c15 nbc_tdc_capture
Xcapture16 vdd vss capclk capclkb s16 cn16 nbc_tdc_capture
Xflip16 vdd vss cn16 c16 nbc_tdc_inv
Xcapture17 vdd vss capclk capclkb s17 c17 nbc_tdc_capture
Xcapture18 vdd vss capclk capclkb s18 cn18 nbc_tdc_capture
Xflip18 vdd vss cn18 c18 nbc_tdc_inv
Xcapture19 vdd vss capclk capclkb s19 c19 nbc_tdc_capture
Xcapture20 vdd vss capclk capclkb s20 cn20 nbc_tdc_capture
Xflip20 vdd vss cn20 c20 nbc_tdc_inv
Xcapture21 vdd vss capclk capclkb s21 c21 nbc_tdc_capture
Xcapture22 vdd vss capclk capclkb s22 cn22 nbc_tdc_capture
Xflip22 vdd vss cn22 c22 nbc_tdc_inv
Xcapture23 vdd vss capclk capclkb s23 c23 nbc_tdc_capture
Xcapture24 vdd vss capclk capclkb s24 cn24 nbc_tdc_capture
Xflip24 vdd vss cn24 c24 nbc_tdc_inv
Xcapture25 vdd vss capclk capclkb s25 c25 nbc_tdc_capture
Xcapture26 vdd vss capclk capclkb s26 cn26 nbc_tdc_capture
Xflip26 vdd vss cn26 c26 nbc_tdc_inv
Xcapture27 vdd vss capclk capclkb s27 c27 nbc_tdc_capture
Xcapture28 vdd vss capclk capclkb s28 cn28 nbc_tdc_capture
Xflip28 vdd vss cn28 c28 nbc_tdc_inv
Xcapture29 vdd vss capclk capclkb s29 c29 nbc_tdc_capture
Xcapture30 vdd vss capclk capclkb s30 cn30 nbc_tdc_capture
Xflip30 vdd vss cn30 c30 nbc_tdc_inv
Xcapture31 vdd vss capclk capclkb s31 c31 nbc_tdc_capture
Xcapture32 vdd vss capclk capclkb s32 cn32 nbc_tdc_capture
Xflip32 vdd vss cn32 c32 nbc_tdc_inv
Xcapture33 vdd vss capclk capclkb s33 c33 nbc_tdc_capture
Xcapture34 vdd vss capclk capclkb s34 cn34 nbc_tdc_capture
Xflip34 vdd vss cn34 c34 nbc_tdc_inv
Xcapture35 vdd vss capclk capclkb s35 c35 nbc_tdc_capture
Xcapture36 vdd vss capclk capclkb s36 cn36 nbc_tdc_capture
Xflip36 vdd vss cn36 c36 nbc_tdc_inv
Xcapture37 vdd vss capclk capclkb s37 c37 nbc_tdc_capture
Xcapture38 vdd vss capclk capclkb s38 cn38 nbc_tdc_capture
Xflip38 vdd vss cn38 c38 nbc_tdc_inv
Xcapture39 vdd vss capclk capclkb s39 c39 nbc_tdc_capture
Xcapture40 vdd vss capclk capclkb s40 cn40 nbc_tdc_capture
Xflip40 vdd vss cn40 c40 nbc_tdc_inv
Xcapture41 vdd vss capclk capclkb s41 c41 nbc_tdc_capture
Xcapture42 vdd vss capclk capclkb s42 cn42 nbc_tdc_capture
Xflip42 vdd vss cn42 c42 nbc_tdc_inv
Xcapture43 vdd vss capclk capclkb s43 c43 nbc_tdc_capture
Xcapture44 vdd vss capclk capclkb s44 cn44 nbc_tdc_capture
Xflip44 vdd vss cn44 c44 nbc_tdc_inv
Xcapture45 vdd vss capclk capclkb s45 c45 nbc_tdc_capture
Xcapture46 vdd vss capclk capclkb s46 cn46 nbc_tdc_capture
Xflip46 vdd vss cn46 c46 nbc_tdc_inv
Xcapture47 vdd vss capclk capclkb s47 c47 nbc_tdc_capture

* sign: a goes low when up came first
Xarbiter vdd vss up dn first_n second_n nbc_tdc_arbiter
Xarbiterload vdd vss second_n second_load nbc_tdc_inv
Xcapturesign vdd vss capclk capclkb first_n csign nbc_tdc_capture

* retiming on the falling reference edge
Xretime0 vdd vss retclk c0 t0 nbc_tdc_retime
Xretime1 vdd vss retclk c1 t1 nbc_tdc_retime
Xretime2 vdd vss retclk c2 t2 nbc_tdc_retime
Xretime3 vdd vss retclk c3 t3 nbc_tdc_retime
Xretime4 vdd vss retclk c4 t4 nbc_tdc_retime
Xretime5 vdd vss retclk c5 t5 nbc_tdc_retime
Xretime6 vdd vss retclk c6 t6 nbc_tdc_retime
Xretime7 vdd vss retclk c7 t7 nbc_tdc_retime
Xretime8 vdd vss retclk c8 t8 nbc_tdc_retime
Xretime9 vdd vss retclk c9 t9 nbc_tdc_retime
Xretime10 vdd vss retclk c10 t10 nbc_tdc_retime
Xretime11 vdd vss retclk c11 t11 nbc_tdc_retime
Xretime12 vdd vss retclk c12 t12 nbc_tdc_retime
Xretime13 vdd vss retclk c13 t13 nbc_tdc_retime
Xretime14 vdd vss retclk c14 t14 nbc_tdc_retime
Xretime15 vdd vss retclk c15 t15 nbc_tdc_retime
Xretime16 vdd vss retclk c16 t16 nbc_tdc_retime
Xretime17 vdd vss retclk c17 t17 nbc_tdc_retime
Xretime18 vdd vss retclk c18 t18 nbc_tdc_retime
Xretime19 vdd vss retclk c19 t19 nbc_tdc_retime
Xretime20 vdd vss retclk c20 t20 nbc_tdc_retime
Xretime21 vdd vss retclk c21 t21 nbc_tdc_retime
Xretime22 vdd vss retclk c22 t22 nbc_tdc_retime
Xretime23 vdd vss retclk c23 t23 nbc_tdc_retime
Xretime24 vdd vss retclk c24 t24 nbc_tdc_retime
Xretime25 vdd vss retclk c25 t25 nbc_tdc_retime
Xretime26 vdd vss retclk c26 t26 nbc_tdc_retime
Xretime27 vdd vss retclk c27 t27 nbc_tdc_retime
Xretime28 vdd vss retclk c28 t28 nbc_tdc_retime
Xretime29 vdd vss retclk c29 t29 nbc_tdc_retime
Xretime30 vdd vss retclk c30 t30 nbc_tdc_retime
Xretime31 vdd vss retclk c31 t31 nbc_tdc_retime
Xretime32 vdd vss retclk c32 t32 nbc_tdc_retime
Xretime33 vdd vss retclk c33 t33 nbc_tdc_retime
Xretime34 vdd vss retclk c34 t34 nbc_tdc_retime
Xretime35 vdd vss retclk c35 t35 nbc_tdc_retime
Xretime36 vdd vss retclk c36 t36 nbc_tdc_retime
Xretime37 vdd vss retclk c37 t37 nbc_tdc_retime
Xretime38 vdd vss retclk c38 t38 nbc_tdc_retime
Xretime39 vdd vss retclk c39 t39 nbc_tdc_retime
Xretime40 vdd vss retclk c40 t40 nbc_tdc_retime
Xretime41 vdd vss retclk c41 t41 nbc_tdc_retime
Xretime42 vdd vss retclk c42 t42 nbc_tdc_retime
Xretime43 vdd vss retclk c43 t43 nbc_tdc_retime
Xretime44 vdd vss retclk c44 t44 nbc_tdc_retime
Xretime45 vdd vss retclk c45 t45 nbc_tdc_retime
Xretime46 vdd vss retclk c46 t46 nbc_tdc_retime
Xretime47 vdd vss retclk c47 t47 nbc_tdc_retime
Xretimesign vdd vss retclk csign sign nbc_tdc_retime
.ends nbc_tdc
