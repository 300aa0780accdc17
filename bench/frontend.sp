* frontend: bias, core, integrators and comparator over six modulator cycles

.include ../spice/sensor_frontend.sp

* supplies
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* powered, trim code 29
vhi hi 0 {vdd}
rpwr hi pwr 1k
rpwrb 0 pwr_b 1k
rtr0 hi tr0 1k
rtr1 0 tr1 1k
rtr2 hi tr2 1k
rtr3 hi tr3 1k
rtr4 hi tr4 1k
rtr5 0 tr5 1k
rtr0b 0 tr0_b 1k
rtr1b hi tr1_b 1k
rtr2b 0 tr2_b 1k
rtr3b 0 tr3_b 1k
rtr4b 0 tr4_b 1k
rtr5b hi tr5_b 1k

* Phases as the switch drivers make them, cycle k starting at 4k us. The run
* starts from an operating point in phase 1 of the first reset cycle, because
* the bias start-up would cost more CPU than the six cycles, and with every
* phase low several capacitor nodes have no dc path.
vp1 p1_source 0 pulse({vdd} 0 2001n 1n 1n 2003n 4u)
vp1b p1_b_source 0 pulse(0 {vdd} 2001n 1n 1n 2003n 4u)
vp1d p1d_source 0 pulse({vdd} 0 2003n 1n 1n 2003n 4u)
vp1db p1d_b_source 0 pulse(0 {vdd} 2003n 1n 1n 2003n 4u)
vp2 p2_source 0 pulse(0 {vdd} 2005n 1n 1n 1995n 4u)
vp2b p2_b_source 0 pulse({vdd} 0 2005n 1n 1n 1995n 4u)
vp2d p2d_source 0 pulse(0 {vdd} 2007n 1n 1n 1995n 4u)
vp2db p2d_b_source 0 pulse({vdd} 0 2007n 1n 1n 1995n 4u)

* Two reset cycles, then dVBE, dVBE, VBE, dVBE, VBE, VBE. Reset, vbe, chop and
* the unit pass their latches 15 ns into phase 1. The DEM unit moves on after
* every dVBE cycle, whose split swaps with p2d, and chop toggles every second
* cycle. The strobe rises once p2 has fallen, from the first cycle out of reset.
vrst rst_source 0 pwl(0n {vdd} 8015n {vdd} 8016n 0)
vrstb rst_b_source 0 pwl(0n 0 8015n 0 8016n {vdd})
vstrb strb_source 0 pwl(0n 0 8016n 0 8017n {vdd} 10000n {vdd} 10001n 0 12003n 0 12004n {vdd}
+ 14000n {vdd} 14001n 0 16003n 0 16004n {vdd} 18000n {vdd} 18001n 0 20003n 0 20004n {vdd}
+ 22000n {vdd} 22001n 0 24003n 0 24004n {vdd} 26000n {vdd} 26001n 0 28003n 0 28004n {vdd}
+ 30000n {vdd} 30001n 0)
vvbe vbe_source 0 pwl(0n 0 16015n 0 16016n {vdd} 20015n {vdd} 20016n 0 24015n 0 24016n {vdd})
vvbeb vbe_b_source 0 pwl(0n {vdd} 16015n {vdd} 16016n 0 20015n 0 20016n {vdd} 24015n {vdd} 24016n 0)
vchp chp_source 0 pwl(0n 0 8015n 0 8016n {vdd} 16015n {vdd} 16016n 0 24015n 0 24016n {vdd})
vchpb chp_b_source 0 pwl(0n {vdd} 8015n {vdd} 8016n 0 16015n 0 16016n {vdd} 24015n {vdd} 24016n 0)
vsl0 sl0_source 0 pwl(0n {vdd} 2007n {vdd} 2008n 0 4003n 0 4004n {vdd} 4015n {vdd} 4016n 0 6007n 0
+ 6008n {vdd} 8003n {vdd} 8004n 0 10007n 0 10008n {vdd} 12003n {vdd} 12004n 0 14007n 0 14008n {vdd}
+ 16003n {vdd} 16004n 0 22007n 0 22008n {vdd} 24003n {vdd} 24004n 0)
vsl0b sl0_b_source 0 pwl(0n 0 2007n 0 2008n {vdd} 4003n {vdd} 4004n 0 4015n 0 4016n {vdd}
+ 6007n {vdd} 6008n 0 8003n 0 8004n {vdd} 10007n {vdd} 10008n 0 12003n 0 12004n {vdd} 14007n {vdd}
+ 14008n 0 16003n 0 16004n {vdd} 22007n {vdd} 22008n 0 24003n 0 24004n {vdd})
vsl1 sl1_source 0 pwl(0n 0 2007n 0 2008n {vdd} 4003n {vdd} 4004n 0 4015n 0 4016n {vdd} 6007n {vdd}
+ 6008n 0 8003n 0 8004n {vdd} 8015n {vdd} 8016n 0 10007n 0 10008n {vdd} 12003n {vdd} 12004n 0
+ 14007n 0 14008n {vdd} 16003n {vdd} 16004n 0 22007n 0 22008n {vdd} 24003n {vdd} 24004n 0)
vsl1b sl1_b_source 0 pwl(0n {vdd} 2007n {vdd} 2008n 0 4003n 0 4004n {vdd} 4015n {vdd} 4016n 0
+ 6007n 0 6008n {vdd} 8003n {vdd} 8004n 0 8015n 0 8016n {vdd} 10007n {vdd} 10008n 0 12003n 0
+ 12004n {vdd} 14007n {vdd} 14008n 0 16003n 0 16004n {vdd} 22007n {vdd} 22008n 0 24003n 0
+ 24004n {vdd})
vsl2 sl2_source 0 pwl(0n 0 2007n 0 2008n {vdd} 4003n {vdd} 4004n 0 6007n 0 6008n {vdd} 8003n {vdd}
+ 8004n 0 8015n 0 8016n {vdd} 10007n {vdd} 10008n 0 12003n 0 12004n {vdd} 12015n {vdd} 12016n 0
+ 14007n 0 14008n {vdd} 16003n {vdd} 16004n 0 22007n 0 22008n {vdd} 24003n {vdd} 24004n 0)
vsl2b sl2_b_source 0 pwl(0n {vdd} 2007n {vdd} 2008n 0 4003n 0 4004n {vdd} 6007n {vdd} 6008n 0
+ 8003n 0 8004n {vdd} 8015n {vdd} 8016n 0 10007n 0 10008n {vdd} 12003n {vdd} 12004n 0 12015n 0
+ 12016n {vdd} 14007n {vdd} 14008n 0 16003n 0 16004n {vdd} 22007n {vdd} 22008n 0 24003n 0
+ 24004n {vdd})
vsl3 sl3_source 0 pwl(0n 0 2007n 0 2008n {vdd} 4003n {vdd} 4004n 0 6007n 0 6008n {vdd} 8003n {vdd}
+ 8004n 0 10007n 0 10008n {vdd} 12003n {vdd} 12004n 0 12015n 0 12016n {vdd} 14007n {vdd} 14008n 0
+ 16003n 0 16004n {vdd} 16015n {vdd} 16016n 0 22007n 0 22008n {vdd} 24003n {vdd} 24004n 0)
vsl3b sl3_b_source 0 pwl(0n {vdd} 2007n {vdd} 2008n 0 4003n 0 4004n {vdd} 6007n {vdd} 6008n 0
+ 8003n 0 8004n {vdd} 10007n {vdd} 10008n 0 12003n 0 12004n {vdd} 12015n {vdd} 12016n 0 14007n 0
+ 14008n {vdd} 16003n {vdd} 16004n 0 16015n 0 16016n {vdd} 22007n {vdd} 22008n 0 24003n 0
+ 24004n {vdd})
vsl4 sl4_source 0 pwl(0n 0 2007n 0 2008n {vdd} 4003n {vdd} 4004n 0 6007n 0 6008n {vdd} 8003n {vdd}
+ 8004n 0 10007n 0 10008n {vdd} 12003n {vdd} 12004n 0 14007n 0 14008n {vdd} 16003n {vdd} 16004n 0
+ 16015n 0 16016n {vdd} 22007n {vdd} 22008n 0 24003n 0 24004n {vdd} 24015n {vdd} 24016n 0)
vsl4b sl4_b_source 0 pwl(0n {vdd} 2007n {vdd} 2008n 0 4003n 0 4004n {vdd} 6007n {vdd} 6008n 0
+ 8003n 0 8004n {vdd} 10007n {vdd} 10008n 0 12003n 0 12004n {vdd} 14007n {vdd} 14008n 0 16003n 0
+ 16004n {vdd} 16015n {vdd} 16016n 0 22007n 0 22008n {vdd} 24003n {vdd} 24004n 0 24015n 0
+ 24016n {vdd})
vsl5 sl5_source 0 pwl(0n 0 2007n 0 2008n {vdd} 4003n {vdd} 4004n 0 6007n 0 6008n {vdd} 8003n {vdd}
+ 8004n 0 10007n 0 10008n {vdd} 12003n {vdd} 12004n 0 14007n 0 14008n {vdd} 16003n {vdd} 16004n 0
+ 22007n 0 22008n {vdd} 24003n {vdd} 24004n 0 24015n 0 24016n {vdd})
vsl5b sl5_b_source 0 pwl(0n {vdd} 2007n {vdd} 2008n 0 4003n 0 4004n {vdd} 6007n {vdd} 6008n 0
+ 8003n 0 8004n {vdd} 10007n {vdd} 10008n 0 12003n 0 12004n {vdd} 14007n {vdd} 14008n 0 16003n 0
+ 16004n {vdd} 22007n {vdd} 22008n 0 24003n 0 24004n {vdd} 24015n {vdd} 24016n 0)


rp1 p1_source p1 1k
rp1_b p1_b_source p1_b 1k
rp1d p1d_source p1d 1k
rp1d_b p1d_b_source p1d_b 1k
rp2 p2_source p2 1k
rp2_b p2_b_source p2_b 1k
rp2d p2d_source p2d 1k
rp2d_b p2d_b_source p2d_b 1k
rrst rst_source rst 1k
rrst_b rst_b_source rst_b 1k
rstrb strb_source strb 1k
rvbe vbe_source vbe 1k
rvbe_b vbe_b_source vbe_b 1k
rchp chp_source chp 1k
rchp_b chp_b_source chp_b 1k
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

xfe VDDA 0 VDDD 0 pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strb
+ vbe vbe_b chp chp_b sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b
+ tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b comp sensor_frontend

* controller input
xcomp comp 0 cparasitic C=5f

* die temperature, for the thermal voltage
btemp tdie 0 V=temper

.nodeset v(xfe.xbias.xamp.vp)={vdd-1.09} v(xfe.xbias.xamp.vpc)={vdd-1.8} v(xfe.xbias.xamp.nb)=0.93 v(xfe.xbias.xamp.nbc)=1.2
.nodeset v(xfe.xbias.xamp.sense)={vdd} v(xfe.xbias.xamp.kick)=0 v(xfe.xbias.xamp.follow)=2.1
.nodeset v(xfe.y1p)=1.2 v(xfe.y1n)=1.2 v(xfe.xint1.sa)=1.2 v(xfe.xint1.sb)=1.2 v(xfe.xint1.ctl)=0.72 v(xfe.xint1.tail)=2.0
.nodeset v(xfe.y2p)=1.2 v(xfe.y2n)=1.2 v(xfe.xint2.s2a)=1.2 v(xfe.xint2.s2b)=1.2 v(xfe.xint2.ctl)=0.72 v(xfe.xint2.tail)=2.0
.nodeset v(xfe.xcmp.q)=0 v(xfe.xcmp.qb)={vdd}

.control
* Where Newton and gmin stepping fail from the nodesets, the operating point is
* taken from a transient of 15 us with the supplies ramped up in 3 us, so the
* start-up kicks the bias as it does at power-up. Source stepping is left out,
* because it heads for the bias's zero-current state, where the npn13G2
* self-heating model returns NaN. Gmin stepping stays, so the run costs what
* it did wherever it converged.
optran 1 1 0 5n 15u 3u

save xfe.vl xfe.vr xfe.xint1.sa xfe.xint1.sb tdie
tran 1n 32.05u 0 100n

let finished = time[length(time) - 1] ge 32u
let vt = 8.617333e-5*(v(tdie)[0] + 273.15)
let index = vector(length(time))
let vln = v(xfe.vl)
let vrn = v(xfe.vr)
let san = v(xfe.xint1.sa)
let sbn = v(xfe.xint1.sb)

* Each phase from the release on runs from the end of the phase before to its
* own end, 1 ns before the next top-plate switch opens. A node's settled levels
* are its values at those two ends. Its excursion is how far it goes outside
* the range they span, and its dip how far it falls below the lower one.
let excursion = vector(4)*0
let dip = vector(4)*0
let i = 0
foreach node vln vrn san sbn
  let trace = $node
  let j = 0
  while j lt 12
    let t1 = 8u + j*2u
    let t2 = t1 + 2u
    let inside = (time ge t1) and (time le t2)
    let k = vecmax((time le t1)*index)
    let a = trace[k] + (trace[k + 1] - trace[k])*(t1 - time[k])/(time[k + 1] - time[k])
    let k = vecmax((time le t2)*index)
    let b = trace[k] + (trace[k + 1] - trace[k])*(t2 - time[k])/(time[k + 1] - time[k])
    let low = vecmin(trace*inside + 10*(1 - inside))
    let high = vecmax(trace*inside - 10*(1 - inside))
    let below_mv = 1e3*((a + b - abs(a - b))/2 - low)
    let above_mv = 1e3*(high - (a + b + abs(a - b))/2)
    echo phase $&j $node below $&below_mv above $&above_mv mV
    let dip[i] = (dip[i] + below_mv + abs(dip[i] - below_mv))/2
    let excursion[i] = (excursion[i] + below_mv + abs(excursion[i] - below_mv))/2
    let excursion[i] = (excursion[i] + above_mv + abs(excursion[i] - above_mv))/2
    let j = j + 1
  end
  let i = i + 1
end

* The current shares are estimates from VBE, I/Iset = exp(-dV/VT), because
* signoff renumbers the devices and their currents can't be probed.
let vl_exc_mv = excursion[0]
let vr_exc_mv = excursion[1]
let sa_exc_mv = excursion[2]
let sb_exc_mv = excursion[3]
let ql_share = exp(-1e-3*dip[0]/vt)
let qr_share = exp(-1e-3*dip[1]/vt)
if finished
  echo "vl_exc_mv = $&vl_exc_mv"
  echo "vr_exc_mv = $&vr_exc_mv"
  echo "sa_exc_mv = $&sa_exc_mv"
  echo "sb_exc_mv = $&sb_exc_mv"
  echo "ql_share = $&ql_share"
  echo "qr_share = $&qr_share"
end
.endc
.end
