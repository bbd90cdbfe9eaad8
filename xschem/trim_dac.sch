v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd_int}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=iin}
C {ipin.sym} -400 120 0 0 {name=p4 lab=code0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=code1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=code2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=code3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=code4}
C {ipin.sym} -400 320 0 0 {name=p9 lab=code5}
C {ipin.sym} -400 360 0 0 {name=p11 lab=range0}
C {ipin.sym} -400 400 0 0 {name=p12 lab=range1}
C {iopin.sym} -400 440 0 0 {name=p10 lab=iout}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd_int}
T {buffer, vddd input} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=b0b}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=b0}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=CP1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l17 sig_type=std_logic lab=b0}
C {lab_pin.sym} 0 670 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l19 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -20 800 0 0 {name=l20 sig_type=std_logic lab=code1}
C {lab_pin.sym} 20 830 0 1 {name=l21 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 20 800 0 1 {name=l22 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l23 sig_type=std_logic lab=b1b}
C {lab_pin.sym} -20 960 0 0 {name=l24 sig_type=std_logic lab=code1}
C {lab_pin.sym} 20 990 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l27 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -20 1120 0 0 {name=l28 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 20 1150 0 1 {name=l29 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1120 0 1 {name=l30 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l31 sig_type=std_logic lab=b1}
C {lab_pin.sym} -20 1280 0 0 {name=l32 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 20 1310 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1440 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1410 0 1 {name=l35 sig_type=std_logic lab=b1}
C {lab_pin.sym} 0 1470 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l37 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -20 1600 0 0 {name=l38 sig_type=std_logic lab=code2}
C {lab_pin.sym} 20 1630 0 1 {name=l39 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 20 1600 0 1 {name=l40 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l41 sig_type=std_logic lab=b2b}
C {lab_pin.sym} -20 1760 0 0 {name=l42 sig_type=std_logic lab=code2}
C {lab_pin.sym} 20 1790 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l45 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 240 0 0 0 {name=l46 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 280 30 0 1 {name=l47 sig_type=std_logic lab=b2}
C {lab_pin.sym} 280 0 0 1 {name=l48 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 1 {name=l49 sig_type=std_logic lab=b2}
C {lab_pin.sym} 240 160 0 0 {name=l50 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 280 190 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 160 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 320 0 0 {name=CP3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 290 0 1 {name=l53 sig_type=std_logic lab=b2}
C {lab_pin.sym} 260 350 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l55 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 240 480 0 0 {name=l56 sig_type=std_logic lab=code3}
C {lab_pin.sym} 280 510 0 1 {name=l57 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 280 480 0 1 {name=l58 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 610 0 1 {name=l59 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 240 640 0 0 {name=l60 sig_type=std_logic lab=code3}
C {lab_pin.sym} 280 670 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 640 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l63 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 240 800 0 0 {name=l64 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 280 830 0 1 {name=l65 sig_type=std_logic lab=b3}
C {lab_pin.sym} 280 800 0 1 {name=l66 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 1 {name=l67 sig_type=std_logic lab=b3}
C {lab_pin.sym} 240 960 0 0 {name=l68 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 280 990 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 960 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1120 0 0 {name=CP4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 1090 0 1 {name=l71 sig_type=std_logic lab=b3}
C {lab_pin.sym} 260 1150 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1280 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1250 0 1 {name=l73 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 240 1280 0 0 {name=l74 sig_type=std_logic lab=code4}
C {lab_pin.sym} 280 1310 0 1 {name=l75 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 280 1280 0 1 {name=l76 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1440 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1410 0 1 {name=l77 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 240 1440 0 0 {name=l78 sig_type=std_logic lab=code4}
C {lab_pin.sym} 280 1470 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1440 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1600 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l81 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 240 1600 0 0 {name=l82 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 280 1630 0 1 {name=l83 sig_type=std_logic lab=b4}
C {lab_pin.sym} 280 1600 0 1 {name=l84 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1760 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1730 0 1 {name=l85 sig_type=std_logic lab=b4}
C {lab_pin.sym} 240 1760 0 0 {name=l86 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 280 1790 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1760 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 0 0 0 {name=CP5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l89 sig_type=std_logic lab=b4}
C {lab_pin.sym} 520 30 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l91 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 500 160 0 0 {name=l92 sig_type=std_logic lab=code5}
C {lab_pin.sym} 540 190 0 1 {name=l93 sig_type=std_logic lab=b5b}
C {lab_pin.sym} 540 160 0 1 {name=l94 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l95 sig_type=std_logic lab=b5b}
C {lab_pin.sym} 500 320 0 0 {name=l96 sig_type=std_logic lab=code5}
C {lab_pin.sym} 540 350 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l99 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 500 480 0 0 {name=l100 sig_type=std_logic lab=b5b}
C {lab_pin.sym} 540 510 0 1 {name=l101 sig_type=std_logic lab=b5}
C {lab_pin.sym} 540 480 0 1 {name=l102 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l103 sig_type=std_logic lab=b5}
C {lab_pin.sym} 500 640 0 0 {name=l104 sig_type=std_logic lab=b5b}
C {lab_pin.sym} 540 670 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 640 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=CP6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l107 sig_type=std_logic lab=b5}
C {lab_pin.sym} 520 830 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l109 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 500 960 0 0 {name=l110 sig_type=std_logic lab=b5}
C {lab_pin.sym} 540 990 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 960 0 1 {name=l112 sig_type=std_logic lab=vss}
T {t1 = c5|c4|c3} 590 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l113 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 500 1120 0 0 {name=l114 sig_type=std_logic lab=b4}
C {lab_pin.sym} 540 1150 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1120 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1280 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1250 0 1 {name=l117 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 500 1280 0 0 {name=l118 sig_type=std_logic lab=b3}
C {lab_pin.sym} 540 1310 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1280 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=M28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l121 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 500 1440 0 0 {name=l122 sig_type=std_logic lab=b5}
C {lab_pin.sym} 540 1470 0 1 {name=l123 sig_type=std_logic lab=t1b_s1}
C {lab_pin.sym} 540 1440 0 1 {name=l124 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=M29 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l125 sig_type=std_logic lab=t1b_s1}
C {lab_pin.sym} 500 1600 0 0 {name=l126 sig_type=std_logic lab=b4}
C {lab_pin.sym} 540 1630 0 1 {name=l127 sig_type=std_logic lab=t1b_s2}
C {lab_pin.sym} 540 1600 0 1 {name=l128 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1760 0 0 {name=M30 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1730 0 1 {name=l129 sig_type=std_logic lab=t1b_s2}
C {lab_pin.sym} 500 1760 0 0 {name=l130 sig_type=std_logic lab=b3}
C {lab_pin.sym} 540 1790 0 1 {name=l131 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 540 1760 0 1 {name=l132 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l133 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 760 0 0 0 {name=l134 sig_type=std_logic lab=b5}
C {lab_pin.sym} 800 30 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l136 sig_type=std_logic lab=vss}
T {t2 = c5|c4} 850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 1 {name=l137 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 760 160 0 0 {name=l138 sig_type=std_logic lab=b4}
C {lab_pin.sym} 800 190 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 160 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 320 0 0 {name=M33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 1 {name=l141 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 760 320 0 0 {name=l142 sig_type=std_logic lab=b5}
C {lab_pin.sym} 800 350 0 1 {name=l143 sig_type=std_logic lab=t2b_s1}
C {lab_pin.sym} 800 320 0 1 {name=l144 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=M34 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l145 sig_type=std_logic lab=t2b_s1}
C {lab_pin.sym} 760 480 0 0 {name=l146 sig_type=std_logic lab=b4}
C {lab_pin.sym} 800 510 0 1 {name=l147 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 800 480 0 1 {name=l148 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 640 0 0 {name=M35 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 610 0 1 {name=l149 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 760 640 0 0 {name=l150 sig_type=std_logic lab=b5}
C {lab_pin.sym} 800 670 0 1 {name=l151 sig_type=std_logic lab=t3_x}
C {lab_pin.sym} 800 640 0 1 {name=l152 sig_type=std_logic lab=vdd_int}
T {t3 = c5|c4&c3} 850 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=M36 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l153 sig_type=std_logic lab=t3_x}
C {lab_pin.sym} 760 800 0 0 {name=l154 sig_type=std_logic lab=b4}
C {lab_pin.sym} 800 830 0 1 {name=l155 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 800 800 0 1 {name=l156 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 960 0 0 {name=M37 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l157 sig_type=std_logic lab=t3_x}
C {lab_pin.sym} 760 960 0 0 {name=l158 sig_type=std_logic lab=b3}
C {lab_pin.sym} 800 990 0 1 {name=l159 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 800 960 0 1 {name=l160 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1120 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1090 0 1 {name=l161 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 760 1120 0 0 {name=l162 sig_type=std_logic lab=b5}
C {lab_pin.sym} 800 1150 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1120 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1280 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1250 0 1 {name=l165 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 760 1280 0 0 {name=l166 sig_type=std_logic lab=b4}
C {lab_pin.sym} 800 1310 0 1 {name=l167 sig_type=std_logic lab=t3_y}
C {lab_pin.sym} 800 1280 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1440 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1410 0 1 {name=l169 sig_type=std_logic lab=t3_y}
C {lab_pin.sym} 760 1440 0 0 {name=l170 sig_type=std_logic lab=b3}
C {lab_pin.sym} 800 1470 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1440 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l173 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 760 1600 0 0 {name=l174 sig_type=std_logic lab=b5}
C {lab_pin.sym} 800 1630 0 1 {name=l175 sig_type=std_logic lab=t5_y}
C {lab_pin.sym} 800 1600 0 1 {name=l176 sig_type=std_logic lab=vss}
T {t5 = c5&(c4|c3)} 850 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1760 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1730 0 1 {name=l177 sig_type=std_logic lab=t5_y}
C {lab_pin.sym} 760 1760 0 0 {name=l178 sig_type=std_logic lab=b4}
C {lab_pin.sym} 800 1790 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1760 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l181 sig_type=std_logic lab=t5_y}
C {lab_pin.sym} 1020 0 0 0 {name=l182 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1060 30 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l185 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 160 0 0 {name=l186 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1060 190 0 1 {name=l187 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 1060 160 0 1 {name=l188 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=M45 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l189 sig_type=std_logic lab=t5_x}
C {lab_pin.sym} 1020 320 0 0 {name=l190 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1060 350 0 1 {name=l191 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 1060 320 0 1 {name=l192 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=M46 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l193 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 480 0 0 {name=l194 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1060 510 0 1 {name=l195 sig_type=std_logic lab=t5_x}
C {lab_pin.sym} 1060 480 0 1 {name=l196 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l197 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 640 0 0 {name=l198 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1060 670 0 1 {name=l199 sig_type=std_logic lab=t6b}
C {lab_pin.sym} 1060 640 0 1 {name=l200 sig_type=std_logic lab=vdd_int}
T {t6 = c5&c4} 1110 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l201 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 800 0 0 {name=l202 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1060 830 0 1 {name=l203 sig_type=std_logic lab=t6b}
C {lab_pin.sym} 1060 800 0 1 {name=l204 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l205 sig_type=std_logic lab=t6b}
C {lab_pin.sym} 1020 960 0 0 {name=l206 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1060 990 0 1 {name=l207 sig_type=std_logic lab=t6b_s1}
C {lab_pin.sym} 1060 960 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1120 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l209 sig_type=std_logic lab=t6b_s1}
C {lab_pin.sym} 1020 1120 0 0 {name=l210 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1060 1150 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1120 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1280 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 1 {name=l213 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 1280 0 0 {name=l214 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1060 1310 0 1 {name=l215 sig_type=std_logic lab=t7b}
C {lab_pin.sym} 1060 1280 0 1 {name=l216 sig_type=std_logic lab=vdd_int}
T {t7 = c5&c4&c3} 1110 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1440 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l217 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 1440 0 0 {name=l218 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1060 1470 0 1 {name=l219 sig_type=std_logic lab=t7b}
C {lab_pin.sym} 1060 1440 0 1 {name=l220 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1600 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l221 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 1600 0 0 {name=l222 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1060 1630 0 1 {name=l223 sig_type=std_logic lab=t7b}
C {lab_pin.sym} 1060 1600 0 1 {name=l224 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1760 0 0 {name=M54 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 1 {name=l225 sig_type=std_logic lab=t7b}
C {lab_pin.sym} 1020 1760 0 0 {name=l226 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1060 1790 0 1 {name=l227 sig_type=std_logic lab=t7b_s1}
C {lab_pin.sym} 1060 1760 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M55 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l229 sig_type=std_logic lab=t7b_s1}
C {lab_pin.sym} 1280 0 0 0 {name=l230 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1320 30 0 1 {name=l231 sig_type=std_logic lab=t7b_s2}
C {lab_pin.sym} 1320 0 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=M56 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l233 sig_type=std_logic lab=t7b_s2}
C {lab_pin.sym} 1280 160 0 0 {name=l234 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1320 190 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 160 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 320 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l237 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1280 320 0 0 {name=l238 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 1320 350 0 1 {name=l239 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1320 320 0 1 {name=l240 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l241 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1280 480 0 0 {name=l242 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 1320 510 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 480 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 640 0 0 {name=CP7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 610 0 1 {name=l245 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1300 670 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l247 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1280 800 0 0 {name=l248 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 1320 830 0 1 {name=l249 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1320 800 0 1 {name=l250 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 960 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=l251 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1280 960 0 0 {name=l252 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 1320 990 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 960 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1120 0 0 {name=CP8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 1090 0 1 {name=l255 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1300 1150 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1280 0 0 {name=M61 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1250 0 1 {name=l257 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1280 1280 0 0 {name=l258 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 1320 1310 0 1 {name=l259 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1320 1280 0 1 {name=l260 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1440 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1410 0 1 {name=l261 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1280 1440 0 0 {name=l262 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 1320 1470 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1440 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1600 0 0 {name=CP9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l265 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1300 1630 0 1 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1760 0 0 {name=M63 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 1 {name=l267 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1280 1760 0 0 {name=l268 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 1320 1790 0 1 {name=l269 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1320 1760 0 1 {name=l270 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l271 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1540 0 0 0 {name=l272 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 1580 30 0 1 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 160 0 0 {name=CP10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 130 0 1 {name=l275 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1560 190 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 320 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 1 {name=l277 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1540 320 0 0 {name=l278 sig_type=std_logic lab=t6b}
C {lab_pin.sym} 1580 350 0 1 {name=l279 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1580 320 0 1 {name=l280 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 480 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l281 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1540 480 0 0 {name=l282 sig_type=std_logic lab=t6b}
C {lab_pin.sym} 1580 510 0 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 480 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 640 0 0 {name=CP11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 610 0 1 {name=l285 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1560 670 0 1 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l287 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1540 800 0 0 {name=l288 sig_type=std_logic lab=t7b}
C {lab_pin.sym} 1580 830 0 1 {name=l289 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1580 800 0 1 {name=l290 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 960 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 930 0 1 {name=l291 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1540 960 0 0 {name=l292 sig_type=std_logic lab=t7b}
C {lab_pin.sym} 1580 990 0 1 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 960 0 1 {name=l294 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 1120 0 0 {name=CP12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 1090 0 1 {name=l295 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1560 1150 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1280 0 0 {name=M69 l=8u w=38.7u ng=129 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1250 0 1 {name=l297 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1540 1280 0 0 {name=l298 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1580 1310 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1280 0 1 {name=l300 sig_type=std_logic lab=vss}
T {129 fixed units, diode side: (160 + n) / (288 - n) with n = 32 range + code, 0.89% steps at n = 64} 1630 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1440 0 0 {name=M70 l=8u w=48u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 1 {name=l301 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1540 1440 0 0 {name=l302 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1580 1470 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1440 0 1 {name=l304 sig_type=std_logic lab=vss}
T {160 fixed units, output side: ratio 1 at the reset code, n = 64, less the output side's higher drain voltage} 1630 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1600 0 0 {name=M71 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l305 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1540 1600 0 0 {name=l306 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1580 1630 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1600 0 1 {name=l308 sig_type=std_logic lab=vss}
T {1 unit, one finger each} 1630 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1760 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 1 {name=l309 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1540 1760 0 0 {name=l310 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1580 1790 0 1 {name=l311 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1580 1760 0 1 {name=l312 sig_type=std_logic lab=vss}
T {to output when set} 1630 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l313 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1800 0 0 0 {name=l314 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 1840 30 0 1 {name=l315 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1840 0 0 1 {name=l316 sig_type=std_logic lab=vss}
T {to diode when clear} 1890 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 160 0 0 {name=M74 l=8u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 130 0 1 {name=l317 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1800 160 0 0 {name=l318 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1840 190 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 160 0 1 {name=l320 sig_type=std_logic lab=vss}
T {2 units, one finger each} 1890 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 320 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 290 0 1 {name=l321 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1800 320 0 0 {name=l322 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1840 350 0 1 {name=l323 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1840 320 0 1 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 480 0 0 {name=M76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 450 0 1 {name=l325 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1800 480 0 0 {name=l326 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 1840 510 0 1 {name=l327 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1840 480 0 1 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 640 0 0 {name=M77 l=8u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 610 0 1 {name=l329 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1800 640 0 0 {name=l330 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1840 670 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 640 0 1 {name=l332 sig_type=std_logic lab=vss}
T {4 units, one finger each} 1890 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 800 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 1 {name=l333 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1800 800 0 0 {name=l334 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1840 830 0 1 {name=l335 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1840 800 0 1 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 960 0 0 {name=M79 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 930 0 1 {name=l337 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1800 960 0 0 {name=l338 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 1840 990 0 1 {name=l339 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1840 960 0 1 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1120 0 0 {name=M80 l=8u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1090 0 1 {name=l341 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1800 1120 0 0 {name=l342 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1840 1150 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1120 0 1 {name=l344 sig_type=std_logic lab=vss}
T {8 units, one finger each} 1890 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1280 0 0 {name=M81 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1250 0 1 {name=l345 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1800 1280 0 0 {name=l346 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1840 1310 0 1 {name=l347 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1840 1280 0 1 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1440 0 0 {name=M82 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1410 0 1 {name=l349 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1800 1440 0 0 {name=l350 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 1840 1470 0 1 {name=l351 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1840 1440 0 1 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1600 0 0 {name=M83 l=8u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 1 {name=l353 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1800 1600 0 0 {name=l354 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1840 1630 0 1 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1600 0 1 {name=l356 sig_type=std_logic lab=vss}
T {8 units, one finger each} 1890 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1760 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1730 0 1 {name=l357 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1800 1760 0 0 {name=l358 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1840 1790 0 1 {name=l359 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1840 1760 0 1 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=M85 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l361 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2060 0 0 0 {name=l362 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 2100 30 0 1 {name=l363 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2100 0 0 1 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 160 0 0 {name=M86 l=8u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 130 0 1 {name=l365 sig_type=std_logic lab=g5}
C {lab_pin.sym} 2060 160 0 0 {name=l366 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2100 190 0 1 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 160 0 1 {name=l368 sig_type=std_logic lab=vss}
T {8 units, one finger each} 2150 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 320 0 0 {name=M87 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 290 0 1 {name=l369 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2060 320 0 0 {name=l370 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2100 350 0 1 {name=l371 sig_type=std_logic lab=g5}
C {lab_pin.sym} 2100 320 0 1 {name=l372 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 480 0 0 {name=M88 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 450 0 1 {name=l373 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2060 480 0 0 {name=l374 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 2100 510 0 1 {name=l375 sig_type=std_logic lab=g5}
C {lab_pin.sym} 2100 480 0 1 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 640 0 0 {name=M89 l=8u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 610 0 1 {name=l377 sig_type=std_logic lab=g6}
C {lab_pin.sym} 2060 640 0 0 {name=l378 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2100 670 0 1 {name=l379 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 640 0 1 {name=l380 sig_type=std_logic lab=vss}
T {8 units, one finger each} 2150 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 800 0 0 {name=M90 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l381 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2060 800 0 0 {name=l382 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2100 830 0 1 {name=l383 sig_type=std_logic lab=g6}
C {lab_pin.sym} 2100 800 0 1 {name=l384 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 960 0 0 {name=M91 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 930 0 1 {name=l385 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2060 960 0 0 {name=l386 sig_type=std_logic lab=b5b}
C {lab_pin.sym} 2100 990 0 1 {name=l387 sig_type=std_logic lab=g6}
C {lab_pin.sym} 2100 960 0 1 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1120 0 0 {name=M92 l=8u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1090 0 1 {name=l389 sig_type=std_logic lab=g7}
C {lab_pin.sym} 2060 1120 0 0 {name=l390 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2100 1150 0 1 {name=l391 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1120 0 1 {name=l392 sig_type=std_logic lab=vss}
T {8 units, one finger each} 2150 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1280 0 0 {name=M93 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1250 0 1 {name=l393 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2060 1280 0 0 {name=l394 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2100 1310 0 1 {name=l395 sig_type=std_logic lab=g7}
C {lab_pin.sym} 2100 1280 0 1 {name=l396 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1440 0 0 {name=M94 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1410 0 1 {name=l397 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2060 1440 0 0 {name=l398 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 2100 1470 0 1 {name=l399 sig_type=std_logic lab=g7}
C {lab_pin.sym} 2100 1440 0 1 {name=l400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1600 0 0 {name=M95 l=8u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l401 sig_type=std_logic lab=g8}
C {lab_pin.sym} 2060 1600 0 0 {name=l402 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2100 1630 0 1 {name=l403 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1600 0 1 {name=l404 sig_type=std_logic lab=vss}
T {8 units, one finger each} 2150 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1760 0 0 {name=M96 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1730 0 1 {name=l405 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2060 1760 0 0 {name=l406 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2100 1790 0 1 {name=l407 sig_type=std_logic lab=g8}
C {lab_pin.sym} 2100 1760 0 1 {name=l408 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 0 0 0 {name=M97 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 1 {name=l409 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2320 0 0 0 {name=l410 sig_type=std_logic lab=t6b}
C {lab_pin.sym} 2360 30 0 1 {name=l411 sig_type=std_logic lab=g8}
C {lab_pin.sym} 2360 0 0 1 {name=l412 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 160 0 0 {name=M98 l=8u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 130 0 1 {name=l413 sig_type=std_logic lab=g9}
C {lab_pin.sym} 2320 160 0 0 {name=l414 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2360 190 0 1 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 160 0 1 {name=l416 sig_type=std_logic lab=vss}
T {8 units, one finger each} 2410 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 320 0 0 {name=M99 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 290 0 1 {name=l417 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2320 320 0 0 {name=l418 sig_type=std_logic lab=t7}
C {lab_pin.sym} 2360 350 0 1 {name=l419 sig_type=std_logic lab=g9}
C {lab_pin.sym} 2360 320 0 1 {name=l420 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 480 0 0 {name=M100 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 450 0 1 {name=l421 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2320 480 0 0 {name=l422 sig_type=std_logic lab=t7b}
C {lab_pin.sym} 2360 510 0 1 {name=l423 sig_type=std_logic lab=g9}
C {lab_pin.sym} 2360 480 0 1 {name=l424 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2340 640 0 0 {name=CP13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2340 610 0 1 {name=l425 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2340 670 0 1 {name=l426 sig_type=std_logic lab=vss}
T {ladder gate line, about 200 um} 2380 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 800 0 0 {name=CP14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2340 770 0 1 {name=l427 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2340 830 0 1 {name=l428 sig_type=std_logic lab=vss}
T {line to the ring} 2380 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M101 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l429 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 2580 0 0 0 {name=l430 sig_type=std_logic lab=range0}
C {lab_pin.sym} 2620 30 0 1 {name=l431 sig_type=std_logic lab=r0b}
C {lab_pin.sym} 2620 0 0 1 {name=l432 sig_type=std_logic lab=vdd_int}
T {buffer, vddd input} 2670 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=M102 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 130 0 1 {name=l433 sig_type=std_logic lab=r0b}
C {lab_pin.sym} 2580 160 0 0 {name=l434 sig_type=std_logic lab=range0}
C {lab_pin.sym} 2620 190 0 1 {name=l435 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 160 0 1 {name=l436 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 320 0 0 {name=M103 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 290 0 1 {name=l437 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 2580 320 0 0 {name=l438 sig_type=std_logic lab=r0b}
C {lab_pin.sym} 2620 350 0 1 {name=l439 sig_type=std_logic lab=r0}
C {lab_pin.sym} 2620 320 0 1 {name=l440 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 480 0 0 {name=M104 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 450 0 1 {name=l441 sig_type=std_logic lab=r0}
C {lab_pin.sym} 2580 480 0 0 {name=l442 sig_type=std_logic lab=r0b}
C {lab_pin.sym} 2620 510 0 1 {name=l443 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 480 0 1 {name=l444 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 640 0 0 {name=CP15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 610 0 1 {name=l445 sig_type=std_logic lab=r0}
C {lab_pin.sym} 2600 670 0 1 {name=l446 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 800 0 0 {name=M105 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l447 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 2580 800 0 0 {name=l448 sig_type=std_logic lab=range1}
C {lab_pin.sym} 2620 830 0 1 {name=l449 sig_type=std_logic lab=r1b}
C {lab_pin.sym} 2620 800 0 1 {name=l450 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 960 0 0 {name=M106 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 930 0 1 {name=l451 sig_type=std_logic lab=r1b}
C {lab_pin.sym} 2580 960 0 0 {name=l452 sig_type=std_logic lab=range1}
C {lab_pin.sym} 2620 990 0 1 {name=l453 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 960 0 1 {name=l454 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1120 0 0 {name=M107 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1090 0 1 {name=l455 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 2580 1120 0 0 {name=l456 sig_type=std_logic lab=r1b}
C {lab_pin.sym} 2620 1150 0 1 {name=l457 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2620 1120 0 1 {name=l458 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1280 0 0 {name=M108 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1250 0 1 {name=l459 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2580 1280 0 0 {name=l460 sig_type=std_logic lab=r1b}
C {lab_pin.sym} 2620 1310 0 1 {name=l461 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1280 0 1 {name=l462 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 1440 0 0 {name=CP16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 1410 0 1 {name=l463 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2600 1470 0 1 {name=l464 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 0 0 0 {name=M109 l=8u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 1 {name=l465 sig_type=std_logic lab=g10}
C {lab_pin.sym} 2840 0 0 0 {name=l466 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2880 30 0 1 {name=l467 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 0 0 1 {name=l468 sig_type=std_logic lab=vss}
T {range bit 0: 32 units, one finger each} 2930 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 160 0 0 {name=M110 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 130 0 1 {name=l469 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2840 160 0 0 {name=l470 sig_type=std_logic lab=r0}
C {lab_pin.sym} 2880 190 0 1 {name=l471 sig_type=std_logic lab=g10}
C {lab_pin.sym} 2880 160 0 1 {name=l472 sig_type=std_logic lab=vss}
T {switches scaled with the group, so each unit sees the drop of an 8-unit group's} 2930 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 320 0 0 {name=M111 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 290 0 1 {name=l473 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2840 320 0 0 {name=l474 sig_type=std_logic lab=r0b}
C {lab_pin.sym} 2880 350 0 1 {name=l475 sig_type=std_logic lab=g10}
C {lab_pin.sym} 2880 320 0 1 {name=l476 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 480 0 0 {name=M112 l=8u w=19.2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 450 0 1 {name=l477 sig_type=std_logic lab=g11}
C {lab_pin.sym} 2840 480 0 0 {name=l478 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2880 510 0 1 {name=l479 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 480 0 1 {name=l480 sig_type=std_logic lab=vss}
T {range bit 1: 64 units, one finger each} 2930 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 640 0 0 {name=M113 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 610 0 1 {name=l481 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2840 640 0 0 {name=l482 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2880 670 0 1 {name=l483 sig_type=std_logic lab=g11}
C {lab_pin.sym} 2880 640 0 1 {name=l484 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 800 0 0 {name=M114 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 770 0 1 {name=l485 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2840 800 0 0 {name=l486 sig_type=std_logic lab=r1b}
C {lab_pin.sym} 2880 830 0 1 {name=l487 sig_type=std_logic lab=g11}
C {lab_pin.sym} 2880 800 0 1 {name=l488 sig_type=std_logic lab=vss}
