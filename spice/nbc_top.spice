* nbc_top: the analog blocks of nostrobeclock joined; the logic sits outside as RTL
.subckt nbc_top vcc vdd vss ref_pad
+ band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ div8 dith0 dith1 dith2 cal
+ ref_clk fb_clk
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ tdc_sign tdc_toggle
+ clk_i clk_q

* bias and DCO
Xbias vcc vdd vss ib_cml ib_conv ib_tail ib_latch ib_fine nbc_bias
Xdco vcc vdd vss ib_tail ib_latch ib_fine
+ band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ dco_p dco_n nbc_dco

* route from the ring to the divider, as in nbc_dco_load
XCroute_p dco_p vss cparasitic C=15f
XCroute_n dco_n vss cparasitic C=15f

* dividers
Xdiv vcc vdd vss ib_cml ib_conv dco_p dco_n i_cmos q_cmos fb4 tap_i nbc_div4
Xtspc vdd vss fb4 div8 fb nbc_tspc78

* reference, phase detector and TDC
Xrx vdd vss ref_pad ref_clk nbc_refrx
Xpfd vdd vss ref_clk fb tap_i cal dith0 dith1 dith2 up dn fb_clk nbc_pfd
Xtdc vdd vss ref_clk up dn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ tdc_sign tdc_toggle nbc_tdc

* output drivers, equal on I and Q
Xdrv_i vdd vss i_cmos clk_i nbc_drv
Xdrv_q vdd vss q_cmos clk_q nbc_drv
.ends nbc_top
