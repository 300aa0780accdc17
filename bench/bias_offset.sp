bias_offset: residual offset of the chopped ptat_bias over both phases

.include ../spice/ptat_bias.sp

* Supplies and controls. Both chop phases are reached in one transient from
* power-up, with VDDA and pwr ramped in 5 us and chp falling at 12 us, because
* an operating point from nodesets stopped with NaN in the npn13G2 self-heating
* model in about half the samples at ff_hot.
vdda vdda 0 dc {vdd} pwl(0 0 5u {vdd})
vpwr pwr_src 0 dc {vdd} pwl(0 0 5u {vdd})
vpwrb pwr_b_src 0 dc 0 pwl(0 0 1 0)
vchp chp_src 0 dc {vdd} pwl(0 0 5u {vdd} 12u {vdd} 12.005u 0)
vchpb chp_b_src 0 dc 0 pwl(0 0 12u 0 12.005u {vdd})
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
iref 0 dref dc 0.5u pwl(0 0.5u 1 0.5u)
xqr1 dref dref 0 0 npn13G2 Nx=1
xqr2 dref dref 0 0 npn13G2 Nx=1
xqr3 dref dref 0 0 npn13G2 Nx=1
xqr4 dref dref 0 0 npn13G2 Nx=1

* a copy of one bias resistor half, to turn its voltage into a current
irr 0 rtop 0.5u
xrr rtop 0 0 rppd w=0.5e-6 l=235e-6 m=1 b=0

.control
* chp high to 12 us, then low. The step is held to 15 ns, because with 20 ns
* the start-up stalled in the npn13G2 self-heating model in a sample at ss_cold.
tran 15n 24u 0 15n uic
let va = v(xbias.xa)-v(xbias.ya)
let vb = v(xbias.xb)-v(xbias.yb)
meas tran va0 find va at=11.99u
meas tran vb0 find vb at=11.99u
meas tran va1 find va at=23.99u
meas tran vb1 find vb at=23.99u
meas tran early0 find va at=8.99u
meas tran early1 find vb at=20.99u
meas tran die find v(kelvin) at=23.99u
meas tran rcopy find v(rtop) at=23.99u
let vt = 8.617333e-5*die
let high = v(vdda)[length(time)-1]

* The resistor voltages give I10/I1 in each phase up to the ratio of the
* two rppd halves, which drops out of the product of the two phases.
let nf = 1.018
let lnratio = 0.5*ln((vb0/va0)*(va1/vb1))
let ideal = 0.5*(va0+vb1) - nf*vt*lnratio
let ideal_uv = ideal*1e6
let ratio = exp(lnratio)
let resistance = rcopy/0.5e-6

* reference currents, the low current of each phase and ratio times it
let low0 = va0/resistance
let high0 = low0*ratio
let low1 = vb1/resistance
let high1 = low1*ratio

* The reference runs in a second transient, 5 us at each current, with the
* bias held in power-down.
alter @vpwr[pwl] = [ 0 0 1 0 ]
alter @vpwrb[pwl] = [ 0 0 5u $&high ]
alter @iref[pwl] = [ 0 $&low0 5u $&low0 5.01u $&high0 10u $&high0 10.01u $&low1 15u $&low1 15.01u $&high1 ]
tran 100n 20u 0 100n uic
meas tran ref_early find v(dref) at=1.99u
meas tran ref_low0 find v(dref) at=4.99u
meas tran ref_high0 find v(dref) at=9.99u
meas tran ref_low1 find v(dref) at=14.99u
meas tran ref_high1 find v(dref) at=19.99u
let reference = 0.5*((ref_high0 - ref_low0) + (ref_high1 - ref_low1))
let offset = 0.5*(tran1.va0 + tran1.vb1) - reference
let offset_uv = offset*1e6
let ideal_uv = tran1.ideal_uv
let ratio = tran1.ratio
let phase0_mv = tran1.va0*1e3
let phase1_mv = tran1.vb1*1e3

* largest change over the last 3 us before a reading (the reference's from
* its start at zero), to show that each phase has settled
let drift0 = abs(tran1.va0 - tran1.early0)
let drift1 = abs(tran1.vb1 - tran1.early1)
let drift2 = abs(ref_low0 - ref_early)
let drift = 0.5*(drift0 + drift1 + abs(drift0 - drift1))
let drift = 0.5*(drift + drift2 + abs(drift - drift2))
let drift_uv = drift*1e6
echo "offset_uv = $&offset_uv"
echo "ideal_uv = $&ideal_uv"
echo "ratio = $&ratio"
echo "phase0_mv = $&phase0_mv"
echo "phase1_mv = $&phase1_mv"
echo "drift_uv = $&drift_uv"
.endc
.end
