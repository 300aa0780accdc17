v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chopped PTAT bias core} -600 -300 0 0 0.5 0.5 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -600 40 0 0 {name=p2 lab=chp}
C {ipin.sym} -600 80 0 0 {name=p3 lab=chp_b}
C {iopin.sym} -600 120 0 0 {name=p4 lab=c1}
C {iopin.sym} -600 160 0 0 {name=p5 lab=c10}
C {iopin.sym} -600 200 0 0 {name=p6 lab=g1}
C {iopin.sym} -600 240 0 0 {name=p7 lab=g2}
C {iopin.sym} -600 280 0 0 {name=p8 lab=xa}
C {iopin.sym} -600 320 0 0 {name=p9 lab=xb}
C {iopin.sym} -600 360 0 0 {name=p10 lab=ya}
C {iopin.sym} -600 400 0 0 {name=p11 lab=yb}

T {Steering switches} -60 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=c1}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=chp}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=xa}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=VSSA}
T {in series with the sources, so Ron adds no error} 110 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 740 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l21 lab=c1}
C {lab_pin.sym} -20 740 0 0 {name=l22 lab=chp_b}
C {lab_pin.sym} 20 770 0 1 {name=l23 lab=xb}
C {lab_pin.sym} 20 740 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l25 lab=c10}
C {lab_pin.sym} -20 880 0 0 {name=l26 lab=chp}
C {lab_pin.sym} 20 910 0 1 {name=l27 lab=xb}
C {lab_pin.sym} 20 880 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1020 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l29 lab=c10}
C {lab_pin.sym} -20 1020 0 0 {name=l30 lab=chp_b}
C {lab_pin.sym} 20 1050 0 1 {name=l31 lab=xa}
C {lab_pin.sym} 20 1020 0 1 {name=l32 lab=VSSA}

T {PTAT pair and sense switches} 640 -200 0 0 0.35 0.35 {}
T {121 kOhm a half (I R = VT ln 10 at 0.5 uA) in ten interdigitated segments. Each segment adds about 140 Ohm of contact heads, so ten of 23.25 um match one strip of 235 um within 0.11 % at every corner} 1400 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -1000 0 0 {name=R1_0 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -1030 0 1 {name=lR1t0 lab=xa}
C {lab_pin.sym} 1400 -970 0 1 {name=lR1b0 lab=ra1}
C {sg13g2_pr/rppd.sym} 1520 -1000 0 0 {name=R1_1 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -1030 0 1 {name=lR1t1 lab=ra1}
C {lab_pin.sym} 1520 -970 0 1 {name=lR1b1 lab=ra2}
C {sg13g2_pr/rppd.sym} 1640 -1000 0 0 {name=R1_2 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -1030 0 1 {name=lR1t2 lab=ra2}
C {lab_pin.sym} 1640 -970 0 1 {name=lR1b2 lab=ra3}
C {sg13g2_pr/rppd.sym} 1760 -1000 0 0 {name=R1_3 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -1030 0 1 {name=lR1t3 lab=ra3}
C {lab_pin.sym} 1760 -970 0 1 {name=lR1b3 lab=ra4}
C {sg13g2_pr/rppd.sym} 1880 -1000 0 0 {name=R1_4 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -1030 0 1 {name=lR1t4 lab=ra4}
C {lab_pin.sym} 1880 -970 0 1 {name=lR1b4 lab=ra5}
C {sg13g2_pr/rppd.sym} 2000 -1000 0 0 {name=R1_5 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -1030 0 1 {name=lR1t5 lab=ra5}
C {lab_pin.sym} 2000 -970 0 1 {name=lR1b5 lab=ra6}
C {sg13g2_pr/rppd.sym} 2120 -1000 0 0 {name=R1_6 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -1030 0 1 {name=lR1t6 lab=ra6}
C {lab_pin.sym} 2120 -970 0 1 {name=lR1b6 lab=ra7}
C {sg13g2_pr/rppd.sym} 2240 -1000 0 0 {name=R1_7 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -1030 0 1 {name=lR1t7 lab=ra7}
C {lab_pin.sym} 2240 -970 0 1 {name=lR1b7 lab=ra8}
C {sg13g2_pr/rppd.sym} 2360 -1000 0 0 {name=R1_8 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 -1030 0 1 {name=lR1t8 lab=ra8}
C {lab_pin.sym} 2360 -970 0 1 {name=lR1b8 lab=ra9}
C {sg13g2_pr/rppd.sym} 2480 -1000 0 0 {name=R1_9 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2480 -1030 0 1 {name=lR1t9 lab=ra9}
C {lab_pin.sym} 2480 -970 0 1 {name=lR1b9 lab=ya}
C {sg13g2_pr/rppd.sym} 1400 -800 0 0 {name=R2_0 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -830 0 1 {name=lR2t0 lab=xb}
C {lab_pin.sym} 1400 -770 0 1 {name=lR2b0 lab=rb1}
C {sg13g2_pr/rppd.sym} 1520 -800 0 0 {name=R2_1 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -830 0 1 {name=lR2t1 lab=rb1}
C {lab_pin.sym} 1520 -770 0 1 {name=lR2b1 lab=rb2}
C {sg13g2_pr/rppd.sym} 1640 -800 0 0 {name=R2_2 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -830 0 1 {name=lR2t2 lab=rb2}
C {lab_pin.sym} 1640 -770 0 1 {name=lR2b2 lab=rb3}
C {sg13g2_pr/rppd.sym} 1760 -800 0 0 {name=R2_3 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -830 0 1 {name=lR2t3 lab=rb3}
C {lab_pin.sym} 1760 -770 0 1 {name=lR2b3 lab=rb4}
C {sg13g2_pr/rppd.sym} 1880 -800 0 0 {name=R2_4 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -830 0 1 {name=lR2t4 lab=rb4}
C {lab_pin.sym} 1880 -770 0 1 {name=lR2b4 lab=rb5}
C {sg13g2_pr/rppd.sym} 2000 -800 0 0 {name=R2_5 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -830 0 1 {name=lR2t5 lab=rb5}
C {lab_pin.sym} 2000 -770 0 1 {name=lR2b5 lab=rb6}
C {sg13g2_pr/rppd.sym} 2120 -800 0 0 {name=R2_6 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -830 0 1 {name=lR2t6 lab=rb6}
C {lab_pin.sym} 2120 -770 0 1 {name=lR2b6 lab=rb7}
C {sg13g2_pr/rppd.sym} 2240 -800 0 0 {name=R2_7 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -830 0 1 {name=lR2t7 lab=rb7}
C {lab_pin.sym} 2240 -770 0 1 {name=lR2b7 lab=rb8}
C {sg13g2_pr/rppd.sym} 2360 -800 0 0 {name=R2_8 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 -830 0 1 {name=lR2t8 lab=rb8}
C {lab_pin.sym} 2360 -770 0 1 {name=lR2b8 lab=rb9}
C {sg13g2_pr/rppd.sym} 2480 -800 0 0 {name=R2_9 w=0.5e-6 l=23.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2480 -830 0 1 {name=lR2t9 lab=rb9}
C {lab_pin.sym} 2480 -770 0 1 {name=lR2b9 lab=yb}
C {sg13g2_pr/npn13G2.sym} 700 280 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 250 0 1 {name=l37 lab=ya}
C {lab_pin.sym} 680 280 0 0 {name=l38 lab=ya}
C {lab_pin.sym} 720 310 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 720 280 0 1 {name=l40 lab=VSSA}
T {four separate units a side, each its own mismatch draw} 1080 270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 370 0 1 {name=l41 lab=ya}
C {lab_pin.sym} 680 400 0 0 {name=l42 lab=ya}
C {lab_pin.sym} 720 430 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 720 400 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/npn13G2.sym} 700 520 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 490 0 1 {name=l45 lab=ya}
C {lab_pin.sym} 680 520 0 0 {name=l46 lab=ya}
C {lab_pin.sym} 720 550 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 720 520 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/npn13G2.sym} 700 640 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 610 0 1 {name=l49 lab=ya}
C {lab_pin.sym} 680 640 0 0 {name=l50 lab=ya}
C {lab_pin.sym} 720 670 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 720 640 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/npn13G2.sym} 1000 280 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 250 0 1 {name=l53 lab=yb}
C {lab_pin.sym} 980 280 0 0 {name=l54 lab=yb}
C {lab_pin.sym} 1020 310 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 1020 280 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 370 0 1 {name=l57 lab=yb}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=yb}
C {lab_pin.sym} 1020 430 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 1020 400 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/npn13G2.sym} 1000 520 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 490 0 1 {name=l61 lab=yb}
C {lab_pin.sym} 980 520 0 0 {name=l62 lab=yb}
C {lab_pin.sym} 1020 550 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1020 520 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/npn13G2.sym} 1000 640 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 610 0 1 {name=l65 lab=yb}
C {lab_pin.sym} 980 640 0 0 {name=l66 lab=yb}
C {lab_pin.sym} 1020 670 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 1020 640 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l69 lab=g1}
C {lab_pin.sym} 680 800 0 0 {name=l70 lab=chp}
C {lab_pin.sym} 720 830 0 1 {name=l71 lab=xa}
C {lab_pin.sym} 720 800 0 1 {name=l72 lab=VSSA}
T {chp high: A carries I, amp sees xa against yb} 780 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 940 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 910 0 1 {name=l73 lab=g2}
C {lab_pin.sym} 680 940 0 0 {name=l74 lab=chp}
C {lab_pin.sym} 720 970 0 1 {name=l75 lab=yb}
C {lab_pin.sym} 720 940 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1080 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1050 0 1 {name=l77 lab=g1}
C {lab_pin.sym} 680 1080 0 0 {name=l78 lab=chp_b}
C {lab_pin.sym} 720 1110 0 1 {name=l79 lab=ya}
C {lab_pin.sym} 720 1080 0 1 {name=l80 lab=VSSA}
T {chp low: inputs swapped, xb against ya} 780 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1220 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1190 0 1 {name=l81 lab=g2}
C {lab_pin.sym} 680 1220 0 0 {name=l82 lab=chp_b}
C {lab_pin.sym} 720 1250 0 1 {name=l83 lab=xb}
C {lab_pin.sym} 720 1220 0 1 {name=l84 lab=VSSA}
