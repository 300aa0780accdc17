integ_offset: integrator1 residual offset after unity-gain sampling, no input

* supplies
vdd1 vdda1 0 {vdd}
vdd2 vdda2 0 {vdd}
vddc vddc 0 {vdd}
vddcmp vddcmp 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm0 0 1.2
rcm vcm0 vcm 1k

* 1 uA bias sinks, cascoded as in ptat_bias. The core and comparator sinks are
* PTAT like ptat_bias, so the diode resistance on vl and vr follows the unit
* current as it does in the sensor.
vcas cas 0 1.2
ib1 s1 0 1u
xc1 ibi1 cas s1 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
ib2 s2 0 1u
xc2 ibi2 cas s2 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
bib3 s3 0 I=1u*(temper+273.15)/300.15
xc3 ibc cas s3 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
bib4 s4 0 I=1u*(temper+273.15)/300.15
xc4 ibcmp cas s4 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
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
* the core held still, so no input charge moves. vbe stays low, so the VBE
* groups stay on VSSA in both phases.
vpwr pwr 0 {vdd}
vpwrb pwr_b 0 0
vrst rst_source 0 pwl(0n {vdd} 4015n {vdd} 4016n 0)
vrstb rst_b_source 0 pwl(0n 0 4015n 0 4016n {vdd})
rrst rst_source rst 1k
rrstb rst_b_source rst_b 1k
vvbe vbe 0 0
vvbeb vbe_b 0 {vdd}

* The strobe rises at the reset release and then once p2 has fallen, and falls
* at the falling clock edge, as in the sensor.
vstrb strb_source 0 pwl(0n 0 4016n 0 4017n {vdd} 6000n {vdd} 6001n 0 8003n 0 8004n {vdd}
+ 10000n {vdd} 10001n 0 12003n 0 12004n {vdd} 14000n {vdd} 14001n 0)
rstrb strb_source strb 1k

* Core at trim code 29, held in the state of a VBE cycle: unit 0 alone on QL
* (vl) and the other five on QR (vr). A dVBE cycle would swap the split and
* move charge through the dVBE groups.
vhi hi 0 {vdd}
xcore vddc 0 pwr pwr_b ibc hi 0 0 0 0 0 0 hi hi hi hi hi
+ hi 0 hi hi hi 0 0 hi 0 0 0 hi vl vr bjt_core

xi1 vdda1 0 pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b vbe vbe_b vl vr vcm ibi1 y1p y1n integrator1
xi2 vdda2 0 pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b y1p y1n vcm ibi2 y2p y2n sump sumn integrator2

* comparator
xcmp vddcmp 0 vddd 0 pwr pwr_b strb sump sumn ibcmp comp comparator
xcomp comp 0 cparasitic C=5f

* wire loads between the blocks, as in sensor_frontend
xw_vl vl 0 cparasitic C=20f
xw_vr vr 0 cparasitic C=20f
xw_y1p y1p 0 cparasitic C=15f
xw_y1n y1n 0 cparasitic C=15f
xw_sump sump 0 cparasitic C=10f
xw_sumn sumn 0 cparasitic C=10f
xw_vcm vcm 0 cparasitic C=30f
xw_ibc ibc 0 cparasitic C=15f
xw_ibi1 ibi1 0 cparasitic C=15f
xw_ibi2 ibi2 0 cparasitic C=15f
xw_ibcmp ibcmp 0 cparasitic C=15f

.nodeset v(y1p)=1.2 v(y1n)=1.2 v(xi1.sa)=1.2 v(xi1.sb)=1.2 v(xi1.ctl)=0.72 v(xi1.tail)=2.0
.nodeset v(y2p)=1.2 v(y2n)=1.2 v(xi2.s2a)=1.2 v(xi2.s2b)=1.2 v(xi2.ctl)=0.72 v(xi2.tail)=2.0
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}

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
