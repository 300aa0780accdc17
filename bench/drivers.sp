* switch_drivers testbench at independent supplies

* Go straight to gmin stepping, because at reltol=1e-4 the plain Newton start wanders for
* thousands of iterations on this many latches. The 10 TOhm from every node to ground
* keeps stacked nodes between two off devices from stalling the transient, and adds
* about 0.3 nA to the supply currents.
.option noopiter rshunt=1e13

* supplies, the kit buffers on their own VDDD
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vbuf vbuf 0 {vddd}

* controller outputs, each through a kit buffer
vclk clk_src 0 pulse(0 {vddd} 2u 2n 2n 1.998u 4u)
vpwr_on pwr_on_src 0 pwl(0 0 0.5u 0 0.502u {vddd} 10.502u {vddd} 10.504u 0)
vrun run_src 0 pwl(0 0 0.802u 0 0.804u {vddd} 6.5u {vddd} 6.502u 0)
vint_rst int_rst_src 0 pwl(0 {vddd} 4.002u {vddd} 4.004u 0 10.002u 0 10.004u {vddd})
* sel_vbe moves 45 ns after the rising edge, like a fresh decision
vsel_vbe sel_vbe_src 0 pwl(0 0 2.045u 0 2.047u {vddd} 6.045u {vddd} 6.047u 0)
* The selects and trim bits that move together share a buffer, which only slows their edges.
vunit_even unit_even_src 0 pwl(0 0 4.002u 0 4.004u {vddd})
vunit_odd unit_odd_src 0 pwl(0 0 0.802u 0 0.804u {vddd} 4.002u {vddd} 4.004u 0)
vtrim_fall trim_fall_src 0 pwl(0 {vddd} 4.002u {vddd} 4.004u 0)
vtrim_rise trim_rise_src 0 pwl(0 0 4.002u 0 4.004u {vddd})
vchop chop_src 0 pwl(0 0 0.802u 0 0.804u {vddd} 4.002u {vddd} 4.004u 0)

xb_clk clk clk_src vbuf 0 sg13g2_buf_1
xb_pwr_on pwr_on pwr_on_src vbuf 0 sg13g2_buf_1
xb_run run run_src vbuf 0 sg13g2_buf_1
xb_int_rst int_rst int_rst_src vbuf 0 sg13g2_buf_1
xb_sel_vbe sel_vbe sel_vbe_src vbuf 0 sg13g2_buf_1
xb_chop chop chop_src vbuf 0 sg13g2_buf_1
xb_unit_even unit_even unit_even_src vbuf 0 sg13g2_buf_1
xb_unit_odd unit_odd unit_odd_src vbuf 0 sg13g2_buf_1
xb_trim_fall trim_fall trim_fall_src vbuf 0 sg13g2_buf_1
xb_trim_rise trim_rise trim_rise_src vbuf 0 sg13g2_buf_1

xdut VDDA 0 VDDD 0 clk run pwr_on int_rst sel_vbe unit_even unit_odd unit_even unit_odd unit_even unit_odd chop trim_fall trim_rise trim_fall trim_fall trim_fall trim_rise pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strb vbe vbe_b chp chp_b sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b switch_drivers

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
save VDDA pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strb vbe vbe_b chp chp_b sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b i(vdda) i(vddd)
tran 1n 16u 0 20n

* supply current while running and in power-down
meas tran ia_run avg i(vdda) from=4u to=8u
meas tran id_run avg i(vddd) from=4u to=8u
meas tran ia_pd avg i(vdda) from=12u to=16u
meas tran id_pd avg i(vddd) from=12u to=16u
let idd_vdda_ua = -ia_run*1e6
let idd_vddd_ua = -id_run*1e6
let ipd_na = -(ia_pd + id_pd)*1e9

* outputs that never reach both 10 and 90 % of VDDA
let stuck = 0
let top = 0.9*v(VDDA)[0]
let bottom = 0.1*v(VDDA)[0]
foreach node pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strb vbe vbe_b chp chp_b sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b
  let high = vecmax(v($node))
  let low = vecmin(v($node))
  if (high lt top) | (low gt bottom)
    echo "stuck output $node"
    let stuck = stuck + 1
  end
end

* phases and strobe that move after run went low
let idle_moves = 0
let late = time gt 10.3u
foreach node p1 p1d p2 p2d strb
  if vecmax(v($node)*late) gt bottom
    let idle_moves = idle_moves + 1
  end
end

echo "idd_vdda_ua = $&idd_vdda_ua"
echo "idd_vddd_ua = $&idd_vddd_ua"
echo "ipd_na = $&ipd_na"
echo "stuck = $&stuck"
echo "idle_moves = $&idle_moves"

* non-overlap gap, with a phase active while its switch is not fully open
linearize VDDA p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
let top = 0.9*v(VDDA)[0]
let bottom = 0.1*v(VDDA)[0]
let step = time[1] - time[0]
let n = length(time)
let active1 = (v(p1) gt bottom) | (v(p1d) gt bottom) | (v(p1_b) lt top) | (v(p1d_b) lt top)
let active2 = (v(p2) gt bottom) | (v(p2d) gt bottom) | (v(p2_b) lt top) | (v(p2d_b) lt top)
let shift = 0
let gap_ns = 200
while shift*step lt 200n
  let lead1 = vecmax(active1[0,n-1-shift] * active2[shift,n-1])
  let lead2 = vecmax(active2[0,n-1-shift] * active1[shift,n-1])
  if (lead1 gt 0) | (lead2 gt 0)
    let gap_ns = shift*step*1e9
    break
  end
  let shift = shift + 1
end
echo "gap_ns = $&gap_ns"
.endc

.end
