v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bipolar core with trimmed unit sources} -600 -300 0 0 0.5 0.5 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 80 0 0 {name=p3 lab=pwr}
C {ipin.sym} -600 120 0 0 {name=p4 lab=pwr_b}
C {ipin.sym} -600 160 0 0 {name=p5 lab=ibc}
C {ipin.sym} -600 200 0 0 {name=p6 lab=sl0}
C {ipin.sym} -600 240 0 0 {name=p7 lab=sl1}
C {ipin.sym} -600 280 0 0 {name=p8 lab=sl2}
C {ipin.sym} -600 320 0 0 {name=p9 lab=sl3}
C {ipin.sym} -600 360 0 0 {name=p10 lab=sl4}
C {ipin.sym} -600 400 0 0 {name=p11 lab=sl5}
C {ipin.sym} -600 440 0 0 {name=p12 lab=sl0_b}
C {ipin.sym} -600 480 0 0 {name=p13 lab=sl1_b}
C {ipin.sym} -600 520 0 0 {name=p14 lab=sl2_b}
C {ipin.sym} -600 560 0 0 {name=p15 lab=sl3_b}
C {ipin.sym} -600 600 0 0 {name=p16 lab=sl4_b}
C {ipin.sym} -600 640 0 0 {name=p17 lab=sl5_b}
C {ipin.sym} -600 680 0 0 {name=p18 lab=tr0}
C {ipin.sym} -600 720 0 0 {name=p19 lab=tr1}
C {ipin.sym} -600 760 0 0 {name=p20 lab=tr2}
C {ipin.sym} -600 800 0 0 {name=p21 lab=tr3}
C {ipin.sym} -600 840 0 0 {name=p22 lab=tr4}
C {ipin.sym} -600 880 0 0 {name=p23 lab=tr5}
C {ipin.sym} -600 920 0 0 {name=p24 lab=tr0_b}
C {ipin.sym} -600 960 0 0 {name=p25 lab=tr1_b}
C {ipin.sym} -600 1000 0 0 {name=p26 lab=tr2_b}
C {ipin.sym} -600 1040 0 0 {name=p27 lab=tr3_b}
C {ipin.sym} -600 1080 0 0 {name=p28 lab=tr4_b}
C {ipin.sym} -600 1120 0 0 {name=p29 lab=tr5_b}
C {opin.sym} -600 1160 0 0 {name=p30 lab=vl}
C {opin.sym} -600 1200 0 0 {name=p31 lab=vr}

T {Input diode and trim DAC} -60 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=1u ng=1 m=256 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibc}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibc}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {256 DAC cells, so one cell carries Iu/256} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=M2 l=4u w=1u ng=1 m=35 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=ibc}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=trim}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VDDA}
T {fixed 35 cells, the 0.55 Iu part} 110 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=ibc}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=bit0}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=M4 l=4u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} -20 420 0 0 {name=l14 lab=ibc}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=bit1}
C {lab_pin.sym} 20 420 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=M5 l=4u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 560 0 0 {name=l18 lab=ibc}
C {lab_pin.sym} 20 590 0 1 {name=l19 lab=bit2}
C {lab_pin.sym} 20 560 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=M6 l=4u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} -20 700 0 0 {name=l22 lab=ibc}
C {lab_pin.sym} 20 730 0 1 {name=l23 lab=bit3}
C {lab_pin.sym} 20 700 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=M7 l=4u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} -20 840 0 0 {name=l26 lab=ibc}
C {lab_pin.sym} 20 870 0 1 {name=l27 lab=bit4}
C {lab_pin.sym} 20 840 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 980 0 0 {name=M8 l=4u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} -20 980 0 0 {name=l30 lab=ibc}
C {lab_pin.sym} 20 1010 0 1 {name=l31 lab=bit5}
C {lab_pin.sym} 20 980 0 1 {name=l32 lab=VDDA}
T {bit k is 2^k cells, tr5 the MSB} 110 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 280 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=l33 lab=bit0}
C {lab_pin.sym} 680 280 0 0 {name=l34 lab=tr0_b}
C {lab_pin.sym} 720 310 0 1 {name=l35 lab=trim}
C {lab_pin.sym} 720 280 0 1 {name=l36 lab=VDDA}
T {in series with the cell, so Ron adds no error} 810 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 420 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 1 {name=l37 lab=bit1}
C {lab_pin.sym} 680 420 0 0 {name=l38 lab=tr1_b}
C {lab_pin.sym} 720 450 0 1 {name=l39 lab=trim}
C {lab_pin.sym} 720 420 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 560 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l41 lab=bit2}
C {lab_pin.sym} 680 560 0 0 {name=l42 lab=tr2_b}
C {lab_pin.sym} 720 590 0 1 {name=l43 lab=trim}
C {lab_pin.sym} 720 560 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 700 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l45 lab=bit3}
C {lab_pin.sym} 680 700 0 0 {name=l46 lab=tr3_b}
C {lab_pin.sym} 720 730 0 1 {name=l47 lab=trim}
C {lab_pin.sym} 720 700 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 840 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 810 0 1 {name=l49 lab=bit4}
C {lab_pin.sym} 680 840 0 0 {name=l50 lab=tr4_b}
C {lab_pin.sym} 720 870 0 1 {name=l51 lab=trim}
C {lab_pin.sym} 720 840 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 980 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 950 0 1 {name=l53 lab=bit5}
C {lab_pin.sym} 680 980 0 0 {name=l54 lab=tr5_b}
C {lab_pin.sym} 720 1010 0 1 {name=l55 lab=trim}
C {lab_pin.sym} 720 980 0 1 {name=l56 lab=VDDA}

T {Unit bias} 1340 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M15 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=trim}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=trim}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=VSSA}
T {Iu/4 (35 + code)/64} 1510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 140 0 0 {name=M16 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l61 lab=pu}
C {lab_pin.sym} 1380 140 0 0 {name=l62 lab=trim}
C {lab_pin.sym} 1420 170 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1420 140 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 280 0 0 {name=M17 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 250 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1380 280 0 0 {name=l66 lab=pu}
C {lab_pin.sym} 1420 310 0 1 {name=l67 lab=pu}
C {lab_pin.sym} 1420 280 0 1 {name=l68 lab=VDDA}
T {a quarter of one unit source} 1510 270 0 0 0.2 0.2 {}

T {Unit sources} 1940 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M18 l=10u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 1980 0 0 0 {name=l70 lab=pu}
C {lab_pin.sym} 2020 30 0 1 {name=l71 lab=unit0}
C {lab_pin.sym} 2020 0 0 1 {name=l72 lab=VDDA}
T {Iu = 1 uA at code 29, long L for match} 2110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 140 0 0 {name=M19 l=10u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 1980 140 0 0 {name=l74 lab=pu}
C {lab_pin.sym} 2020 170 0 1 {name=l75 lab=unit1}
C {lab_pin.sym} 2020 140 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 280 0 0 {name=M20 l=10u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 1980 280 0 0 {name=l78 lab=pu}
C {lab_pin.sym} 2020 310 0 1 {name=l79 lab=unit2}
C {lab_pin.sym} 2020 280 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 420 0 0 {name=M21 l=10u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 390 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 1980 420 0 0 {name=l82 lab=pu}
C {lab_pin.sym} 2020 450 0 1 {name=l83 lab=unit3}
C {lab_pin.sym} 2020 420 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 560 0 0 {name=M22 l=10u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 1980 560 0 0 {name=l86 lab=pu}
C {lab_pin.sym} 2020 590 0 1 {name=l87 lab=unit4}
C {lab_pin.sym} 2020 560 0 1 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 700 0 0 {name=M23 l=10u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 1980 700 0 0 {name=l90 lab=pu}
C {lab_pin.sym} 2020 730 0 1 {name=l91 lab=unit5}
C {lab_pin.sym} 2020 700 0 1 {name=l92 lab=VDDA}

T {Steering to QL} 2540 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=M24 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l93 lab=unit0}
C {lab_pin.sym} 2580 0 0 0 {name=l94 lab=sl0}
C {lab_pin.sym} 2620 30 0 1 {name=l95 lab=vl}
C {lab_pin.sym} 2620 0 0 1 {name=l96 lab=VSSA}
T {NMOS, full drive at the 0.45 to 0.85 V VBE} 2710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 140 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 110 0 1 {name=l97 lab=unit1}
C {lab_pin.sym} 2580 140 0 0 {name=l98 lab=sl1}
C {lab_pin.sym} 2620 170 0 1 {name=l99 lab=vl}
C {lab_pin.sym} 2620 140 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 280 0 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 250 0 1 {name=l101 lab=unit2}
C {lab_pin.sym} 2580 280 0 0 {name=l102 lab=sl2}
C {lab_pin.sym} 2620 310 0 1 {name=l103 lab=vl}
C {lab_pin.sym} 2620 280 0 1 {name=l104 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 420 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 390 0 1 {name=l105 lab=unit3}
C {lab_pin.sym} 2580 420 0 0 {name=l106 lab=sl3}
C {lab_pin.sym} 2620 450 0 1 {name=l107 lab=vl}
C {lab_pin.sym} 2620 420 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 560 0 0 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 530 0 1 {name=l109 lab=unit4}
C {lab_pin.sym} 2580 560 0 0 {name=l110 lab=sl4}
C {lab_pin.sym} 2620 590 0 1 {name=l111 lab=vl}
C {lab_pin.sym} 2620 560 0 1 {name=l112 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 700 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l113 lab=unit5}
C {lab_pin.sym} 2580 700 0 0 {name=l114 lab=sl5}
C {lab_pin.sym} 2620 730 0 1 {name=l115 lab=vl}
C {lab_pin.sym} 2620 700 0 1 {name=l116 lab=VSSA}

T {Steering to QR} 3140 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 0 0 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l117 lab=unit0}
C {lab_pin.sym} 3180 0 0 0 {name=l118 lab=sl0_b}
C {lab_pin.sym} 3220 30 0 1 {name=l119 lab=vr}
C {lab_pin.sym} 3220 0 0 1 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 140 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 110 0 1 {name=l121 lab=unit1}
C {lab_pin.sym} 3180 140 0 0 {name=l122 lab=sl1_b}
C {lab_pin.sym} 3220 170 0 1 {name=l123 lab=vr}
C {lab_pin.sym} 3220 140 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 280 0 0 {name=M32 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 250 0 1 {name=l125 lab=unit2}
C {lab_pin.sym} 3180 280 0 0 {name=l126 lab=sl2_b}
C {lab_pin.sym} 3220 310 0 1 {name=l127 lab=vr}
C {lab_pin.sym} 3220 280 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 420 0 0 {name=M33 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 390 0 1 {name=l129 lab=unit3}
C {lab_pin.sym} 3180 420 0 0 {name=l130 lab=sl3_b}
C {lab_pin.sym} 3220 450 0 1 {name=l131 lab=vr}
C {lab_pin.sym} 3220 420 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 560 0 0 {name=M34 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 530 0 1 {name=l133 lab=unit4}
C {lab_pin.sym} 3180 560 0 0 {name=l134 lab=sl4_b}
C {lab_pin.sym} 3220 590 0 1 {name=l135 lab=vr}
C {lab_pin.sym} 3220 560 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 700 0 0 {name=M35 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 670 0 1 {name=l137 lab=unit5}
C {lab_pin.sym} 3180 700 0 0 {name=l138 lab=sl5_b}
C {lab_pin.sym} 3220 730 0 1 {name=l139 lab=vr}
C {lab_pin.sym} 3220 700 0 1 {name=l140 lab=VSSA}

T {Bipolar pair} 3740 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 3800 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 -30 0 1 {name=l141 lab=vl}
C {lab_pin.sym} 3780 0 0 0 {name=l142 lab=vl}
C {lab_pin.sym} 3820 30 0 1 {name=l143 lab=VSSA}
C {lab_pin.sym} 3820 0 0 1 {name=l144 lab=VSSA}
T {QL, one unit npn, VBE 0.665 V at 1 uA, VCE = VBE} 3910 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3800 140 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 110 0 1 {name=l145 lab=vr}
C {lab_pin.sym} 3780 140 0 0 {name=l146 lab=vr}
C {lab_pin.sym} 3820 170 0 1 {name=l147 lab=VSSA}
C {lab_pin.sym} 3820 140 0 1 {name=l148 lab=VSSA}
T {QR} 3910 130 0 0 0.2 0.2 {}

T {Power-down} 3740 340 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 520 0 0 {name=M36 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 490 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 3780 520 0 0 {name=l150 lab=pwr}
C {lab_pin.sym} 3820 550 0 1 {name=l151 lab=ibc}
C {lab_pin.sym} 3820 520 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 660 0 0 {name=M37 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 630 0 1 {name=l153 lab=VDDA}
C {lab_pin.sym} 3780 660 0 0 {name=l154 lab=pwr}
C {lab_pin.sym} 3820 690 0 1 {name=l155 lab=pu}
C {lab_pin.sym} 3820 660 0 1 {name=l156 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 800 0 0 {name=M38 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 770 0 1 {name=l157 lab=trim}
C {lab_pin.sym} 3780 800 0 0 {name=l158 lab=pwr_b}
C {lab_pin.sym} 3820 830 0 1 {name=l159 lab=VSSA}
C {lab_pin.sym} 3820 800 0 1 {name=l160 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 940 0 0 {name=M39 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 910 0 1 {name=l161 lab=vl}
C {lab_pin.sym} 3780 940 0 0 {name=l162 lab=pwr_b}
C {lab_pin.sym} 3820 970 0 1 {name=l163 lab=VSSA}
C {lab_pin.sym} 3820 940 0 1 {name=l164 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 1080 0 0 {name=M40 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1050 0 1 {name=l165 lab=vr}
C {lab_pin.sym} 3780 1080 0 0 {name=l166 lab=pwr_b}
C {lab_pin.sym} 3820 1110 0 1 {name=l167 lab=VSSA}
C {lab_pin.sym} 3820 1080 0 1 {name=l168 lab=VSSA}

T {Estimated wire loads} 4340 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 4420 0 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l169 lab=vl}
C {lab_pin.sym} 4420 30 0 1 {name=l170 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4420 140 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4420 110 0 1 {name=l171 lab=vr}
C {lab_pin.sym} 4420 170 0 1 {name=l172 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4420 280 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4420 250 0 1 {name=l173 lab=pu}
C {lab_pin.sym} 4420 310 0 1 {name=l174 lab=VSSA}
T {pu runs to the six units} 4510 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4420 420 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4420 390 0 1 {name=l175 lab=ibc}
C {lab_pin.sym} 4420 450 0 1 {name=l176 lab=VSSA}

T {Hold capacitors} 4880 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 4940 0 0 0 {name=C5 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4940 -30 0 1 {name=l177 lab=vl}
C {lab_pin.sym} 4940 30 0 1 {name=l178 lab=VSSA}
T {4 pF, so vl and vr no longer follow sa and sb through the 3.2 pF dVBE groups} 5020 -10 0 0 0.2 0.2 {}
T {one unit still settles with 215 ns at ss, -40 C, 7e-5 of dVBE left at the sampling edge} 5020 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4940 140 0 0 {name=C6 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4940 110 0 1 {name=l179 lab=vr}
C {lab_pin.sym} 4940 170 0 1 {name=l180 lab=VSSA}
