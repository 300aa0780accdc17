# Controller constraints: one 250 kHz sample clock, clock high is phi1

current_design thermo_controller

set clk_period 4000.0
create_clock -name clk -period $clk_period [get_ports clk]

# Cycle jitter of the bench clock, for setup only, since jitter does not move
# the same edge that a hold check uses
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# 5 % on every cell and net delay, late paths slower and early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drive and load: every output drives a kit buffer cell and its wire
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# comp: the strobe rises about 6 ns after the rising edge and the comparator
# has decided 2.4 ns later at ss_cold; 50 ns covers a slow decision near zero
# input. It never moves before the strobe.
set_input_delay -max 50.0 -clock clk [get_ports comp]
set_input_delay -min 5.0 -clock clk [get_ports comp]

# mode and rst_n come from the host's logic on the same clock; a fifth of the
# period is left for its clock to output and wiring
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {mode rst_n}]

# por_n is released by power_switch a few ns after the rising edge that clocks
# it, and falls only with en, when the controller loses its rail. Its release is
# timed as an asynchronous reset (recovery and removal) against clk: power_switch
# must hold it at least 2 ns past the edge at this pin, and release it within a
# fifth of the period.
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports por_n]
set_input_delay -min 2.0 -clock clk [get_ports por_n]

# sel_vbe, unit and chop: the select latches of switch_drivers close when p1
# falls, 2 ns after the falling edge, and a source-driven write took 6.6 ns at
# ss_cold; 20 ns covers the write and the kit buffer in front of each pin
set_output_delay 20.0 -clock clk -clock_fall [get_ports {sel_vbe unit[*] chop}]

# int_rst releases the integrators before the first phi1 sample ends at the
# falling edge; same budget as a select
set_output_delay 20.0 -clock clk -clock_fall [get_ports int_rst]

# run is written into the clock gate while the clock is low and pwr_on gates
# the clock input, so both have until the next rising edge; 20 ns for the level
# shifter and the latch
set_output_delay 20.0 -clock clk [get_ports {run pwr_on}]

# result and drdy are read by the host on the same clock; a fifth of the
# period is left for its wiring and setup
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {result[*] drdy}]
