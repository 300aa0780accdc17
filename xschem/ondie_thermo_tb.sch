v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ondie_thermo with its controller, one fast conversion at 27 C} -1160 -560 0 0 0.5 0.5 {}
C {ondie_thermo.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -180 -180 0 0 {name=lp0 lab=clk}
C {lab_pin.sym} -180 -160 0 0 {name=lp1 lab=en}
C {lab_pin.sym} -180 -140 0 0 {name=lp2 lab=run}
C {lab_pin.sym} -180 -120 0 0 {name=lp3 lab=pwr_on}
C {lab_pin.sym} -180 -100 0 0 {name=lp4 lab=int_rst}
C {lab_pin.sym} -180 -80 0 0 {name=lp5 lab=sel_vbe}
C {lab_pin.sym} -180 -60 0 0 {name=lp6 lab=unit0}
C {lab_pin.sym} -180 -40 0 0 {name=lp7 lab=unit1}
C {lab_pin.sym} -180 -20 0 0 {name=lp8 lab=unit2}
C {lab_pin.sym} -180 0 0 0 {name=lp9 lab=unit3}
C {lab_pin.sym} -180 20 0 0 {name=lp10 lab=unit4}
C {lab_pin.sym} -180 40 0 0 {name=lp11 lab=unit5}
C {lab_pin.sym} -180 60 0 0 {name=lp12 lab=chop}
C {lab_pin.sym} -180 80 0 0 {name=lp13 lab=trim0}
C {lab_pin.sym} -180 100 0 0 {name=lp14 lab=trim1}
C {lab_pin.sym} -180 120 0 0 {name=lp15 lab=trim2}
C {lab_pin.sym} -180 140 0 0 {name=lp16 lab=trim3}
C {lab_pin.sym} -180 160 0 0 {name=lp17 lab=trim4}
C {lab_pin.sym} -180 180 0 0 {name=lp18 lab=trim5}
C {lab_pin.sym} 180 -120 2 0 {name=lq0 lab=VDDC}
C {lab_pin.sym} 180 -60 2 0 {name=lq1 lab=clkc}
C {lab_pin.sym} 180 -20 2 0 {name=lq2 lab=por_n}
C {lab_pin.sym} 180 60 2 0 {name=lq3 lab=comp}
C {lab_pin.sym} -40 -220 3 0 {name=lq4 lab=VDDA}
C {lab_pin.sym} 40 -220 3 0 {name=lq5 lab=VDDD}
C {gnd.sym} -40 220 0 0 {name=lq6 lab=GND}
C {gnd.sym} 40 220 0 0 {name=lq7 lab=GND}
T {Supplies ramp up from zero, since the run starts from uic} -1160 -480 0 0 0.25 0.25 {}
T {Bench pins through 1 kOhm, trim code 29} -1160 -100 0 0 0.25 0.25 {}
C {vsource.sym} -1100 -380 0 0 {name=VDDA value="pwl(0 0 3u 3.3)" savecurrent=false}
C {gnd.sym} -1100 -350 0 0 {name=l24 lab=GND}
C {lab_pin.sym} -1100 -410 3 0 {name=l25 lab=VDDA}
C {vsource.sym} -950 -380 0 0 {name=VDDD value="pwl(0 0 1u 1.2)" savecurrent=false}
C {gnd.sym} -950 -350 0 0 {name=l26 lab=GND}
C {lab_pin.sym} -950 -410 3 0 {name=l27 lab=VDDD}
C {vsource.sym} -1100 0 0 0 {name=VCLK value="pulse(0 1.2 2u 5n 5n 1.995u 4u)" savecurrent=false}
C {gnd.sym} -1100 30 0 0 {name=l28 lab=GND}
C {lab_pin.sym} -1100 -30 3 0 {name=l29 lab=clk_source}
C {res.sym} -1100 -120 0 0 {name=RCLK value=1k m=1}
C {lab_pin.sym} -1100 -90 1 0 {name=l30 lab=clk_source}
C {lab_pin.sym} -1100 -150 3 0 {name=l31 lab=clk}
C {vsource.sym} -950 0 0 0 {name=VRST value="pwl(0 0 1u 0 1.005u 1.2)" savecurrent=false}
C {gnd.sym} -950 30 0 0 {name=l32 lab=GND}
C {lab_pin.sym} -950 -30 3 0 {name=l33 lab=rst_source}
C {res.sym} -950 -120 0 0 {name=RRST value=1k m=1}
C {lab_pin.sym} -950 -90 1 0 {name=l34 lab=rst_source}
C {lab_pin.sym} -950 -150 3 0 {name=l35 lab=rst_n}
C {vsource.sym} -800 0 0 0 {name=VEN value="pwl(0 0 10u 0 10.005u 1.2)" savecurrent=false}
C {gnd.sym} -800 30 0 0 {name=l36 lab=GND}
C {lab_pin.sym} -800 -30 3 0 {name=l37 lab=en_source}
C {res.sym} -800 -120 0 0 {name=REN value=1k m=1}
C {lab_pin.sym} -800 -90 1 0 {name=l38 lab=en_source}
C {lab_pin.sym} -800 -150 3 0 {name=l39 lab=en}
C {vsource.sym} -650 0 0 0 {name=VMODE value="0" savecurrent=false}
C {gnd.sym} -650 30 0 0 {name=l40 lab=GND}
C {lab_pin.sym} -650 -30 3 0 {name=l41 lab=mode_source}
C {res.sym} -650 -120 0 0 {name=RMODE value=1k m=1}
C {lab_pin.sym} -650 -90 1 0 {name=l42 lab=mode_source}
C {lab_pin.sym} -650 -150 3 0 {name=l43 lab=mode}
C {vsource.sym} -500 0 0 0 {name=VTRIM0 value="pwl(0 0 1u 1.2)" savecurrent=false}
C {gnd.sym} -500 30 0 0 {name=l44 lab=GND}
C {lab_pin.sym} -500 -30 3 0 {name=l45 lab=trim_source0}
C {res.sym} -500 -120 0 0 {name=RTRIM0 value=1k m=1}
C {lab_pin.sym} -500 -90 1 0 {name=l46 lab=trim_source0}
C {lab_pin.sym} -500 -150 3 0 {name=l47 lab=trim0}
C {vsource.sym} -350 0 0 0 {name=VTRIM1 value="pwl(0 0 1u 0)" savecurrent=false}
C {gnd.sym} -350 30 0 0 {name=l48 lab=GND}
C {lab_pin.sym} -350 -30 3 0 {name=l49 lab=trim_source1}
C {res.sym} -350 -120 0 0 {name=RTRIM1 value=1k m=1}
C {lab_pin.sym} -350 -90 1 0 {name=l50 lab=trim_source1}
C {lab_pin.sym} -350 -150 3 0 {name=l51 lab=trim1}
C {vsource.sym} -1100 280 0 0 {name=VTRIM2 value="pwl(0 0 1u 1.2)" savecurrent=false}
C {gnd.sym} -1100 310 0 0 {name=l52 lab=GND}
C {lab_pin.sym} -1100 250 3 0 {name=l53 lab=trim_source2}
C {res.sym} -1100 160 0 0 {name=RTRIM2 value=1k m=1}
C {lab_pin.sym} -1100 190 1 0 {name=l54 lab=trim_source2}
C {lab_pin.sym} -1100 130 3 0 {name=l55 lab=trim2}
C {vsource.sym} -950 280 0 0 {name=VTRIM3 value="pwl(0 0 1u 1.2)" savecurrent=false}
C {gnd.sym} -950 310 0 0 {name=l56 lab=GND}
C {lab_pin.sym} -950 250 3 0 {name=l57 lab=trim_source3}
C {res.sym} -950 160 0 0 {name=RTRIM3 value=1k m=1}
C {lab_pin.sym} -950 190 1 0 {name=l58 lab=trim_source3}
C {lab_pin.sym} -950 130 3 0 {name=l59 lab=trim3}
C {vsource.sym} -800 280 0 0 {name=VTRIM4 value="pwl(0 0 1u 1.2)" savecurrent=false}
C {gnd.sym} -800 310 0 0 {name=l60 lab=GND}
C {lab_pin.sym} -800 250 3 0 {name=l61 lab=trim_source4}
C {res.sym} -800 160 0 0 {name=RTRIM4 value=1k m=1}
C {lab_pin.sym} -800 190 1 0 {name=l62 lab=trim_source4}
C {lab_pin.sym} -800 130 3 0 {name=l63 lab=trim4}
C {vsource.sym} -650 280 0 0 {name=VTRIM5 value="pwl(0 0 1u 0)" savecurrent=false}
C {gnd.sym} -650 310 0 0 {name=l64 lab=GND}
C {lab_pin.sym} -650 250 3 0 {name=l65 lab=trim_source5}
C {res.sym} -650 160 0 0 {name=RTRIM5 value=1k m=1}
C {lab_pin.sym} -650 190 1 0 {name=l66 lab=trim_source5}
C {lab_pin.sym} -650 130 3 0 {name=l67 lab=trim5}
T {Kit buffers on the switched rail drive the controller outputs into the macro} 400 -480 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 520 -420 0 0 {name=xbuf_pwr_on VDD=VDDC VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 480 -420 0 0 {name=l68 lab=q_pwr_on}
C {lab_pin.sym} 560 -420 2 0 {name=l69 lab=pwr_on}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 520 -380 0 0 {name=xbuf_run VDD=VDDC VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 480 -380 0 0 {name=l70 lab=q_run}
C {lab_pin.sym} 560 -380 2 0 {name=l71 lab=run}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 520 -340 0 0 {name=xbuf_int_rst VDD=VDDC VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 480 -340 0 0 {name=l72 lab=q_int_rst}
C {lab_pin.sym} 560 -340 2 0 {name=l73 lab=int_rst}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 520 -300 0 0 {name=xbuf_sel_vbe VDD=VDDC VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 480 -300 0 0 {name=l74 lab=q_sel_vbe}
C {lab_pin.sym} 560 -300 2 0 {name=l75 lab=sel_vbe}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 520 -260 0 0 {name=xbuf_unit5 VDD=VDDC VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 480 -260 0 0 {name=l76 lab=q_unit5}
C {lab_pin.sym} 560 -260 2 0 {name=l77 lab=unit5}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 520 -220 0 0 {name=xbuf_unit4 VDD=VDDC VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 480 -220 0 0 {name=l78 lab=q_unit4}
C {lab_pin.sym} 560 -220 2 0 {name=l79 lab=unit4}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 520 -180 0 0 {name=xbuf_unit3 VDD=VDDC VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 480 -180 0 0 {name=l80 lab=q_unit3}
C {lab_pin.sym} 560 -180 2 0 {name=l81 lab=unit3}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 520 -140 0 0 {name=xbuf_unit2 VDD=VDDC VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 480 -140 0 0 {name=l82 lab=q_unit2}
C {lab_pin.sym} 560 -140 2 0 {name=l83 lab=unit2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 520 -100 0 0 {name=xbuf_unit1 VDD=VDDC VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 480 -100 0 0 {name=l84 lab=q_unit1}
C {lab_pin.sym} 560 -100 2 0 {name=l85 lab=unit1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 520 -60 0 0 {name=xbuf_unit0 VDD=VDDC VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 480 -60 0 0 {name=l86 lab=q_unit0}
C {lab_pin.sym} 560 -60 2 0 {name=l87 lab=unit0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 520 -20 0 0 {name=xbuf_chop VDD=VDDC VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 480 -20 0 0 {name=l88 lab=q_chop}
C {lab_pin.sym} 560 -20 2 0 {name=l89 lab=chop}
C {thermo_controller.sym} 800 -260 0 0 {name=acontroller}
C {lab_pin.sym} 700 -380 0 0 {name=l90 lab=clkc}
C {lab_pin.sym} 700 -360 0 0 {name=l91 lab=rst_n}
C {lab_pin.sym} 700 -340 0 0 {name=l92 lab=por_n}
C {lab_pin.sym} 700 -320 0 0 {name=l93 lab=mode}
C {lab_pin.sym} 700 -300 0 0 {name=l94 lab=comp}
C {lab_pin.sym} 900 -380 2 0 {name=l95 lab=q_pwr_on}
C {lab_pin.sym} 900 -360 2 0 {name=l96 lab=q_run}
C {lab_pin.sym} 900 -340 2 0 {name=l97 lab=q_int_rst}
C {lab_pin.sym} 900 -320 2 0 {name=l98 lab=q_sel_vbe}
C {lab_pin.sym} 900 -300 2 0 {name=l99 lab=q_unit0}
C {lab_pin.sym} 900 -280 2 0 {name=l100 lab=q_unit1}
C {lab_pin.sym} 900 -260 2 0 {name=l101 lab=q_unit2}
C {lab_pin.sym} 900 -240 2 0 {name=l102 lab=q_unit3}
C {lab_pin.sym} 900 -220 2 0 {name=l103 lab=q_unit4}
C {lab_pin.sym} 900 -200 2 0 {name=l104 lab=q_unit5}
C {lab_pin.sym} 900 -180 2 0 {name=l105 lab=q_chop}
C {lab_pin.sym} 900 -160 2 0 {name=l106 lab=drdy}
C {code_shown.sym} -1160 1000 0 0 {name=OSDI only_toplevel=true
format="tcleval( @value )"
value="
.control
pre_osdi $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
.endc
"}
C {code_shown.sym} -1160 520 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include $::PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include [file normalize [file dirname [xschem get schname]]/../build/xschem/bias_core.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/xschem/bias_amp.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/xschem/bjt_core.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/xschem/integrator1.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/xschem/integrator2.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/xschem/comparator.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/xschem/switch_drivers.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/xschem/power_switch.spice]
.include [file normalize [file dirname [xschem get schname]]/../spice/ondie_thermo.sp]
"}
C {code_shown.sym} -300 520 0 0 {name=CONTROLLER only_toplevel=true
format="tcleval( @value )"
value="
.model bridge_in adc_bridge(in_low=0.36 in_high=0.84 rise_delay=100p fall_delay=100p)
.model controller d_cosim simulation=\\"[file normalize [file dirname [xschem get schname]]/../build/cosim/thermo_cosim.so]\\"
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=150p t_fall=150p)
"}
C {code_shown.sym} 500 120 0 0 {name=NGSPICE only_toplevel=true
value="
.temp 27
.options reltol=1e-4 method=gear
.tran 20n 334u 0 100n uic
.control
save i(vdda) en drdy comp x1.xfrontend.y1p x1.xfrontend.y1n x1.xfrontend.y2p x1.xfrontend.y2n
set xtrtol=4
run
eprint d_result16 d_result15 d_result14 d_result13 d_result12 d_result11 d_result10 d_result9 d_result8 d_result7 d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0 d_drdy > ondie_thermo_tb_result.txt
write ondie_thermo_tb.raw
.endc
"}
