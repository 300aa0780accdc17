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

* Clock edge k comes at 4k us (k = 1 to 31). From that edge the sum is held
* when trk falls (0 to 1 ns, like p2), strb rises from 2 to 4 ns and the sum
* goes back to the common mode when rs rises (5.5 to 6.5 ns, like p1d), so the
* latch sees its input for only 3 ns. strb falls at 2 us, then rs, and trk
* tracks the next value from 2.008 us.
Vpwr pwrs 0 pwl(0 0 1u 0 1.003u {vdd} 126.2u {vdd} 126.203u 0)
Vpwrb pwrbs 0 pwl(0 {vdd} 1u {vdd} 1.003u 0 126.2u 0 126.203u {vdd})
Vstrb strbs 0 pulse(0 {vdd} 4.002u 2n 2n 1.997u 4u)
Vtrk trks 0 pulse({vdd} 0 4u 1n 1n 2.007u 4u)
Vtrkb trkbs 0 pulse(0 {vdd} 4u 1n 1n 2.007u 4u)
Vrs rss 0 pulse(0 {vdd} 4.0055u 1n 1n 1.9985u 4u)
Rpwr pwrs pwr 1k
Rpwrb pwrbs pwr_b 1k
Rstrb strbs strb 1k
Rtrk trks trk 1k
Rtrkb trkbs trk_b 1k
Rrs rss rs 1k

* Decision pattern. Every ordered pair of +1, -1, +100 and -100 mV occurs at
* least once, so a 1 mV decision follows both signs of both sizes. Each value
* is set 1 us after the strobe before its own.
Vdelta delta 0 pwl(0 1m 9u 1m 9.003u -1m 13u -1m 13.003u 1m 17u 1m 17.003u 100m 21u 100m
+ 21.003u 1m 25u 1m 25.003u -100m 29u -100m 29.003u -1m 37u -1m 37.003u 100m 41u 100m
+ 41.003u -1m 45u -1m 45.003u -100m 49u -100m 49.003u 100m 57u 100m 57.003u -100m 65u
+ -100m 65.003u 1m 69u 1m 69.003u -1m 77u -1m 77.003u 100m 81u 100m 81.003u -1m 89u -1m
+ 89.003u -100m 93u -100m 93.003u 1m 101u 1m 101.003u -100m 105u -100m 105.003u 1m 113u
+ 1m 113.003u 100m 117u 100m 117.003u -1m 121u -1m 121.003u 1m)
Bin1p in1p 0 V=1.2+0.5*v(delta)
Bin1n in1n 0 V=1.2-0.5*v(delta)

* Offset ramp in 0.4 mV steps, -6.2 mV at the first strobe to +5.8 mV at the last
Vin2p in2p 0 pwl(0 1.1969 4u 1.1969 124u 1.2029)
Vin2n in2n 0 pwl(0 1.2031 4u 1.2031 124u 1.1971)
Vcm cms 0 1.2

* 1 kOhm sources and switches onto the held sum nodes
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

* common-mode reset, the NMOS switches of integrator2
Rcm1 cms cm1 1k
Rcm2 cms cm2 1k
Xr1p sump1 rs cm1 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xr1n sumn1 rs cm1 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xr2p sump2 rs cm2 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xr2n sumn2 rs cm2 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* The summing capacitors float with their bottom plates from the fall of p2 to
* p1d, so the held node is taken as 60 fF to ground.
XC1p sump1 0 cparasitic C=60f
XC1n sumn1 0 cparasitic C=60f
XC2p sump2 0 cparasitic C=60f
XC2n sumn2 0 cparasitic C=60f

X1 vdda1 0 vddd1 0 pwr pwr_b strb sump1 sumn1 ibcmp1 comp1 comparator
X2 vdda2 0 vddd2 0 pwr pwr_b strb sump2 sumn2 ibcmp2 comp2 comparator

* wire and one logic input
XCl1 comp1 0 cparasitic C=15f
XCl2 comp2 0 cparasitic C=15f

.control
save delta comp1 comp2 sump1 sumn1 vddd1 vdda1#branch vddd1#branch
tran 1n 128u 0 10n

meas tran vddd_v find v(vddd1) at=2u
let half = vddd_v/2
let below = v(comp1) lt half
let above = v(comp1) gt half
let held = v(sump1) - v(sumn1)

* every strobe: decision early and late in phi1, decision time, kick while held
let wrong = 0
let tdec = 0
let kick = 0
let kickd = 0
let count = 0
let k = 1
while k le 31
  let t0 = 4e-6*k
  let tedge = t0 + 3e-9
  let tend = tedge + 200e-9
  let tpre = t0 + 1.8e-9
  let tpost = t0 + 5.5e-9
  let tearly = t0 + 100e-9
  let tlate = t0 + 1.95e-6

  meas tran input find v(delta) at=$&t0
  let high = input gt 0
  meas tran early find v(comp1) at=$&tearly
  meas tran late find v(comp1) at=$&tlate
  let good = high*(early gt 0.9*vddd_v)*(late gt 0.9*vddd_v)
  let good = good + (1 - high)*(early lt 0.1*vddd_v)*(late lt 0.1*vddd_v)
  let wrong = wrong + 1 - good

  if high gt 0.5
    meas tran wait integ below from=$&tedge to=$&tend
  else
    meas tran wait integ above from=$&tedge to=$&tend
  end
  if wait gt tdec
    let tdec = wait
  end

  meas tran p0 find v(sump1) at=$&tpre
  meas tran n0 find v(sumn1) at=$&tpre
  meas tran d0 find held at=$&tpre
  meas tran pmax max v(sump1) from=$&tpre to=$&tpost
  meas tran pmin min v(sump1) from=$&tpre to=$&tpost
  meas tran nmax max v(sumn1) from=$&tpre to=$&tpost
  meas tran nmin min v(sumn1) from=$&tpre to=$&tpost
  meas tran dmax max held from=$&tpre to=$&tpost
  meas tran dmin min held from=$&tpre to=$&tpost
  let side = max(max(pmax - p0, p0 - pmin), max(nmax - n0, n0 - nmin))
  let diff = max(dmax - d0, d0 - dmin)
  if side gt kick
    let kick = side
  end
  if diff gt kickd
    let kickd = diff
  end

  meas tran ramp find v(comp2) at=$&tlate
  if ramp gt half
    let count = count + 1
  end
  let k = k + 1
end

* Ramp steps are 0.4 mV. The trip point lies half a step below the first high decision.
let offset_mv = 0.1*(4*(31 - count) - 64)

* comp must be low in power-down
meas tran comp_off find v(comp1) at=128u
if comp_off gt 0.1*vddd_v
  let wrong = wrong + 1
end

* strobe low, strobe high once decided, one cycle, power-down
meas tran ia_idle avg vdda1#branch from=82.1u to=83.9u
meas tran ia_held avg vdda1#branch from=80.1u to=81.9u
meas tran ia_cycle avg vdda1#branch from=80u to=84u
meas tran id_cycle avg vddd1#branch from=80u to=88u
meas tran ia_off avg vdda1#branch from=127u to=128u
meas tran id_off avg vddd1#branch from=127u to=128u
let idd_ua = -1e6*ia_idle
let ihold_ua = -1e6*ia_held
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
echo "ihold_ua = $&ihold_ua"
echo "iavg_ua = $&iavg_ua"
echo "iddd_ua = $&iddd_ua"
echo "pd_na = $&pd_na"
echo "pdd_na = $&pdd_na"
.endc
.end
