v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator, resistor-loaded preamp and StrongARM latch} -600 -260 0 0 0.5 0.5 {}
C {iopin.sym} -700 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -700 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -700 80 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -700 120 0 0 {name=p4 lab=VSSD}
C {ipin.sym} -700 160 0 0 {name=p5 lab=pwr}
C {ipin.sym} -700 200 0 0 {name=p6 lab=pwr_b}
C {ipin.sym} -700 240 0 0 {name=p7 lab=strb}
C {ipin.sym} -700 280 0 0 {name=p8 lab=sump}
C {ipin.sym} -700 320 0 0 {name=p9 lab=sumn}
C {ipin.sym} -700 360 0 0 {name=p10 lab=ibcmp}
C {opin.sym} -700 400 0 0 {name=p11 lab=comp}

T {Bias and power-down} -60 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibcmp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibcmp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {1 uA input diode, long L for mirror match} 110 -40 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=pwr}
C {lab_pin.sym} 20 210 0 1 {name=l7 lab=ibcmp}
C {lab_pin.sym} 20 180 0 1 {name=l8 lab=VDDA}
T {power-down pulls, minimum size for leakage} 110 140 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -20 360 0 0 {name=l10 lab=pwr_b}
C {lab_pin.sym} 20 390 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 20 360 0 1 {name=l12 lab=VSSA}
T {tail to ground, so the input pair is off too} 110 320 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 lab=ts}
C {lab_pin.sym} -20 540 0 0 {name=l14 lab=pwr_b}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 20 540 0 1 {name=l16 lab=VSSA}

T {Preamp} 540 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M5 l=2u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=ibcmp}
C {lab_pin.sym} 720 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 720 0 0 1 {name=l20 lab=VDDA}
T {tail 2 uA} 810 -40 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 180 0 0 {name=M6 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 580 180 0 0 {name=l22 lab=sump}
C {lab_pin.sym} 620 210 0 1 {name=l23 lab=dp}
C {lab_pin.sym} 620 180 0 1 {name=l24 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 180 0 0 {name=M7 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 880 180 0 0 {name=l26 lab=sumn}
C {lab_pin.sym} 920 210 0 1 {name=l27 lab=dn}
C {lab_pin.sym} 920 180 0 1 {name=l28 lab=tail}
T {wide and short for weak inversion, gm/I near 19 per V} 1010 140 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R1 w=0.5e-6 l=950e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=l29 lab=dp}
C {lab_pin.sym} 600 430 0 1 {name=l30 lab=VSSA}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=R2 w=0.5e-6 l=950e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 1 {name=l31 lab=dn}
C {lab_pin.sym} 900 430 0 1 {name=l32 lab=VSSA}
T {about 500 kOhm, gain 9, outputs near 0.5 V for the PMOS latch} 1010 380 0 0 0.20 0.20 {}

T {Strobe gate} 1340 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1380 0 0 0 {name=l34 lab=strb}
C {lab_pin.sym} 1420 30 0 1 {name=l35 lab=strb_b}
C {lab_pin.sym} 1420 0 0 1 {name=l36 lab=VDDA}
T {NAND with pwr holds the latch in reset while powered down} 1510 -40 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 180 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 150 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1380 180 0 0 {name=l38 lab=pwr}
C {lab_pin.sym} 1420 210 0 1 {name=l39 lab=strb_b}
C {lab_pin.sym} 1420 180 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 360 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l41 lab=strb_b}
C {lab_pin.sym} 1380 360 0 0 {name=l42 lab=strb}
C {lab_pin.sym} 1420 390 0 1 {name=l43 lab=sx}
C {lab_pin.sym} 1420 360 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 540 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l45 lab=sx}
C {lab_pin.sym} 1380 540 0 0 {name=l46 lab=pwr}
C {lab_pin.sym} 1420 570 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 1420 540 0 1 {name=l48 lab=VSSA}

T {StrongARM latch, evaluates while strb is high} 1940 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 2080 0 0 0 {name=l50 lab=strb_b}
C {lab_pin.sym} 2120 30 0 1 {name=l51 lab=ts}
C {lab_pin.sym} 2120 0 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 180 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 150 0 1 {name=l53 lab=ts}
C {lab_pin.sym} 1980 180 0 0 {name=l54 lab=dp}
C {lab_pin.sym} 2020 210 0 1 {name=l55 lab=xp}
C {lab_pin.sym} 2020 180 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 180 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 150 0 1 {name=l57 lab=ts}
C {lab_pin.sym} 2280 180 0 0 {name=l58 lab=dn}
C {lab_pin.sym} 2320 210 0 1 {name=l59 lab=xn}
C {lab_pin.sym} 2320 180 0 1 {name=l60 lab=VDDA}
T {PMOS pair, the preamp outputs sit near ground} 2410 140 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 360 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l61 lab=xp}
C {lab_pin.sym} 1980 360 0 0 {name=l62 lab=ln}
C {lab_pin.sym} 2020 390 0 1 {name=l63 lab=lp}
C {lab_pin.sym} 2020 360 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 360 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 330 0 1 {name=l65 lab=xn}
C {lab_pin.sym} 2280 360 0 0 {name=l66 lab=lp}
C {lab_pin.sym} 2320 390 0 1 {name=l67 lab=ln}
C {lab_pin.sym} 2320 360 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 540 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 510 0 1 {name=l69 lab=lp}
C {lab_pin.sym} 1980 540 0 0 {name=l70 lab=ln}
C {lab_pin.sym} 2020 570 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 2020 540 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 540 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 510 0 1 {name=l73 lab=ln}
C {lab_pin.sym} 2280 540 0 0 {name=l74 lab=lp}
C {lab_pin.sym} 2320 570 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 2320 540 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 720 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l77 lab=lp}
C {lab_pin.sym} 1980 720 0 0 {name=l78 lab=strb_b}
C {lab_pin.sym} 2020 750 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 2020 720 0 1 {name=l80 lab=VSSA}
T {reset every node low between strobes} 2410 680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 720 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 690 0 1 {name=l81 lab=ln}
C {lab_pin.sym} 2280 720 0 0 {name=l82 lab=strb_b}
C {lab_pin.sym} 2320 750 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 2320 720 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l85 lab=xp}
C {lab_pin.sym} 1980 900 0 0 {name=l86 lab=strb_b}
C {lab_pin.sym} 2020 930 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 2020 900 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 900 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 1 {name=l89 lab=xn}
C {lab_pin.sym} 2280 900 0 0 {name=l90 lab=strb_b}
C {lab_pin.sym} 2320 930 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 2320 900 0 1 {name=l92 lab=VSSA}

T {SR latch, set by lp_buf, reset by ln_buf or power-down} 2740 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=M23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 2780 0 0 0 {name=l94 lab=ln_buf}
C {lab_pin.sym} 2820 30 0 1 {name=l95 lab=n1}
C {lab_pin.sym} 2820 0 0 1 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 180 0 0 {name=M24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 150 0 1 {name=l97 lab=n1}
C {lab_pin.sym} 2780 180 0 0 {name=l98 lab=pwr_b}
C {lab_pin.sym} 2820 210 0 1 {name=l99 lab=n2}
C {lab_pin.sym} 2820 180 0 1 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 360 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l101 lab=n2}
C {lab_pin.sym} 2780 360 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 2820 390 0 1 {name=l103 lab=q}
C {lab_pin.sym} 2820 360 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 540 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 510 0 1 {name=l105 lab=q}
C {lab_pin.sym} 2780 540 0 0 {name=l106 lab=ln_buf}
C {lab_pin.sym} 2820 570 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 2820 540 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 720 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 690 0 1 {name=l109 lab=q}
C {lab_pin.sym} 2780 720 0 0 {name=l110 lab=pwr_b}
C {lab_pin.sym} 2820 750 0 1 {name=l111 lab=VSSA}
C {lab_pin.sym} 2820 720 0 1 {name=l112 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 900 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l113 lab=q}
C {lab_pin.sym} 2780 900 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 2820 930 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 2820 900 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=M29 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 3180 0 0 0 {name=l118 lab=lp_buf}
C {lab_pin.sym} 3220 30 0 1 {name=l119 lab=n3}
C {lab_pin.sym} 3220 0 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 180 0 0 {name=M30 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 150 0 1 {name=l121 lab=n3}
C {lab_pin.sym} 3180 180 0 0 {name=l122 lab=q}
C {lab_pin.sym} 3220 210 0 1 {name=l123 lab=qb}
C {lab_pin.sym} 3220 180 0 1 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 360 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 330 0 1 {name=l125 lab=qb}
C {lab_pin.sym} 3180 360 0 0 {name=l126 lab=lp_buf}
C {lab_pin.sym} 3220 390 0 1 {name=l127 lab=VSSA}
C {lab_pin.sym} 3220 360 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 540 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 510 0 1 {name=l129 lab=qb}
C {lab_pin.sym} 3180 540 0 0 {name=l130 lab=q}
C {lab_pin.sym} 3220 570 0 1 {name=l131 lab=VSSA}
C {lab_pin.sym} 3220 540 0 1 {name=l132 lab=VSSA}

T {Output stage on VDDD} 3540 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=M33 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l133 lab=VDDD}
C {lab_pin.sym} 3580 0 0 0 {name=l134 lab=qb}
C {lab_pin.sym} 3620 30 0 1 {name=l135 lab=comp}
C {lab_pin.sym} 3620 0 0 1 {name=l136 lab=VDDD}
T {sg13_hv so the gate can take qb at VDDA level} 3710 -40 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 180 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 150 0 1 {name=l137 lab=comp}
C {lab_pin.sym} 3580 180 0 0 {name=l138 lab=qb}
C {lab_pin.sym} 3620 210 0 1 {name=l139 lab=VSSD}
C {lab_pin.sym} 3620 180 0 1 {name=l140 lab=VSSA}

T {Estimated wire loads} 4140 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 4200 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 1 {name=l141 lab=dp}
C {lab_pin.sym} 4200 30 0 1 {name=l142 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4200 140 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 110 0 1 {name=l143 lab=dn}
C {lab_pin.sym} 4200 170 0 1 {name=l144 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4200 280 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 250 0 1 {name=l145 lab=lp}
C {lab_pin.sym} 4200 310 0 1 {name=l146 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4200 420 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 390 0 1 {name=l147 lab=ln}
C {lab_pin.sym} 4200 450 0 1 {name=l148 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4200 560 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 530 0 1 {name=l149 lab=strb_b}
C {lab_pin.sym} 4200 590 0 1 {name=l150 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4200 700 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 670 0 1 {name=l151 lab=qb}
C {lab_pin.sym} 4200 730 0 1 {name=l152 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4200 840 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 810 0 1 {name=l153 lab=tail}
C {lab_pin.sym} 4200 870 0 1 {name=l154 lab=VSSA}

T {Buffers between the StrongARM and the SR latch} 1940 1060 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1220 0 0 {name=M35 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1190 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 1980 1220 0 0 {name=l156 lab=lp}
C {lab_pin.sym} 2020 1250 0 1 {name=l157 lab=lp_b}
C {lab_pin.sym} 2020 1220 0 1 {name=l158 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1400 0 0 {name=M36 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l159 lab=lp_b}
C {lab_pin.sym} 1980 1400 0 0 {name=l160 lab=lp}
C {lab_pin.sym} 2020 1430 0 1 {name=l161 lab=VSSA}
C {lab_pin.sym} 2020 1400 0 1 {name=l162 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1580 0 0 {name=M37 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1550 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 1980 1580 0 0 {name=l164 lab=lp_b}
C {lab_pin.sym} 2020 1610 0 1 {name=l165 lab=lp_buf}
C {lab_pin.sym} 2020 1580 0 1 {name=l166 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1760 0 0 {name=M38 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1730 0 1 {name=l167 lab=lp_buf}
C {lab_pin.sym} 1980 1760 0 0 {name=l168 lab=lp_b}
C {lab_pin.sym} 2020 1790 0 1 {name=l169 lab=VSSA}
C {lab_pin.sym} 2020 1760 0 1 {name=l170 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1220 0 0 {name=M39 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1190 0 1 {name=l171 lab=VDDA}
C {lab_pin.sym} 2280 1220 0 0 {name=l172 lab=ln}
C {lab_pin.sym} 2320 1250 0 1 {name=l173 lab=ln_b}
C {lab_pin.sym} 2320 1220 0 1 {name=l174 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1400 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l175 lab=ln_b}
C {lab_pin.sym} 2280 1400 0 0 {name=l176 lab=ln}
C {lab_pin.sym} 2320 1430 0 1 {name=l177 lab=VSSA}
C {lab_pin.sym} 2320 1400 0 1 {name=l178 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1580 0 0 {name=M41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1550 0 1 {name=l179 lab=VDDA}
C {lab_pin.sym} 2280 1580 0 0 {name=l180 lab=ln_b}
C {lab_pin.sym} 2320 1610 0 1 {name=l181 lab=ln_buf}
C {lab_pin.sym} 2320 1580 0 1 {name=l182 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1760 0 0 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1730 0 1 {name=l183 lab=ln_buf}
C {lab_pin.sym} 2280 1760 0 0 {name=l184 lab=ln_b}
C {lab_pin.sym} 2320 1790 0 1 {name=l185 lab=VSSA}
C {lab_pin.sym} 2320 1760 0 1 {name=l186 lab=VSSA}
T {two inverters, so the load on lp and ln is the same whatever state the SR latch holds} 2410 1180 0 0 0.20 0.20 {}
T {minimum size, they only drive the SR latch} 2410 1540 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 4200 980 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 950 0 1 {name=l187 lab=lp_buf}
C {lab_pin.sym} 4200 1010 0 1 {name=l188 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4200 1120 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 1090 0 1 {name=l189 lab=ln_buf}
C {lab_pin.sym} 4200 1150 0 1 {name=l190 lab=VSSA}
