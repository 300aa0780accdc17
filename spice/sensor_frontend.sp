* sensor_frontend: bias, core, both integrators and the comparator

.include ptat_bias.sp

.subckt sensor_frontend VDDA VSSA VDDD VSSD pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strb
+ vbe vbe_b chp chp_b sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b
+ tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b comp

xbias VDDA VSSA pwr pwr_b chp chp_b ibc ibi1 ibi2 ibcmp vcm ptat_bias

xcore VDDA VSSA pwr pwr_b ibc sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b
+ tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b vl vr bjt_core

xint1 VDDA VSSA pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b vbe vbe_b vl vr vcm ibi1 y1p y1n integrator1

xint2 VDDA VSSA pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b y1p y1n vcm ibi2 y2p y2n sump sumn integrator2

xcmp VDDA VSSA VDDD VSSD pwr pwr_b strb sump sumn ibcmp comp comparator

* wire loads between the blocks
xw_vl vl VSSA cparasitic C=20f
xw_vr vr VSSA cparasitic C=20f
xw_y1p y1p VSSA cparasitic C=15f
xw_y1n y1n VSSA cparasitic C=15f
xw_sump sump VSSA cparasitic C=10f
xw_sumn sumn VSSA cparasitic C=10f
xw_vcm vcm VSSA cparasitic C=30f
xw_ibc ibc VSSA cparasitic C=15f
xw_ibi1 ibi1 VSSA cparasitic C=15f
xw_ibi2 ibi2 VSSA cparasitic C=15f
xw_ibcmp ibcmp VSSA cparasitic C=15f

.ends sensor_frontend
