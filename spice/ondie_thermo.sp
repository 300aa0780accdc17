* ondie_thermo: the analog macro of the sensor and the switched rail of its controller

.include sensor_frontend.sp

.subckt ondie_thermo VDDA VSSA VDDD VSSD VDDC clk en clkc por_n run pwr_on int_rst sel_vbe
+ unit0 unit1 unit2 unit3 unit4 unit5 chop trim0 trim1 trim2 trim3 trim4 trim5 comp

xpower VDDD VSSD en clk VDDC clkc por_n iso power_switch

xdrivers VDDA VSSA VDDD VSSD clkc run pwr_on int_rst sel_vbe unit0 unit1 unit2 unit3 unit4 unit5 chop
+ trim0 trim1 trim2 trim3 trim4 trim5 iso
+ pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strb vbe vbe_b chp chp_b
+ sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b
+ tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b switch_drivers

xfrontend VDDA VSSA VDDD VSSD pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strb
+ vbe vbe_b chp chp_b sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b
+ tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b comp sensor_frontend

* phase and select lines run across the front end
xw_p1 p1 VSSA cparasitic C=40f
xw_p1d p1d VSSA cparasitic C=40f
xw_p2 p2 VSSA cparasitic C=40f
xw_p2d p2d VSSA cparasitic C=40f
xw_comp comp VSSD cparasitic C=10f

* the gated clock and iso run from power_switch to the drivers
xw_clkc clkc VSSD cparasitic C=20f
xw_iso iso VSSD cparasitic C=20f

.ends ondie_thermo
