* powerdown: whole sensor with en low and the clock running

.include ../spice/ondie_thermo.sp

* Supplies ramp up from zero and the run starts from uic, so that every latch
* powers up as on a die instead of from a failed operating point.
vdda VDDA 0 pwl(0 0 3u {vdd})
vddd_ip VDDD 0 pwl(0 0 1u {vddd})
vddd_logic VDDD_LOGIC 0 pwl(0 0 1u {vddd})

* bench pins, through 1 kOhm with 5 ns edges
vclk clk_source 0 pulse(0 {vddd} 2u 5n 5n 1.995u 4u)
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vddd})
rclk clk_source clk 1k
rrst rst_source rst_n 1k
ren en 0 1k
rmode mode 0 1k
rtrim0 trim0 VDDD_LOGIC 1k
rtrim1 trim1 0 1k
rtrim2 trim2 VDDD_LOGIC 1k
rtrim3 trim3 VDDD_LOGIC 1k
rtrim4 trim4 VDDD_LOGIC 1k
rtrim5 trim5 0 1k

* controller, idle with en low
abridge_in [clk rst_n en mode comp] [d_clk d_rst_n d_en d_mode d_comp] bridge_in
.model bridge_in adc_bridge(in_low=0.4 in_high=0.8 rise_delay=100p fall_delay=100p)
acontroller [d_clk d_rst_n d_en d_mode d_comp] [d_pwr_on d_run d_int_rst d_sel_vbe d_unit5 d_unit4 d_unit3 d_unit2 d_unit1 d_unit0 d_chop
+ d_r16 d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_drdy] controller
.model controller d_cosim simulation="$ROOT/build/cosim/thermo_cosim.so"
abridge_out [d_pwr_on d_run d_int_rst d_sel_vbe d_unit5 d_unit4 d_unit3 d_unit2 d_unit1 d_unit0 d_chop]
+ [q_pwr_on q_run q_int_rst q_sel_vbe q_unit5 q_unit4 q_unit3 q_unit2 q_unit1 q_unit0 q_chop] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=150p t_fall=150p)

* kit buffers on the logic supply
xbuf_pwr_on pwr_on q_pwr_on VDDD_LOGIC 0 sg13g2_buf_1
xbuf_run run q_run VDDD_LOGIC 0 sg13g2_buf_1
xbuf_int_rst int_rst q_int_rst VDDD_LOGIC 0 sg13g2_buf_1
xbuf_sel_vbe sel_vbe q_sel_vbe VDDD_LOGIC 0 sg13g2_buf_1
xbuf_unit0 unit0 q_unit0 VDDD_LOGIC 0 sg13g2_buf_1
xbuf_unit1 unit1 q_unit1 VDDD_LOGIC 0 sg13g2_buf_1
xbuf_unit2 unit2 q_unit2 VDDD_LOGIC 0 sg13g2_buf_1
xbuf_unit3 unit3 q_unit3 VDDD_LOGIC 0 sg13g2_buf_1
xbuf_unit4 unit4 q_unit4 VDDD_LOGIC 0 sg13g2_buf_1
xbuf_unit5 unit5 q_unit5 VDDD_LOGIC 0 sg13g2_buf_1
xbuf_chop chop q_chop VDDD_LOGIC 0 sg13g2_buf_1

xdut VDDA 0 VDDD 0 clk run pwr_on int_rst sel_vbe unit0 unit1 unit2 unit3 unit4 unit5 chop
+ trim0 trim1 trim2 trim3 trim4 trim5 comp ondie_thermo

.tran 20n 80u 0 100n uic
.control
run
meas tran ia avg i(vdda) from=40u to=80u
meas tran id avg i(vddd_ip) from=40u to=80u
let idd_na = -(ia + id) * 1e9
let idda_na = -ia * 1e9
let iddd_na = -id * 1e9
echo "idd_na = $&idd_na"
echo "idda_na = $&idda_na"
echo "iddd_na = $&iddd_na"
.endc
.end
