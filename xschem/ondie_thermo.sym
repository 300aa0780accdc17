v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -160 -200 160 200 {fill=false}
L 4 -40 -220 -40 -200 {}
L 4 -40 200 -40 220 {}
L 4 40 -220 40 -200 {}
L 4 40 200 40 220 {}
L 4 -180 -180 -160 -180 {}
L 4 -180 -160 -160 -160 {}
L 4 -180 -140 -160 -140 {}
L 4 -180 -120 -160 -120 {}
L 4 -180 -100 -160 -100 {}
L 4 -180 -80 -160 -80 {}
L 4 -180 -60 -160 -60 {}
L 4 -180 -40 -160 -40 {}
L 4 -180 -20 -160 -20 {}
L 4 -180 0 -160 0 {}
L 4 -180 20 -160 20 {}
L 4 -180 40 -160 40 {}
L 4 -180 60 -160 60 {}
L 4 -180 80 -160 80 {}
L 4 -180 100 -160 100 {}
L 4 -180 120 -160 120 {}
L 4 -180 140 -160 140 {}
L 4 -180 160 -160 160 {}
L 4 -180 180 -160 180 {}
L 4 160 -120 180 -120 {}
L 4 160 -60 180 -60 {}
L 4 160 -20 180 -20 {}
L 4 160 60 180 60 {}
B 5 -42.5 -222.5 -37.5 -217.5 {name=VDDA dir=inout}
B 5 -42.5 217.5 -37.5 222.5 {name=VSSA dir=inout}
B 5 37.5 -222.5 42.5 -217.5 {name=VDDD dir=inout}
B 5 37.5 217.5 42.5 222.5 {name=VSSD dir=inout}
B 5 177.5 -122.5 182.5 -117.5 {name=VDDC dir=inout}
B 5 -182.5 -182.5 -177.5 -177.5 {name=clk dir=in}
B 5 -182.5 -162.5 -177.5 -157.5 {name=en dir=in}
B 5 177.5 -62.5 182.5 -57.5 {name=clkc dir=out}
B 5 177.5 -22.5 182.5 -17.5 {name=por_n dir=out}
B 5 -182.5 -142.5 -177.5 -137.5 {name=run dir=in}
B 5 -182.5 -122.5 -177.5 -117.5 {name=pwr_on dir=in}
B 5 -182.5 -102.5 -177.5 -97.5 {name=int_rst dir=in}
B 5 -182.5 -82.5 -177.5 -77.5 {name=sel_vbe dir=in}
B 5 -182.5 -62.5 -177.5 -57.5 {name=unit0 dir=in}
B 5 -182.5 -42.5 -177.5 -37.5 {name=unit1 dir=in}
B 5 -182.5 -22.5 -177.5 -17.5 {name=unit2 dir=in}
B 5 -182.5 -2.5 -177.5 2.5 {name=unit3 dir=in}
B 5 -182.5 17.5 -177.5 22.5 {name=unit4 dir=in}
B 5 -182.5 37.5 -177.5 42.5 {name=unit5 dir=in}
B 5 -182.5 57.5 -177.5 62.5 {name=chop dir=in}
B 5 -182.5 77.5 -177.5 82.5 {name=trim0 dir=in}
B 5 -182.5 97.5 -177.5 102.5 {name=trim1 dir=in}
B 5 -182.5 117.5 -177.5 122.5 {name=trim2 dir=in}
B 5 -182.5 137.5 -177.5 142.5 {name=trim3 dir=in}
B 5 -182.5 157.5 -177.5 162.5 {name=trim4 dir=in}
B 5 -182.5 177.5 -177.5 182.5 {name=trim5 dir=in}
B 5 177.5 57.5 182.5 62.5 {name=comp dir=out}
T {VDDA} -44 -195 0 0 0.15 0.15 {}
T {VSSA} -44 183 0 0 0.15 0.15 {}
T {VDDD} 36 -195 0 0 0.15 0.15 {}
T {VSSD} 36 183 0 0 0.15 0.15 {}
T {VDDC} 155 -124 0 1 0.15 0.15 {}
T {clk} -155 -184 0 0 0.15 0.15 {}
T {en} -155 -164 0 0 0.15 0.15 {}
T {clkc} 155 -64 0 1 0.15 0.15 {}
T {por_n} 155 -24 0 1 0.15 0.15 {}
T {run} -155 -144 0 0 0.15 0.15 {}
T {pwr_on} -155 -124 0 0 0.15 0.15 {}
T {int_rst} -155 -104 0 0 0.15 0.15 {}
T {sel_vbe} -155 -84 0 0 0.15 0.15 {}
T {unit0} -155 -64 0 0 0.15 0.15 {}
T {unit1} -155 -44 0 0 0.15 0.15 {}
T {unit2} -155 -24 0 0 0.15 0.15 {}
T {unit3} -155 -4 0 0 0.15 0.15 {}
T {unit4} -155 16 0 0 0.15 0.15 {}
T {unit5} -155 36 0 0 0.15 0.15 {}
T {chop} -155 56 0 0 0.15 0.15 {}
T {trim0} -155 76 0 0 0.15 0.15 {}
T {trim1} -155 96 0 0 0.15 0.15 {}
T {trim2} -155 116 0 0 0.15 0.15 {}
T {trim3} -155 136 0 0 0.15 0.15 {}
T {trim4} -155 156 0 0 0.15 0.15 {}
T {trim5} -155 176 0 0 0.15 0.15 {}
T {comp} 155 56 0 1 0.15 0.15 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 165 -225 0 0 0.2 0.2 {}
