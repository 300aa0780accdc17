* Comparator decisions, offset, decision time, kickback and supply current

* supplies, one set per comparator for its current
VDDA1 vdda1 0 {vdd}
VDDD1 vddd1 0 {vddd}
VDDA2 vdda2 0 {vdd}
VDDD2 vddd2 0 {vddd}
Vhi hi 0 {vdd}

* PTAT bias sinks, cascoded as in ptat_bias and off in power-down
Vcas cas 0 1.2
Bib1 s1 0 I=1u*(temper+273.15)/300.15*v(pwr)/{vdd}
Xc1 ibcmp1 cas s1 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Bib2 s2 0 I=1u*(temper+273.15)/300.15*v(pwr)/{vdd}
Xc2 ibcmp2 cas s2 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* Power-down for the first microsecond and again after the last strobe.
* Strobe k comes at 4k us (k = 1 to 31), 20 ns after the sum is held.
Vpwr pwrs 0 pwl(0 0 1u 0 1.003u {vdd} 125u {vdd} 125.003u 0)
Vpwrb pwrbs 0 pwl(0 {vdd} 1u {vdd} 1.003u 0 125u 0 125.003u {vdd})
Vstrb strbs 0 pulse(0 {vdd} 4.02u 3n 3n 37n 4u)
Rpwr pwrs pwr 1k
Rpwrb pwrbs pwr_b 1k
Rstrb strbs strb 1k

* Track and hold of the sum nodes. The switches open at 4k us, like p2,
* and close 100 ns later, like p1.
Vtrk trks 0 pulse({vdd} 0 4u 3n 3n 97n 4u)
Vtrkb trkbs 0 pulse(0 {vdd} 4u 3n 3n 97n 4u)
Rtrk trks trk 1k
Rtrkb trkbs trk_b 1k

* Decision pattern. The sign alternates, so comp toggles at every strobe, and the
* size runs 1, 1, 100, 1, 100, 100 mV. Each value is set when the previous hold ends.
Vsign sign 0 pulse(1 -1 4.1u 3n 3n 3.997u 8u)
Vsize size 0 pwl(0 1m 8.1u 1m 8.103u 100m 12.1u 100m 12.103u 1m 16.1u 1m 16.103u 100m
+ 24.1u 100m 24.103u 1m 32.1u 1m 32.103u 100m 36.1u 100m 36.103u 1m 40.1u 1m 40.103u 100m
+ 48.1u 100m 48.103u 1m 56.1u 1m 56.103u 100m 60.1u 100m 60.103u 1m 64.1u 1m 64.103u 100m
+ 72.1u 100m 72.103u 1m 80.1u 1m 80.103u 100m 84.1u 100m 84.103u 1m 88.1u 1m 88.103u 100m
+ 96.1u 100m 96.103u 1m 104.1u 1m 104.103u 100m 108.1u 100m 108.103u 1m 112.1u 1m 112.103u 100m
+ 120.1u 100m 120.103u 1m)
Bin1p in1p 0 V=1.2+0.5*v(sign)*v(size)
Bin1n in1n 0 V=1.2-0.5*v(sign)*v(size)

* Offset ramp in 0.4 mV steps, -6.2 mV at the first strobe to +5.8 mV at the last
Vin2p in2p 0 pwl(0 1.1969 4u 1.1969 124u 1.2029)
Vin2n in2n 0 pwl(0 1.2031 4u 1.2031 124u 1.1971)

* 1 kOhm sources and switches onto 60 fF held nodes
R1p in1p a1p 1k
R1n in1n a1n 1k
R2p in2p a2p 1k
R2n in2n a2n 1k
Xs1pn sump1 trk a1p 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xs1pp sump1 trk_b a1p hi sg13_hv_pmos w=1u l=0.45u ng=1 m=1
Xs1nn sumn1 trk a1n 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xs1np sumn1 trk_b a1n hi sg13_hv_pmos w=1u l=0.45u ng=1 m=1
Xs2pn sump2 trk a2p 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xs2pp sump2 trk_b a2p hi sg13_hv_pmos w=1u l=0.45u ng=1 m=1
Xs2nn sumn2 trk a2n 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xs2np sumn2 trk_b a2n hi sg13_hv_pmos w=1u l=0.45u ng=1 m=1
C1p sump1 0 60f
C1n sumn1 0 60f
C2p sump2 0 60f
C2n sumn2 0 60f

X1 vdda1 0 vddd1 0 pwr pwr_b strb sump1 sumn1 ibcmp1 comp1 comparator
X2 vdda2 0 vddd2 0 pwr pwr_b strb sump2 sumn2 ibcmp2 comp2 comparator

* wire and one logic input
Cl1 comp1 0 15f
Cl2 comp2 0 15f

.control
save comp1 comp2 sump1 sumn1 vddd1 vdda1#branch vddd1#branch
tran 1n 127u 0 10n

meas tran vddd_v find v(vddd1) at=2u
let half = vddd_v/2
let below = v(comp1) lt half
let above = v(comp1) gt half

* every strobe: decision, decision time, held-node disturbance
let wrong = 0
let tdec = 0
let kick = 0
let kickd = 0
let count = 0
let k = 1
while k le 31
  let t0 = 4e-6*k
  let tedge = t0 + 21.5e-9
  let tend = tedge + 200e-9
  let tpre = t0 + 18e-9
  let tpost = t0 + 95e-9
  let tread = t0 + 1e-6
  let odd = k - 2*floor(k/2)

  meas tran dec find v(comp1) at=$&tread
  let good = odd*(dec gt 0.9*vddd_v) + (1 - odd)*(dec lt 0.1*vddd_v)
  let wrong = wrong + 1 - good

  if odd gt 0.5
    meas tran wait integ below from=$&tedge to=$&tend
  else
    meas tran wait integ above from=$&tedge to=$&tend
  end
  if wait gt tdec
    let tdec = wait
  end

  meas tran p0 find v(sump1) at=$&tpre
  meas tran p1 find v(sump1) at=$&tpost
  meas tran n0 find v(sumn1) at=$&tpre
  meas tran n1 find v(sumn1) at=$&tpost
  let side = max(abs(p1 - p0), abs(n1 - n0))
  let diff = abs((p1 - n1) - (p0 - n0))
  if side gt kick
    let kick = side
  end
  if diff gt kickd
    let kickd = diff
  end

  meas tran ramp find v(comp2) at=$&tread
  if ramp gt half
    let count = count + 1
  end
  let k = k + 1
end

* Ramp steps are 0.4 mV. The trip point lies half a step below the first high decision.
let offset_mv = 0.1*(4*(31 - count) - 64)

* comp must be low in power-down
meas tran comp_off find v(comp1) at=127u
if comp_off gt 0.1*vddd_v
  let wrong = wrong + 1
end

* idle current between strobes, average over a cycle, power-down
meas tran ia_idle avg vdda1#branch from=81u to=83.9u
meas tran ia_cycle avg vdda1#branch from=80u to=84u
meas tran id_cycle avg vddd1#branch from=80u to=88u
meas tran ia_off avg vdda1#branch from=126u to=127u
meas tran id_off avg vddd1#branch from=126u to=127u
let idd_ua = -1e6*ia_idle
let iavg_ua = -1e6*ia_cycle
let iddd_ua = -1e6*id_cycle
let pd_na = -1e9*ia_off
let pdd_na = -1e9*id_off
let tdec_ns = 1e9*tdec
let kick_mv = 1e3*kick
let kickd_mv = 1e3*kickd

echo "wrong = $&wrong"
echo "offset_mv = $&offset_mv"
echo "tdec_ns = $&tdec_ns"
echo "kick_mv = $&kick_mv"
echo "kickd_mv = $&kickd_mv"
echo "idd_ua = $&idd_ua"
echo "iavg_ua = $&iavg_ua"
echo "iddd_ua = $&iddd_ua"
echo "pd_na = $&pd_na"
echo "pdd_na = $&pdd_na"
.endc
.end
