* First-integrator OTA, differential loop gain in phase 2 with its real loads

* supplies and references
VDD VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
Vhi hi 0 {vdd}
Vcm vcm0 0 1.2
Rcm vcm0 vcm 1k

* 1 uA bias sinks, cascoded as in ptat_bias. The core and comparator sinks scale
* with absolute temperature like ptat_bias, because the diode resistance on vl
* and vr follows the unit current.
Vcas cas 0 1.2
Ib1 s1 0 1u
Xc1 ibi1 cas s1 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Ib2 s2 0 1u
Xc2 ibi2 cas s2 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Bib3 s3 0 I=1u*(temper+273.15)/300.15
Xc3 ibc cas s3 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Bib4 s4 0 I=1u*(temper+273.15)/300.15
Xc4 ibcmp cas s4 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* Core at trim code 29 with unit 0 as the single unit. The first pair of runs is
* phase 2 of a dVBE cycle (five units on vl, one on vr, VBE groups on VSSA), the
* second phase 2 of a VBE cycle (one unit on vl, five on vr, bvn on vl).
Vsingle single 0 0
Vsingleb single_b 0 {vdd}
Vgroup group 0 {vdd}
Vgroupb group_b 0 0
Vvbe vbe 0 0
Vvbeb vbe_b 0 {vdd}
Xcore VDDA 0 hi 0 ibc single group group group group group single_b group_b group_b group_b group_b group_b
+ hi 0 hi hi hi 0 0 hi 0 0 0 hi vl vr bjt_core

* p2 of integrator1 is held low so that the Cint1 output switch is open and its
* replica below carries the loop through the probe
Xi1 VDDA 0 hi 0 0 hi 0 hi 0 hi 0 hi hi 0 vbe vbe_b vl vr vcm ibi1 y1p y1n integrator1
Xi2 VDDA 0 hi 0 0 hi 0 hi 0 hi hi 0 hi 0 y1p y1n vcm ibi2 y2p y2n sump sumn integrator2

* comparator tracking, strobe low
Xcmp VDDA 0 VDDD 0 hi 0 0 sump sumn ibcmp comp comparator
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
* get their operating point through inductors that are open at every frequency
* swept. Apart from these, the probe and the sources, every element is the kit's.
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

* A 10 GOhm shunt on every node lets the dc operating point converge. Without it
* ngspice falls back to a transient operating point, which the inductors never let
* settle (the common mode of y1 stayed near 1.0 V).
.option rshunt=1e10

.nodeset v(y1p)=1.2 v(y1n)=1.2 v(xi1.sa)=1.2 v(xi1.sb)=1.2 v(xi1.ctl)=0.72 v(xi1.tail)=1.85
.nodeset v(y2p)=1.2 v(y2n)=1.2 v(xi2.s2a)=1.2 v(xi2.s2b)=1.2 v(xi2.ctl)=0.72 v(xi2.tail)=1.85
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
save xi1.fa xi1.fb y1p y1n xi1.sa xi1.sb vpp#branch vpn#branch

* output common mode, which a transient operating point leaves away from 1.2 V
op
let cm1_v = (v(y1p) + v(y1n))/2
echo "cm1_v = $&cm1_v"

* dVBE cycle, differential voltage injection, then current injection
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

* VBE cycle, the same two runs
let high = @vhi[dc]
alter @vsingle[dc]=$&high
alter @vsingleb[dc]=0
alter @vgroup[dc]=0
alter @vgroupb[dc]=$&high
alter @vvbe[dc]=$&high
alter @vvbeb[dc]=0
alter @ipp[acmag]=0
alter @ipn[acmag]=0
alter @vpp[acmag]=1
alter @vpn[acmag]=1
ac dec 20 10 1g
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=1
ac dec 20 10 1g

* The two sides see different diode resistances, so the return ratio is taken
* from the differential halves of the probe voltage and current.
let vr1 = (ac1.xi1.fa - ac1.xi1.fb)/2
let zr = vr1/(-(ac1.vpp#branch - ac1.vpn#branch)/2)
let zl = ((ac2.xi1.fa - ac2.xi1.fb)/2)/vr1
let loop_dvbe = -(1 + zl/zr - 1/vr1)*zr/(zr + zl)
let vr1 = (ac3.xi1.fa - ac3.xi1.fb)/2
let zr = vr1/(-(ac3.vpp#branch - ac3.vpn#branch)/2)
let zl = ((ac4.xi1.fa - ac4.xi1.fb)/2)/vr1
let loop_vbe = -(1 + zl/zr - 1/vr1)*zr/(zr + zl)

* dVBE cycle
let loop_db = db(loop_dvbe)
let loop_deg = 180/pi*cph(loop_dvbe)
meas ac ugf_dvbe when loop_db=0
meas ac phase_dvbe find loop_deg when loop_db=0
meas ac phase_dvbe_ref find loop_deg at=100k

* VBE cycle
let loop_db = db(loop_vbe)
let loop_deg = 180/pi*cph(loop_vbe)
meas ac ugf_vbe when loop_db=0
meas ac phase_vbe find loop_deg when loop_db=0
meas ac phase_vbe_ref find loop_deg at=100k

* The unwrapped phase can start a turn off, so it is referred to the 100 kHz value,
* where the loop is well inside its single-pole region.
let pm_dvbe_deg = 180 + phase_dvbe - 360*floor((phase_dvbe_ref + 180)/360)
let pm_vbe_deg = 180 + phase_vbe - 360*floor((phase_vbe_ref + 180)/360)
let pm_deg = min(pm_dvbe_deg, pm_vbe_deg)
let ugf_dvbe_mhz = ugf_dvbe/1e6
let ugf_vbe_mhz = ugf_vbe/1e6
let a0_db = db((ac1.y1p[0] - ac1.y1n[0])/(ac1.xi1.sa[0] - ac1.xi1.sb[0]))
echo "pm_deg = $&pm_deg"
echo "pm_dvbe_deg = $&pm_dvbe_deg"
echo "pm_vbe_deg = $&pm_vbe_deg"
echo "ugf_dvbe_mhz = $&ugf_dvbe_mhz"
echo "ugf_vbe_mhz = $&ugf_vbe_mhz"
echo "a0_db = $&a0_db"
.endc
.end
