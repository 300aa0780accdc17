* First-integrator OTA, differential loop gain in phase 2 with its real loads

* supplies and references
VDD VDDA 0 {vdd}
Vhi hi 0 {vdd}
Vcm vcm0 0 1.2
Rcm vcm0 vcm 1k
Vl vl0 0 0.62
Rl vl0 vl 1k
Vr vr0 0 0.66
Rr vr0 vr 1k

* 1 uA bias sinks, cascoded as in ptat_bias
Vcas cas 0 1.2
Ib1 s1 0 1u
Xc1 ibi1 cas s1 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Ib2 s2 0 1u
Xc2 ibi2 cas s2 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* phase 2 of a dVBE cycle. p2 is held low so that the Cint1 output switch is open
* and its replica below carries the loop through the probe.
Xi1 VDDA 0 hi 0 0 hi 0 hi 0 hi 0 hi hi 0 0 hi vl vr vcm ibi1 y1p y1n integrator1
Xi2 VDDA 0 hi 0 0 hi 0 hi 0 hi hi 0 hi 0 y1p y1n vcm ibi2 y2p y2n sump sumn integrator2

* comparator input
Ccp sump 0 20f
Ccn sumn 0 20f

* replica of the Cint1 output switch, closed
Xrn1 y1p hi brp 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xrp1 brp 0 y1p hi sg13_hv_pmos w=2u l=0.45u ng=1 m=1
Xrn2 y1n hi brn 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xrp2 brn 0 y1n hi sg13_hv_pmos w=2u l=0.45u ng=1 m=1

* probe, voltage and current injection
Vpp xi1.fa brp dc 0 ac 0
Ipp 0 xi1.fa dc 0 ac 0
Vpn xi1.fb brn dc 0 ac 0
Ipn 0 xi1.fb dc 0 ac 0

* The summing nodes, CMFB gates and sum nodes only hold charge in phase 2, so they
* get their operating point through inductors that are open at every frequency swept.
L1 y1p xi1.sa 1e9
L2 y1n xi1.sb 1e9
E1 ctl1 0 vol='v(y1p)/2+v(y1n)/2-v(vcm)+v(xi1.vbn)'
L3 ctl1 xi1.ctl 1e9
L4 y2p xi2.s2a 1e9
L5 y2n xi2.s2b 1e9
E2 ctl2 0 vol='v(y2p)/2+v(y2n)/2-v(vcm)+v(xi2.vbn)'
L6 ctl2 xi2.ctl 1e9
L7 vcm sump 1e9
L8 vcm sumn 1e9

.nodeset v(y1p)=1.2 v(y1n)=1.2 v(xi1.sa)=1.2 v(xi1.sb)=1.2 v(xi1.ctl)=0.72 v(xi1.tail)=2.0
.nodeset v(y2p)=1.2 v(y2n)=1.2 v(xi2.s2a)=1.2 v(xi2.s2b)=1.2 v(xi2.ctl)=0.72 v(xi2.tail)=2.0

.control
save xi1.fa y1p y1n xi1.sa xi1.sb vpp#branch

* differential voltage injection, then current injection
alter @vpp[acmag]=1
alter @vpn[acmag]=1
alter @vpn[acphase]=180
ac dec 20 10 1g
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=1
alter @ipn[acphase]=180
ac dec 20 10 1g

* loop gain from the two runs
let vr1 = ac1.xi1.fa
let i1 = -ac1.vpp#branch
let vr2 = ac2.xi1.fa
let zr = vr1/i1
let zl = vr2/vr1
let forward = 1 + zl/zr - 1/vr1
let loop = -forward*zr/(zr + zl)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase find loop_deg when loop_db=0

* The unwrapped phase can start a turn off, so it is referred to the 100 kHz value,
* where the loop is well inside its single-pole region.
meas ac phase_ref find loop_deg at=100k
let pm_deg = 180 + phase - 360*floor((phase_ref + 180)/360)
let ugf_mhz = ugf/1e6
let a0_db = db((ac1.y1p[0] - ac1.y1n[0])/(ac1.xi1.sa[0] - ac1.xi1.sb[0]))
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "a0_db = $&a0_db"
.endc
.end
