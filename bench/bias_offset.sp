bias_offset: residual offset of the chopped ptat_bias over both phases

.include ../spice/ptat_bias.sp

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

* Reference side: four unit npn13G2 as in one side of the bias, run at the low
* and the high current of each phase. Its dVBE is the model's own law at the
* measured currents, so whatever the loop adds on top of it is offset.
iref 0 dref 0.5u
xqr1 dref dref 0 0 npn13G2 Nx=1
xqr2 dref dref 0 0 npn13G2 Nx=1
xqr3 dref dref 0 0 npn13G2 Nx=1
xqr4 dref dref 0 0 npn13G2 Nx=1

* a copy of one bias resistor half, to turn its voltage into a current
irr 0 rtop 0.5u
xrr rtop 0 0 rppd w=0.5e-6 l=235e-6 m=1 b=0
.nodeset v(dref)=0.68 v(rtop)=0.06
.nodeset v(xbias.xamp.vp)={vdd-1.09} v(xbias.xamp.vpc)={vdd-1.8} v(xbias.xamp.nb)=0.93 v(xbias.xamp.nbc)=1.2
.nodeset v(xbias.xamp.sense)={vdd} v(xbias.xamp.kick)=0 v(xbias.xamp.follow)=2.1
.nodeset v(xbias.xa)=0.74 v(xbias.ya)=0.68 v(xbias.xb)=1.35 v(xbias.yb)=0.74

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
let ideal = 0.5*(op1.va0+vb1) - nf*op1.vt*lnratio
let ideal_uv = ideal*1e6
let ratio = exp(lnratio)
let resistance = v(rtop)/0.5e-6

* reference dVBE at the low current of each phase and ratio times it
let low0 = op1.va0/resistance
let high0 = low0*ratio
let low1 = vb1/resistance
let high1 = low1*ratio
alter iref dc=$&low0
op
let ref_low0 = v(dref)
setplot op2
alter iref dc=$&high0
op
let ref_high0 = v(dref)
setplot op2
alter iref dc=$&low1
op
let ref_low1 = v(dref)
setplot op2
alter iref dc=$&high1
op
let ref_high1 = v(dref)
let reference = 0.5*((op4.ref_high0 - op3.ref_low0) + (ref_high1 - op5.ref_low1))
let offset = 0.5*(op1.va0 + op2.vb1) - reference
let offset_uv = offset*1e6
let ideal_uv = op2.ideal_uv
let ratio = op2.ratio
let phase0_mv = op1.va0*1e3
let phase1_mv = op2.vb1*1e3
echo "offset_uv = $&offset_uv"
echo "ideal_uv = $&ideal_uv"
echo "ratio = $&ratio"
echo "phase0_mv = $&phase0_mv"
echo "phase1_mv = $&phase1_mv"
.endc
.end
