* frontend: switch drivers, bias, core, integrators and comparator over six modulator cycles

.include ../spice/ondie_thermo.sp

* supplies, the kit buffers on the switched rail as in the sensor
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* clock, 5 ns edges through 1 kOhm, high at the operating point
* The clock is a behavioural trapezoid so that no source breakpoint falls on its
* edges, and vmark forces time points 2 ns before and 2 and 12 ns after each
* edge, as in the conversion bench (doc/notes/stall.md). A plain pulse clock
* stopped this run at tt with "timestep too small" in the bias pair 8 ns after
* the edge at 32 us.
bclk clk_source 0 v = {vddd} * max(time < 1u, max(0, min(1, min((time - 4u*floor(time/4u))/5n, (2.005u - time + 4u*floor(time/4u))/5n))))
rclk clk_source clk 1k
vmark mark 0 pwl(0 0 1998n 0 2002n 1 2012n 0 3998n 1 4002n 0 4012n 1 5998n 0 6002n 1 6012n 0 7998n 1 8002n 0
+ 8012n 1 9998n 0 10002n 1 10012n 0 11998n 1 12002n 0 12012n 1 13998n 0 14002n 1 14012n 0 15998n 1 16002n 0
+ 16012n 1 17998n 0 18002n 1 18012n 0 19998n 1 20002n 0 20012n 1 21998n 0 22002n 1 22012n 0 23998n 1 24002n 0
+ 24012n 1 25998n 0 26002n 1 26012n 0 27998n 1 28002n 0 28012n 1 29998n 0 30002n 1 30012n 0 31998n 1)
rmark mark 0 1meg

* Controller outputs at VDDD, cycle k starting at the rising clock edge at 4k us.
* The run starts from an operating point in phase 1 of the first of two reset
* cycles, because the bias start-up would cost more CPU than the six cycles,
* and with every phase low several capacitor nodes have no dc path. Then come
* dVBE, dVBE, VBE, dVBE, VBE, VBE. Reset, unit and chop move 3 ns after the
* rising edge like the controller's flip-flops, and sel_vbe 15 ns after it like
* a decision through the comparator. The DEM unit moves on after every dVBE
* cycle and chop toggles every second cycle. The edges are those of the
* controller's output bridges, 150 ps, and each output passes a kit buffer.
vhigh high 0 {vddd}
vint_rst int_rst_source 0 pwl(0 {vddd} 8003n {vddd} 8003.15n 0)
vsel_vbe sel_vbe_source 0 pwl(0 0 16015n 0 16015.15n {vddd} 20015n {vddd} 20015.15n 0 24015n 0 24015.15n {vddd})
vchop chop_source 0 pwl(0 0 8003n 0 8003.15n {vddd} 16003n {vddd} 16003.15n 0 24003n 0 24003.15n {vddd})
vunit0 unit0_source 0 pwl(0 {vddd} 4003n {vddd} 4003.15n 0)
vunit1 unit1_source 0 pwl(0 0 4003n 0 4003.15n {vddd} 8003n {vddd} 8003.15n 0)
vunit2 unit2_source 0 pwl(0 0 8003n 0 8003.15n {vddd} 12003n {vddd} 12003.15n 0)
vunit3 unit3_source 0 pwl(0 0 12003n 0 12003.15n {vddd} 16003n {vddd} 16003.15n 0)
vunit4 unit4_source 0 pwl(0 0 16003n 0 16003.15n {vddd} 24003n {vddd} 24003.15n 0)
vunit5 unit5_source 0 pwl(0 0 24003n 0 24003.15n {vddd})

xbuf_pwr_on pwr_on high VDDC 0 sg13g2_buf_1
xbuf_run run high VDDC 0 sg13g2_buf_1
xbuf_int_rst int_rst int_rst_source VDDC 0 sg13g2_buf_1
xbuf_sel_vbe sel_vbe sel_vbe_source VDDC 0 sg13g2_buf_1
xbuf_unit0 unit0 unit0_source VDDC 0 sg13g2_buf_1
xbuf_unit1 unit1 unit1_source VDDC 0 sg13g2_buf_1
xbuf_unit2 unit2 unit2_source VDDC 0 sg13g2_buf_1
xbuf_unit3 unit3 unit3_source VDDC 0 sg13g2_buf_1
xbuf_unit4 unit4 unit4_source VDDC 0 sg13g2_buf_1
xbuf_unit5 unit5 unit5_source VDDC 0 sg13g2_buf_1
xbuf_chop chop chop_source VDDC 0 sg13g2_buf_1

* trim code 29 from the pins, as in the conversion bench
rtrim0 trim0 VDDD 1k
rtrim1 trim1 0 1k
rtrim2 trim2 VDDD 1k
rtrim3 trim3 VDDD 1k
rtrim4 trim4 VDDD 1k
rtrim5 trim5 0 1k

* en held high, so power_switch passes the clock and holds VDDC up
ven en_source 0 {vddd}
ren en_source en 1k

xdut VDDA 0 VDDD 0 VDDC clk en clkc por_n run pwr_on int_rst sel_vbe unit0 unit1 unit2 unit3 unit4 unit5 chop
+ trim0 trim1 trim2 trim3 trim4 trim5 comp ondie_thermo

* controller input
xcomp comp 0 cparasitic C=5f

* die temperature, for the thermal voltage
btemp tdie 0 V=temper

.nodeset v(xdut.xfrontend.xbias.xamp.vp)={vdd-1.09} v(xdut.xfrontend.xbias.xamp.vpc)={vdd-1.8} v(xdut.xfrontend.xbias.xamp.nb)=0.93 v(xdut.xfrontend.xbias.xamp.nbc)=1.2
.nodeset v(xdut.xfrontend.xbias.xamp.sense)={vdd} v(xdut.xfrontend.xbias.xamp.kick)=0 v(xdut.xfrontend.xbias.xamp.follow)=2.1
.nodeset v(xdut.xfrontend.y1p)=1.2 v(xdut.xfrontend.y1n)=1.2 v(xdut.xfrontend.xint1.sa)=1.2 v(xdut.xfrontend.xint1.sb)=1.2 v(xdut.xfrontend.xint1.ctl)=0.72 v(xdut.xfrontend.xint1.tail)=2.0
.nodeset v(xdut.xfrontend.y2p)=1.2 v(xdut.xfrontend.y2n)=1.2 v(xdut.xfrontend.xint2.s2a)=1.2 v(xdut.xfrontend.xint2.s2b)=1.2 v(xdut.xfrontend.xint2.ctl)=0.72 v(xdut.xfrontend.xint2.tail)=2.0
.nodeset v(xdut.xfrontend.xcmp.q)=0 v(xdut.xfrontend.xcmp.qb)={vdd}

* Go straight to gmin stepping, because with the switch drivers' latches the plain
* Newton start did not converge at ss_cold.
.option noopiter

* The run latch of the clock gate is closed while the clock is high, so the
* operating point holds it set, as if run had been taken in the cycle before.
* Given as a nodeset, it fell to reset at ff_hot, and with no phase high the
* operating point failed.
.ic v(xdut.xdrivers.phi1_en)={vdd} v(xdut.xdrivers.phi1_en_b)=0

* The power-on reset of power_switch has passed, as it has one cycle after en
* rose, so por_n and iso are high at the operating point.
.ic v(xdut.xpower.q)={vddd} v(xdut.xpower.slave)=0

.control
* Where gmin stepping fails from the nodesets, the operating point is taken from
* a transient of 15 us with the supplies ramped up in 3 us, so the start-up kicks
* the bias as it does at power-up. Source stepping is left out, because it heads
* for the bias's zero-current state, where the npn13G2 self-heating model returns
* NaN. The first entry keeps noopiter.
optran 0 1 0 5n 15u 3u

save xdut.xfrontend.vl xdut.xfrontend.vr xdut.xfrontend.xint1.sa xdut.xfrontend.xint1.sb tdie
tran 1n 32.001u 0 100n

let finished = time[length(time) - 1] ge 32u
let vt = 8.617333e-5*(v(tdie)[0] + 273.15)
let index = vector(length(time))
let vln = v(xdut.xfrontend.vl)
let vrn = v(xdut.xfrontend.vr)
let san = v(xdut.xfrontend.xint1.sa)
let sbn = v(xdut.xfrontend.xint1.sb)

* Each phase from the release on runs from one clock edge to the next, about
* 5 ns before the drivers open its top-plate switches. A node's settled levels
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
