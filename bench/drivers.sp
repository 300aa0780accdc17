* switch_drivers testbench at independent supplies

* Go straight to gmin stepping, because at reltol=1e-4 the plain Newton start wanders for
* thousands of iterations on this many latches. The 10 TOhm from every node to ground
* keeps stacked nodes between two off devices from stalling the transient, and adds
* about 0.3 nA to the supply currents.
.option noopiter rshunt=1e13

* supplies
* The controller's buffers run from VDDC, which drops to 0 V at 24.5 us as it does while en
* is low. The clock and trim buffers stay on a VDDD of their own.
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vddc VDDC 0 pwl(0 {vddd} 24.5u {vddd} 24.6u 0)
vbuf vbuf 0 {vddd}

* controller outputs, each through a kit buffer
* The clock rises at 2, 6, 10, 14, 18 and 22 us. Run drops 5 ns after the edge at 14 us,
* so the phi2 that ends at 18 us is the last phase.
* pwr_on drops at 19 us and comes back at 19.5 us with run low, while the clock is high.
vclk clk_src 0 pulse(0 {vddd} 2u 2n 2n 1.998u 4u)
vpwr_on pwr_on_src 0 pwl(0 0 0.5u 0 0.502u {vddd} 19u {vddd} 19.002u 0 19.5u 0 19.502u {vddd})
vrun run_src 0 pwl(0 0 0.8u 0 0.802u {vddd} 14.005u {vddd} 14.007u 0 20.5u 0 20.502u {vddd})
vint_rst int_rst_src 0 pwl(0 {vddd} 9u {vddd} 9.002u 0)

* dVBE, VBE, dVBE, VBE cycles
* sel_vbe moves 15 ns after the edge, like a decision that reaches the pins a few ns
* after the strobe, so at ss_cold it arrives a few ns into phi1.
vsel_vbe sel_vbe_src 0 pwl(0 0 6.015u 0 6.017u {vddd} 10.015u {vddd} 10.017u 0 14.015u 0 14.017u {vddd})

* units and chop move on the edge at 10 us
* Inputs that move together share a buffer, which only slows their edges.
vunit0 unit0_src 0 pwl(0 0 0.8u 0 0.802u {vddd} 10u {vddd} 10.002u 0)
vunit_even unit_even_src 0 pwl(0 0 0.8u 0 0.802u {vddd} 10u {vddd} 10.002u 0 20.5u 0 20.502u {vddd})
vunit_odd unit_odd_src 0 pwl(0 0 10u 0 10.002u {vddd})
vchop chop_src 0 pwl(0 0 10u 0 10.002u {vddd})
vtrim_fall trim_fall_src 0 pwl(0 {vddd} 9u {vddd} 9.002u 0)
vtrim_rise trim_rise_src 0 pwl(0 0 9u 0 9.002u {vddd})

* Isolation from 20.3 us, with pwr_on high again since 19.5 us and int_rst low, so that iso
* itself takes pwr and rst to their reset values. From 20.5 us the controller's outputs are
* the opposite of every reset value (run and unit2 and unit4 rise, the others already are),
* and from 24.5 us they float from unpowered buffers.
viso iso_src 0 pwl(0 {vddd} 20.3u {vddd} 20.305u 0)
riso iso_src iso 1k

xb_clk clk clk_src vbuf 0 sg13g2_buf_1
xb_pwr_on pwr_on pwr_on_src VDDC 0 sg13g2_buf_1
xb_run run run_src VDDC 0 sg13g2_buf_1
xb_int_rst int_rst int_rst_src VDDC 0 sg13g2_buf_1
xb_sel_vbe sel_vbe sel_vbe_src VDDC 0 sg13g2_buf_1
xb_chop chop chop_src VDDC 0 sg13g2_buf_1
xb_unit0 unit0 unit0_src VDDC 0 sg13g2_buf_1
xb_unit_even unit_even unit_even_src VDDC 0 sg13g2_buf_1
xb_unit_odd unit_odd unit_odd_src VDDC 0 sg13g2_buf_1
xb_trim_fall trim_fall trim_fall_src vbuf 0 sg13g2_buf_1
xb_trim_rise trim_rise trim_rise_src vbuf 0 sg13g2_buf_1

xdut VDDA 0 VDDD 0 clk run pwr_on int_rst sel_vbe unit0 unit_odd unit_even unit_odd unit_even unit_odd chop trim_fall trim_rise trim_fall trim_fall trim_fall trim_rise iso pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strb vbe vbe_b chp chp_b sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b switch_drivers

* switch gate loads
cl_pwr pwr 0 200f
cl_pwr_b pwr_b 0 200f
cl_rst rst 0 200f
cl_rst_b rst_b 0 200f
cl_p1 p1 0 300f
cl_p1_b p1_b 0 300f
cl_p1d p1d 0 300f
cl_p1d_b p1d_b 0 300f
cl_p2 p2 0 300f
cl_p2_b p2_b 0 300f
cl_p2d p2d 0 300f
cl_p2d_b p2d_b 0 300f
cl_strb strb 0 100f
cl_vbe vbe 0 50f
cl_vbe_b vbe_b 0 50f
cl_chp chp 0 50f
cl_chp_b chp_b 0 50f
cl_sl0 sl0 0 50f
cl_sl1 sl1 0 50f
cl_sl2 sl2 0 50f
cl_sl3 sl3 0 50f
cl_sl4 sl4 0 50f
cl_sl5 sl5 0 50f
cl_sl0_b sl0_b 0 50f
cl_sl1_b sl1_b 0 50f
cl_sl2_b sl2_b 0 50f
cl_sl3_b sl3_b 0 50f
cl_sl4_b sl4_b 0 50f
cl_sl5_b sl5_b 0 50f
cl_tr0 tr0 0 50f
cl_tr1 tr1 0 50f
cl_tr2 tr2 0 50f
cl_tr3 tr3 0 50f
cl_tr4 tr4 0 50f
cl_tr5 tr5 0 50f
cl_tr0_b tr0_b 0 50f
cl_tr1_b tr1_b 0 50f
cl_tr2_b tr2_b 0 50f
cl_tr3_b tr3_b 0 50f
cl_tr4_b tr4_b 0 50f
cl_tr5_b tr5_b 0 50f

.control
save VDDA xdut.phi1_en pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strb vbe vbe_b chp chp_b sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b i(vdda) i(vddd)
tran 1n 40u 0 50n

* supply current while running and in power-down
meas tran ia_run avg i(vdda) from=10u to=14u
meas tran id_run avg i(vddd) from=10u to=14u
* The unpowered buffers let the inputs relax towards 0 V for several us, and the gates on
* VDDD that see them through their channels draw a decaying nA until then, so the power-down
* current is taken from 32 us.
meas tran ia_pd avg i(vdda) from=32u to=40u
meas tran id_pd avg i(vddd) from=32u to=40u
let idd_vdda_ua = -ia_run*1e6
let idd_vddd_ua = -id_run*1e6
let ipd_na = -(ia_pd + id_pd)*1e9

* outputs that never reach both 10 and 90 % of VDDA
let stuck = 0
let top = 0.9*v(VDDA)[0]
let bottom = 0.1*v(VDDA)[0]
let half = 0.5*v(VDDA)[0]
foreach node pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strb vbe vbe_b chp chp_b sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b
  let high = vecmax(v($node))
  let low = vecmin(v($node))
  if (high lt top) | (low gt bottom)
    echo "stuck output $node"
    let stuck = stuck + 1
  end
end

* phases and strobe that move once the last phi2 has ended
let idle_moves = 0
let late = time gt 18.05u
foreach node p1 p1d p2 p2d strb
  if vecmax(v($node)*late) gt bottom
    let idle_moves = idle_moves + 1
  end
end

* Isolated outputs, from 20.4 to 24.5 us with the controller's buffers driving the opposite
* of every reset value and from 24.7 to 40 us with them unpowered. Each output, the run latch
* included, counts once a window if it leaves its power-down value.
compose isolated_from values 20.4u 24.7u
compose isolated_to values 24.5u 40u
let isolation = 0
let k = 0
while k lt length(isolated_from)
  let w = (time ge isolated_from[k]) & (time le isolated_to[k])
  let at = isolated_from[k]*1e6
  foreach node pwr rst_b xdut.phi1_en p1 p1d p2 p2d strb vbe chp sl0_b sl1 sl2 sl3 sl4 sl5
    if vecmax(v($node)*w) gt bottom
      echo "isolation: $node off its reset value in the window from $&at us"
      let isolation = isolation + 1
    end
  end
  foreach node pwr_b rst p1_b p1d_b p2_b p2d_b vbe_b chp_b sl0 sl1_b sl2_b sl3_b sl4_b sl5_b
    if vecmin(v($node)*w + 10*(1 - w)) lt top
      echo "isolation: $node off its reset value in the window from $&at us"
      let isolation = isolation + 1
    end
  end
  let k = k + 1
end

echo "idd_vdda_ua = $&idd_vdda_ua"
echo "idd_vddd_ua = $&idd_vddd_ua"
echo "ipd_na = $&ipd_na"
echo "stuck = $&stuck"
echo "idle_moves = $&idle_moves"
echo "isolation = $&isolation"

* Threshold crossings between the accepted time points, interpolated so that the edge times
* resolve far below the step. upNODE and dnNODE mark the steps where an output rises or
* falls through half of VDDA, tupNODE and tdnNODE hold the times. For the gap, onNODE and
* offNODE mark where an output becomes active or inactive (a true output crossing 10 %, a
* complement crossing 90 %), and taNODE holds the times.
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let dt = t1 - t0
foreach node p1 p1d p2 p2d strb vbe chp sl0 sl1 sl2 sl3 sl4 sl5
  let v0 = v($node)[0,n-2]
  let v1 = v($node)[1,n-1]
  let up$node = (v0 lt half) & (v1 ge half)
  let dn$node = (v0 gt half) & (v1 le half)
  let mv$node = up$node + dn$node
  let tup$node = t0 + (half - v0)*dt/((v1 - v0)*mv$node + 1 - mv$node)
  let tdn$node = tup$node
end
foreach node p1 p1d p2 p2d
  let v0 = v($node)[0,n-2]
  let v1 = v($node)[1,n-1]
  let on$node = (v0 lt bottom) & (v1 ge bottom)
  let off$node = (v0 gt bottom) & (v1 le bottom)
  let x = on$node + off$node
  let ta$node = t0 + (bottom - v0)*dt/((v1 - v0)*x + 1 - x)
end
foreach node p1_b p1d_b p2_b p2d_b
  let v0 = v($node)[0,n-2]
  let v1 = v($node)[1,n-1]
  let on$node = (v0 gt top) & (v1 le top)
  let off$node = (v0 lt top) & (v1 ge top)
  let x = on$node + off$node
  let ta$node = t0 + (top - v0)*dt/((v1 - v0)*x + 1 - x)
end

* edge order: each edge out of place, missing or doubled counts once
let order = 0
let gap_valid = 1

* Every phase output switches four times each way, and the strobe twice, over the whole
* run, at half of VDDA and at the activity thresholds, so a glitch anywhere counts. A
* glitch through an activity threshold also voids the gap.
foreach event upp1 dnp1 upp1d dnp1d upp2 dnp2 upp2d dnp2d
  if abs(mean($event)*length(t1) - 4) gt 0.5
    echo "order: wrong number of $event edges"
    let order = order + 1
  end
end
foreach event onp1 offp1 onp1d offp1d onp2 offp2 onp2d offp2d onp1_b offp1_b onp1d_b offp1d_b onp2_b offp2_b onp2d_b offp2d_b
  if abs(mean($event)*length(t1) - 4) gt 0.5
    echo "order: wrong number of $event edges"
    let order = order + 1
    let gap_valid = 0
  end
end
foreach event upstrb dnstrb
  if abs(mean($event)*length(t1) - 2) gt 0.5
    echo "order: wrong number of $event edges"
    let order = order + 1
  end
end

* count and first time of each edge within 100 ns of each clock edge (in us)
foreach edge 2 4 6 8 10 12 14 16 18
  let w = (t1 gt $edge*1u) & (t1 le $edge*1u + 100n)
  foreach event upp1 dnp1 upp1d dnp1d upp2 dnp2 upp2d dnp2d upstrb dnstrb
    let m = $event*w
    let c$edge$event = mean(m)*length(m)
    let tm$edge$event = vecmin(t$event*m + 1 - m)
  end
end

* Each listed edge must come exactly once and after the one before it: at the rising
* clock edge p2, p2d, p1, p1d, at the falling edge p1, p1d, p2, p2d. The strobe rises
* after p2 has fallen and before p1d rises, and falls before p2 rises.
let previous = 0
foreach event 2upp1 2upp1d next 4dnp1 4dnp1d 4upp2 4upp2d next 6dnp2 6dnp2d 6upp1 6upp1d next 8dnp1 8dnp1d 8upp2 8upp2d next 10dnp2 10dnp2d 10upp1 10upp1d next 12dnp1 12dnp1d 12upp2 12upp2d next 14dnp2 14dnp2d 14upp1 14upp1d next 16dnp1 16dnp1d 16upp2 16upp2d next 18dnp2 18dnp2d next 10dnp2 10upstrb 10upp1d next 14dnp2 14upstrb 14upp1d next 12dnstrb 12upp2 next 16dnstrb 16upp2
  strcmp other $event next
  if $other = 0
    let previous = 0
  else
    if abs(c$event - 1) gt 0.5
      echo "order: $event missing or doubled"
      let order = order + 1
    else
      if tm$event le previous
        echo "order: $event out of place"
        let order = order + 1
      end
      let previous = tm$event
    end
  end
end

* no strobe while int_rst is high
if vecmax(v(strb)*(v(rst) gt half)) gt bottom
  echo "order: strobe while rst is high"
  let order = order + 1
end

* Select outputs move only while p1 is high or pwr is going low. The steering may also move
* within 10 ns of a p2d edge in the dVBE cycles (phi2 at 4 to 6 us and 12 to 14 us), and
* must move exactly once there.
let allowed = (v(p1)[1,n-1] gt half) | (v(pwr)[1,n-1] lt top) | (v(pwr_b)[1,n-1] gt bottom)
let swap_window = 0*t1
foreach event 4upp2d 6dnp2d 12upp2d 14dnp2d
  if abs(c$event - 1) lt 0.5
    let swap_window = swap_window | ((t1 gt tm$event - 2n) & (t1 lt tm$event + 10n))
  end
end
foreach node vbe chp
  let stray = mean(mv$node*(1 - allowed))*length(t1)
  if stray gt 0
    echo "order: $node moved while p1 was low"
    let order = order + stray
  end
end
foreach node sl0 sl1 sl2 sl3 sl4 sl5
  let stray = mean(mv$node*(1 - (allowed | swap_window)))*length(t1)
  if stray gt 0
    echo "order: $node moved while p1 was low, away from p2d"
    let order = order + stray
  end
  foreach event 4upp2d 6dnp2d 12upp2d 14dnp2d
    let m = mv$node*(t1 gt tm$event - 2n)*(t1 lt tm$event + 10n)
    if abs(mean(m)*length(m) - 1) gt 0.5
      echo "order: $node did not swap once at $event"
      let order = order + 1
    end
  end
end

* Latched values in the middle of each phase (phi1 at 3, 7, 11, 15 us, phi2 at 5, 9, 13,
* 17 us), while idle (18.5 us) and in power-down (0.4 us and 23.5 us). The units are
* 1 0 1 0 1 0 up to 10 us and 0 1 0 1 0 1 after it, the steering is swapped in phi2 of
* the dVBE cycles, and power-down returns vbe 0, unit0 1, the other units 0 and chop 0.
compose sample_times values 0.4u 3u 5u 7u 9u 11u 13u 15u 17u 18.5u 23.5u
compose evbe values 0 0 0 1 1 0 0 1 1 1 0
compose echp values 0 0 0 0 0 1 1 1 1 1 0
compose esl0 values 1 1 0 1 1 0 1 0 0 0 1
compose esl1 values 0 0 1 0 0 1 0 1 1 1 0
compose esl2 values 0 1 0 1 1 0 1 0 0 0 0
let esl3 = esl1
let esl4 = esl2
let esl5 = esl1
foreach node vbe chp sl0 sl1 sl2 sl3 sl4 sl5
  let expected = e$node
  let k = 0
  while k lt length(sample_times)
    let w = (time ge sample_times[k]) & (time le sample_times[k] + 100n)
    if expected[k] gt 0.5
      let wrong = vecmin(v($node)*w + 10*(1 - w)) lt top
    else
      let wrong = vecmax(v($node)*w) gt bottom
    end
    if wrong
      let at = sample_times[k]*1e6
      echo "order: $node wrong at $&at us"
      let order = order + 1
    end
    let k = k + 1
  end
end

echo "order = $&order"

* Non-overlap gap at each change of phase, from the last output of the ending phase going
* inactive to the first output of the next phase going active
let gap_ns = 1e3
set ending = ( p1 p1d p1_b p1d_b )
set starting = ( p2 p2d p2_b p2d_b )
foreach edge 4 8 12 16 next 6 10 14
  strcmp other $edge next
  if $other = 0
    set ending = ( p2 p2d p2_b p2d_b )
    set starting = ( p1 p1d p1_b p1d_b )
  else
    let w = (t1 gt $edge*1u) & (t1 le $edge*1u + 100n)
    let t_off = 0
    let t_on = 1
    foreach node $ending
      let m = off$node*w
      if abs(mean(m)*length(m) - 1) gt 0.5
        let gap_valid = 0
      end
      if vecmax(ta$node*m) gt t_off
        let t_off = vecmax(ta$node*m)
      end
    end
    foreach node $starting
      let m = on$node*w
      if abs(mean(m)*length(m) - 1) gt 0.5
        let gap_valid = 0
      end
      if vecmin(ta$node*m + 1 - m) lt t_on
        let t_on = vecmin(ta$node*m + 1 - m)
      end
    end
    if (t_on - t_off)*1e9 lt gap_ns
      let gap_ns = (t_on - t_off)*1e9
    end
  end
end
if gap_valid
  echo "gap_ns = $&gap_ns"
else
  echo "gap: a phase edge is missing or doubled, so the gap is not measured"
end
.endc

.end
