* Both integrators over a few clock cycles, step sizes, common mode and supply current

* supplies, one per integrator for its current
VDD1 vdda1 0 {vdd}
VDD2 vdda2 0 {vdd}
Vcm vcm0 0 1.2
Rcm vcm0 vcm 1k

* 1 uA bias sinks, cascoded as in ptat_bias and off in power-down
Vcas cas 0 1.2
Ib1 s1 0 pwl(0 1u 40030n 1u 40033n 0)
Xc1 ibi1 cas s1 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Ib2 s2 0 pwl(0 1u 40030n 1u 40033n 0)
Xc2 ibi2 cas s2 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* Core stand-in: one npn13G2 diode a side. A dVBE cycle runs QL at 1 uA in phase 1
* and 5 uA in phase 2, QR the reverse. A VBE cycle keeps QL at 1 uA. The swap back
* follows p2d, after Cint1 has opened on p2.
Iql 0 vl pwl(0n 1u 2100n 1u 2103n 5u 4015n 5u 4018n 1u 6100n 1u 6103n 5u 8015n 5u 8018n 1u
+ 10100n 1u 10103n 5u 12015n 5u 12018n 1u 14100n 1u 14103n 5u 16015n 5u 16018n 1u
+ 22100n 1u 22103n 5u 24015n 5u 24018n 1u 30100n 1u 30103n 5u 32015n 5u 32018n 1u
+ 34100n 1u 34103n 5u 36015n 5u 36018n 1u 42100n 1u 42103n 5u 44015n 5u 44018n 1u)
Iqr 0 vr pwl(0n 5u 2100n 5u 2103n 1u 4015n 1u 4018n 5u 6100n 5u 6103n 1u 8015n 1u 8018n 5u
+ 10100n 5u 10103n 1u 12015n 1u 12018n 5u 14100n 5u 14103n 1u 16015n 1u 16018n 5u
+ 22100n 5u 22103n 1u 24015n 1u 24018n 5u 30100n 5u 30103n 1u 32015n 1u 32018n 5u
+ 34100n 5u 34103n 1u 36015n 1u 36018n 5u 42100n 5u 42103n 1u 44015n 1u 44018n 5u)
XQL vl vl 0 0 npn13G2 Nx=1
XQR vr vr 0 0 npn13G2 Nx=1

* Phases, 3 ns edges, through 1 kOhm. The run starts in phase 1, because several
* switched-capacitor nodes have no dc path with every phase low.
Vp1 p1s 0 pulse({vdd} 0 2000n 3n 3n 2097n 4u)
Vp1b p1bs 0 pulse(0 {vdd} 2000n 3n 3n 2097n 4u)
Vp1d p1ds 0 pulse({vdd} 0 2015n 3n 3n 2082n 4u)
Vp1db p1dbs 0 pulse(0 {vdd} 2015n 3n 3n 2082n 4u)
Vp2 p2s 0 pulse(0 {vdd} 2100n 3n 3n 1897n 4u)
Vp2b p2bs 0 pulse({vdd} 0 2100n 3n 3n 1897n 4u)
Vp2d p2ds 0 pulse(0 {vdd} 2100n 3n 3n 1912n 4u)
Vp2db p2dbs 0 pulse({vdd} 0 2100n 3n 3n 1912n 4u)
Rp1 p1s p1 1k
Rp1b p1bs p1_b 1k
Rp1d p1ds p1d 1k
Rp1db p1dbs p1d_b 1k
Rp2 p2s p2 1k
Rp2b p2bs p2_b 1k
Rp2d p2ds p2d 1k
Rp2db p2dbs p2d_b 1k

* Reset for two cycles, then dVBE dVBE VBE dVBE VBE dVBE dVBE VBE, then power-down.
* Selects change 70 ns into a cycle, inside the gap after phase 2.
Vrst rsts 0 pwl(0 {vdd} 8030n {vdd} 8033n 0)
Vrstb rstbs 0 pwl(0 0 8030n 0 8033n {vdd})
Vpwr pwrs 0 pwl(0 {vdd} 40030n {vdd} 40033n 0)
Vpwrb pwrbs 0 pwl(0 0 40030n 0 40033n {vdd})
Vvbe vbes 0 pwl(0n 0 16070n 0 16073n {vdd} 20070n {vdd} 20073n 0 24070n 0 24073n {vdd}
+ 28070n {vdd} 28073n 0 36070n 0 36073n {vdd} 40070n {vdd} 40073n 0)
Vvbeb vbebs 0 pwl(0n {vdd} 16070n {vdd} 16073n 0 20070n 0 20073n {vdd} 24070n {vdd} 24073n 0
+ 28070n 0 28073n {vdd} 36070n {vdd} 36073n 0 40070n 0 40073n {vdd})
Rrst rsts rst 1k
Rrstb rstbs rst_b 1k
Rpwr pwrs pwr 1k
Rpwrb pwrbs pwr_b 1k
Rvbe vbes vbe 1k
Rvbeb vbebs vbe_b 1k

Xi1 vdda1 0 pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b vbe vbe_b vl vr vcm ibi1 y1p y1n integrator1
Xi2 vdda2 0 pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b y1p y1n vcm ibi2 y2p y2n sump sumn integrator2

* comparator inputs
Ccp sump 0 20f
Ccn sumn 0 20f

.nodeset v(y1p)=1.2 v(y1n)=1.2 v(xi1.sa)=1.2 v(xi1.sb)=1.2 v(xi1.ctl)=0.72 v(xi1.tail)=2.0
.nodeset v(y2p)=1.2 v(y2n)=1.2 v(xi2.s2a)=1.2 v(xi2.s2b)=1.2 v(xi2.ctl)=0.72 v(xi2.tail)=2.0

.control
save y1p y1n y2p y2n sump sumn vl vdd1#branch vdd2#branch
tran 2n 44u 0 5n

* integrator1 steps, cycle 3 (dVBE) and cycle 4 (VBE), read at the end of phase 2
let y1d = v(y1p) - v(y1n)
let y2d = v(y2p) - v(y2n)
let sumd = v(sump) - v(sumn)
meas tran y1_2 find y1d at=11990n
meas tran y1_3 find y1d at=15990n
meas tran y1_4 find y1d at=19990n
meas tran y2_3 find y2d at=15990n
meas tran y2_4 find y2d at=19990n
meas tran vl_dvbe_1 find v(vl) at=13990n
meas tran vl_dvbe_2 find v(vl) at=15990n
meas tran vl_vbe find v(vl) at=17990n
let dy_dvbe_mv = 1e3*(y1_3 - y1_2)
let dy_vbe_mv = 1e3*(y1_4 - y1_3)
let dvbe_mv = 1e3*(vl_dvbe_2 - vl_dvbe_1)
let vbe_mv = 1e3*vl_vbe
let b_dvbe = dy_dvbe_mv/dvbe_mv
let b_vbe = -dy_vbe_mv/vbe_mv

* integrator2 gain, y2 moves by c times y1 in the next phase 1
let c_gain = (y2_4 - y2_3)/y1_3

* sum weights from the tracked sum, and the kick when p2 opens the sum switches
meas tran sum_3 find sumd at=15990n
meas tran sum_4 find sumd at=19990n
meas tran sum_held find sumd at=20050n
let det = y1_3*y2_4 - y1_4*y2_3
let k1 = (sum_3*y2_4 - sum_4*y2_3)/det
let k2 = (y1_3*sum_4 - y1_4*sum_3)/det
let sum_kick_mv = 1e3*(sum_held - sum_4)

* common mode at the end of the last phase 2
meas tran cm1_v find v(y1p) at=39990n
meas tran cm1n find v(y1n) at=39990n
meas tran cm2_v find v(y2p) at=39990n
meas tran cm2n find v(y2n) at=39990n
let cm1_v = (cm1_v + cm1n)/2
let cm2_v = (cm2_v + cm2n)/2

* supply current over the last running cycle and in power-down
meas tran i1_avg avg vdd1#branch from=36u to=40u
meas tran i2_avg avg vdd2#branch from=36u to=40u
meas tran i1_off avg vdd1#branch from=42u to=44u
meas tran i2_off avg vdd2#branch from=42u to=44u
let i1_ua = -1e6*i1_avg
let i2_ua = -1e6*i2_avg
let pd1_na = -1e9*i1_off
let pd2_na = -1e9*i2_off

echo "dy_dvbe_mv = $&dy_dvbe_mv"
echo "dy_vbe_mv = $&dy_vbe_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "vbe_mv = $&vbe_mv"
echo "b_dvbe = $&b_dvbe"
echo "b_vbe = $&b_vbe"
echo "c_gain = $&c_gain"
echo "k1 = $&k1"
echo "k2 = $&k2"
echo "sum_kick_mv = $&sum_kick_mv"
echo "cm1_v = $&cm1_v"
echo "cm2_v = $&cm2_v"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "pd1_na = $&pd1_na"
echo "pd2_na = $&pd2_na"
.endc
.end
