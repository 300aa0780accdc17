* ptat_bias: the chopped bias core and its amplifier

.subckt ptat_bias VDDA VSSA pwr pwr_b chp chp_b ibc ibi1 ibi2 ibcmp vcm

xcore VSSA chp chp_b c1 c10 g1 g2 xa xb ya yb bias_core

xamp VDDA VSSA pwr pwr_b chp chp_b ibc ibi1 ibi2 ibcmp vcm c1 c10 g1 g2 bias_amp

* wire loads from the core to the amplifier inputs
xw_g1 g1 VSSA cparasitic C=5f
xw_g2 g2 VSSA cparasitic C=5f

.ends ptat_bias
