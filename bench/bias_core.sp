bias_core: residual offset of the chopped core alone over both phases

* supplies, and chop toggled at 2 us
vdda vdda 0 {vdd}
vchp chp 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vchpb chp_b 0 pwl(0 0 2u 0 2.01u {vdd})

xcore 0 chp chp_b c1 c10 g1 g2 xa xb ya yb bias_core

* Ideal loop in place of the amplifier: ctl sets the unit current, and
* its sign follows chp as the chopped amplifier's does. The gain is kept at
* 0.01 uA per uV, because the extracted core's operating point did not
* converge at 10 uA per uV. What is left between g1 and g2 (about 50 uV) is
* taken off the resistor voltage below, so the figure does not depend on it.
bloop 0 ctl i=0.01*(v(chp)-v(chp_b))/{vdd}*(v(g2)-v(g1))
rloop ctl 0 1meg
cloop ctl 0 1n
* A smooth floor near 0.05 uA keeps the operating point off the state with
* no current, which satisfies the loop as well. The clamp at 10 keeps
* wild Newton steps from overflowing.
.func clamp(x) {min(max(x, -10), 10)}
.func soft(x) {0.5*(x + sqrt(x*x + 0.01))}
bunit vdda c1 i=1e-6*soft(clamp(v(ctl)))
bten vdda c10 i=1e-5*soft(clamp(v(ctl)))
.nodeset v(ctl)=0.5 v(ya)=0.68 v(yb)=0.74 v(xa)=0.74 v(xb)=1.35
.nodeset v(g1)=0.74 v(g2)=0.74 v(c1)=0.74 v(c10)=1.35

* Reference side of four unit npn13G2 at the same currents
iref 0 dref 0.5u
xqr1 dref dref 0 0 npn13G2 Nx=1
xqr2 dref dref 0 0 npn13G2 Nx=1
xqr3 dref dref 0 0 npn13G2 Nx=1
xqr4 dref dref 0 0 npn13G2 Nx=1

.control
* chp high: side A at I, side B at 10 I
op
let va0 = (v(xa)-v(ya)) - (v(g1)-v(g2))
let low0 = 0.5e-6*(v(ctl)+sqrt(v(ctl)*v(ctl)+0.01))

* chp low: the sides swap. The second phase is reached by a transient from the
* first, because an operating point of the extracted core alone from zero
* failed in some samples.
tran 0.1u 60u
let last = length(time)-1
let vb1 = (v(xb)[last]-v(yb)[last]) - (v(g2)[last]-v(g1)[last])
let low1 = 0.5e-6*(v(ctl)[last]+sqrt(v(ctl)[last]*v(ctl)[last]+0.01))
let residual = v(g2)[last]-v(g1)[last]
let drift = v(ctl)[last]-v(ctl)[last-100]

* reference dVBE at the same currents
let low0 = op1.low0
let high0 = 10*low0
let high1 = 10*low1
alter iref dc=$&low0
op
let ref_low0 = v(dref)
setplot tran1
alter iref dc=$&high0
op
let ref_high0 = v(dref)
setplot tran1
alter iref dc=$&low1
op
let ref_low1 = v(dref)
setplot tran1
alter iref dc=$&high1
op
let ref_high1 = v(dref)

let reference = 0.5*((op3.ref_high0 - op2.ref_low0) + (ref_high1 - op4.ref_low1))
let offset_uv = (0.5*(op1.va0 + tran1.vb1) - reference)*1e6
let phase0_ua = op1.low0*1e6
let phase1_ua = tran1.low1*1e6
let residual_uv = tran1.residual*1e6
let drift_uv = tran1.drift*1e6
echo "offset_uv = $&offset_uv"
echo "phase0_ua = $&phase0_ua"
echo "phase1_ua = $&phase1_ua"
echo "residual_uv = $&residual_uv"
echo "drift_uv = $&drift_uv"
.endc
.end
