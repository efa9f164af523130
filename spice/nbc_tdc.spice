* nbc_tdc: inverter-chain TDC with capture flops, sign and word toggle
.subckt nbc_tdc vdd vss ref up dn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ sign toggle

* up and dn get sharp edges, so the arbiter and the clock gate see them overlap only briefly
Xbufup upb up vdd vss sg13g2_buf_8
Xbufdn dnb dn vdd vss sg13g2_buf_8

* The chain starts from the arbiter's decision, so exactly one gate input switches whatever the
* delta, and a near tie starts it late (count 0) instead of early. The capture clock is the
* NAND of upb and dnb through two chain stages, which place the first threshold at one step.
Xarbiter vdd vss upb dnb first_n second_n nbc_tdc_arbiter
Xstart vdd vss first_n second_n start nbc_tdc_stop
Xboth vdd vss upb dnb both_n nbc_tdc_stop
Xstopdelay0 vdd vss both_n stop0 nbc_tdc_delay
* seven small loads on stop0 centre the thresholds, each about 0.07 step
Xstopload0 vdd vss stop0 stopout0 nbc_tdc_inv
Xstopload1 vdd vss stop0 stopout1 nbc_tdc_inv
Xstopload2 vdd vss stop0 stopout2 nbc_tdc_inv
Xstopload3 vdd vss stop0 stopout3 nbc_tdc_inv
Xstopload4 vdd vss stop0 stopout4 nbc_tdc_inv
Xstopload5 vdd vss stop0 stopout5 nbc_tdc_inv
Xstopload6 vdd vss stop0 stopout6 nbc_tdc_inv
Xstopdelay1 vdd vss stop0 stop1 nbc_tdc_delay
Xboth1 both stop1 vdd vss sg13g2_inv_2
Xboth2 capclk_pre both vdd vss sg13g2_inv_4
Xcapclk capclk capclk_pre vdd vss sg13g2_inv_16
* clkb has one stage less, on a lighter load. The flops' input pmos on clk closes early in the
* clk edge and their input nmos on clkb late in the clkb edge, so clkb must fall a little before
* clk rises for rising and falling taps to be taken together. The small inverter beside the kit
* one trims that. The skew it sets moves with the corner: two of them balanced tt and slow but left
* rising taps 0.2 step late and falling taps 0.2 step early at fast, so one splits the difference
* (an inv_4 alone overshot by a whole step).
Xcapclkb capclkb both vdd vss sg13g2_inv_2
Xcapclkbtrim0 vdd vss both capclkb nbc_tdc_inv
XCcap capclk vss cparasitic C=40f $ clock line along the capture flops
XCcapb capclkb vss cparasitic C=40f $ clock line along the capture flops

* lead-in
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

* Capture at the later edge. Rising taps get one more inversion, so tk = 1 once the edge has
* passed tap k. The flops hold the word until the next capture, and the logic takes it on the
* falling reference edge.
Xcapture0 vdd vss capclk capclkb s0 cn0 nbc_tdc_capture
Xflip0 vdd vss cn0 t0 nbc_tdc_inv
Xcapture1 vdd vss capclk capclkb s1 t1 nbc_tdc_capture
Xcapture2 vdd vss capclk capclkb s2 cn2 nbc_tdc_capture
Xflip2 vdd vss cn2 t2 nbc_tdc_inv
Xcapture3 vdd vss capclk capclkb s3 t3 nbc_tdc_capture
Xcapture4 vdd vss capclk capclkb s4 cn4 nbc_tdc_capture
Xflip4 vdd vss cn4 t4 nbc_tdc_inv
Xcapture5 vdd vss capclk capclkb s5 t5 nbc_tdc_capture
Xcapture6 vdd vss capclk capclkb s6 cn6 nbc_tdc_capture
Xflip6 vdd vss cn6 t6 nbc_tdc_inv
Xcapture7 vdd vss capclk capclkb s7 t7 nbc_tdc_capture
Xcapture8 vdd vss capclk capclkb s8 cn8 nbc_tdc_capture
Xflip8 vdd vss cn8 t8 nbc_tdc_inv
Xcapture9 vdd vss capclk capclkb s9 t9 nbc_tdc_capture
Xcapture10 vdd vss capclk capclkb s10 cn10 nbc_tdc_capture
Xflip10 vdd vss cn10 t10 nbc_tdc_inv
Xcapture11 vdd vss capclk capclkb s11 t11 nbc_tdc_capture
Xcapture12 vdd vss capclk capclkb s12 cn12 nbc_tdc_capture
Xflip12 vdd vss cn12 t12 nbc_tdc_inv
Xcapture13 vdd vss capclk capclkb s13 t13 nbc_tdc_capture
Xcapture14 vdd vss capclk capclkb s14 cn14 nbc_tdc_capture
Xflip14 vdd vss cn14 t14 nbc_tdc_inv
Xcapture15 vdd vss capclk capclkb s15 t15 nbc_tdc_capture
Xcapture16 vdd vss capclk capclkb s16 cn16 nbc_tdc_capture
Xflip16 vdd vss cn16 t16 nbc_tdc_inv
Xcapture17 vdd vss capclk capclkb s17 t17 nbc_tdc_capture
Xcapture18 vdd vss capclk capclkb s18 cn18 nbc_tdc_capture
Xflip18 vdd vss cn18 t18 nbc_tdc_inv
Xcapture19 vdd vss capclk capclkb s19 t19 nbc_tdc_capture
Xcapture20 vdd vss capclk capclkb s20 cn20 nbc_tdc_capture
Xflip20 vdd vss cn20 t20 nbc_tdc_inv
Xcapture21 vdd vss capclk capclkb s21 t21 nbc_tdc_capture
Xcapture22 vdd vss capclk capclkb s22 cn22 nbc_tdc_capture
Xflip22 vdd vss cn22 t22 nbc_tdc_inv
Xcapture23 vdd vss capclk capclkb s23 t23 nbc_tdc_capture
Xcapture24 vdd vss capclk capclkb s24 cn24 nbc_tdc_capture
Xflip24 vdd vss cn24 t24 nbc_tdc_inv
Xcapture25 vdd vss capclk capclkb s25 t25 nbc_tdc_capture
Xcapture26 vdd vss capclk capclkb s26 cn26 nbc_tdc_capture
Xflip26 vdd vss cn26 t26 nbc_tdc_inv
Xcapture27 vdd vss capclk capclkb s27 t27 nbc_tdc_capture
Xcapture28 vdd vss capclk capclkb s28 cn28 nbc_tdc_capture
Xflip28 vdd vss cn28 t28 nbc_tdc_inv
Xcapture29 vdd vss capclk capclkb s29 t29 nbc_tdc_capture
Xcapture30 vdd vss capclk capclkb s30 cn30 nbc_tdc_capture
Xflip30 vdd vss cn30 t30 nbc_tdc_inv
Xcapture31 vdd vss capclk capclkb s31 t31 nbc_tdc_capture
Xcapture32 vdd vss capclk capclkb s32 cn32 nbc_tdc_capture
Xflip32 vdd vss cn32 t32 nbc_tdc_inv
Xcapture33 vdd vss capclk capclkb s33 t33 nbc_tdc_capture
Xcapture34 vdd vss capclk capclkb s34 cn34 nbc_tdc_capture
Xflip34 vdd vss cn34 t34 nbc_tdc_inv
Xcapture35 vdd vss capclk capclkb s35 t35 nbc_tdc_capture
Xcapture36 vdd vss capclk capclkb s36 cn36 nbc_tdc_capture
Xflip36 vdd vss cn36 t36 nbc_tdc_inv
Xcapture37 vdd vss capclk capclkb s37 t37 nbc_tdc_capture
Xcapture38 vdd vss capclk capclkb s38 cn38 nbc_tdc_capture
Xflip38 vdd vss cn38 t38 nbc_tdc_inv
Xcapture39 vdd vss capclk capclkb s39 t39 nbc_tdc_capture
Xcapture40 vdd vss capclk capclkb s40 cn40 nbc_tdc_capture
Xflip40 vdd vss cn40 t40 nbc_tdc_inv
Xcapture41 vdd vss capclk capclkb s41 t41 nbc_tdc_capture
Xcapture42 vdd vss capclk capclkb s42 cn42 nbc_tdc_capture
Xflip42 vdd vss cn42 t42 nbc_tdc_inv
Xcapture43 vdd vss capclk capclkb s43 t43 nbc_tdc_capture
Xcapture44 vdd vss capclk capclkb s44 cn44 nbc_tdc_capture
Xflip44 vdd vss cn44 t44 nbc_tdc_inv
Xcapture45 vdd vss capclk capclkb s45 t45 nbc_tdc_capture
Xcapture46 vdd vss capclk capclkb s46 cn46 nbc_tdc_capture
Xflip46 vdd vss cn46 t46 nbc_tdc_inv
Xcapture47 vdd vss capclk capclkb s47 t47 nbc_tdc_capture

* route to the input register of the logic
XCt0 t0 vss cparasitic C=3f
XCt1 t1 vss cparasitic C=3f
XCt2 t2 vss cparasitic C=3f
XCt3 t3 vss cparasitic C=3f
XCt4 t4 vss cparasitic C=3f
XCt5 t5 vss cparasitic C=3f
XCt6 t6 vss cparasitic C=3f
XCt7 t7 vss cparasitic C=3f
XCt8 t8 vss cparasitic C=3f
XCt9 t9 vss cparasitic C=3f
XCt10 t10 vss cparasitic C=3f
XCt11 t11 vss cparasitic C=3f
XCt12 t12 vss cparasitic C=3f
XCt13 t13 vss cparasitic C=3f
XCt14 t14 vss cparasitic C=3f
XCt15 t15 vss cparasitic C=3f
XCt16 t16 vss cparasitic C=3f
XCt17 t17 vss cparasitic C=3f
XCt18 t18 vss cparasitic C=3f
XCt19 t19 vss cparasitic C=3f
XCt20 t20 vss cparasitic C=3f
XCt21 t21 vss cparasitic C=3f
XCt22 t22 vss cparasitic C=3f
XCt23 t23 vss cparasitic C=3f
XCt24 t24 vss cparasitic C=3f
XCt25 t25 vss cparasitic C=3f
XCt26 t26 vss cparasitic C=3f
XCt27 t27 vss cparasitic C=3f
XCt28 t28 vss cparasitic C=3f
XCt29 t29 vss cparasitic C=3f
XCt30 t30 vss cparasitic C=3f
XCt31 t31 vss cparasitic C=3f
XCt32 t32 vss cparasitic C=3f
XCt33 t33 vss cparasitic C=3f
XCt34 t34 vss cparasitic C=3f
XCt35 t35 vss cparasitic C=3f
XCt36 t36 vss cparasitic C=3f
XCt37 t37 vss cparasitic C=3f
XCt38 t38 vss cparasitic C=3f
XCt39 t39 vss cparasitic C=3f
XCt40 t40 vss cparasitic C=3f
XCt41 t41 vss cparasitic C=3f
XCt42 t42 vss cparasitic C=3f
XCt43 t43 vss cparasitic C=3f
XCt44 t44 vss cparasitic C=3f
XCt45 t45 vss cparasitic C=3f
XCt46 t46 vss cparasitic C=3f
XCt47 t47 vss cparasitic C=3f

* sign: first_n goes low when up came first; the same flop on second_n gives both latch outputs one load
Xcapturesign vdd vss capclk capclkb first_n sign nbc_tdc_capture
Xarbiterload vdd vss capclk capclkb second_n second_load nbc_tdc_capture
XCsign sign vss cparasitic C=3f $ route to the logic

* toggle on every capture, retimed on the falling reference edge
Xtoggle count count_n capclk count_n vdd vdd vss sg13g2_dfrbp_1
Xretime vdd vss ref count toggle nbc_tdc_retime
.ends nbc_tdc
