bias_core: residual offset of the chopped core alone over both phases

* supplies and chop phase
vdda vdda 0 {vdd}
vchp chp 0 {vdd}
vchpb chp_b 0 0

xcore 0 chp chp_b c1 c10 g1 g2 xa xb ya yb bias_core

* Ideal loop in place of the amplifier: ctl is the unit current in uA, and
* its sign follows chp as the chopped amplifier's does. A gain of 10 uA per
* uV leaves 0.05 uV between g1 and g2.
bloop 0 ctl i=10*(v(chp)-v(chp_b))/{vdd}*(v(g2)-v(g1))
rloop ctl 0 1meg
* A smooth floor near 0.05 uA keeps the operating point off the state with
* no current, which satisfies the loop as well.
bunit vdda c1 i=0.5e-6*(v(ctl)+sqrt(v(ctl)*v(ctl)+0.01))
bten vdda c10 i=5e-6*(v(ctl)+sqrt(v(ctl)*v(ctl)+0.01))
.nodeset v(ctl)=0.5

* Reference side of four unit npn13G2 at the same currents
iref 0 dref 0.5u
xqr1 dref dref 0 0 npn13G2 Nx=1
xqr2 dref dref 0 0 npn13G2 Nx=1
xqr3 dref dref 0 0 npn13G2 Nx=1
xqr4 dref dref 0 0 npn13G2 Nx=1

.control
* chp high: side A at I, side B at 10 I
op
let va0 = v(xa)-v(ya)
let low0 = v(ctl)*1e-6

* chp low: the sides swap
let high = v(vdda)
alter vchp dc=0
alter vchpb dc=$&high
op
let vb1 = v(xb)-v(yb)
let low1 = v(ctl)*1e-6

* reference dVBE at the same currents
let low0 = op1.low0
let high0 = 10*low0
let high1 = 10*low1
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
let offset_uv = (0.5*(op1.va0 + op2.vb1) - reference)*1e6
let phase0_ua = op1.low0*1e6
let phase1_ua = op2.low1*1e6
echo "offset_uv = $&offset_uv"
echo "phase0_ua = $&phase0_ua"
echo "phase1_ua = $&phase1_ua"
.endc
.end
