v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -1170 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -400 -1140 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -1110 0 0 {name=p4 lab=clk}
C {iopin.sym} -400 -1080 0 0 {name=p5 lab=VDDC}
C {opin.sym} -400 -1050 0 0 {name=p6 lab=clkc}
C {opin.sym} -400 -1020 0 0 {name=p7 lab=por_n}
C {opin.sym} -400 -990 0 0 {name=p8 lab=iso}
T {Enable} -40 -1290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1200 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1230 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 -1200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -1170 0 1 {name=l3 lab=en_b}
C {lab_pin.sym} 20 -1200 0 1 {name=l4 lab=VDDD}
T {header gate in a few ns} 110 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -1100 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} -20 -1100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -1070 0 1 {name=l7 lab=VSSD}
C {lab_pin.sym} 20 -1100 0 1 {name=l8 lab=VSSD}
T {small, off while en is low} 110 -1110 0 0 0.2 0.2 {}
T {Header and VDDC pull-down} 460 -1290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -1200 0 0 {name=M3 l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -1230 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} 480 -1200 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 520 -1170 0 1 {name=l11 lab=VDDC}
C {lab_pin.sym} 520 -1200 0 1 {name=l12 lab=VDDD}
T {about 700 Ohm at ss cold, 3.3 nA off at ff hot} 610 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -1100 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -1130 0 1 {name=l13 lab=VDDC}
C {lab_pin.sym} 480 -1100 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 520 -1070 0 1 {name=l15 lab=VSSD}
C {lab_pin.sym} 520 -1100 0 1 {name=l16 lab=VSSD}
T {empties the decap within a cycle} 610 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -1000 0 0 {name=C1 model=cap_cmim w=150e-6 l=150e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -1030 0 1 {name=l17 lab=VDDC}
C {lab_pin.sym} 500 -970 0 1 {name=l18 lab=VSSD}
T {holds VDDC within 5 % at the clock edges} 610 -1010 0 0 0.2 0.2 {}
T {Clock gate, the first gate on clk} 960 -1290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -1200 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1230 0 1 {name=l19 lab=VDDD}
C {lab_pin.sym} 980 -1200 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 1020 -1170 0 1 {name=l21 lab=clkc_b}
C {lab_pin.sym} 1020 -1200 0 1 {name=l22 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -1100 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1130 0 1 {name=l23 lab=VDDD}
C {lab_pin.sym} 980 -1100 0 0 {name=l24 lab=en}
C {lab_pin.sym} 1020 -1070 0 1 {name=l25 lab=clkc_b}
C {lab_pin.sym} 1020 -1100 0 1 {name=l26 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -1000 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 1 {name=l27 lab=clkc_b}
C {lab_pin.sym} 980 -1000 0 0 {name=l28 lab=en}
C {lab_pin.sym} 1020 -970 0 1 {name=l29 lab=gate_mid}
C {lab_pin.sym} 1020 -1000 0 1 {name=l30 lab=VSSD}
T {en on top shields clkc_b} 1110 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -900 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -930 0 1 {name=l31 lab=gate_mid}
C {lab_pin.sym} 980 -900 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 1020 -870 0 1 {name=l33 lab=VSSD}
C {lab_pin.sym} 1020 -900 0 1 {name=l34 lab=VSSD}
T {only clk toggles with en low} 1110 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -800 0 0 {name=M9 l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} 980 -800 0 0 {name=l36 lab=clkc_b}
C {lab_pin.sym} 1020 -770 0 1 {name=l37 lab=clkc}
C {lab_pin.sym} 1020 -800 0 1 {name=l38 lab=VDDD}
T {a few ns into 250 fF at ss cold} 1110 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -700 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l39 lab=clkc}
C {lab_pin.sym} 980 -700 0 0 {name=l40 lab=clkc_b}
C {lab_pin.sym} 1020 -670 0 1 {name=l41 lab=VSSD}
C {lab_pin.sym} 1020 -700 0 1 {name=l42 lab=VSSD}
T {VDDC detector} 1460 -1290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -1200 0 0 {name=M11 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -1230 0 1 {name=l43 lab=VDDD}
C {lab_pin.sym} 1480 -1200 0 0 {name=l44 lab=VDDC}
C {lab_pin.sym} 1520 -1170 0 1 {name=l45 lab=vddc_low}
C {lab_pin.sym} 1520 -1200 0 1 {name=l46 lab=VDDD}
T {strong pull-up lifts the trip} 1610 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1100 0 0 {name=M12 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1130 0 1 {name=l47 lab=vddc_low}
C {lab_pin.sym} 1480 -1100 0 0 {name=l48 lab=VDDC}
C {lab_pin.sym} 1520 -1070 0 1 {name=l49 lab=detect_1}
C {lab_pin.sym} 1520 -1100 0 1 {name=l50 lab=VSSD}
T {weak stack, trips at 58 to 77 %} 1610 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1000 0 0 {name=M13 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1030 0 1 {name=l51 lab=detect_1}
C {lab_pin.sym} 1480 -1000 0 0 {name=l52 lab=VDDC}
C {lab_pin.sym} 1520 -970 0 1 {name=l53 lab=detect_2}
C {lab_pin.sym} 1520 -1000 0 1 {name=l54 lab=VSSD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -900 0 0 {name=M14 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -930 0 1 {name=l55 lab=detect_2}
C {lab_pin.sym} 1480 -900 0 0 {name=l56 lab=VDDC}
C {lab_pin.sym} 1520 -870 0 1 {name=l57 lab=VSSD}
C {lab_pin.sym} 1520 -900 0 1 {name=l58 lab=VSSD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -800 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -830 0 1 {name=l59 lab=VDDD}
C {lab_pin.sym} 1480 -800 0 0 {name=l60 lab=vddc_low}
C {lab_pin.sym} 1520 -770 0 1 {name=l61 lab=vddc_ok}
C {lab_pin.sym} 1520 -800 0 1 {name=l62 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -700 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=l63 lab=vddc_ok}
C {lab_pin.sym} 1480 -700 0 0 {name=l64 lab=vddc_low}
C {lab_pin.sym} 1520 -670 0 1 {name=l65 lab=VSSD}
C {lab_pin.sym} 1520 -700 0 1 {name=l66 lab=VSSD}
T {por_n flip-flop, cleared while en is low} 1960 -1290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1200 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1230 0 1 {name=l67 lab=VDDD}
C {lab_pin.sym} 1980 -1200 0 0 {name=l68 lab=clkc}
C {lab_pin.sym} 2020 -1170 0 1 {name=l69 lab=ck_b}
C {lab_pin.sym} 2020 -1200 0 1 {name=l70 lab=VDDD}
T {local clock phases} 2110 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -1100 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -1130 0 1 {name=l71 lab=ck_b}
C {lab_pin.sym} 1980 -1100 0 0 {name=l72 lab=clkc}
C {lab_pin.sym} 2020 -1070 0 1 {name=l73 lab=VSSD}
C {lab_pin.sym} 2020 -1100 0 1 {name=l74 lab=VSSD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1000 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1030 0 1 {name=l75 lab=VDDD}
C {lab_pin.sym} 1980 -1000 0 0 {name=l76 lab=ck_b}
C {lab_pin.sym} 2020 -970 0 1 {name=l77 lab=ck}
C {lab_pin.sym} 2020 -1000 0 1 {name=l78 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -900 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -930 0 1 {name=l79 lab=ck}
C {lab_pin.sym} 1980 -900 0 0 {name=l80 lab=ck_b}
C {lab_pin.sym} 2020 -870 0 1 {name=l81 lab=VSSD}
C {lab_pin.sym} 2020 -900 0 1 {name=l82 lab=VSSD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -800 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 1 {name=l83 lab=master}
C {lab_pin.sym} 1980 -800 0 0 {name=l84 lab=ck_b}
C {lab_pin.sym} 2020 -770 0 1 {name=l85 lab=vddc_ok}
C {lab_pin.sym} 2020 -800 0 1 {name=l86 lab=VSSD}
T {master open while clkc is low} 2110 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -700 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 1 {name=l87 lab=vddc_ok}
C {lab_pin.sym} 1980 -700 0 0 {name=l88 lab=ck}
C {lab_pin.sym} 2020 -670 0 1 {name=l89 lab=master}
C {lab_pin.sym} 2020 -700 0 1 {name=l90 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -600 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l91 lab=VDDD}
C {lab_pin.sym} 1980 -600 0 0 {name=l92 lab=master}
C {lab_pin.sym} 2020 -570 0 1 {name=l93 lab=master_b}
C {lab_pin.sym} 2020 -600 0 1 {name=l94 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -500 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=l95 lab=VDDD}
C {lab_pin.sym} 1980 -500 0 0 {name=l96 lab=en}
C {lab_pin.sym} 2020 -470 0 1 {name=l97 lab=master_b}
C {lab_pin.sym} 2020 -500 0 1 {name=l98 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -400 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l99 lab=master_b}
C {lab_pin.sym} 1980 -400 0 0 {name=l100 lab=master}
C {lab_pin.sym} 2020 -370 0 1 {name=l101 lab=master_mid}
C {lab_pin.sym} 2020 -400 0 1 {name=l102 lab=VSSD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -300 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l103 lab=master_mid}
C {lab_pin.sym} 1980 -300 0 0 {name=l104 lab=en}
C {lab_pin.sym} 2020 -270 0 1 {name=l105 lab=VSSD}
C {lab_pin.sym} 2020 -300 0 1 {name=l106 lab=VSSD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=M27 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l107 lab=VDDD}
C {lab_pin.sym} 1980 -200 0 0 {name=l108 lab=master_b}
C {lab_pin.sym} 2020 -170 0 1 {name=l109 lab=master_hold}
C {lab_pin.sym} 2020 -200 0 1 {name=l110 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l111 lab=master_hold}
C {lab_pin.sym} 1980 -100 0 0 {name=l112 lab=master_b}
C {lab_pin.sym} 2020 -70 0 1 {name=l113 lab=VSSD}
C {lab_pin.sym} 2020 -100 0 1 {name=l114 lab=VSSD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M29 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l115 lab=master}
C {lab_pin.sym} 1980 0 0 0 {name=l116 lab=ck}
C {lab_pin.sym} 2020 30 0 1 {name=l117 lab=master_hold}
C {lab_pin.sym} 2020 0 0 1 {name=l118 lab=VSSD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 100 0 0 {name=M30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l119 lab=master_hold}
C {lab_pin.sym} 1980 100 0 0 {name=l120 lab=ck_b}
C {lab_pin.sym} 2020 130 0 1 {name=l121 lab=master}
C {lab_pin.sym} 2020 100 0 1 {name=l122 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=M31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l123 lab=slave}
C {lab_pin.sym} 1980 200 0 0 {name=l124 lab=ck}
C {lab_pin.sym} 2020 230 0 1 {name=l125 lab=master_b}
C {lab_pin.sym} 2020 200 0 1 {name=l126 lab=VSSD}
T {slave open while clkc is high} 2110 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=M32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l127 lab=master_b}
C {lab_pin.sym} 1980 300 0 0 {name=l128 lab=ck_b}
C {lab_pin.sym} 2020 330 0 1 {name=l129 lab=slave}
C {lab_pin.sym} 2020 300 0 1 {name=l130 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=M33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l131 lab=VDDD}
C {lab_pin.sym} 1980 400 0 0 {name=l132 lab=slave}
C {lab_pin.sym} 2020 430 0 1 {name=l133 lab=slave_mid}
C {lab_pin.sym} 2020 400 0 1 {name=l134 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 500 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l135 lab=slave_mid}
C {lab_pin.sym} 1980 500 0 0 {name=l136 lab=en_b}
C {lab_pin.sym} 2020 530 0 1 {name=l137 lab=q}
C {lab_pin.sym} 2020 500 0 1 {name=l138 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=M35 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l139 lab=q}
C {lab_pin.sym} 1980 600 0 0 {name=l140 lab=slave}
C {lab_pin.sym} 2020 630 0 1 {name=l141 lab=VSSD}
C {lab_pin.sym} 2020 600 0 1 {name=l142 lab=VSSD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 700 0 0 {name=M36 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l143 lab=q}
C {lab_pin.sym} 1980 700 0 0 {name=l144 lab=en_b}
C {lab_pin.sym} 2020 730 0 1 {name=l145 lab=VSSD}
C {lab_pin.sym} 2020 700 0 1 {name=l146 lab=VSSD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=M37 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l147 lab=VDDD}
C {lab_pin.sym} 1980 800 0 0 {name=l148 lab=q}
C {lab_pin.sym} 2020 830 0 1 {name=l149 lab=slave_hold}
C {lab_pin.sym} 2020 800 0 1 {name=l150 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=M38 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l151 lab=slave_hold}
C {lab_pin.sym} 1980 900 0 0 {name=l152 lab=q}
C {lab_pin.sym} 2020 930 0 1 {name=l153 lab=VSSD}
C {lab_pin.sym} 2020 900 0 1 {name=l154 lab=VSSD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1000 0 0 {name=M39 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l155 lab=slave}
C {lab_pin.sym} 1980 1000 0 0 {name=l156 lab=ck_b}
C {lab_pin.sym} 2020 1030 0 1 {name=l157 lab=slave_hold}
C {lab_pin.sym} 2020 1000 0 1 {name=l158 lab=VSSD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1100 0 0 {name=M40 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l159 lab=slave_hold}
C {lab_pin.sym} 1980 1100 0 0 {name=l160 lab=ck}
C {lab_pin.sym} 2020 1130 0 1 {name=l161 lab=slave}
C {lab_pin.sym} 2020 1100 0 1 {name=l162 lab=VDDD}
T {Outputs} 2460 -1290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -1200 0 0 {name=M41 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -1230 0 1 {name=l163 lab=VDDD}
C {lab_pin.sym} 2480 -1200 0 0 {name=l164 lab=q}
C {lab_pin.sym} 2520 -1170 0 1 {name=l165 lab=por_b}
C {lab_pin.sym} 2520 -1200 0 1 {name=l166 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -1100 0 0 {name=M42 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -1130 0 1 {name=l167 lab=por_b}
C {lab_pin.sym} 2480 -1100 0 0 {name=l168 lab=q}
C {lab_pin.sym} 2520 -1070 0 1 {name=l169 lab=VSSD}
C {lab_pin.sym} 2520 -1100 0 1 {name=l170 lab=VSSD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -1000 0 0 {name=M43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -1030 0 1 {name=l171 lab=VDDD}
C {lab_pin.sym} 2480 -1000 0 0 {name=l172 lab=por_b}
C {lab_pin.sym} 2520 -970 0 1 {name=l173 lab=por_n}
C {lab_pin.sym} 2520 -1000 0 1 {name=l174 lab=VDDD}
T {one controller input} 2610 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -900 0 0 {name=M44 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -930 0 1 {name=l175 lab=por_n}
C {lab_pin.sym} 2480 -900 0 0 {name=l176 lab=por_b}
C {lab_pin.sym} 2520 -870 0 1 {name=l177 lab=VSSD}
C {lab_pin.sym} 2520 -900 0 1 {name=l178 lab=VSSD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -800 0 0 {name=M45 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -830 0 1 {name=l179 lab=VDDD}
C {lab_pin.sym} 2480 -800 0 0 {name=l180 lab=en}
C {lab_pin.sym} 2520 -770 0 1 {name=l181 lab=iso_b}
C {lab_pin.sym} 2520 -800 0 1 {name=l182 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -700 0 0 {name=M46 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -730 0 1 {name=l183 lab=VDDD}
C {lab_pin.sym} 2480 -700 0 0 {name=l184 lab=por_n}
C {lab_pin.sym} 2520 -670 0 1 {name=l185 lab=iso_b}
C {lab_pin.sym} 2520 -700 0 1 {name=l186 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -600 0 0 {name=M47 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -630 0 1 {name=l187 lab=iso_b}
C {lab_pin.sym} 2480 -600 0 0 {name=l188 lab=en}
C {lab_pin.sym} 2520 -570 0 1 {name=l189 lab=iso_mid}
C {lab_pin.sym} 2520 -600 0 1 {name=l190 lab=VSSD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -500 0 0 {name=M48 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -530 0 1 {name=l191 lab=iso_mid}
C {lab_pin.sym} 2480 -500 0 0 {name=l192 lab=por_n}
C {lab_pin.sym} 2520 -470 0 1 {name=l193 lab=VSSD}
C {lab_pin.sym} 2520 -500 0 1 {name=l194 lab=VSSD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -400 0 0 {name=M49 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -430 0 1 {name=l195 lab=VDDD}
C {lab_pin.sym} 2480 -400 0 0 {name=l196 lab=iso_b}
C {lab_pin.sym} 2520 -370 0 1 {name=l197 lab=iso}
C {lab_pin.sym} 2520 -400 0 1 {name=l198 lab=VDDD}
T {30 fF of hv gates} 2610 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -300 0 0 {name=M50 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l199 lab=iso}
C {lab_pin.sym} 2480 -300 0 0 {name=l200 lab=iso_b}
C {lab_pin.sym} 2520 -270 0 1 {name=l201 lab=VSSD}
C {lab_pin.sym} 2520 -300 0 1 {name=l202 lab=VSSD}
T {Estimated wire loads} 2960 -1290 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -1200 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3000 -1230 0 1 {name=l203 lab=clkc}
C {lab_pin.sym} 3000 -1170 0 1 {name=l204 lab=VSSD}
T {to 53 flip-flops and switch_drivers} 3110 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -1100 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 -1130 0 1 {name=l205 lab=iso}
C {lab_pin.sym} 3000 -1070 0 1 {name=l206 lab=VSSD}
T {to switch_drivers} 3110 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -1000 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 -1030 0 1 {name=l207 lab=por_n}
C {lab_pin.sym} 3000 -970 0 1 {name=l208 lab=VSSD}
