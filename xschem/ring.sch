v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd_int}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=pbias}
C {opin.sym} -400 120 0 0 {name=p4 lab=nbias}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {opin.sym} -400 200 0 0 {name=p6 lab=clk}
C {opin.sym} -400 240 0 0 {name=p7 lab=clk_trim}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M4 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 830 0 1 {name=l19 sig_type=std_logic lab=s0_p}
C {lab_pin.sym} 20 800 0 1 {name=l20 sig_type=std_logic lab=vdd_int}
T {starve, 2.5x pbias} 70 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M5 l=0.26u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l21 sig_type=std_logic lab=s0_p}
C {lab_pin.sym} -20 960 0 0 {name=l22 sig_type=std_logic lab=s4}
C {lab_pin.sym} 20 990 0 1 {name=l23 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 960 0 1 {name=l24 sig_type=std_logic lab=vdd_int}
T {switch, 0.26 um long: the extra overdrive cancels the threshold drift} 70 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M6 l=0.26u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l25 sig_type=std_logic lab=s0_p}
C {lab_pin.sym} -20 1120 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1150 0 1 {name=l27 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 1120 0 1 {name=l28 sig_type=std_logic lab=vdd_int}
T {en low parks s0 high} 70 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M7 l=0.26u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l29 sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 1280 0 0 {name=l30 sig_type=std_logic lab=s4}
C {lab_pin.sym} 20 1310 0 1 {name=l31 sig_type=std_logic lab=s0_m}
C {lab_pin.sym} 20 1280 0 1 {name=l32 sig_type=std_logic lab=vss}
T {series pair, 2x} 70 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M8 l=0.26u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l33 sig_type=std_logic lab=s0_m}
C {lab_pin.sym} -20 1440 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1470 0 1 {name=l35 sig_type=std_logic lab=s0_n}
C {lab_pin.sym} 20 1440 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M9 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l37 sig_type=std_logic lab=s0_n}
C {lab_pin.sym} -20 1600 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1630 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {starve, 2.5x nbias} 70 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=C1 model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 1 {name=l41 sig_type=std_logic lab=s0}
C {lab_pin.sym} 0 1790 0 1 {name=l42 sig_type=std_logic lab=vss}
T {stage load, 78 fF: with 13 to 17 fF of drawn wiring, 51 MHz at the reset code} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=M10 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l49 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 240 480 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 510 0 1 {name=l51 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 280 480 0 1 {name=l52 sig_type=std_logic lab=vdd_int}
T {starve, 2.5x pbias} 330 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 640 0 0 {name=M11 l=0.26u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 610 0 1 {name=l53 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 240 640 0 0 {name=l54 sig_type=std_logic lab=s0}
C {lab_pin.sym} 280 670 0 1 {name=l55 sig_type=std_logic lab=s1}
C {lab_pin.sym} 280 640 0 1 {name=l56 sig_type=std_logic lab=vdd_int}
T {switch, 0.26 um long for a flat temperature law} 330 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=M12 l=0.26u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l57 sig_type=std_logic lab=s1}
C {lab_pin.sym} 240 800 0 0 {name=l58 sig_type=std_logic lab=s0}
C {lab_pin.sym} 280 830 0 1 {name=l59 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 280 800 0 1 {name=l60 sig_type=std_logic lab=vss}
T {switch} 330 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=M13 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 1 {name=l61 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 240 960 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 990 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 960 0 1 {name=l64 sig_type=std_logic lab=vss}
T {starve, 2.5x nbias} 330 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1120 0 0 {name=C2 model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1090 0 1 {name=l65 sig_type=std_logic lab=s1}
C {lab_pin.sym} 260 1150 0 1 {name=l66 sig_type=std_logic lab=vss}
T {stage load, as C1} 300 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1760 0 0 {name=M14 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1730 0 1 {name=l73 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 240 1760 0 0 {name=l74 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 1790 0 1 {name=l75 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 280 1760 0 1 {name=l76 sig_type=std_logic lab=vdd_int}
T {starve, 2.5x pbias} 330 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M15 l=0.26u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l77 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 500 0 0 0 {name=l78 sig_type=std_logic lab=s1}
C {lab_pin.sym} 540 30 0 1 {name=l79 sig_type=std_logic lab=s2}
C {lab_pin.sym} 540 0 0 1 {name=l80 sig_type=std_logic lab=vdd_int}
T {switch} 590 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=M16 l=0.26u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l81 sig_type=std_logic lab=s2}
C {lab_pin.sym} 500 160 0 0 {name=l82 sig_type=std_logic lab=s1}
C {lab_pin.sym} 540 190 0 1 {name=l83 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 540 160 0 1 {name=l84 sig_type=std_logic lab=vss}
T {switch} 590 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=M17 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l85 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 500 320 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 350 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 1 {name=l88 sig_type=std_logic lab=vss}
T {starve, 2.5x nbias} 590 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=C3 model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l89 sig_type=std_logic lab=s2}
C {lab_pin.sym} 520 510 0 1 {name=l90 sig_type=std_logic lab=vss}
T {stage load, as C1} 560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1120 0 0 {name=M18 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l97 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 500 1120 0 0 {name=l98 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 540 1150 0 1 {name=l99 sig_type=std_logic lab=s3_p}
C {lab_pin.sym} 540 1120 0 1 {name=l100 sig_type=std_logic lab=vdd_int}
T {starve, 2.5x pbias} 590 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1280 0 0 {name=M19 l=0.26u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1250 0 1 {name=l101 sig_type=std_logic lab=s3_p}
C {lab_pin.sym} 500 1280 0 0 {name=l102 sig_type=std_logic lab=s2}
C {lab_pin.sym} 540 1310 0 1 {name=l103 sig_type=std_logic lab=s3}
C {lab_pin.sym} 540 1280 0 1 {name=l104 sig_type=std_logic lab=vdd_int}
T {switch} 590 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=M20 l=0.26u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l105 sig_type=std_logic lab=s3}
C {lab_pin.sym} 500 1440 0 0 {name=l106 sig_type=std_logic lab=s2}
C {lab_pin.sym} 540 1470 0 1 {name=l107 sig_type=std_logic lab=s3_n}
C {lab_pin.sym} 540 1440 0 1 {name=l108 sig_type=std_logic lab=vss}
T {switch} 590 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=M21 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l109 sig_type=std_logic lab=s3_n}
C {lab_pin.sym} 500 1600 0 0 {name=l110 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 1630 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1600 0 1 {name=l112 sig_type=std_logic lab=vss}
T {starve, 2.5x nbias} 590 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1760 0 0 {name=C4 model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1730 0 1 {name=l113 sig_type=std_logic lab=s3}
C {lab_pin.sym} 520 1790 0 1 {name=l114 sig_type=std_logic lab=vss}
T {stage load, as C1} 560 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=M22 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l121 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 760 480 0 0 {name=l122 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 800 510 0 1 {name=l123 sig_type=std_logic lab=s4_p}
C {lab_pin.sym} 800 480 0 1 {name=l124 sig_type=std_logic lab=vdd_int}
T {starve, 2.5x pbias} 850 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 640 0 0 {name=M23 l=0.26u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 610 0 1 {name=l125 sig_type=std_logic lab=s4_p}
C {lab_pin.sym} 760 640 0 0 {name=l126 sig_type=std_logic lab=s3}
C {lab_pin.sym} 800 670 0 1 {name=l127 sig_type=std_logic lab=s4}
C {lab_pin.sym} 800 640 0 1 {name=l128 sig_type=std_logic lab=vdd_int}
T {switch} 850 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=M24 l=0.26u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l129 sig_type=std_logic lab=s4}
C {lab_pin.sym} 760 800 0 0 {name=l130 sig_type=std_logic lab=s3}
C {lab_pin.sym} 800 830 0 1 {name=l131 sig_type=std_logic lab=s4_n}
C {lab_pin.sym} 800 800 0 1 {name=l132 sig_type=std_logic lab=vss}
T {switch} 850 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=M25 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l133 sig_type=std_logic lab=s4_n}
C {lab_pin.sym} 760 960 0 0 {name=l134 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 990 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 960 0 1 {name=l136 sig_type=std_logic lab=vss}
T {starve, 2.5x nbias} 850 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1120 0 0 {name=C5 model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1090 0 1 {name=l137 sig_type=std_logic lab=s4}
C {lab_pin.sym} 780 1150 0 1 {name=l138 sig_type=std_logic lab=vss}
T {stage load, as C1} 820 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1760 0 0 {name=M26 l=0.52u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1730 0 1 {name=l145 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 760 1760 0 0 {name=l146 sig_type=std_logic lab=s4}
C {lab_pin.sym} 800 1790 0 1 {name=l147 sig_type=std_logic lab=x1}
C {lab_pin.sym} 800 1760 0 1 {name=l148 sig_type=std_logic lab=vdd_int}
T {first clock inverter, 1.25 um2 a device so its threshold matches} 850 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M27 l=0.52u w=0.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l149 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1020 0 0 0 {name=l150 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1060 30 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l152 sig_type=std_logic lab=vss}
T {trips at the ring node's 50% duty level} 1110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l153 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 160 0 0 {name=l154 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1060 190 0 1 {name=l155 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1060 160 0 1 {name=l156 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l157 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1020 320 0 0 {name=l158 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1060 350 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 320 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l161 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 480 0 0 {name=l162 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1060 510 0 1 {name=l163 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 480 0 1 {name=l164 sig_type=std_logic lab=vdd_int}
T {drives nonoverlap} 1110 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l165 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1020 640 0 0 {name=l166 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1060 670 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 640 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l169 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 800 0 0 {name=l170 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1060 830 0 1 {name=l171 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1060 800 0 1 {name=l172 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l173 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1020 960 0 0 {name=l174 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1060 990 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 960 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1120 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l177 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 1120 0 0 {name=l178 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1060 1150 0 1 {name=l179 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1060 1120 0 1 {name=l180 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1280 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 1 {name=l181 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1020 1280 0 0 {name=l182 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1060 1310 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1280 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1440 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l185 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 1440 0 0 {name=l186 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1060 1470 0 1 {name=l187 sig_type=std_logic lab=clk_trim}
C {lab_pin.sym} 1060 1440 0 1 {name=l188 sig_type=std_logic lab=vdd_int}
T {10 fF port load} 1110 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l189 sig_type=std_logic lab=clk_trim}
C {lab_pin.sym} 1020 1600 0 0 {name=l190 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1060 1630 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1600 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 0 0 0 {name=M1a l=2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -30 0 1 {name=l203 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -820 0 0 0 {name=l204 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 30 0 1 {name=l205 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 0 0 1 {name=l206 sig_type=std_logic lab=vdd_int}
T {diode slice beside its stage, 5 x 1.6 um for 10 uA} -730 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 160 0 0 {name=M2a l=2u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 130 0 1 {name=l207 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -820 160 0 0 {name=l208 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 190 0 1 {name=l209 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -780 160 0 1 {name=l210 sig_type=std_logic lab=vdd_int}
T {nbias copy slice, 1:1 with the diode} -730 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 320 0 0 {name=M3a l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 290 0 1 {name=l211 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -820 320 0 0 {name=l212 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -780 350 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 320 0 1 {name=l214 sig_type=std_logic lab=vss}
T {nbias diode slice, 5 x 0.8 um} -730 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 480 0 0 {name=M1b l=2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 450 0 1 {name=l215 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -820 480 0 0 {name=l216 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 510 0 1 {name=l217 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 480 0 1 {name=l218 sig_type=std_logic lab=vdd_int}
T {diode slice} -730 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 640 0 0 {name=M2b l=2u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 610 0 1 {name=l219 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -820 640 0 0 {name=l220 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 670 0 1 {name=l221 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -780 640 0 1 {name=l222 sig_type=std_logic lab=vdd_int}
T {nbias copy slice} -730 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 800 0 0 {name=M3b l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 770 0 1 {name=l223 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -820 800 0 0 {name=l224 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -780 830 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 800 0 1 {name=l226 sig_type=std_logic lab=vss}
T {nbias diode slice} -730 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 960 0 0 {name=M1c l=2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 930 0 1 {name=l227 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -820 960 0 0 {name=l228 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 990 0 1 {name=l229 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 960 0 1 {name=l230 sig_type=std_logic lab=vdd_int}
T {diode slice} -730 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1120 0 0 {name=M2c l=2u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 1090 0 1 {name=l231 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -820 1120 0 0 {name=l232 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 1150 0 1 {name=l233 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -780 1120 0 1 {name=l234 sig_type=std_logic lab=vdd_int}
T {nbias copy slice} -730 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1280 0 0 {name=M3c l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 1250 0 1 {name=l235 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -820 1280 0 0 {name=l236 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -780 1310 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 1280 0 1 {name=l238 sig_type=std_logic lab=vss}
T {nbias diode slice} -730 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1440 0 0 {name=M1d l=2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 1410 0 1 {name=l239 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -820 1440 0 0 {name=l240 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 1470 0 1 {name=l241 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 1440 0 1 {name=l242 sig_type=std_logic lab=vdd_int}
T {diode slice} -730 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1600 0 0 {name=M2d l=2u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 1570 0 1 {name=l243 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -820 1600 0 0 {name=l244 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 1630 0 1 {name=l245 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -780 1600 0 1 {name=l246 sig_type=std_logic lab=vdd_int}
T {nbias copy slice} -730 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1760 0 0 {name=M3d l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 1730 0 1 {name=l247 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -820 1760 0 0 {name=l248 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -780 1790 0 1 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 1760 0 1 {name=l250 sig_type=std_logic lab=vss}
T {nbias diode slice} -730 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1920 0 0 {name=M1e l=2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 1890 0 1 {name=l251 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -820 1920 0 0 {name=l252 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 1950 0 1 {name=l253 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 1920 0 1 {name=l254 sig_type=std_logic lab=vdd_int}
T {diode slice} -730 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 2080 0 0 {name=M2e l=2u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 2050 0 1 {name=l255 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -820 2080 0 0 {name=l256 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -780 2110 0 1 {name=l257 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -780 2080 0 1 {name=l258 sig_type=std_logic lab=vdd_int}
T {nbias copy slice} -730 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 2240 0 0 {name=M3e l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 2210 0 1 {name=l259 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -820 2240 0 0 {name=l260 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -780 2270 0 1 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 2240 0 1 {name=l262 sig_type=std_logic lab=vss}
T {nbias diode slice} -730 2280 0 0 0.2 0.2 {}
