v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chopped PTAT bias amplifier with start-up} -600 -300 0 0 0.5 0.5 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 80 0 0 {name=p3 lab=pwr}
C {ipin.sym} -600 120 0 0 {name=p4 lab=pwr_b}
C {ipin.sym} -600 160 0 0 {name=p5 lab=chp}
C {ipin.sym} -600 200 0 0 {name=p6 lab=chp_b}
C {opin.sym} -600 240 0 0 {name=p7 lab=ibc}
C {opin.sym} -600 280 0 0 {name=p8 lab=ibi1}
C {opin.sym} -600 320 0 0 {name=p9 lab=ibi2}
C {opin.sym} -600 360 0 0 {name=p10 lab=ibcmp}
C {opin.sym} -600 400 0 0 {name=p11 lab=vcm}
C {iopin.sym} -600 440 0 0 {name=p12 lab=c1}
C {iopin.sym} -600 480 0 0 {name=p13 lab=c10}
C {iopin.sym} -600 520 0 0 {name=p14 lab=g1}
C {iopin.sym} -600 560 0 0 {name=p15 lab=g2}

T {Core sources} -60 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=d1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {unit I = 0.5 uA, long L for the 1:10 match} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=d1}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=vpc}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=c1}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VDDA}
T {cascode} 110 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=M3 l=10u w=2u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=vp}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=d10}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=VDDA}
T {10 I, the ratio is not chopped} 110 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=M4 l=2u w=2u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=d10}
C {lab_pin.sym} -20 420 0 0 {name=l14 lab=vpc}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=c10}
C {lab_pin.sym} 20 420 0 1 {name=l16 lab=VDDA}

T {Chopped folded-cascode amplifier} 1640 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=M13 l=10u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 1680 0 0 0 {name=l86 lab=vp}
C {lab_pin.sym} 1720 30 0 1 {name=l87 lab=dt}
C {lab_pin.sym} 1720 0 0 1 {name=l88 lab=VDDA}
T {tail 2 uA, so the loop settles a chop step before the first sample} 1810 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 140 0 0 {name=M14 l=2u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 110 0 1 {name=l89 lab=dt}
C {lab_pin.sym} 1680 140 0 0 {name=l90 lab=vpc}
C {lab_pin.sym} 1720 170 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 1720 140 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 280 0 0 {name=M15 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 250 0 1 {name=l93 lab=tail}
C {lab_pin.sym} 1680 280 0 0 {name=l94 lab=g1}
C {lab_pin.sym} 1720 310 0 1 {name=l95 lab=f1}
C {lab_pin.sym} 1720 280 0 1 {name=l96 lab=tail}
T {PMOS pair for the 0.45 to 0.85 V input level, weak inversion} 1810 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 420 0 0 {name=M16 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 390 0 1 {name=l97 lab=tail}
C {lab_pin.sym} 1680 420 0 0 {name=l98 lab=g2}
C {lab_pin.sym} 1720 450 0 1 {name=l99 lab=f2}
C {lab_pin.sym} 1720 420 0 1 {name=l100 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 600 0 0 {name=M17 l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l101 lab=f1}
C {lab_pin.sym} 1680 600 0 0 {name=l102 lab=nb}
C {lab_pin.sym} 1720 630 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 1720 600 0 1 {name=l104 lab=VSSA}
T {fold sinks 1.25 uA, 0.25 uA left in each branch} 1810 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 740 0 0 {name=M18 l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 710 0 1 {name=l105 lab=f2}
C {lab_pin.sym} 1680 740 0 0 {name=l106 lab=nb}
C {lab_pin.sym} 1720 770 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 1720 740 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 880 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 850 0 1 {name=l109 lab=o1}
C {lab_pin.sym} 1680 880 0 0 {name=l110 lab=nbc}
C {lab_pin.sym} 1720 910 0 1 {name=l111 lab=f1}
C {lab_pin.sym} 1720 880 0 1 {name=l112 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1020 0 0 {name=M20 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 990 0 1 {name=l113 lab=o2}
C {lab_pin.sym} 1680 1020 0 0 {name=l114 lab=nbc}
C {lab_pin.sym} 1720 1050 0 1 {name=l115 lab=f2}
C {lab_pin.sym} 1720 1020 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 0 0 0 {name=M21 l=9.3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 2280 0 0 0 {name=l118 lab=pg}
C {lab_pin.sym} 2320 30 0 1 {name=l119 lab=e1}
C {lab_pin.sym} 2320 0 0 1 {name=l120 lab=VDDA}
T {half unit at half current, L trimmed so pg sits within 4 mV of vp} 2410 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 140 0 0 {name=M22 l=9.3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 110 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 2280 140 0 0 {name=l122 lab=pg}
C {lab_pin.sym} 2320 170 0 1 {name=l123 lab=e2}
C {lab_pin.sym} 2320 140 0 1 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 280 0 0 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 250 0 1 {name=l125 lab=e1}
C {lab_pin.sym} 2280 280 0 0 {name=l126 lab=vpc}
C {lab_pin.sym} 2320 310 0 1 {name=l127 lab=o1}
C {lab_pin.sym} 2320 280 0 1 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 420 0 0 {name=M24 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 390 0 1 {name=l129 lab=e2}
C {lab_pin.sym} 2280 420 0 0 {name=l130 lab=vpc}
C {lab_pin.sym} 2320 450 0 1 {name=l131 lab=o2}
C {lab_pin.sym} 2320 420 0 1 {name=l132 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 600 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l133 lab=o1}
C {lab_pin.sym} 2280 600 0 0 {name=l134 lab=chp_b}
C {lab_pin.sym} 2320 630 0 1 {name=l135 lab=pg}
C {lab_pin.sym} 2320 600 0 1 {name=l136 lab=VDDA}
T {output chopping: the diode side and the output side swap with chp} 2410 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 740 0 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 710 0 1 {name=l137 lab=o2}
C {lab_pin.sym} 2280 740 0 0 {name=l138 lab=chp_b}
C {lab_pin.sym} 2320 770 0 1 {name=l139 lab=vp}
C {lab_pin.sym} 2320 740 0 1 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 880 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 850 0 1 {name=l141 lab=o2}
C {lab_pin.sym} 2280 880 0 0 {name=l142 lab=chp}
C {lab_pin.sym} 2320 910 0 1 {name=l143 lab=pg}
C {lab_pin.sym} 2320 880 0 1 {name=l144 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1020 0 0 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 990 0 1 {name=l145 lab=o1}
C {lab_pin.sym} 2280 1020 0 0 {name=l146 lab=chp}
C {lab_pin.sym} 2320 1050 0 1 {name=l147 lab=vp}
C {lab_pin.sym} 2320 1020 0 1 {name=l148 lab=VDDA}

T {Bias generation and vcm} 3040 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 0 0 0 {name=M29 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 3080 0 0 0 {name=l150 lab=vp}
C {lab_pin.sym} 3120 30 0 1 {name=l151 lab=nb}
C {lab_pin.sym} 3120 0 0 1 {name=l152 lab=VDDA}
T {no cascode, so nb comes up before vpc exists} 3210 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 140 0 0 {name=M30 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 110 0 1 {name=l153 lab=nb}
C {lab_pin.sym} 3080 140 0 0 {name=l154 lab=nbc}
C {lab_pin.sym} 3120 170 0 1 {name=l155 lab=nbx}
C {lab_pin.sym} 3120 140 0 1 {name=l156 lab=VSSA}
T {diode across the cascode matches the sinks' drain voltage} 3210 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 280 0 0 {name=M31 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 250 0 1 {name=l157 lab=nbx}
C {lab_pin.sym} 3080 280 0 0 {name=l158 lab=nb}
C {lab_pin.sym} 3120 310 0 1 {name=l159 lab=VSSA}
C {lab_pin.sym} 3120 280 0 1 {name=l160 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 460 0 0 {name=M32 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 430 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 3080 460 0 0 {name=l162 lab=vpc}
C {lab_pin.sym} 3120 490 0 1 {name=l163 lab=vpc}
C {lab_pin.sym} 3120 460 0 1 {name=l164 lab=VDDA}
T {W/L 1/4 of a unit, keeps units and M23/M24 saturated at every corner} 3210 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 600 0 0 {name=M33 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 570 0 1 {name=l165 lab=vpc}
C {lab_pin.sym} 3080 600 0 0 {name=l166 lab=nbc}
C {lab_pin.sym} 3120 630 0 1 {name=l167 lab=nvx}
C {lab_pin.sym} 3120 600 0 1 {name=l168 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 740 0 0 {name=M34 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 710 0 1 {name=l169 lab=nvx}
C {lab_pin.sym} 3080 740 0 0 {name=l170 lab=nb}
C {lab_pin.sym} 3120 770 0 1 {name=l171 lab=VSSA}
C {lab_pin.sym} 3120 740 0 1 {name=l172 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 920 0 0 {name=M35 l=10u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 890 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 3080 920 0 0 {name=l174 lab=vp}
C {lab_pin.sym} 3120 950 0 1 {name=l175 lab=follow}
C {lab_pin.sym} 3120 920 0 1 {name=l176 lab=VDDA}
T {1 uA reference, no cascode for headroom at 3.0 V} 3210 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 1060 0 0 {name=M36 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1030 0 1 {name=l177 lab=follow}
C {lab_pin.sym} 3080 1060 0 0 {name=l178 lab=follow}
C {lab_pin.sym} 3120 1090 0 1 {name=l179 lab=nbc}
C {lab_pin.sym} 3120 1060 0 1 {name=l180 lab=VSSA}
T {level shift matched to M37} 3210 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3120 1220 0 0 {name=R3 w=0.5e-6 l=103.5e-6 model=rppd body=VSSA spiceprefix=X b=9 m=1}
C {lab_pin.sym} 3120 1190 0 1 {name=l181 lab=nbc}
C {lab_pin.sym} 3120 1250 0 1 {name=l182 lab=yref}
T {VBE plus PTAT near 1.2 V, flat over temperature} 3210 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3100 1380 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3120 1350 0 1 {name=l183 lab=yref}
C {lab_pin.sym} 3080 1380 0 0 {name=l184 lab=yref}
C {lab_pin.sym} 3120 1410 0 1 {name=l185 lab=VSSA}
C {lab_pin.sym} 3120 1380 0 1 {name=l186 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 1540 0 0 {name=M37 l=1u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1510 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 3080 1540 0 0 {name=l188 lab=follow}
C {lab_pin.sym} 3120 1570 0 1 {name=l189 lab=vcm}
C {lab_pin.sym} 3120 1540 0 1 {name=l190 lab=VSSA}
T {vcm follower, M36 density at 3 uA} 3210 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 1680 0 0 {name=M38 l=10u w=1u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1650 0 1 {name=l191 lab=vcm}
C {lab_pin.sym} 3080 1680 0 0 {name=l192 lab=nb}
C {lab_pin.sym} 3120 1710 0 1 {name=l193 lab=VSSA}
C {lab_pin.sym} 3120 1680 0 1 {name=l194 lab=VSSA}
T {3 uA sink, so vcm holds against the integrators in reset} 3210 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 1840 0 0 {name=C1 model=cap_cmim w=50e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 1810 0 1 {name=l195 lab=vcm}
C {lab_pin.sym} 3120 1870 0 1 {name=l196 lab=VSSA}
T {4 pF absorbs the CMFB kickback} 3210 1830 0 0 0.2 0.2 {}

T {Outputs} 3840 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 0 0 0 {name=M39 l=10u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l197 lab=n1}
C {lab_pin.sym} 3880 0 0 0 {name=l198 lab=nb}
C {lab_pin.sym} 3920 30 0 1 {name=l199 lab=VSSA}
C {lab_pin.sym} 3920 0 0 1 {name=l200 lab=VSSA}
T {two units, 1 uA} 4010 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 140 0 0 {name=M40 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 110 0 1 {name=l201 lab=ibc}
C {lab_pin.sym} 3880 140 0 0 {name=l202 lab=nbc}
C {lab_pin.sym} 3920 170 0 1 {name=l203 lab=n1}
C {lab_pin.sym} 3920 140 0 1 {name=l204 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 320 0 0 {name=M41 l=10u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 290 0 1 {name=l205 lab=n2}
C {lab_pin.sym} 3880 320 0 0 {name=l206 lab=nb}
C {lab_pin.sym} 3920 350 0 1 {name=l207 lab=VSSA}
C {lab_pin.sym} 3920 320 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 460 0 0 {name=M42 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 430 0 1 {name=l209 lab=ibi1}
C {lab_pin.sym} 3880 460 0 0 {name=l210 lab=nbc}
C {lab_pin.sym} 3920 490 0 1 {name=l211 lab=n2}
C {lab_pin.sym} 3920 460 0 1 {name=l212 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 640 0 0 {name=M43 l=10u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 610 0 1 {name=l213 lab=n3}
C {lab_pin.sym} 3880 640 0 0 {name=l214 lab=nb}
C {lab_pin.sym} 3920 670 0 1 {name=l215 lab=VSSA}
C {lab_pin.sym} 3920 640 0 1 {name=l216 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 780 0 0 {name=M44 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 750 0 1 {name=l217 lab=ibi2}
C {lab_pin.sym} 3880 780 0 0 {name=l218 lab=nbc}
C {lab_pin.sym} 3920 810 0 1 {name=l219 lab=n3}
C {lab_pin.sym} 3920 780 0 1 {name=l220 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 960 0 0 {name=M45 l=10u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 930 0 1 {name=l221 lab=n4}
C {lab_pin.sym} 3880 960 0 0 {name=l222 lab=nb}
C {lab_pin.sym} 3920 990 0 1 {name=l223 lab=VSSA}
C {lab_pin.sym} 3920 960 0 1 {name=l224 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 1100 0 0 {name=M46 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1070 0 1 {name=l225 lab=ibcmp}
C {lab_pin.sym} 3880 1100 0 0 {name=l226 lab=nbc}
C {lab_pin.sym} 3920 1130 0 1 {name=l227 lab=n4}
C {lab_pin.sym} 3920 1100 0 1 {name=l228 lab=VSSA}

T {Start-up} 4440 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 0 0 0 {name=M47 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l229 lab=VDDA}
C {lab_pin.sym} 4480 0 0 0 {name=l230 lab=vp}
C {lab_pin.sym} 4520 30 0 1 {name=l231 lab=sense}
C {lab_pin.sym} 4520 0 0 1 {name=l232 lab=VDDA}
T {charges sense once the loop conducts, then idles in triode} 4610 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 140 0 0 {name=M48 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 110 0 1 {name=l233 lab=sense}
C {lab_pin.sym} 4480 140 0 0 {name=l234 lab=pwr_b}
C {lab_pin.sym} 4520 170 0 1 {name=l235 lab=VSSA}
C {lab_pin.sym} 4520 140 0 1 {name=l236 lab=VSSA}
T {rearms the start-up in power-down} 4610 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4520 300 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4520 270 0 1 {name=l237 lab=sense}
C {lab_pin.sym} 4520 330 0 1 {name=l238 lab=VSSA}
T {37 fF holds the kick until real current flows} 4610 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 460 0 0 {name=M49 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 430 0 1 {name=l239 lab=VDDA}
C {lab_pin.sym} 4480 460 0 0 {name=l240 lab=pwr_b}
C {lab_pin.sym} 4520 490 0 1 {name=l241 lab=knor}
C {lab_pin.sym} 4520 460 0 1 {name=l242 lab=VDDA}
T {kick = NOR(sense, pwr_b)} 4610 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 600 0 0 {name=M50 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 570 0 1 {name=l243 lab=knor}
C {lab_pin.sym} 4480 600 0 0 {name=l244 lab=sense}
C {lab_pin.sym} 4520 630 0 1 {name=l245 lab=kick}
C {lab_pin.sym} 4520 600 0 1 {name=l246 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 740 0 0 {name=M51 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 710 0 1 {name=l247 lab=kick}
C {lab_pin.sym} 4480 740 0 0 {name=l248 lab=sense}
C {lab_pin.sym} 4520 770 0 1 {name=l249 lab=VSSA}
C {lab_pin.sym} 4520 740 0 1 {name=l250 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 880 0 0 {name=M52 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 850 0 1 {name=l251 lab=kick}
C {lab_pin.sym} 4480 880 0 0 {name=l252 lab=pwr_b}
C {lab_pin.sym} 4520 910 0 1 {name=l253 lab=VSSA}
C {lab_pin.sym} 4520 880 0 1 {name=l254 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 1020 0 0 {name=M53 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 990 0 1 {name=l255 lab=vp}
C {lab_pin.sym} 4480 1020 0 0 {name=l256 lab=kick}
C {lab_pin.sym} 4520 1050 0 1 {name=l257 lab=VSSA}
C {lab_pin.sym} 4520 1020 0 1 {name=l258 lab=VSSA}
T {weak pull on vp, a few uA, to avoid kicking the X nodes below ground} 4610 1010 0 0 0.2 0.2 {}

T {Power-down} 5240 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 0 0 0 {name=M54 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -30 0 1 {name=l259 lab=VDDA}
C {lab_pin.sym} 5280 0 0 0 {name=l260 lab=pwr}
C {lab_pin.sym} 5320 30 0 1 {name=l261 lab=vp}
C {lab_pin.sym} 5320 0 0 1 {name=l262 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 140 0 0 {name=M55 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 110 0 1 {name=l263 lab=VDDA}
C {lab_pin.sym} 5280 140 0 0 {name=l264 lab=pwr}
C {lab_pin.sym} 5320 170 0 1 {name=l265 lab=vpc}
C {lab_pin.sym} 5320 140 0 1 {name=l266 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 280 0 0 {name=M56 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 250 0 1 {name=l267 lab=VDDA}
C {lab_pin.sym} 5280 280 0 0 {name=l268 lab=pwr}
C {lab_pin.sym} 5320 310 0 1 {name=l269 lab=pg}
C {lab_pin.sym} 5320 280 0 1 {name=l270 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 420 0 0 {name=M57 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 390 0 1 {name=l271 lab=nb}
C {lab_pin.sym} 5280 420 0 0 {name=l272 lab=pwr_b}
C {lab_pin.sym} 5320 450 0 1 {name=l273 lab=VSSA}
C {lab_pin.sym} 5320 420 0 1 {name=l274 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 560 0 0 {name=M58 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 530 0 1 {name=l275 lab=follow}
C {lab_pin.sym} 5280 560 0 0 {name=l276 lab=pwr_b}
C {lab_pin.sym} 5320 590 0 1 {name=l277 lab=VSSA}
C {lab_pin.sym} 5320 560 0 1 {name=l278 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 700 0 0 {name=M59 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 670 0 1 {name=l279 lab=vcm}
C {lab_pin.sym} 5280 700 0 0 {name=l280 lab=pwr_b}
C {lab_pin.sym} 5320 730 0 1 {name=l281 lab=VSSA}
C {lab_pin.sym} 5320 700 0 1 {name=l282 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 840 0 0 {name=M60 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 810 0 1 {name=l283 lab=tail}
C {lab_pin.sym} 5280 840 0 0 {name=l284 lab=pwr_b}
C {lab_pin.sym} 5320 870 0 1 {name=l285 lab=VSSA}
C {lab_pin.sym} 5320 840 0 1 {name=l286 lab=VSSA}
T {tail held low: left floating high, it kicks the inputs below ground at start-up} 5410 830 0 0 0.2 0.2 {}

T {Estimated wire loads} 5240 1000 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 5320 1160 0 0 {name=C3 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 5320 1130 0 1 {name=l287 lab=vp}
C {lab_pin.sym} 5320 1190 0 1 {name=l288 lab=VSSA}
T {vp bus over 16 source units} 5410 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5720 1440 0 0 {name=C10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 5720 1410 0 1 {name=l301 lab=nb}
C {lab_pin.sym} 5720 1470 0 1 {name=l302 lab=VSSA}
T {nb and nbc run to the four outputs} 5810 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5720 1580 0 0 {name=C11 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 5720 1550 0 1 {name=l303 lab=nbc}
C {lab_pin.sym} 5720 1610 0 1 {name=l304 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 5720 1720 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5720 1690 0 1 {name=l305 lab=vcm}
C {lab_pin.sym} 5720 1750 0 1 {name=l306 lab=VSSA}
