integ_offset: integrator1 residual offset after unity-gain sampling, no input

* supplies
vdd1 vdda1 0 {vdd}
vdd2 vdda2 0 {vdd}
vcm vcm0 0 1.2
rcm vcm0 vcm 1k

* 1 uA bias sinks, cascoded as in ptat_bias
vcas cas 0 1.2
ib1 s1 0 1u
xc1 ibi1 cas s1 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
ib2 s2 0 1u
xc2 ibi2 cas s2 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xcs1 s1 0 cparasitic C=10f
xcs2 s2 0 cparasitic C=10f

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

* Reset for one cycle, released 15 ns into phase 1, then dVBE cycles with
* the core held still, so no input charge moves
vpwr pwr 0 {vdd}
vpwrb pwr_b 0 0
vrst rst_source 0 pwl(0n {vdd} 4015n {vdd} 4016n 0)
vrstb rst_b_source 0 pwl(0n 0 4015n 0 4016n {vdd})
rrst rst_source rst 1k
rrstb rst_b_source rst_b 1k
vvbe vbe 0 0
vvbeb vbe_b 0 {vdd}

* vl and vr at the core's level, through the diode resistance of one unit
* and with the core's hold capacitors
vcore core 0 0.68
rl core vl 26k
rr core vr 26k
xhl vl 0 cap_cmim w=51.6e-6 l=51.6e-6 m=1
xhr vr 0 cap_cmim w=51.6e-6 l=51.6e-6 m=1

xi1 vdda1 0 pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b vbe vbe_b vl vr vcm ibi1 y1p y1n integrator1
xi2 vdda2 0 pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b y1p y1n vcm ibi2 y2p y2n sump sumn integrator2

* comparator inputs
xcp sump 0 cparasitic C=20f
xcn sumn 0 cparasitic C=20f

.nodeset v(y1p)=1.2 v(y1n)=1.2 v(xi1.sa)=1.2 v(xi1.sb)=1.2 v(xi1.ctl)=0.72 v(xi1.tail)=2.0
.nodeset v(y2p)=1.2 v(y2n)=1.2 v(xi2.s2a)=1.2 v(xi2.s2b)=1.2 v(xi2.ctl)=0.72 v(xi2.tail)=2.0

.control
save y1p y1n
tran 2n 16u 0 50n

* y1p - y1n at the end of phase 2, cycles 2 and 4
let y1d = v(y1p) - v(y1n)
meas tran first find y1d at=7990n
meas tran last find y1d at=15990n
let step = (last - first)/2

* Referred to OTA1's input through Cint1 over the 23 units on each summing
* node (3.045 pF over 23 x 151.6 fF)
let step_mv = step*1e3
let offset_mv = -step*1e3*3.045/(23*0.1516)
echo "step_mv = $&step_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
