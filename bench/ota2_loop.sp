* Second-integrator OTA, differential loop gain in both phases with its real loads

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
Ib3 s3 0 1u
Xc3 ibi1b cas s3 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Ib4 s4 0 1u
Xc4 ibi2b cas s4 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Bib5 s5 0 I=1u*(temper+273.15)/300.15
Xc5 ibc cas s5 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Bib6 s6 0 I=1u*(temper+273.15)/300.15
Xc6 ibcb cas s6 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Bib7 s7 0 I=1u*(temper+273.15)/300.15
Xc7 ibcmp cas s7 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Bib8 s8 0 I=1u*(temper+273.15)/300.15
Xc8 ibcmpb cas s8 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* Both copies sit in a dVBE cycle at trim code 29, unit 0 single: in phase 2
* five units on vl and one on vr, in phase 1 the reverse. OTA1 drives y1 in
* closed loop, so the side of the core reaches OTA2 only weakly.
Xcore VDDA 0 hi 0 ibc 0 hi hi hi hi hi hi 0 0 0 0 0
+ hi 0 hi hi hi 0 0 hi 0 0 0 hi vl vr bjt_core
Xcoreb VDDA 0 hi 0 ibcb hi 0 0 0 0 0 0 hi hi hi hi hi
+ hi 0 hi hi hi 0 0 hi 0 0 0 hi wl wr bjt_core

* Integrator2 in phase 2 (holding, feedback factor near 1) and, as a second copy,
* in phase 1 (transfer). Both hold rst and rst_b low, which opens Cint2 and the CMFB
* sense switches, and their replicas below carry the loops through the probes.
Xa1 VDDA 0 hi 0 0 hi 0 hi 0 hi 0 hi hi 0 0 hi vl vr vcm ibi1 y1p y1n integrator1
Xa2 VDDA 0 hi 0 0 0 0 hi 0 hi hi 0 hi 0 y1p y1n vcm ibi2 y2p y2n sump sumn integrator2
Xb1 VDDA 0 hi 0 0 hi hi 0 hi 0 0 hi 0 hi 0 hi wl wr vcm ibi1b z1p z1n integrator1
Xb2 VDDA 0 hi 0 0 0 hi 0 hi 0 0 hi 0 hi z1p z1n vcm ibi2b z2p z2n zump zumn integrator2

* Comparators with the strobe low. In phase 1 the strobe is high in the sensor,
* but p1d ties the sum to vcm, which leaves the latch no dc solution except its
* balanced point, and the sum network is cut off from y2 then in any case.
Xcmp VDDA 0 VDDD 0 hi 0 0 sump sumn ibcmp comp comparator
Xcmpb VDDA 0 VDDD 0 hi 0 0 zump zumn ibcmpb compb comparator
Xcomp comp 0 cparasitic C=5f
Xcompb compb 0 cparasitic C=5f

* wire loads between the blocks, as in sensor_frontend
Xw_vl vl 0 cparasitic C=20f
Xw_vr vr 0 cparasitic C=20f
Xw_y1p y1p 0 cparasitic C=15f
Xw_y1n y1n 0 cparasitic C=15f
Xw_sump sump 0 cparasitic C=10f
Xw_sumn sumn 0 cparasitic C=10f
Xw_ibc ibc 0 cparasitic C=15f
Xw_ibi1 ibi1 0 cparasitic C=15f
Xw_ibi2 ibi2 0 cparasitic C=15f
Xw_ibcmp ibcmp 0 cparasitic C=15f
Xw_wl wl 0 cparasitic C=20f
Xw_wr wr 0 cparasitic C=20f
Xw_z1p z1p 0 cparasitic C=15f
Xw_z1n z1n 0 cparasitic C=15f
Xw_zump zump 0 cparasitic C=10f
Xw_zumn zumn 0 cparasitic C=10f
Xw_ibcb ibcb 0 cparasitic C=15f
Xw_ibi1b ibi1b 0 cparasitic C=15f
Xw_ibi2b ibi2b 0 cparasitic C=15f
Xw_ibcmpb ibcmpb 0 cparasitic C=15f
Xw_vcm vcm 0 cparasitic C=60f

* replicas of the Cint2 and CMFB sense switches, closed
Xra1 y2p hi bap 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xra2 y2n hi ban 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xra3 y2p hi xa2.ctp 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xra4 y2n hi xa2.ctn 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xrb1 z2p hi bbp 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xrb2 z2n hi bbn 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xrb3 z2p hi xb2.ctp 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xrb4 z2n hi xb2.ctn 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* probes, differential voltage and current injection
Vap xa2.e2a bap dc 0 ac 0
Iap 0 xa2.e2a dc 0 ac 0
Van xa2.e2b ban dc 0 ac 0
Ian 0 xa2.e2b dc 0 ac 0
Vbp xb2.e2a bbp dc 0 ac 0
Ibp 0 xb2.e2a dc 0 ac 0
Vbn xb2.e2b bbn dc 0 ac 0
Ibn 0 xb2.e2b dc 0 ac 0

* Nodes that only hold charge get their operating point through inductors that are
* open at every frequency swept. Apart from these, the probes and the sources, every
* element is the kit's.
La1 y1p xa1.sa 1e9
La2 y1n xa1.sb 1e9
Ea3 ca1 0 vol='v(y1p)/2+v(y1n)/2-v(vcm)+v(xa1.vbn)'
La3 ca1 xa1.ctl 1e9
La4 y2p xa2.s2a 1e9
La5 y2n xa2.s2b 1e9
Ea6 ca2 0 vol='v(y2p)/2+v(y2n)/2-v(vcm)+v(xa2.vbn)'
La6 ca2 xa2.ctl 1e9
La7 vcm sump 1e9
La8 vcm sumn 1e9
Lb1 z1p xb1.fa 1e9
Lb2 z1n xb1.fb 1e9
Eb3 cb1 0 vol='v(z1p)/2+v(z1n)/2-v(vcm)+v(xb1.vbn)'
Lb3 cb1 xb1.ctl 1e9
Lb4 z2p xb2.s2a 1e9
Lb5 z2n xb2.s2b 1e9
Eb6 cb2 0 vol='v(z2p)/2+v(z2n)/2-v(vcm)+v(xb2.vbn)'
Lb6 cb2 xb2.ctl 1e9

* A 10 GOhm shunt on every node lets the dc operating point converge. Without it
* ngspice can fall back to a transient operating point, which the inductors never
* let settle.
.option rshunt=1e10

.nodeset v(y1p)=1.2 v(y1n)=1.2 v(xa1.sa)=1.2 v(xa1.sb)=1.2 v(xa1.ctl)=0.72 v(xa1.tail)=1.85
.nodeset v(y2p)=1.2 v(y2n)=1.2 v(xa2.s2a)=1.2 v(xa2.s2b)=1.2 v(xa2.ctl)=0.72 v(xa2.tail)=1.85
.nodeset v(z1p)=1.2 v(z1n)=1.2 v(xb1.sa)=1.2 v(xb1.sb)=1.2 v(xb1.ctl)=0.72 v(xb1.tail)=1.85
.nodeset v(z2p)=1.2 v(z2n)=1.2 v(xb2.s2a)=1.2 v(xb2.s2b)=1.2 v(xb2.ctl)=0.72 v(xb2.tail)=1.85

.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd} v(xcmpb.q)=0 v(xcmpb.qb)={vdd}

.control
save xa2.e2a xa2.e2b xb2.e2a xb2.e2b vap#branch van#branch vbp#branch vbn#branch y2p y2n z2p z2n

* output common mode of integrator2 in both copies, which a transient operating
* point leaves away from 1.2 V
op
let cm2_phase2_v = (v(y2p) + v(y2n))/2
let cm2_phase1_v = (v(z2p) + v(z2n))/2
echo "cm2_phase2_v = $&cm2_phase2_v"
echo "cm2_phase1_v = $&cm2_phase1_v"

* differential voltage injection, then current injection, both copies at once
alter @vap[acmag]=1
alter @van[acmag]=1
alter @van[acphase]=180
alter @vbp[acmag]=1
alter @vbn[acmag]=1
alter @vbn[acphase]=180
ac dec 20 10 1g
alter @vap[acmag]=0
alter @van[acmag]=0
alter @vbp[acmag]=0
alter @vbn[acmag]=0
alter @iap[acmag]=1
alter @ian[acmag]=1
alter @ian[acphase]=180
alter @ibp[acmag]=1
alter @ibn[acmag]=1
alter @ibn[acphase]=180
ac dec 20 10 1g

* The return ratios are taken from the differential halves of the probe voltages
* and currents, since the core loads the two sides of integrator1 differently.

* phase 2 loop
let vr1 = (ac1.xa2.e2a - ac1.xa2.e2b)/2
let zr = vr1/(-(ac1.vap#branch - ac1.van#branch)/2)
let zl = ((ac2.xa2.e2a - ac2.xa2.e2b)/2)/vr1
let loop2 = -(1 + zl/zr - 1/vr1)*zr/(zr + zl)
let loop2_db = db(loop2)
let loop2_deg = 180/pi*cph(loop2)
meas ac ugf2 when loop2_db=0
meas ac phase2 find loop2_deg when loop2_db=0
meas ac phase2_ref find loop2_deg at=100k

* phase 1 loop
let vr1 = (ac1.xb2.e2a - ac1.xb2.e2b)/2
let zr = vr1/(-(ac1.vbp#branch - ac1.vbn#branch)/2)
let zl = ((ac2.xb2.e2a - ac2.xb2.e2b)/2)/vr1
let loop1 = -(1 + zl/zr - 1/vr1)*zr/(zr + zl)
let loop1_db = db(loop1)
let loop1_deg = 180/pi*cph(loop1)
meas ac ugf1 when loop1_db=0
meas ac phase1 find loop1_deg when loop1_db=0
meas ac phase1_ref find loop1_deg at=100k

* The unwrapped phase can start a turn off, so it is referred to the 100 kHz value,
* where both loops are well inside their single-pole region.
let pm1_deg = 180 + phase1 - 360*floor((phase1_ref + 180)/360)
let pm2_deg = 180 + phase2 - 360*floor((phase2_ref + 180)/360)
let pm_deg = min(pm1_deg, pm2_deg)
echo "pm_deg = $&pm_deg"
echo "pm1_deg = $&pm1_deg"
echo "pm2_deg = $&pm2_deg"
.endc
.end
