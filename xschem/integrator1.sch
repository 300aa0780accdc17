v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First integrator, offset-cancelling, folded-cascode OTA with SC CMFB} -600 -260 0 0 0.5 0.5 {}
C {iopin.sym} -700 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -700 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -700 80 0 0 {name=p3 lab=pwr}
C {ipin.sym} -700 120 0 0 {name=p4 lab=pwr_b}
C {ipin.sym} -700 160 0 0 {name=p5 lab=rst}
C {ipin.sym} -700 200 0 0 {name=p6 lab=rst_b}
C {ipin.sym} -700 240 0 0 {name=p7 lab=p1}
C {ipin.sym} -700 280 0 0 {name=p8 lab=p1_b}
C {ipin.sym} -700 320 0 0 {name=p9 lab=p1d}
C {ipin.sym} -700 360 0 0 {name=p10 lab=p1d_b}
C {ipin.sym} -700 400 0 0 {name=p11 lab=p2}
C {ipin.sym} -700 440 0 0 {name=p12 lab=p2_b}
C {ipin.sym} -700 480 0 0 {name=p13 lab=p2d}
C {ipin.sym} -700 520 0 0 {name=p14 lab=p2d_b}
C {ipin.sym} -700 560 0 0 {name=p15 lab=vbe}
C {ipin.sym} -700 600 0 0 {name=p16 lab=vbe_b}
C {ipin.sym} -700 640 0 0 {name=p17 lab=vl}
C {ipin.sym} -700 680 0 0 {name=p18 lab=vr}
C {ipin.sym} -700 720 0 0 {name=p19 lab=vcm}
C {ipin.sym} -700 760 0 0 {name=p20 lab=ibi1}
C {opin.sym} -700 800 0 0 {name=p21 lab=y1p}
C {opin.sym} -700 840 0 0 {name=p22 lab=y1n}
T {Bias and power-down} -60 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibi1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibi1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {1 uA input diode, long L for mirror match} 110 -40 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=ibi1}
C {lab_pin.sym} 20 210 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 20 180 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} -20 360 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 390 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 20 360 0 1 {name=l12 lab=VSSA}
T {replica of one sink unit, CMFB nominal level} 110 320 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} -20 540 0 0 {name=l14 lab=ibi1}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=vcn}
C {lab_pin.sym} 20 540 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=M5 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l17 lab=vcn}
C {lab_pin.sym} -20 720 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 20 750 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 20 720 0 1 {name=l20 lab=VSSA}
T {W/L 1/10 puts the fold nodes near 0.35 V} 110 680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=M6 l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} -20 900 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 20 930 0 1 {name=l23 lab=vcp}
C {lab_pin.sym} 20 900 0 1 {name=l24 lab=VDDA}
T {W/L 1/5 leaves about 0.3 V on the top sources} 110 860 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1080 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l25 lab=vcp}
C {lab_pin.sym} -20 1080 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 1110 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 20 1080 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1260 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} -20 1260 0 0 {name=l30 lab=pwr}
C {lab_pin.sym} 20 1290 0 1 {name=l31 lab=ibi1}
C {lab_pin.sym} 20 1260 0 1 {name=l32 lab=VDDA}
T {power-down pulls, minimum size for leakage} 110 1220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} -20 1440 0 0 {name=l34 lab=pwr}
C {lab_pin.sym} 20 1470 0 1 {name=l35 lab=vcp}
C {lab_pin.sym} 20 1440 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1620 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} -20 1620 0 0 {name=l38 lab=pwr_b}
C {lab_pin.sym} 20 1650 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 20 1620 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l41 lab=vcn}
C {lab_pin.sym} -20 1800 0 0 {name=l42 lab=pwr_b}
C {lab_pin.sym} 20 1830 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 20 1800 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1980 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l45 lab=ctl}
C {lab_pin.sym} -20 1980 0 0 {name=l46 lab=pwr_b}
C {lab_pin.sym} 20 2010 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 20 1980 0 1 {name=l48 lab=VSSA}
T {Folded-cascode OTA} 640 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M13 l=2u w=2u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=ibi1}
C {lab_pin.sym} 1020 30 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=l52 lab=VDDA}
T {tail 10 uA} 1110 -40 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 180 0 0 {name=M14 l=0.6u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 680 180 0 0 {name=l54 lab=sa}
C {lab_pin.sym} 720 210 0 1 {name=l55 lab=f1}
C {lab_pin.sym} 720 180 0 1 {name=l56 lab=tail}
T {wide and short for gm, offset is cancelled} 810 140 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 180 0 0 {name=M15 l=0.6u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 1280 180 0 0 {name=l58 lab=sb}
C {lab_pin.sym} 1320 210 0 1 {name=l59 lab=f2}
C {lab_pin.sym} 1320 180 0 1 {name=l60 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 360 0 0 {name=M16 l=2u w=2u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 680 360 0 0 {name=l62 lab=ibi1}
C {lab_pin.sym} 720 390 0 1 {name=l63 lab=u1}
C {lab_pin.sym} 720 360 0 1 {name=l64 lab=VDDA}
T {3 uA per output branch} 810 320 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 360 0 0 {name=M17 l=2u w=2u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1280 360 0 0 {name=l66 lab=ibi1}
C {lab_pin.sym} 1320 390 0 1 {name=l67 lab=u2}
C {lab_pin.sym} 1320 360 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 540 0 0 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l69 lab=u1}
C {lab_pin.sym} 680 540 0 0 {name=l70 lab=vcp}
C {lab_pin.sym} 720 570 0 1 {name=l71 lab=y1p}
C {lab_pin.sym} 720 540 0 1 {name=l72 lab=VDDA}
T {cascodes} 810 500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 540 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 510 0 1 {name=l73 lab=u2}
C {lab_pin.sym} 1280 540 0 0 {name=l74 lab=vcp}
C {lab_pin.sym} 1320 570 0 1 {name=l75 lab=y1n}
C {lab_pin.sym} 1320 540 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 720 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l77 lab=y1p}
C {lab_pin.sym} 680 720 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 720 750 0 1 {name=l79 lab=f1}
C {lab_pin.sym} 720 720 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 720 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l81 lab=y1n}
C {lab_pin.sym} 1280 720 0 0 {name=l82 lab=vcn}
C {lab_pin.sym} 1320 750 0 1 {name=l83 lab=f2}
C {lab_pin.sym} 1320 720 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=M22 l=2u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l85 lab=f1}
C {lab_pin.sym} 680 900 0 0 {name=l86 lab=ctl}
C {lab_pin.sym} 720 930 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 720 900 0 1 {name=l88 lab=VSSA}
T {8 uA sinks set by the CMFB} 810 860 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 900 0 0 {name=M23 l=2u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l89 lab=f2}
C {lab_pin.sym} 1280 900 0 0 {name=l90 lab=ctl}
C {lab_pin.sym} 1320 930 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 1320 900 0 1 {name=l92 lab=VSSA}
T {Switched-capacitor CMFB} 1940 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l93 lab=ctp}
C {lab_pin.sym} 2000 30 0 1 {name=l94 lab=ctl}
T {sense capacitors} 1960 -90 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l95 lab=ctn}
C {lab_pin.sym} 2500 30 0 1 {name=l96 lab=ctl}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 180 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 150 0 1 {name=l97 lab=y1p}
C {lab_pin.sym} 1980 180 0 0 {name=l98 lab=rst_b}
C {lab_pin.sym} 2020 210 0 1 {name=l99 lab=ctp}
C {lab_pin.sym} 2020 180 0 1 {name=l100 lab=VSSA}
T {open in reset so the sense capacitors precharge} 2110 140 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 180 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 150 0 1 {name=l101 lab=y1n}
C {lab_pin.sym} 2480 180 0 0 {name=l102 lab=rst_b}
C {lab_pin.sym} 2520 210 0 1 {name=l103 lab=ctn}
C {lab_pin.sym} 2520 180 0 1 {name=l104 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2000 360 0 0 {name=C3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 330 0 1 {name=l105 lab=qa1}
C {lab_pin.sym} 2000 390 0 1 {name=l106 lab=qb1}
T {refresh capacitors, a quarter of the sense} 1960 270 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2500 360 0 0 {name=C4 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 330 0 1 {name=l107 lab=qa2}
C {lab_pin.sym} 2500 390 0 1 {name=l108 lab=qb2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 540 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 510 0 1 {name=l109 lab=y1p}
C {lab_pin.sym} 1980 540 0 0 {name=l110 lab=p1}
C {lab_pin.sym} 2020 570 0 1 {name=l111 lab=qa1}
C {lab_pin.sym} 2020 540 0 1 {name=l112 lab=VSSA}
T {share in phase 1, outputs sit near vcm} 2110 500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 540 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 510 0 1 {name=l113 lab=y1n}
C {lab_pin.sym} 2480 540 0 0 {name=l114 lab=p1}
C {lab_pin.sym} 2520 570 0 1 {name=l115 lab=qa2}
C {lab_pin.sym} 2520 540 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 720 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l117 lab=ctl}
C {lab_pin.sym} 1980 720 0 0 {name=l118 lab=p1}
C {lab_pin.sym} 2020 750 0 1 {name=l119 lab=qb1}
C {lab_pin.sym} 2020 720 0 1 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 720 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 690 0 1 {name=l121 lab=ctl}
C {lab_pin.sym} 2480 720 0 0 {name=l122 lab=p1}
C {lab_pin.sym} 2520 750 0 1 {name=l123 lab=qb2}
C {lab_pin.sym} 2520 720 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l125 lab=vcm}
C {lab_pin.sym} 1980 900 0 0 {name=l126 lab=p2d}
C {lab_pin.sym} 2020 930 0 1 {name=l127 lab=qa1}
C {lab_pin.sym} 2020 900 0 1 {name=l128 lab=VSSA}
T {refresh in phase 2} 2110 860 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 900 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l129 lab=vcm}
C {lab_pin.sym} 2480 900 0 0 {name=l130 lab=p2d}
C {lab_pin.sym} 2520 930 0 1 {name=l131 lab=qa2}
C {lab_pin.sym} 2520 900 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1080 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1050 0 1 {name=l133 lab=vbn}
C {lab_pin.sym} 1980 1080 0 0 {name=l134 lab=p2d}
C {lab_pin.sym} 2020 1110 0 1 {name=l135 lab=qb1}
C {lab_pin.sym} 2020 1080 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1080 0 0 {name=M33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1050 0 1 {name=l137 lab=vbn}
C {lab_pin.sym} 2480 1080 0 0 {name=l138 lab=p2d}
C {lab_pin.sym} 2520 1110 0 1 {name=l139 lab=qb2}
C {lab_pin.sym} 2520 1080 0 1 {name=l140 lab=VSSA}
T {Integrator} 3040 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 3100 0 0 0 {name=C5 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 1 {name=l141 lab=sa}
C {lab_pin.sym} 3100 30 0 1 {name=l142 lab=fa}
T {Cint1, 3 pF} 3060 -90 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=C6 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l143 lab=sb}
C {lab_pin.sym} 3600 30 0 1 {name=l144 lab=fb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 180 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 150 0 1 {name=l145 lab=y1p}
C {lab_pin.sym} 3080 180 0 0 {name=l146 lab=p1}
C {lab_pin.sym} 3120 210 0 1 {name=l147 lab=sa}
C {lab_pin.sym} 3120 180 0 1 {name=l148 lab=VSSA}
T {unity gain in phase 1} 3210 140 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 180 0 0 {name=M35 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 150 0 1 {name=l149 lab=y1n}
C {lab_pin.sym} 3580 180 0 0 {name=l150 lab=p1}
C {lab_pin.sym} 3620 210 0 1 {name=l151 lab=sb}
C {lab_pin.sym} 3620 180 0 1 {name=l152 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 360 0 0 {name=M36 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 330 0 1 {name=l153 lab=y1p}
C {lab_pin.sym} 3080 360 0 0 {name=l154 lab=p2}
C {lab_pin.sym} 3120 390 0 1 {name=l155 lab=fa}
C {lab_pin.sym} 3120 360 0 1 {name=l156 lab=VSSA}
T {Cint1 to the output in phase 2, opens with p2 before the core swaps back} 3210 320 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 360 0 0 {name=M37 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 330 0 1 {name=l157 lab=y1n}
C {lab_pin.sym} 3580 360 0 0 {name=l158 lab=p2}
C {lab_pin.sym} 3620 390 0 1 {name=l159 lab=fb}
C {lab_pin.sym} 3620 360 0 1 {name=l160 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 540 0 0 {name=M38 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 510 0 1 {name=l161 lab=y1p}
C {lab_pin.sym} 3080 540 0 0 {name=l162 lab=p2_b}
C {lab_pin.sym} 3120 570 0 1 {name=l163 lab=fa}
C {lab_pin.sym} 3120 540 0 1 {name=l164 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 540 0 0 {name=M39 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 510 0 1 {name=l165 lab=y1n}
C {lab_pin.sym} 3580 540 0 0 {name=l166 lab=p2_b}
C {lab_pin.sym} 3620 570 0 1 {name=l167 lab=fb}
C {lab_pin.sym} 3620 540 0 1 {name=l168 lab=VDDA}
T {Reset} 4140 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 0 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l169 lab=y1p}
C {lab_pin.sym} 4180 0 0 0 {name=l170 lab=rst}
C {lab_pin.sym} 4220 30 0 1 {name=l171 lab=sa}
C {lab_pin.sym} 4220 0 0 1 {name=l172 lab=VSSA}
T {minimum switches} 4310 -40 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 0 0 0 {name=M41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 -30 0 1 {name=l173 lab=y1n}
C {lab_pin.sym} 4680 0 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 4720 30 0 1 {name=l175 lab=sb}
C {lab_pin.sym} 4720 0 0 1 {name=l176 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 180 0 0 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 150 0 1 {name=l177 lab=sa}
C {lab_pin.sym} 4180 180 0 0 {name=l178 lab=rst}
C {lab_pin.sym} 4220 210 0 1 {name=l179 lab=fa}
C {lab_pin.sym} 4220 180 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 180 0 0 {name=M43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 150 0 1 {name=l181 lab=sb}
C {lab_pin.sym} 4680 180 0 0 {name=l182 lab=rst}
C {lab_pin.sym} 4720 210 0 1 {name=l183 lab=fb}
C {lab_pin.sym} 4720 180 0 1 {name=l184 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 360 0 0 {name=M44 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 330 0 1 {name=l185 lab=vcm}
C {lab_pin.sym} 4180 360 0 0 {name=l186 lab=rst}
C {lab_pin.sym} 4220 390 0 1 {name=l187 lab=y1p}
C {lab_pin.sym} 4220 360 0 1 {name=l188 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 360 0 0 {name=M45 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 330 0 1 {name=l189 lab=vcm}
C {lab_pin.sym} 4680 360 0 0 {name=l190 lab=rst}
C {lab_pin.sym} 4720 390 0 1 {name=l191 lab=y1n}
C {lab_pin.sym} 4720 360 0 1 {name=l192 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 540 0 0 {name=M46 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 510 0 1 {name=l193 lab=vcm}
C {lab_pin.sym} 4180 540 0 0 {name=l194 lab=rst}
C {lab_pin.sym} 4220 570 0 1 {name=l195 lab=ctp}
C {lab_pin.sym} 4220 540 0 1 {name=l196 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 540 0 0 {name=M47 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 510 0 1 {name=l197 lab=vcm}
C {lab_pin.sym} 4680 540 0 0 {name=l198 lab=rst}
C {lab_pin.sym} 4720 570 0 1 {name=l199 lab=ctn}
C {lab_pin.sym} 4720 540 0 1 {name=l200 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 720 0 0 {name=M48 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 690 0 1 {name=l201 lab=vbn}
C {lab_pin.sym} 4180 720 0 0 {name=l202 lab=rst}
C {lab_pin.sym} 4220 750 0 1 {name=l203 lab=ctl}
C {lab_pin.sym} 4220 720 0 1 {name=l204 lab=VSSA}
T {Input switches} 5240 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 0 0 0 {name=M49 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 -30 0 1 {name=l205 lab=vl}
C {lab_pin.sym} 5280 0 0 0 {name=l206 lab=vbe}
C {lab_pin.sym} 5320 30 0 1 {name=l207 lab=xvp}
C {lab_pin.sym} 5320 0 0 1 {name=l208 lab=VSSA}
T {VBE groups, every move on p1d or p2d, so none in the gaps} 5410 -40 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 0 0 0 {name=M50 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -30 0 1 {name=l209 lab=xvp}
C {lab_pin.sym} 5780 0 0 0 {name=l210 lab=p1d}
C {lab_pin.sym} 5820 30 0 1 {name=l211 lab=svp}
C {lab_pin.sym} 5820 0 0 1 {name=l212 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 180 0 0 {name=M51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 150 0 1 {name=l213 lab=svp}
C {lab_pin.sym} 5280 180 0 0 {name=l214 lab=vbe_b}
C {lab_pin.sym} 5320 210 0 1 {name=l215 lab=xbp}
C {lab_pin.sym} 5320 180 0 1 {name=l216 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 180 0 0 {name=M52 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 150 0 1 {name=l217 lab=svp}
C {lab_pin.sym} 5780 180 0 0 {name=l218 lab=p2d}
C {lab_pin.sym} 5820 210 0 1 {name=l219 lab=VSSA}
C {lab_pin.sym} 5820 180 0 1 {name=l220 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 360 0 0 {name=M53 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 330 0 1 {name=l221 lab=vl}
C {lab_pin.sym} 5280 360 0 0 {name=l222 lab=vbe}
C {lab_pin.sym} 5320 390 0 1 {name=l223 lab=xvn}
C {lab_pin.sym} 5320 360 0 1 {name=l224 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 360 0 0 {name=M54 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 330 0 1 {name=l225 lab=xvn}
C {lab_pin.sym} 5780 360 0 0 {name=l226 lab=p2d}
C {lab_pin.sym} 5820 390 0 1 {name=l227 lab=svn}
C {lab_pin.sym} 5820 360 0 1 {name=l228 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 540 0 0 {name=M55 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 510 0 1 {name=l229 lab=svn}
C {lab_pin.sym} 5280 540 0 0 {name=l230 lab=vbe_b}
C {lab_pin.sym} 5320 570 0 1 {name=l231 lab=xbn}
C {lab_pin.sym} 5320 540 0 1 {name=l232 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 540 0 0 {name=M56 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 510 0 1 {name=l233 lab=svn}
C {lab_pin.sym} 5780 540 0 0 {name=l234 lab=p1d}
C {lab_pin.sym} 5820 570 0 1 {name=l235 lab=VSSA}
C {lab_pin.sym} 5820 540 0 1 {name=l236 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 720 0 0 {name=M57 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 690 0 1 {name=l353 lab=xbp}
C {lab_pin.sym} 5280 720 0 0 {name=l354 lab=p1d}
C {lab_pin.sym} 5320 750 0 1 {name=l355 lab=VSSA}
C {lab_pin.sym} 5320 720 0 1 {name=l356 lab=VSSA}
T {vbe_b alone would move a bottom plate while the inputs float} 5410 680 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 5300 900 0 0 {name=R1 w=0.5e-6 l=780e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5300 870 0 1 {name=l361 lab=bvp}
C {lab_pin.sym} 5300 930 0 1 {name=l362 lab=svp}
T {400 kOhm, 120 ns with the group: OTA1 follows each VBE move, so sa, sb and vl stay put} 5380 890 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 5800 900 0 0 {name=R2 w=0.5e-6 l=780e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5800 870 0 1 {name=l363 lab=bvn}
C {lab_pin.sym} 5800 930 0 1 {name=l364 lab=svn}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 720 0 0 {name=M58 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 690 0 1 {name=l357 lab=xbn}
C {lab_pin.sym} 5780 720 0 0 {name=l358 lab=p2d}
C {lab_pin.sym} 5820 750 0 1 {name=l359 lab=VSSA}
C {lab_pin.sym} 5820 720 0 1 {name=l360 lab=VSSA}
T {Input capacitors, 150 fF units} 6340 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 6400 0 0 0 {name=C7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6400 -30 0 1 {name=l237 lab=sb}
C {lab_pin.sym} 6400 30 0 1 {name=l238 lab=vl}
T {dVBE group, always on vl} 6360 -90 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 6540 0 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6540 -30 0 1 {name=l239 lab=sb}
C {lab_pin.sym} 6540 30 0 1 {name=l240 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 6680 0 0 0 {name=C9 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6680 -30 0 1 {name=l241 lab=sb}
C {lab_pin.sym} 6680 30 0 1 {name=l242 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 6820 0 0 0 {name=C10 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6820 -30 0 1 {name=l243 lab=sb}
C {lab_pin.sym} 6820 30 0 1 {name=l244 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 6960 0 0 0 {name=C11 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6960 -30 0 1 {name=l245 lab=sb}
C {lab_pin.sym} 6960 30 0 1 {name=l246 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 7100 0 0 0 {name=C12 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7100 -30 0 1 {name=l247 lab=sb}
C {lab_pin.sym} 7100 30 0 1 {name=l248 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 7240 0 0 0 {name=C13 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7240 -30 0 1 {name=l249 lab=sb}
C {lab_pin.sym} 7240 30 0 1 {name=l250 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 7380 0 0 0 {name=C14 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7380 -30 0 1 {name=l251 lab=sb}
C {lab_pin.sym} 7380 30 0 1 {name=l252 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 7520 0 0 0 {name=C15 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7520 -30 0 1 {name=l253 lab=sb}
C {lab_pin.sym} 7520 30 0 1 {name=l254 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 7660 0 0 0 {name=C16 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7660 -30 0 1 {name=l255 lab=sb}
C {lab_pin.sym} 7660 30 0 1 {name=l256 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 7800 0 0 0 {name=C17 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7800 -30 0 1 {name=l257 lab=sb}
C {lab_pin.sym} 7800 30 0 1 {name=l258 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 7940 0 0 0 {name=C18 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7940 -30 0 1 {name=l259 lab=sb}
C {lab_pin.sym} 7940 30 0 1 {name=l260 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 8080 0 0 0 {name=C19 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8080 -30 0 1 {name=l261 lab=sb}
C {lab_pin.sym} 8080 30 0 1 {name=l262 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 8220 0 0 0 {name=C20 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8220 -30 0 1 {name=l263 lab=sb}
C {lab_pin.sym} 8220 30 0 1 {name=l264 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 8360 0 0 0 {name=C21 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8360 -30 0 1 {name=l265 lab=sb}
C {lab_pin.sym} 8360 30 0 1 {name=l266 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 8500 0 0 0 {name=C22 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8500 -30 0 1 {name=l267 lab=sb}
C {lab_pin.sym} 8500 30 0 1 {name=l268 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 8640 0 0 0 {name=C23 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8640 -30 0 1 {name=l269 lab=sb}
C {lab_pin.sym} 8640 30 0 1 {name=l270 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 8780 0 0 0 {name=C24 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8780 -30 0 1 {name=l271 lab=sb}
C {lab_pin.sym} 8780 30 0 1 {name=l272 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 8920 0 0 0 {name=C25 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8920 -30 0 1 {name=l273 lab=sb}
C {lab_pin.sym} 8920 30 0 1 {name=l274 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 9060 0 0 0 {name=C26 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9060 -30 0 1 {name=l275 lab=sb}
C {lab_pin.sym} 9060 30 0 1 {name=l276 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 9200 0 0 0 {name=C27 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9200 -30 0 1 {name=l277 lab=sb}
C {lab_pin.sym} 9200 30 0 1 {name=l278 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 6400 200 0 0 {name=C28 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6400 170 0 1 {name=l279 lab=sa}
C {lab_pin.sym} 6400 230 0 1 {name=l280 lab=vr}
T {dVBE group, always on vr} 6360 110 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 6540 200 0 0 {name=C29 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6540 170 0 1 {name=l281 lab=sa}
C {lab_pin.sym} 6540 230 0 1 {name=l282 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 6680 200 0 0 {name=C30 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6680 170 0 1 {name=l283 lab=sa}
C {lab_pin.sym} 6680 230 0 1 {name=l284 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 6820 200 0 0 {name=C31 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6820 170 0 1 {name=l285 lab=sa}
C {lab_pin.sym} 6820 230 0 1 {name=l286 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 6960 200 0 0 {name=C32 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6960 170 0 1 {name=l287 lab=sa}
C {lab_pin.sym} 6960 230 0 1 {name=l288 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 7100 200 0 0 {name=C33 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7100 170 0 1 {name=l289 lab=sa}
C {lab_pin.sym} 7100 230 0 1 {name=l290 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 7240 200 0 0 {name=C34 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7240 170 0 1 {name=l291 lab=sa}
C {lab_pin.sym} 7240 230 0 1 {name=l292 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 7380 200 0 0 {name=C35 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7380 170 0 1 {name=l293 lab=sa}
C {lab_pin.sym} 7380 230 0 1 {name=l294 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 7520 200 0 0 {name=C36 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7520 170 0 1 {name=l295 lab=sa}
C {lab_pin.sym} 7520 230 0 1 {name=l296 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 7660 200 0 0 {name=C37 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7660 170 0 1 {name=l297 lab=sa}
C {lab_pin.sym} 7660 230 0 1 {name=l298 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 7800 200 0 0 {name=C38 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7800 170 0 1 {name=l299 lab=sa}
C {lab_pin.sym} 7800 230 0 1 {name=l300 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 7940 200 0 0 {name=C39 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7940 170 0 1 {name=l301 lab=sa}
C {lab_pin.sym} 7940 230 0 1 {name=l302 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 8080 200 0 0 {name=C40 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8080 170 0 1 {name=l303 lab=sa}
C {lab_pin.sym} 8080 230 0 1 {name=l304 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 8220 200 0 0 {name=C41 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8220 170 0 1 {name=l305 lab=sa}
C {lab_pin.sym} 8220 230 0 1 {name=l306 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 8360 200 0 0 {name=C42 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8360 170 0 1 {name=l307 lab=sa}
C {lab_pin.sym} 8360 230 0 1 {name=l308 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 8500 200 0 0 {name=C43 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8500 170 0 1 {name=l309 lab=sa}
C {lab_pin.sym} 8500 230 0 1 {name=l310 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 8640 200 0 0 {name=C44 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8640 170 0 1 {name=l311 lab=sa}
C {lab_pin.sym} 8640 230 0 1 {name=l312 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 8780 200 0 0 {name=C45 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8780 170 0 1 {name=l313 lab=sa}
C {lab_pin.sym} 8780 230 0 1 {name=l314 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 8920 200 0 0 {name=C46 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8920 170 0 1 {name=l315 lab=sa}
C {lab_pin.sym} 8920 230 0 1 {name=l316 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 9060 200 0 0 {name=C47 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9060 170 0 1 {name=l317 lab=sa}
C {lab_pin.sym} 9060 230 0 1 {name=l318 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 9200 200 0 0 {name=C48 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9200 170 0 1 {name=l319 lab=sa}
C {lab_pin.sym} 9200 230 0 1 {name=l320 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 6400 400 0 0 {name=C49 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6400 370 0 1 {name=l321 lab=sb}
C {lab_pin.sym} 6400 430 0 1 {name=l322 lab=bvp}
T {VBE group, vl then VSSA} 6360 310 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 6540 400 0 0 {name=C50 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6540 370 0 1 {name=l323 lab=sb}
C {lab_pin.sym} 6540 430 0 1 {name=l324 lab=bvp}
C {sg13g2_pr/cap_cmim.sym} 6400 600 0 0 {name=C51 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6400 570 0 1 {name=l325 lab=sa}
C {lab_pin.sym} 6400 630 0 1 {name=l326 lab=bvn}
T {VBE group, VSSA then vl} 6360 510 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 6540 600 0 0 {name=C52 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6540 570 0 1 {name=l327 lab=sa}
C {lab_pin.sym} 6540 630 0 1 {name=l328 lab=bvn}
T {Estimated wire loads} 6340 840 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 6400 1000 0 0 {name=C53 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6400 970 0 1 {name=l329 lab=sa}
C {lab_pin.sym} 6400 1030 0 1 {name=l330 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 6540 1000 0 0 {name=C54 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6540 970 0 1 {name=l331 lab=sb}
C {lab_pin.sym} 6540 1030 0 1 {name=l332 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 6680 1000 0 0 {name=C55 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 6680 970 0 1 {name=l333 lab=fa}
C {lab_pin.sym} 6680 1030 0 1 {name=l334 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 6820 1000 0 0 {name=C56 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 6820 970 0 1 {name=l335 lab=fb}
C {lab_pin.sym} 6820 1030 0 1 {name=l336 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 6960 1000 0 0 {name=C57 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 6960 970 0 1 {name=l337 lab=bvp}
C {lab_pin.sym} 6960 1030 0 1 {name=l338 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7100 1000 0 0 {name=C58 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7100 970 0 1 {name=l339 lab=bvn}
C {lab_pin.sym} 7100 1030 0 1 {name=l340 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7240 1000 0 0 {name=C59 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 7240 970 0 1 {name=l341 lab=y1p}
C {lab_pin.sym} 7240 1030 0 1 {name=l342 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7380 1000 0 0 {name=C60 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 7380 970 0 1 {name=l343 lab=y1n}
C {lab_pin.sym} 7380 1030 0 1 {name=l344 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7520 1000 0 0 {name=C61 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7520 970 0 1 {name=l345 lab=ctl}
C {lab_pin.sym} 7520 1030 0 1 {name=l346 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7660 1000 0 0 {name=C62 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 7660 970 0 1 {name=l347 lab=vl}
C {lab_pin.sym} 7660 1030 0 1 {name=l348 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7800 1000 0 0 {name=C63 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 7800 970 0 1 {name=l349 lab=vr}
C {lab_pin.sym} 7800 1030 0 1 {name=l350 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7940 1000 0 0 {name=C64 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7940 970 0 1 {name=l351 lab=tail}
C {lab_pin.sym} 7940 1030 0 1 {name=l352 lab=VSSA}
