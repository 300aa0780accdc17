bias_offset: residual offset of the chopped ptat_bias over both phases

* supplies and controls, chop levels set from the control block
vdda vdda 0 {vdd}
vpwr pwr_src 0 {vdd}
vpwrb pwr_b_src 0 0
vchp chp_src 0 {vdd}
vchpb chp_b_src 0 0
rpwr pwr_src pwr 1k
rpwrb pwr_b_src pwr_b 1k
rchp chp_src chp 1k
rchpb chp_b_src chp_b 1k

xbias vdda 0 pwr pwr_b chp chp_b ibc ibi1 ibi2 ibcmp vcm ptat_bias

* loads as in the sensor
xdcore ibc ibc vdda vdda sg13_hv_pmos w=1u l=4u ng=1 m=256
xdi1 ibi1 ibi1 vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=2
xdi2 ibi2 ibi2 vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=2
xdcmp ibcmp ibcmp vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=2

* die temperature in kelvin, for VT
btemp kelvin 0 v=temper+273.15

.control
* chp high: side A carries I, side B carries 10 I
op
let va0 = v(xbias.xa)-v(xbias.ya)
let vb0 = v(xbias.xb)-v(xbias.yb)
let vt = 8.617333e-5*v(kelvin)
let high = v(vdda)

* chp low: the sides swap
alter vchp dc=0
alter vchpb dc=$&high
op
let va1 = v(xbias.xa)-v(xbias.ya)
let vb1 = v(xbias.xb)-v(xbias.yb)

* The resistor voltages give I10/I1 in each phase up to the ratio of the
* two rppd halves, which drops out of the product of the two phases.
let nf = 1.018
let lnratio = 0.5*ln((op1.vb0/op1.va0)*(va1/vb1))
let offset = 0.5*(op1.va0+vb1) - nf*op1.vt*lnratio
let offset_uv = offset*1e6
let ratio = exp(lnratio)
let phase0_mv = op1.va0*1e3
let phase1_mv = vb1*1e3
echo "offset_uv = $&offset_uv"
echo "ratio = $&ratio"
echo "phase0_mv = $&phase0_mv"
echo "phase1_mv = $&phase1_mv"
.endc
.end
