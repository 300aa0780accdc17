* Both integrators over a few clock cycles, step sizes, common mode and supply current

* supplies, one per block for its current
VDD1 vdda1 0 {vdd}
VDD2 vdda2 0 {vdd}
VDDC vddc 0 {vdd}
VDDCMP vddcmp 0 {vdd}
VDDD vddd 0 {vddd}
Vcm vcm0 0 1.2
Rcm vcm0 vcm 1k

* 1 uA bias sinks, cascoded as in ptat_bias and off in power-down
Vcas cas 0 1.2
Ib0 s0 0 pwl(0 1u 40015n 1u 40016n 0)
Xc0 ibc cas s0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Ib1 s1 0 pwl(0 1u 40015n 1u 40016n 0)
Xc1 ibi1 cas s1 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Ib2 s2 0 pwl(0 1u 40015n 1u 40016n 0)
Xc2 ibi2 cas s2 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Ib3 s3 0 pwl(0 1u 40015n 1u 40016n 0)
Xc3 ibcmp cas s3 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* Phases as the switch drivers make them, 1 ns edges through 1 kOhm. The run
* starts in phase 1, because several switched-capacitor nodes have no dc path
* with every phase low.
Vp1 p1_source 0 pulse({vdd} 0 2001n 1n 1n 2003n 4u)
Vp1b p1_b_source 0 pulse(0 {vdd} 2001n 1n 1n 2003n 4u)
Vp1d p1d_source 0 pulse({vdd} 0 2003n 1n 1n 2003n 4u)
Vp1db p1d_b_source 0 pulse(0 {vdd} 2003n 1n 1n 2003n 4u)
Vp2 p2_source 0 pulse(0 {vdd} 2005n 1n 1n 1995n 4u)
Vp2b p2_b_source 0 pulse({vdd} 0 2005n 1n 1n 1995n 4u)
Vp2d p2d_source 0 pulse(0 {vdd} 2007n 1n 1n 1995n 4u)
Vp2db p2d_b_source 0 pulse({vdd} 0 2007n 1n 1n 1995n 4u)
Rp1 p1_source p1 1k
Rp1b p1_b_source p1_b 1k
Rp1d p1d_source p1d 1k
Rp1db p1d_b_source p1d_b 1k
Rp2 p2_source p2 1k
Rp2b p2_b_source p2_b 1k
Rp2d p2d_source p2d 1k
Rp2db p2d_b_source p2d_b 1k

* Reset for two cycles, then dVBE dVBE VBE dVBE VBE dVBE dVBE VBE, then power-down.
* Reset, vbe and the unit pass their latches 15 ns into phase 1. The DEM unit
* moves on after every dVBE cycle, whose split swaps with p2d.
vpwr pwr_source 0 pwl(0n {vdd} 40015n {vdd} 40016n 0)
vpwrb pwr_b_source 0 pwl(0n 0 40015n 0 40016n {vdd})
vrst rst_source 0 pwl(0n {vdd} 8015n {vdd} 8016n 0)
vrstb rst_b_source 0 pwl(0n 0 8015n 0 8016n {vdd})
vvbe vbe_source 0 pwl(0n 0 16015n 0 16016n {vdd} 20015n {vdd} 20016n 0 24015n 0 24016n {vdd}
+ 28015n {vdd} 28016n 0 36015n 0 36016n {vdd} 40015n {vdd} 40016n 0)
vvbeb vbe_b_source 0 pwl(0n {vdd} 16015n {vdd} 16016n 0 20015n 0 20016n {vdd} 24015n {vdd} 24016n 0
+ 28015n 0 28016n {vdd} 36015n {vdd} 36016n 0 40015n 0 40016n {vdd})
vsl0 sl0_source 0 pwl(0n {vdd} 2007n {vdd} 2008n 0 4003n 0 4004n {vdd} 4015n {vdd} 4016n 0 6007n 0
+ 6008n {vdd} 8003n {vdd} 8004n 0 10007n 0 10008n {vdd} 12003n {vdd} 12004n 0 14007n 0 14008n {vdd}
+ 16003n {vdd} 16004n 0 22007n 0 22008n {vdd} 24003n {vdd} 24004n 0 30007n 0 30008n {vdd}
+ 32003n {vdd} 32004n 0 32015n 0 32016n {vdd} 34007n {vdd} 34008n 0 36003n 0 36004n {vdd}
+ 36015n {vdd} 36016n 0 40015n 0 40016n {vdd} 42007n {vdd} 42008n 0)
vsl0b sl0_b_source 0 pwl(0n 0 2007n 0 2008n {vdd} 4003n {vdd} 4004n 0 4015n 0 4016n {vdd}
+ 6007n {vdd} 6008n 0 8003n 0 8004n {vdd} 10007n {vdd} 10008n 0 12003n 0 12004n {vdd} 14007n {vdd}
+ 14008n 0 16003n 0 16004n {vdd} 22007n {vdd} 22008n 0 24003n 0 24004n {vdd} 30007n {vdd} 30008n 0
+ 32003n 0 32004n {vdd} 32015n {vdd} 32016n 0 34007n 0 34008n {vdd} 36003n {vdd} 36004n 0 36015n 0
+ 36016n {vdd} 40015n {vdd} 40016n 0 42007n 0 42008n {vdd})
vsl1 sl1_source 0 pwl(0n 0 2007n 0 2008n {vdd} 4003n {vdd} 4004n 0 4015n 0 4016n {vdd} 6007n {vdd}
+ 6008n 0 8003n 0 8004n {vdd} 8015n {vdd} 8016n 0 10007n 0 10008n {vdd} 12003n {vdd} 12004n 0
+ 14007n 0 14008n {vdd} 16003n {vdd} 16004n 0 22007n 0 22008n {vdd} 24003n {vdd} 24004n 0 30007n 0
+ 30008n {vdd} 32003n {vdd} 32004n 0 34007n 0 34008n {vdd} 36003n {vdd} 36004n 0 36015n 0
+ 36016n {vdd} 40015n {vdd} 40016n 0 42007n 0 42008n {vdd})
vsl1b sl1_b_source 0 pwl(0n {vdd} 2007n {vdd} 2008n 0 4003n 0 4004n {vdd} 4015n {vdd} 4016n 0
+ 6007n 0 6008n {vdd} 8003n {vdd} 8004n 0 8015n 0 8016n {vdd} 10007n {vdd} 10008n 0 12003n 0
+ 12004n {vdd} 14007n {vdd} 14008n 0 16003n 0 16004n {vdd} 22007n {vdd} 22008n 0 24003n 0
+ 24004n {vdd} 30007n {vdd} 30008n 0 32003n 0 32004n {vdd} 34007n {vdd} 34008n 0 36003n 0
+ 36004n {vdd} 36015n {vdd} 36016n 0 40015n 0 40016n {vdd} 42007n {vdd} 42008n 0)
vsl2 sl2_source 0 pwl(0n 0 2007n 0 2008n {vdd} 4003n {vdd} 4004n 0 6007n 0 6008n {vdd} 8003n {vdd}
+ 8004n 0 8015n 0 8016n {vdd} 10007n {vdd} 10008n 0 12003n 0 12004n {vdd} 12015n {vdd} 12016n 0
+ 14007n 0 14008n {vdd} 16003n {vdd} 16004n 0 22007n 0 22008n {vdd} 24003n {vdd} 24004n 0 30007n 0
+ 30008n {vdd} 32003n {vdd} 32004n 0 34007n 0 34008n {vdd} 36003n {vdd} 36004n 0 42007n 0
+ 42008n {vdd})
vsl2b sl2_b_source 0 pwl(0n {vdd} 2007n {vdd} 2008n 0 4003n 0 4004n {vdd} 6007n {vdd} 6008n 0
+ 8003n 0 8004n {vdd} 8015n {vdd} 8016n 0 10007n 0 10008n {vdd} 12003n {vdd} 12004n 0 12015n 0
+ 12016n {vdd} 14007n {vdd} 14008n 0 16003n 0 16004n {vdd} 22007n {vdd} 22008n 0 24003n 0
+ 24004n {vdd} 30007n {vdd} 30008n 0 32003n 0 32004n {vdd} 34007n {vdd} 34008n 0 36003n 0
+ 36004n {vdd} 42007n {vdd} 42008n 0)
vsl3 sl3_source 0 pwl(0n 0 2007n 0 2008n {vdd} 4003n {vdd} 4004n 0 6007n 0 6008n {vdd} 8003n {vdd}
+ 8004n 0 10007n 0 10008n {vdd} 12003n {vdd} 12004n 0 12015n 0 12016n {vdd} 14007n {vdd} 14008n 0
+ 16003n 0 16004n {vdd} 16015n {vdd} 16016n 0 22007n 0 22008n {vdd} 24003n {vdd} 24004n 0 30007n 0
+ 30008n {vdd} 32003n {vdd} 32004n 0 34007n 0 34008n {vdd} 36003n {vdd} 36004n 0 42007n 0
+ 42008n {vdd})
vsl3b sl3_b_source 0 pwl(0n {vdd} 2007n {vdd} 2008n 0 4003n 0 4004n {vdd} 6007n {vdd} 6008n 0
+ 8003n 0 8004n {vdd} 10007n {vdd} 10008n 0 12003n 0 12004n {vdd} 12015n {vdd} 12016n 0 14007n 0
+ 14008n {vdd} 16003n {vdd} 16004n 0 16015n 0 16016n {vdd} 22007n {vdd} 22008n 0 24003n 0
+ 24004n {vdd} 30007n {vdd} 30008n 0 32003n 0 32004n {vdd} 34007n {vdd} 34008n 0 36003n 0
+ 36004n {vdd} 42007n {vdd} 42008n 0)
vsl4 sl4_source 0 pwl(0n 0 2007n 0 2008n {vdd} 4003n {vdd} 4004n 0 6007n 0 6008n {vdd} 8003n {vdd}
+ 8004n 0 10007n 0 10008n {vdd} 12003n {vdd} 12004n 0 14007n 0 14008n {vdd} 16003n {vdd} 16004n 0
+ 16015n 0 16016n {vdd} 22007n {vdd} 22008n 0 24003n 0 24004n {vdd} 24015n {vdd} 24016n 0 30007n 0
+ 30008n {vdd} 32003n {vdd} 32004n 0 34007n 0 34008n {vdd} 36003n {vdd} 36004n 0 42007n 0
+ 42008n {vdd})
vsl4b sl4_b_source 0 pwl(0n {vdd} 2007n {vdd} 2008n 0 4003n 0 4004n {vdd} 6007n {vdd} 6008n 0
+ 8003n 0 8004n {vdd} 10007n {vdd} 10008n 0 12003n 0 12004n {vdd} 14007n {vdd} 14008n 0 16003n 0
+ 16004n {vdd} 16015n {vdd} 16016n 0 22007n 0 22008n {vdd} 24003n {vdd} 24004n 0 24015n 0
+ 24016n {vdd} 30007n {vdd} 30008n 0 32003n 0 32004n {vdd} 34007n {vdd} 34008n 0 36003n 0
+ 36004n {vdd} 42007n {vdd} 42008n 0)
vsl5 sl5_source 0 pwl(0n 0 2007n 0 2008n {vdd} 4003n {vdd} 4004n 0 6007n 0 6008n {vdd} 8003n {vdd}
+ 8004n 0 10007n 0 10008n {vdd} 12003n {vdd} 12004n 0 14007n 0 14008n {vdd} 16003n {vdd} 16004n 0
+ 22007n 0 22008n {vdd} 24003n {vdd} 24004n 0 24015n 0 24016n {vdd} 30007n {vdd} 30008n 0 32003n 0
+ 32004n {vdd} 32015n {vdd} 32016n 0 34007n 0 34008n {vdd} 36003n {vdd} 36004n 0 42007n 0
+ 42008n {vdd})
vsl5b sl5_b_source 0 pwl(0n {vdd} 2007n {vdd} 2008n 0 4003n 0 4004n {vdd} 6007n {vdd} 6008n 0
+ 8003n 0 8004n {vdd} 10007n {vdd} 10008n 0 12003n 0 12004n {vdd} 14007n {vdd} 14008n 0 16003n 0
+ 16004n {vdd} 22007n {vdd} 22008n 0 24003n 0 24004n {vdd} 24015n {vdd} 24016n 0 30007n 0
+ 30008n {vdd} 32003n {vdd} 32004n 0 32015n 0 32016n {vdd} 34007n {vdd} 34008n 0 36003n 0
+ 36004n {vdd} 42007n {vdd} 42008n 0)

* The strobe rises once p2 has fallen, from the first cycle out of reset, and
* falls at the falling clock edge and in power-down.
vstrb strb_source 0 pwl(0n 0 8016n 0 8017n {vdd} 10000n {vdd} 10001n 0 12003n 0 12004n {vdd}
+ 14000n {vdd} 14001n 0 16003n 0 16004n {vdd} 18000n {vdd} 18001n 0 20003n 0 20004n {vdd}
+ 22000n {vdd} 22001n 0 24003n 0 24004n {vdd} 26000n {vdd} 26001n 0 28003n 0 28004n {vdd}
+ 30000n {vdd} 30001n 0 32003n 0 32004n {vdd} 34000n {vdd} 34001n 0 36003n 0 36004n {vdd}
+ 38000n {vdd} 38001n 0 40003n 0 40004n {vdd} 40016n {vdd} 40017n 0)

rpwr pwr_source pwr 1k
rpwr_b pwr_b_source pwr_b 1k
rrst rst_source rst 1k
rrst_b rst_b_source rst_b 1k
rstrb strb_source strb 1k
rvbe vbe_source vbe 1k
rvbe_b vbe_b_source vbe_b 1k
rsl0 sl0_source sl0 1k
rsl1 sl1_source sl1 1k
rsl2 sl2_source sl2 1k
rsl3 sl3_source sl3 1k
rsl4 sl4_source sl4 1k
rsl5 sl5_source sl5 1k
rsl0_b sl0_b_source sl0_b 1k
rsl1_b sl1_b_source sl1_b 1k
rsl2_b sl2_b_source sl2_b 1k
rsl3_b sl3_b_source sl3_b 1k
rsl4_b sl4_b_source sl4_b 1k
rsl5_b sl5_b_source sl5_b 1k

* trim code 29
Vhi hi 0 {vdd}
Rtr0 hi tr0 1k
Rtr1 0 tr1 1k
Rtr2 hi tr2 1k
Rtr3 hi tr3 1k
Rtr4 hi tr4 1k
Rtr5 0 tr5 1k
Rtr0b 0 tr0_b 1k
Rtr1b hi tr1_b 1k
Rtr2b 0 tr2_b 1k
Rtr3b 0 tr3_b 1k
Rtr4b 0 tr4_b 1k
Rtr5b hi tr5_b 1k

Xcore vddc 0 pwr pwr_b ibc sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b
+ tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b vl vr bjt_core
Xi1 vdda1 0 pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b vbe vbe_b vl vr vcm ibi1 y1p y1n integrator1
Xi2 vdda2 0 pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b y1p y1n vcm ibi2 y2p y2n sump sumn integrator2

* comparator
Xcmp vddcmp 0 vddd 0 pwr pwr_b strb sump sumn ibcmp comp comparator
Xcomp comp 0 cparasitic C=5f

* wire loads between the blocks, as in sensor_frontend
Xw_vl vl 0 cparasitic C=20f
Xw_vr vr 0 cparasitic C=20f
Xw_y1p y1p 0 cparasitic C=15f
Xw_y1n y1n 0 cparasitic C=15f
Xw_sump sump 0 cparasitic C=10f
Xw_sumn sumn 0 cparasitic C=10f
Xw_vcm vcm 0 cparasitic C=30f
Xw_ibc ibc 0 cparasitic C=15f
Xw_ibi1 ibi1 0 cparasitic C=15f
Xw_ibi2 ibi2 0 cparasitic C=15f
Xw_ibcmp ibcmp 0 cparasitic C=15f

.nodeset v(y1p)=1.2 v(y1n)=1.2 v(xi1.sa)=1.2 v(xi1.sb)=1.2 v(xi1.ctl)=0.72 v(xi1.tail)=2.0
.nodeset v(y2p)=1.2 v(y2n)=1.2 v(xi2.s2a)=1.2 v(xi2.s2b)=1.2 v(xi2.ctl)=0.72 v(xi2.tail)=2.0
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}
.control
save y1p y1n y2p y2n sump sumn vl vdd1#branch vdd2#branch
tran 2n 44u 0 20n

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
meas tran sum_held find sumd at=20006n
let det = y1_3*y2_4 - y1_4*y2_3
let k1 = (sum_3*y2_4 - sum_4*y2_3)/det
let k2 = (y1_3*sum_4 - y1_4*sum_3)/det
let sum_kick_mv = 1e3*(sum_held - sum_4)

* common mode at the end of the last phase 2
meas tran cm1p find v(y1p) at=39990n
meas tran cm1n find v(y1n) at=39990n
meas tran cm2p find v(y2p) at=39990n
meas tran cm2n find v(y2n) at=39990n
let cm1_v = (cm1p + cm1n)/2
let cm2_v = (cm2p + cm2n)/2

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
