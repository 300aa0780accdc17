v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -160 -190 160 190 {fill=false}
L 4 -40 -210 -40 -190 {}
L 4 -40 190 -40 210 {}
L 4 40 -210 40 -190 {}
L 4 40 190 40 210 {}
L 4 -180 -170 -160 -170 {}
L 4 -180 -150 -160 -150 {}
L 4 -180 -130 -160 -130 {}
L 4 -180 -110 -160 -110 {}
L 4 -180 -90 -160 -90 {}
L 4 -180 -70 -160 -70 {}
L 4 -180 -50 -160 -50 {}
L 4 -180 -30 -160 -30 {}
L 4 -180 -10 -160 -10 {}
L 4 -180 10 -160 10 {}
L 4 -180 30 -160 30 {}
L 4 -180 50 -160 50 {}
L 4 -180 70 -160 70 {}
L 4 -180 90 -160 90 {}
L 4 -180 110 -160 110 {}
L 4 -180 130 -160 130 {}
L 4 -180 150 -160 150 {}
L 4 -180 170 -160 170 {}
L 4 160 0 180 0 {}
B 5 -42.5 -212.5 -37.5 -207.5 {name=VDDA dir=inout}
B 5 -42.5 207.5 -37.5 212.5 {name=VSSA dir=inout}
B 5 37.5 -212.5 42.5 -207.5 {name=VDDD dir=inout}
B 5 37.5 207.5 42.5 212.5 {name=VSSD dir=inout}
B 5 -182.5 -172.5 -177.5 -167.5 {name=clk dir=in}
B 5 -182.5 -152.5 -177.5 -147.5 {name=run dir=in}
B 5 -182.5 -132.5 -177.5 -127.5 {name=pwr_on dir=in}
B 5 -182.5 -112.5 -177.5 -107.5 {name=int_rst dir=in}
B 5 -182.5 -92.5 -177.5 -87.5 {name=sel_vbe dir=in}
B 5 -182.5 -72.5 -177.5 -67.5 {name=unit0 dir=in}
B 5 -182.5 -52.5 -177.5 -47.5 {name=unit1 dir=in}
B 5 -182.5 -32.5 -177.5 -27.5 {name=unit2 dir=in}
B 5 -182.5 -12.5 -177.5 -7.5 {name=unit3 dir=in}
B 5 -182.5 7.5 -177.5 12.5 {name=unit4 dir=in}
B 5 -182.5 27.5 -177.5 32.5 {name=unit5 dir=in}
B 5 -182.5 47.5 -177.5 52.5 {name=chop dir=in}
B 5 -182.5 67.5 -177.5 72.5 {name=trim0 dir=in}
B 5 -182.5 87.5 -177.5 92.5 {name=trim1 dir=in}
B 5 -182.5 107.5 -177.5 112.5 {name=trim2 dir=in}
B 5 -182.5 127.5 -177.5 132.5 {name=trim3 dir=in}
B 5 -182.5 147.5 -177.5 152.5 {name=trim4 dir=in}
B 5 -182.5 167.5 -177.5 172.5 {name=trim5 dir=in}
B 5 177.5 -2.5 182.5 2.5 {name=comp dir=out}
T {VDDA} -44 -185 0 0 0.15 0.15 {}
T {VSSA} -44 173 0 0 0.15 0.15 {}
T {VDDD} 36 -185 0 0 0.15 0.15 {}
T {VSSD} 36 173 0 0 0.15 0.15 {}
T {clk} -155 -176 0 0 0.15 0.15 {}
T {run} -155 -156 0 0 0.15 0.15 {}
T {pwr_on} -155 -136 0 0 0.15 0.15 {}
T {int_rst} -155 -116 0 0 0.15 0.15 {}
T {sel_vbe} -155 -96 0 0 0.15 0.15 {}
T {unit0} -155 -76 0 0 0.15 0.15 {}
T {unit1} -155 -56 0 0 0.15 0.15 {}
T {unit2} -155 -36 0 0 0.15 0.15 {}
T {unit3} -155 -16 0 0 0.15 0.15 {}
T {unit4} -155 4 0 0 0.15 0.15 {}
T {unit5} -155 24 0 0 0.15 0.15 {}
T {chop} -155 44 0 0 0.15 0.15 {}
T {trim0} -155 64 0 0 0.15 0.15 {}
T {trim1} -155 84 0 0 0.15 0.15 {}
T {trim2} -155 104 0 0 0.15 0.15 {}
T {trim3} -155 124 0 0 0.15 0.15 {}
T {trim4} -155 144 0 0 0.15 0.15 {}
T {trim5} -155 164 0 0 0.15 0.15 {}
T {comp} 155 -6 0 1 0.15 0.15 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 165 -215 0 0 0.2 0.2 {}
