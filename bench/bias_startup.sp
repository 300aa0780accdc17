bias_startup: ptat_bias wake-up with the chop clock running

.include ../spice/ptat_bias.sp

* supplies and controls
vdda vdda 0 {vdd}
vpwr pwr_src 0 pwl(0 0 4u 0 4.005u {vdd})
vpwrb pwr_b_src 0 pwl(0 {vdd} 4u {vdd} 4.005u 0)
vchp chp_src 0 pulse(0 {vdd} 8u 5n 5n 7.995u 16u)
vchpb chp_b_src 0 pulse({vdd} 0 8u 5n 5n 7.995u 16u)
rpwr pwr_src pwr 1k
rpwrb pwr_b_src pwr_b 1k
rchp chp_src chp 1k
rchpb chp_b_src chp_b 1k

xbias vdda 0 pwr pwr_b chp chp_b ibc ibi1 ibi2 ibcmp vcm ptat_bias

* loads: the bjt_core input diode on ibc, unit diodes elsewhere
vmeas vdda ibc_src 0
xdcore ibc ibc ibc_src vdda sg13_hv_pmos w=1u l=4u ng=1 m=256
xdi1 ibi1 ibi1 vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=2
xdi2 ibi2 ibi2 vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=2
xdcmp ibcmp ibcmp vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=2
cvcm vcm 0 200f

* Stand-in for a 3 sigma pair mismatch, connected only in the second run. A
* fifth unit beside side A makes the sides 5:4, a 25 % area error against the
* 21 % that 3 sigma of four 10 % units a side gives, so each chop phase sits
* about 10 % from the two-phase mean.
xextra extra extra 0 0 npn13G2 Nx=1
rextra extra xbias.ya 1e12

.control
save i(vmeas)

* The 5 ns step limit keeps the npn13G2 self-heating model from stalling
* while the kick drives the pair from zero current.
tran 10n 100u 0 5n

* waveform for the datasheet's start-up curve (doc/curves.py)
wrdata startup_ibc.txt i(vmeas)

* mean over one chop period ending at each time
linearize i(vmeas)
let icore = i(vmeas)
let npts = length(icore)
let index = vector(npts)
let total = avg(icore)*(index+1)
let width = 1600
let last = npts-1
let first = last-width
let window = (total[$&width,$&last] - total[0,$&first])/width
let tend = time[$&width,$&last]
let final = window[$&first]
let outside = abs(window-final) gt 0.01*abs(final)
let tlast = vecmax(outside*tend)
let startup = (tlast + 10n - 4u)*1e6
let final_ua = final*1e6
echo "startup_us = $&startup"
echo "ibc_ua = $&final_ua"

* chop toggles with the pair mismatched
alter rextra resistance=1
tran 10n 72u 0 5n

* A toggle passes the select latch when p1 rises and the first sample is
* taken when p1 falls, 1.994 us later. Each phase has settled 10 ns before the
* next toggle.
let worst = 0
let steps = 0
let level = 0
let toggle = 40u
while toggle lt 70u
  let tbefore = toggle - 10n
  let tedge = toggle + 1.994u
  let tafter = toggle + 7.99u
  meas tran before find i(vmeas) at=$&tbefore
  meas tran edge find i(vmeas) at=$&tedge
  meas tran after find i(vmeas) at=$&tafter
  let distance = abs((edge - after)/(after - before))*100
  if distance gt worst
    let worst = distance
  end
  let steps = steps + abs(after - before)
  let level = level + abs(after)
  let toggle = toggle + 8u
end
let step_pct = steps/level*100
echo "chop_settle_pct = $&worst"
echo "chop_step_pct = $&step_pct"
.endc
.end
