v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second integrator with the feed-forward sum for the comparator} -600 -260 0 0 0.5 0.5 {}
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
C {ipin.sym} -700 560 0 0 {name=p15 lab=y1p}
C {ipin.sym} -700 600 0 0 {name=p16 lab=y1n}
C {ipin.sym} -700 640 0 0 {name=p17 lab=vcm}
C {ipin.sym} -700 680 0 0 {name=p18 lab=ibi2}
C {opin.sym} -700 720 0 0 {name=p19 lab=y2p}
C {opin.sym} -700 760 0 0 {name=p20 lab=y2n}
C {opin.sym} -700 800 0 0 {name=p21 lab=sump}
C {opin.sym} -700 840 0 0 {name=p22 lab=sumn}
T {Bias and power-down} -60 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibi2}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibi2}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {1 uA input diode, long L for mirror match} 110 -40 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=ibi2}
C {lab_pin.sym} 20 210 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 20 180 0 1 {name=l8 lab=VDDA}
T {0.5 uA bias branches} 110 140 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} -20 360 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 390 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 20 360 0 1 {name=l12 lab=VSSA}
T {replica of one sink unit, CMFB nominal level} 110 320 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} -20 540 0 0 {name=l14 lab=ibi2}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=vcn}
C {lab_pin.sym} 20 540 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=M5 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l17 lab=vcn}
C {lab_pin.sym} -20 720 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 20 750 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 20 720 0 1 {name=l20 lab=VSSA}
T {long diode puts the fold nodes near 0.3 V} 110 680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=M6 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} -20 900 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 20 930 0 1 {name=l23 lab=vcp}
C {lab_pin.sym} 20 900 0 1 {name=l24 lab=VDDA}
T {long diode leaves about 0.3 V on the top sources} 110 860 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1080 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l25 lab=vcp}
C {lab_pin.sym} -20 1080 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 1110 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 20 1080 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1260 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} -20 1260 0 0 {name=l30 lab=pwr}
C {lab_pin.sym} 20 1290 0 1 {name=l31 lab=ibi2}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M13 l=2u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=ibi2}
C {lab_pin.sym} 1020 30 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=l52 lab=VDDA}
T {tail 4 uA} 1110 -40 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 180 0 0 {name=M14 l=0.6u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 680 180 0 0 {name=l54 lab=s2a}
C {lab_pin.sym} 720 210 0 1 {name=l55 lab=g1}
C {lab_pin.sym} 720 180 0 1 {name=l56 lab=tail}
T {wide and short for gm} 810 140 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 180 0 0 {name=M15 l=0.6u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 1280 180 0 0 {name=l58 lab=s2b}
C {lab_pin.sym} 1320 210 0 1 {name=l59 lab=g2}
C {lab_pin.sym} 1320 180 0 1 {name=l60 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 360 0 0 {name=M16 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 680 360 0 0 {name=l62 lab=ibi2}
C {lab_pin.sym} 720 390 0 1 {name=l63 lab=u1}
C {lab_pin.sym} 720 360 0 1 {name=l64 lab=VDDA}
T {1 uA per output branch} 810 320 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 360 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1280 360 0 0 {name=l66 lab=ibi2}
C {lab_pin.sym} 1320 390 0 1 {name=l67 lab=u2}
C {lab_pin.sym} 1320 360 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 540 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l69 lab=u1}
C {lab_pin.sym} 680 540 0 0 {name=l70 lab=vcp}
C {lab_pin.sym} 720 570 0 1 {name=l71 lab=y2p}
C {lab_pin.sym} 720 540 0 1 {name=l72 lab=VDDA}
T {cascodes} 810 500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 540 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 510 0 1 {name=l73 lab=u2}
C {lab_pin.sym} 1280 540 0 0 {name=l74 lab=vcp}
C {lab_pin.sym} 1320 570 0 1 {name=l75 lab=y2n}
C {lab_pin.sym} 1320 540 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 720 0 0 {name=M20 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l77 lab=y2p}
C {lab_pin.sym} 680 720 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 720 750 0 1 {name=l79 lab=g1}
C {lab_pin.sym} 720 720 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 720 0 0 {name=M21 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l81 lab=y2n}
C {lab_pin.sym} 1280 720 0 0 {name=l82 lab=vcn}
C {lab_pin.sym} 1320 750 0 1 {name=l83 lab=g2}
C {lab_pin.sym} 1320 720 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=M22 l=2u w=2u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l85 lab=g1}
C {lab_pin.sym} 680 900 0 0 {name=l86 lab=ctl}
C {lab_pin.sym} 720 930 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 720 900 0 1 {name=l88 lab=VSSA}
T {3 uA sinks set by the CMFB} 810 860 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 900 0 0 {name=M23 l=2u w=2u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l89 lab=g2}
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
C {lab_pin.sym} 2020 150 0 1 {name=l97 lab=y2p}
C {lab_pin.sym} 1980 180 0 0 {name=l98 lab=rst_b}
C {lab_pin.sym} 2020 210 0 1 {name=l99 lab=ctp}
C {lab_pin.sym} 2020 180 0 1 {name=l100 lab=VSSA}
T {open in reset so the sense capacitors precharge} 2110 140 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 180 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 150 0 1 {name=l101 lab=y2n}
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
C {lab_pin.sym} 2020 510 0 1 {name=l109 lab=y2p}
C {lab_pin.sym} 1980 540 0 0 {name=l110 lab=p2}
C {lab_pin.sym} 2020 570 0 1 {name=l111 lab=qa1}
C {lab_pin.sym} 2020 540 0 1 {name=l112 lab=VSSA}
T {share in phase 2, when y2 holds} 2110 500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 540 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 510 0 1 {name=l113 lab=y2n}
C {lab_pin.sym} 2480 540 0 0 {name=l114 lab=p2}
C {lab_pin.sym} 2520 570 0 1 {name=l115 lab=qa2}
C {lab_pin.sym} 2520 540 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 720 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l117 lab=ctl}
C {lab_pin.sym} 1980 720 0 0 {name=l118 lab=p2}
C {lab_pin.sym} 2020 750 0 1 {name=l119 lab=qb1}
C {lab_pin.sym} 2020 720 0 1 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 720 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 690 0 1 {name=l121 lab=ctl}
C {lab_pin.sym} 2480 720 0 0 {name=l122 lab=p2}
C {lab_pin.sym} 2520 750 0 1 {name=l123 lab=qb2}
C {lab_pin.sym} 2520 720 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l125 lab=vcm}
C {lab_pin.sym} 1980 900 0 0 {name=l126 lab=p1}
C {lab_pin.sym} 2020 930 0 1 {name=l127 lab=qa1}
C {lab_pin.sym} 2020 900 0 1 {name=l128 lab=VSSA}
T {refresh in phase 1} 2110 860 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 900 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l129 lab=vcm}
C {lab_pin.sym} 2480 900 0 0 {name=l130 lab=p1}
C {lab_pin.sym} 2520 930 0 1 {name=l131 lab=qa2}
C {lab_pin.sym} 2520 900 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1080 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1050 0 1 {name=l133 lab=vbn}
C {lab_pin.sym} 1980 1080 0 0 {name=l134 lab=p1}
C {lab_pin.sym} 2020 1110 0 1 {name=l135 lab=qb1}
C {lab_pin.sym} 2020 1080 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1080 0 0 {name=M33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1050 0 1 {name=l137 lab=vbn}
C {lab_pin.sym} 2480 1080 0 0 {name=l138 lab=p1}
C {lab_pin.sym} 2520 1110 0 1 {name=l139 lab=qb2}
C {lab_pin.sym} 2520 1080 0 1 {name=l140 lab=VSSA}
T {Integrator, c = 1} 3040 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 3100 0 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 1 {name=l141 lab=s2a}
C {lab_pin.sym} 3100 30 0 1 {name=l142 lab=e2a}
T {Cint2, two units} 3060 -90 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 0 {name=C6 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 1 {name=l143 lab=s2a}
C {lab_pin.sym} 3300 30 0 1 {name=l144 lab=e2a}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=C7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l145 lab=s2b}
C {lab_pin.sym} 3600 30 0 1 {name=l146 lab=e2b}
C {sg13g2_pr/cap_cmim.sym} 3800 0 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l147 lab=s2b}
C {lab_pin.sym} 3800 30 0 1 {name=l148 lab=e2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 180 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 150 0 1 {name=l149 lab=y2p}
C {lab_pin.sym} 3080 180 0 0 {name=l150 lab=rst_b}
C {lab_pin.sym} 3120 210 0 1 {name=l151 lab=e2a}
C {lab_pin.sym} 3120 180 0 1 {name=l152 lab=VSSA}
T {Cint2 opens in reset} 3210 140 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 180 0 0 {name=M35 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 150 0 1 {name=l153 lab=y2n}
C {lab_pin.sym} 3580 180 0 0 {name=l154 lab=rst_b}
C {lab_pin.sym} 3620 210 0 1 {name=l155 lab=e2b}
C {lab_pin.sym} 3620 180 0 1 {name=l156 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 3100 360 0 0 {name=C9 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 330 0 1 {name=l157 lab=ta}
C {lab_pin.sym} 3100 390 0 1 {name=l158 lab=ba}
T {sampling capacitors, two units} 3060 270 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 3300 360 0 0 {name=C10 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 330 0 1 {name=l159 lab=ta}
C {lab_pin.sym} 3300 390 0 1 {name=l160 lab=ba}
C {sg13g2_pr/cap_cmim.sym} 3600 360 0 0 {name=C11 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 330 0 1 {name=l161 lab=tb}
C {lab_pin.sym} 3600 390 0 1 {name=l162 lab=bb}
C {sg13g2_pr/cap_cmim.sym} 3800 360 0 0 {name=C12 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 330 0 1 {name=l163 lab=tb}
C {lab_pin.sym} 3800 390 0 1 {name=l164 lab=bb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 540 0 0 {name=M36 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 510 0 1 {name=l165 lab=y1p}
C {lab_pin.sym} 3080 540 0 0 {name=l166 lab=p2d}
C {lab_pin.sym} 3120 570 0 1 {name=l167 lab=ba}
C {lab_pin.sym} 3120 540 0 1 {name=l168 lab=VSSA}
T {track y1 in phase 2} 3210 500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 540 0 0 {name=M37 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 510 0 1 {name=l169 lab=y1n}
C {lab_pin.sym} 3580 540 0 0 {name=l170 lab=p2d}
C {lab_pin.sym} 3620 570 0 1 {name=l171 lab=bb}
C {lab_pin.sym} 3620 540 0 1 {name=l172 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 720 0 0 {name=M38 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 690 0 1 {name=l173 lab=vcm}
C {lab_pin.sym} 3080 720 0 0 {name=l174 lab=p2}
C {lab_pin.sym} 3120 750 0 1 {name=l175 lab=ta}
C {lab_pin.sym} 3120 720 0 1 {name=l176 lab=VSSA}
T {opens first and sets the sampling instant} 3210 680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 720 0 0 {name=M39 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 690 0 1 {name=l177 lab=vcm}
C {lab_pin.sym} 3580 720 0 0 {name=l178 lab=p2}
C {lab_pin.sym} 3620 750 0 1 {name=l179 lab=tb}
C {lab_pin.sym} 3620 720 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 900 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 870 0 1 {name=l181 lab=vcm}
C {lab_pin.sym} 3080 900 0 0 {name=l182 lab=p1d}
C {lab_pin.sym} 3120 930 0 1 {name=l183 lab=ba}
C {lab_pin.sym} 3120 900 0 1 {name=l184 lab=VSSA}
T {transfer in phase 1} 3210 860 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 900 0 0 {name=M41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 870 0 1 {name=l185 lab=vcm}
C {lab_pin.sym} 3580 900 0 0 {name=l186 lab=p1d}
C {lab_pin.sym} 3620 930 0 1 {name=l187 lab=bb}
C {lab_pin.sym} 3620 900 0 1 {name=l188 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 1080 0 0 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1050 0 1 {name=l189 lab=s2a}
C {lab_pin.sym} 3080 1080 0 0 {name=l190 lab=p1}
C {lab_pin.sym} 3120 1110 0 1 {name=l191 lab=ta}
C {lab_pin.sym} 3120 1080 0 1 {name=l192 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1080 0 0 {name=M43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1050 0 1 {name=l193 lab=s2b}
C {lab_pin.sym} 3580 1080 0 0 {name=l194 lab=p1}
C {lab_pin.sym} 3620 1110 0 1 {name=l195 lab=tb}
C {lab_pin.sym} 3620 1080 0 1 {name=l196 lab=VSSA}
T {Reset} 4240 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 0 0 0 {name=M44 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -30 0 1 {name=l197 lab=y2p}
C {lab_pin.sym} 4280 0 0 0 {name=l198 lab=rst}
C {lab_pin.sym} 4320 30 0 1 {name=l199 lab=s2a}
C {lab_pin.sym} 4320 0 0 1 {name=l200 lab=VSSA}
T {minimum switches} 4410 -40 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 0 0 0 {name=M45 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l201 lab=y2n}
C {lab_pin.sym} 4780 0 0 0 {name=l202 lab=rst}
C {lab_pin.sym} 4820 30 0 1 {name=l203 lab=s2b}
C {lab_pin.sym} 4820 0 0 1 {name=l204 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 180 0 0 {name=M46 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 150 0 1 {name=l205 lab=s2a}
C {lab_pin.sym} 4280 180 0 0 {name=l206 lab=rst}
C {lab_pin.sym} 4320 210 0 1 {name=l207 lab=e2a}
C {lab_pin.sym} 4320 180 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 180 0 0 {name=M47 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 150 0 1 {name=l209 lab=s2b}
C {lab_pin.sym} 4780 180 0 0 {name=l210 lab=rst}
C {lab_pin.sym} 4820 210 0 1 {name=l211 lab=e2b}
C {lab_pin.sym} 4820 180 0 1 {name=l212 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 360 0 0 {name=M48 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 330 0 1 {name=l213 lab=vcm}
C {lab_pin.sym} 4280 360 0 0 {name=l214 lab=rst}
C {lab_pin.sym} 4320 390 0 1 {name=l215 lab=y2p}
C {lab_pin.sym} 4320 360 0 1 {name=l216 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 360 0 0 {name=M49 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 330 0 1 {name=l217 lab=vcm}
C {lab_pin.sym} 4780 360 0 0 {name=l218 lab=rst}
C {lab_pin.sym} 4820 390 0 1 {name=l219 lab=y2n}
C {lab_pin.sym} 4820 360 0 1 {name=l220 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 540 0 0 {name=M50 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 510 0 1 {name=l221 lab=vcm}
C {lab_pin.sym} 4280 540 0 0 {name=l222 lab=rst}
C {lab_pin.sym} 4320 570 0 1 {name=l223 lab=ctp}
C {lab_pin.sym} 4320 540 0 1 {name=l224 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 540 0 0 {name=M51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 510 0 1 {name=l225 lab=vcm}
C {lab_pin.sym} 4780 540 0 0 {name=l226 lab=rst}
C {lab_pin.sym} 4820 570 0 1 {name=l227 lab=ctn}
C {lab_pin.sym} 4820 540 0 1 {name=l228 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 720 0 0 {name=M52 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 690 0 1 {name=l229 lab=vbn}
C {lab_pin.sym} 4280 720 0 0 {name=l230 lab=rst}
C {lab_pin.sym} 4320 750 0 1 {name=l231 lab=ctl}
C {lab_pin.sym} 4320 720 0 1 {name=l232 lab=VSSA}
T {Feed-forward sum, k1 = 2 k2} 5440 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 5500 0 0 0 {name=C13 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5500 -30 0 1 {name=l233 lab=sump}
C {lab_pin.sym} 5500 30 0 1 {name=l234 lab=ka}
T {k1 branch, two units} 5460 -90 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 5700 0 0 0 {name=C14 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5700 -30 0 1 {name=l235 lab=sump}
C {lab_pin.sym} 5700 30 0 1 {name=l236 lab=ka}
C {sg13g2_pr/cap_cmim.sym} 6000 0 0 0 {name=C15 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6000 -30 0 1 {name=l237 lab=sump}
C {lab_pin.sym} 6000 30 0 1 {name=l238 lab=kb}
T {k2 branch, one unit} 5960 -90 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 6400 0 0 0 {name=C16 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6400 -30 0 1 {name=l239 lab=sumn}
C {lab_pin.sym} 6400 30 0 1 {name=l240 lab=kc}
C {sg13g2_pr/cap_cmim.sym} 6600 0 0 0 {name=C17 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6600 -30 0 1 {name=l241 lab=sumn}
C {lab_pin.sym} 6600 30 0 1 {name=l242 lab=kc}
C {sg13g2_pr/cap_cmim.sym} 6900 0 0 0 {name=C18 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6900 -30 0 1 {name=l243 lab=sumn}
C {lab_pin.sym} 6900 30 0 1 {name=l244 lab=kd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 180 0 0 {name=M53 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 150 0 1 {name=l245 lab=y1p}
C {lab_pin.sym} 5480 180 0 0 {name=l246 lab=p2}
C {lab_pin.sym} 5520 210 0 1 {name=l247 lab=ka}
C {lab_pin.sym} 5520 180 0 1 {name=l248 lab=VSSA}
T {follow y1 and y2 in phase 2, hold from the fall of p2} 5610 140 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 180 0 0 {name=M54 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 150 0 1 {name=l249 lab=y2p}
C {lab_pin.sym} 5980 180 0 0 {name=l250 lab=p2}
C {lab_pin.sym} 6020 210 0 1 {name=l251 lab=kb}
C {lab_pin.sym} 6020 180 0 1 {name=l252 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 360 0 0 {name=M55 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 330 0 1 {name=l253 lab=y1n}
C {lab_pin.sym} 5480 360 0 0 {name=l254 lab=p2}
C {lab_pin.sym} 5520 390 0 1 {name=l255 lab=kc}
C {lab_pin.sym} 5520 360 0 1 {name=l256 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 360 0 0 {name=M56 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 330 0 1 {name=l257 lab=y2n}
C {lab_pin.sym} 5980 360 0 0 {name=l258 lab=p2}
C {lab_pin.sym} 6020 390 0 1 {name=l259 lab=kd}
C {lab_pin.sym} 6020 360 0 1 {name=l260 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 540 0 0 {name=M57 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 510 0 1 {name=l261 lab=vcm}
C {lab_pin.sym} 5480 540 0 0 {name=l262 lab=p1d}
C {lab_pin.sym} 5520 570 0 1 {name=l263 lab=ka}
C {lab_pin.sym} 5520 540 0 1 {name=l264 lab=VSSA}
T {clear in phase 1} 5610 500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 540 0 0 {name=M58 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 510 0 1 {name=l265 lab=vcm}
C {lab_pin.sym} 5980 540 0 0 {name=l266 lab=p1d}
C {lab_pin.sym} 6020 570 0 1 {name=l267 lab=kb}
C {lab_pin.sym} 6020 540 0 1 {name=l268 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 720 0 0 {name=M59 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 690 0 1 {name=l269 lab=vcm}
C {lab_pin.sym} 5480 720 0 0 {name=l270 lab=p1d}
C {lab_pin.sym} 5520 750 0 1 {name=l271 lab=kc}
C {lab_pin.sym} 5520 720 0 1 {name=l272 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 720 0 0 {name=M60 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 690 0 1 {name=l273 lab=vcm}
C {lab_pin.sym} 5980 720 0 0 {name=l274 lab=p1d}
C {lab_pin.sym} 6020 750 0 1 {name=l275 lab=kd}
C {lab_pin.sym} 6020 720 0 1 {name=l276 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 900 0 0 {name=M61 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 870 0 1 {name=l277 lab=vcm}
C {lab_pin.sym} 5480 900 0 0 {name=l278 lab=p1d}
C {lab_pin.sym} 5520 930 0 1 {name=l279 lab=sump}
C {lab_pin.sym} 5520 900 0 1 {name=l280 lab=VSSA}
T {reset on p1d, so the sum holds a few ns into phase 1 while the latch regenerates} 5610 860 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 900 0 0 {name=M62 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 870 0 1 {name=l281 lab=vcm}
C {lab_pin.sym} 5980 900 0 0 {name=l282 lab=p1d}
C {lab_pin.sym} 6020 930 0 1 {name=l283 lab=sumn}
C {lab_pin.sym} 6020 900 0 1 {name=l284 lab=VSSA}
T {Estimated wire loads} 6940 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 7000 0 0 0 {name=C19 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7000 -30 0 1 {name=l285 lab=s2a}
C {lab_pin.sym} 7000 30 0 1 {name=l286 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7140 0 0 0 {name=C20 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7140 -30 0 1 {name=l287 lab=s2b}
C {lab_pin.sym} 7140 30 0 1 {name=l288 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7280 0 0 0 {name=C21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7280 -30 0 1 {name=l289 lab=e2a}
C {lab_pin.sym} 7280 30 0 1 {name=l290 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7420 0 0 0 {name=C22 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7420 -30 0 1 {name=l291 lab=e2b}
C {lab_pin.sym} 7420 30 0 1 {name=l292 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7560 0 0 0 {name=C23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7560 -30 0 1 {name=l293 lab=ta}
C {lab_pin.sym} 7560 30 0 1 {name=l294 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7700 0 0 0 {name=C24 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7700 -30 0 1 {name=l295 lab=tb}
C {lab_pin.sym} 7700 30 0 1 {name=l296 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7840 0 0 0 {name=C25 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7840 -30 0 1 {name=l297 lab=ba}
C {lab_pin.sym} 7840 30 0 1 {name=l298 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7000 180 0 0 {name=C26 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7000 150 0 1 {name=l299 lab=bb}
C {lab_pin.sym} 7000 210 0 1 {name=l300 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7140 180 0 0 {name=C27 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 7140 150 0 1 {name=l301 lab=y2p}
C {lab_pin.sym} 7140 210 0 1 {name=l302 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7280 180 0 0 {name=C28 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 7280 150 0 1 {name=l303 lab=y2n}
C {lab_pin.sym} 7280 210 0 1 {name=l304 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7420 180 0 0 {name=C29 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7420 150 0 1 {name=l305 lab=sump}
C {lab_pin.sym} 7420 210 0 1 {name=l306 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7560 180 0 0 {name=C30 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7560 150 0 1 {name=l307 lab=sumn}
C {lab_pin.sym} 7560 210 0 1 {name=l308 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7700 180 0 0 {name=C31 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7700 150 0 1 {name=l309 lab=ctl}
C {lab_pin.sym} 7700 210 0 1 {name=l310 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7840 180 0 0 {name=C32 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7840 150 0 1 {name=l311 lab=tail}
C {lab_pin.sym} 7840 210 0 1 {name=l312 lab=VSSA}
