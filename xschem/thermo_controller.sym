v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="abridge_in [ @@clk @@rst_n @@por_n @@mode @@comp ] [ d_clk d_rst_n d_por_n d_mode d_comp ] bridge_in
@name [ d_clk d_rst_n d_por_n d_mode d_comp ] [ d_pwr_on d_run d_int_rst d_sel_vbe d_unit5 d_unit4 d_unit3 d_unit2 d_unit1 d_unit0 d_chop
+ d_result16 d_result15 d_result14 d_result13 d_result12 d_result11 d_result10 d_result9 d_result8 d_result7 d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0 d_drdy ] controller
abridge_out [ d_pwr_on d_run d_int_rst d_sel_vbe d_unit5 d_unit4 d_unit3 d_unit2 d_unit1 d_unit0 d_chop d_drdy ]
+ [ @@pwr_on @@run @@int_rst @@sel_vbe @@unit5 @@unit4 @@unit3 @@unit2 @@unit1 @@unit0 @@chop @@drdy ] bridge_out"
template="name=acontroller"
}
V {}
S {}
E {}
B 4 -80 -140 80 140 {fill=false}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=clk dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=rst_n dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=por_n dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=mode dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=comp dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=pwr_on dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=run dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=int_rst dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=sel_vbe dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=unit0 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=unit1 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=unit2 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=unit3 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=unit4 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=unit5 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=chop dir=out}
B 5 97.5 97.5 102.5 102.5 {name=drdy dir=out}
T {clk} -75 -126 0 0 0.15 0.15 {}
T {rst_n} -75 -106 0 0 0.15 0.15 {}
T {por_n} -75 -86 0 0 0.15 0.15 {}
T {mode} -75 -66 0 0 0.15 0.15 {}
T {comp} -75 -46 0 0 0.15 0.15 {}
T {pwr_on} 75 -126 0 1 0.15 0.15 {}
T {run} 75 -106 0 1 0.15 0.15 {}
T {int_rst} 75 -86 0 1 0.15 0.15 {}
T {sel_vbe} 75 -66 0 1 0.15 0.15 {}
T {unit0} 75 -46 0 1 0.15 0.15 {}
T {unit1} 75 -26 0 1 0.15 0.15 {}
T {unit2} 75 -6 0 1 0.15 0.15 {}
T {unit3} 75 14 0 1 0.15 0.15 {}
T {unit4} 75 34 0 1 0.15 0.15 {}
T {unit5} 75 54 0 1 0.15 0.15 {}
T {chop} 75 74 0 1 0.15 0.15 {}
T {drdy} 75 94 0 1 0.15 0.15 {}
T {@symname} -70 120 0 0 0.2 0.2 {}
T {@name} -80 -160 0 0 0.2 0.2 {}
