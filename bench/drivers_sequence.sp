* switch_drivers powering up on VDDA alone

* as in drivers.sp
.option noopiter rshunt=1e13

* VDDA ramps from 1 to 3 us, VDDD only at 10 us. VDDC and iso stay at 0 V, as while en is low.
vdda VDDA 0 pwl(0 0 1u 0 3u {vdd})
vddd VDDD 0 pwl(0 0 10u 0 10.5u {vddd})
vddc VDDC 0 0
viso iso_src 0 0
riso iso_src iso 1k

* controller outputs from unpowered buffers, clock and trim from buffers on VDDD
vbuf vbuf 0 pwl(0 0 10u 0 10.5u {vddd})
xb_clk clk 0 vbuf 0 sg13g2_buf_1
xb_trim trim 0 vbuf 0 sg13g2_buf_1
xb_pwr_on pwr_on 0 VDDC 0 sg13g2_buf_1
xb_run run 0 VDDC 0 sg13g2_buf_1
xb_int_rst int_rst 0 VDDC 0 sg13g2_buf_1
xb_sel_vbe sel_vbe 0 VDDC 0 sg13g2_buf_1
xb_chop chop 0 VDDC 0 sg13g2_buf_1
xb_unit unit 0 VDDC 0 sg13g2_buf_1

xdut VDDA 0 VDDD 0 clk run pwr_on int_rst sel_vbe unit unit unit unit unit unit chop trim trim trim trim trim trim iso pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strb vbe vbe_b chp chp_b sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b switch_drivers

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
save VDDA pwr rst xdut.pwr_on_ls xdut.int_rst_ls xdut.phi1_en i(vdda) i(vddd)
tran 1n 12u 0 50n

* State of the three shifters once VDDA has settled, while VDDD is still absent. The supply
* current is taken over the same window.
let w = (time ge 3.5u) & (time le 10u)
let top = 0.9*vecmax(v(VDDA))
let bottom = 0.1*vecmax(v(VDDA))
let sequence = 0
if (vecmax(v(xdut.pwr_on_ls)*w) gt bottom) | (vecmax(v(pwr)*w) gt bottom)
  echo "sequence: pwr on without VDDD"
  let sequence = sequence + 1
end
if (vecmin(v(xdut.int_rst_ls)*w + 10*(1 - w)) lt top) | (vecmin(v(rst)*w + 10*(1 - w)) lt top)
  echo "sequence: rst off without VDDD"
  let sequence = sequence + 1
end
if vecmax(v(xdut.phi1_en)*w) gt bottom
  echo "sequence: run latch set without VDDD"
  let sequence = sequence + 1
end
meas tran ia_seq avg i(vdda) from=3.5u to=10u
meas tran id_seq avg i(vddd) from=3.5u to=10u
let seq_idd_na = -(ia_seq + id_seq)*1e9

echo "sequence = $&sequence"
echo "seq_idd_na = $&seq_idd_na"
.endc

.end
