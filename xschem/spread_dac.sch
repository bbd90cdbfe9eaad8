v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd_int}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=pbias}
C {ipin.sym} -400 120 0 0 {name=p4 lab=spread0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=spread1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=spread2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=spread3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=spread4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=spread0}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd_int}
T {buffer, vddd input} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=s0b}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=spread0}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=CP1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l17 sig_type=std_logic lab=s0}
C {lab_pin.sym} 0 670 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l19 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -20 800 0 0 {name=l20 sig_type=std_logic lab=spread1}
C {lab_pin.sym} 20 830 0 1 {name=l21 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 20 800 0 1 {name=l22 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l23 sig_type=std_logic lab=s1b}
C {lab_pin.sym} -20 960 0 0 {name=l24 sig_type=std_logic lab=spread1}
C {lab_pin.sym} 20 990 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l27 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -20 1120 0 0 {name=l28 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 20 1150 0 1 {name=l29 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 1120 0 1 {name=l30 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l31 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 1280 0 0 {name=l32 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 20 1310 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1440 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1410 0 1 {name=l35 sig_type=std_logic lab=s1}
C {lab_pin.sym} 0 1470 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l37 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} -20 1600 0 0 {name=l38 sig_type=std_logic lab=spread2}
C {lab_pin.sym} 20 1630 0 1 {name=l39 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 20 1600 0 1 {name=l40 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l41 sig_type=std_logic lab=s2b}
C {lab_pin.sym} -20 1760 0 0 {name=l42 sig_type=std_logic lab=spread2}
C {lab_pin.sym} 20 1790 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l45 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 240 0 0 0 {name=l46 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 280 30 0 1 {name=l47 sig_type=std_logic lab=s2}
C {lab_pin.sym} 280 0 0 1 {name=l48 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 1 {name=l49 sig_type=std_logic lab=s2}
C {lab_pin.sym} 240 160 0 0 {name=l50 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 280 190 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 160 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 320 0 0 {name=CP3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 290 0 1 {name=l53 sig_type=std_logic lab=s2}
C {lab_pin.sym} 260 350 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l55 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 240 480 0 0 {name=l56 sig_type=std_logic lab=spread3}
C {lab_pin.sym} 280 510 0 1 {name=l57 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 280 480 0 1 {name=l58 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 610 0 1 {name=l59 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 240 640 0 0 {name=l60 sig_type=std_logic lab=spread3}
C {lab_pin.sym} 280 670 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 640 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l63 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 240 800 0 0 {name=l64 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 280 830 0 1 {name=l65 sig_type=std_logic lab=s3}
C {lab_pin.sym} 280 800 0 1 {name=l66 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 1 {name=l67 sig_type=std_logic lab=s3}
C {lab_pin.sym} 240 960 0 0 {name=l68 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 280 990 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 960 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1120 0 0 {name=CP4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 1090 0 1 {name=l71 sig_type=std_logic lab=s3}
C {lab_pin.sym} 260 1150 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1280 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1250 0 1 {name=l73 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 240 1280 0 0 {name=l74 sig_type=std_logic lab=spread4}
C {lab_pin.sym} 280 1310 0 1 {name=l75 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 280 1280 0 1 {name=l76 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1440 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1410 0 1 {name=l77 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 240 1440 0 0 {name=l78 sig_type=std_logic lab=spread4}
C {lab_pin.sym} 280 1470 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1440 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1600 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l81 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 240 1600 0 0 {name=l82 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 280 1630 0 1 {name=l83 sig_type=std_logic lab=s4}
C {lab_pin.sym} 280 1600 0 1 {name=l84 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1760 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1730 0 1 {name=l85 sig_type=std_logic lab=s4}
C {lab_pin.sym} 240 1760 0 0 {name=l86 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 280 1790 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1760 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 0 0 0 {name=CP5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l89 sig_type=std_logic lab=s4}
C {lab_pin.sym} 520 30 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=M21 l=2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l91 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 500 160 0 0 {name=l92 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 540 190 0 1 {name=l93 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 540 160 0 1 {name=l94 sig_type=std_logic lab=vdd_int}
T {copy of the ring's diode, two 0.8 x 2 um devices in series for 1/20 of its 8 x 2 um: 0.5 uA at 10 uA, so that the leaf stays within about 3 uA up to the ladder's top code} 590 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=M22 l=2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l95 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 500 320 0 0 {name=l96 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 540 350 0 1 {name=l97 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 540 320 0 1 {name=l98 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=M23 l=8u w=13.2u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l99 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 500 480 0 0 {name=l100 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 540 510 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 480 0 1 {name=l102 sig_type=std_logic lab=vss}
T {unit diode, 44 of trim_dac's 0.3 x 8 um units, one finger each: a unit is 1/880 of the ring's diode current; the copy and the units run at higher drain voltages than the diodes they copy and read about 20% high, so a unit is about 0.139%, which keeps 3.0% of depth at slow's trimmed code, where the frequency follows the current by only 0.77} 590 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 640 0 0 {name=CP6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l103 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 520 670 0 1 {name=l104 sig_type=std_logic lab=vss}
T {unit gate line, about 40 um} 560 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=M24 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l105 sig_type=std_logic lab=sink0}
C {lab_pin.sym} 500 800 0 0 {name=l106 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 540 830 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l108 sig_type=std_logic lab=vss}
T {1 unit. From 16 up a group sinks from pbias while its bit is set} 590 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l109 sig_type=std_logic lab=sink0_on}
C {lab_pin.sym} 500 960 0 0 {name=l110 sig_type=std_logic lab=s4}
C {lab_pin.sym} 540 990 0 1 {name=l111 sig_type=std_logic lab=sink0}
C {lab_pin.sym} 540 960 0 1 {name=l112 sig_type=std_logic lab=vss}
T {code 16 and up} 590 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l113 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 1120 0 0 {name=l114 sig_type=std_logic lab=s0}
C {lab_pin.sym} 540 1150 0 1 {name=l115 sig_type=std_logic lab=sink0_on}
C {lab_pin.sym} 540 1120 0 1 {name=l116 sig_type=std_logic lab=vss}
T {sinks from pbias} 590 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1280 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1250 0 1 {name=l117 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 500 1280 0 0 {name=l118 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 540 1310 0 1 {name=l119 sig_type=std_logic lab=sink0_on}
C {lab_pin.sym} 540 1280 0 1 {name=l120 sig_type=std_logic lab=vss}
T {dump} 590 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l121 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 500 1440 0 0 {name=l122 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 540 1470 0 1 {name=l123 sig_type=std_logic lab=sink0}
C {lab_pin.sym} 540 1440 0 1 {name=l124 sig_type=std_logic lab=vss}
T {dump below 16} 590 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=M29 l=8u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l125 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 500 1600 0 0 {name=l126 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 540 1630 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1600 0 1 {name=l128 sig_type=std_logic lab=vss}
T {2 units, one finger each} 590 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1760 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1730 0 1 {name=l129 sig_type=std_logic lab=sink1_on}
C {lab_pin.sym} 500 1760 0 0 {name=l130 sig_type=std_logic lab=s4}
C {lab_pin.sym} 540 1790 0 1 {name=l131 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 540 1760 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l133 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 760 0 0 0 {name=l134 sig_type=std_logic lab=s1}
C {lab_pin.sym} 800 30 0 1 {name=l135 sig_type=std_logic lab=sink1_on}
C {lab_pin.sym} 800 0 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 1 {name=l137 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 760 160 0 0 {name=l138 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 800 190 0 1 {name=l139 sig_type=std_logic lab=sink1_on}
C {lab_pin.sym} 800 160 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 1 {name=l141 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 760 320 0 0 {name=l142 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 800 350 0 1 {name=l143 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 800 320 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=M34 l=8u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l145 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 760 480 0 0 {name=l146 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 800 510 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 480 0 1 {name=l148 sig_type=std_logic lab=vss}
T {4 units, one finger each} 850 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 640 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 610 0 1 {name=l149 sig_type=std_logic lab=sink2_on}
C {lab_pin.sym} 760 640 0 0 {name=l150 sig_type=std_logic lab=s4}
C {lab_pin.sym} 800 670 0 1 {name=l151 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 800 640 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l153 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 760 800 0 0 {name=l154 sig_type=std_logic lab=s2}
C {lab_pin.sym} 800 830 0 1 {name=l155 sig_type=std_logic lab=sink2_on}
C {lab_pin.sym} 800 800 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l157 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 760 960 0 0 {name=l158 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 800 990 0 1 {name=l159 sig_type=std_logic lab=sink2_on}
C {lab_pin.sym} 800 960 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1120 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1090 0 1 {name=l161 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 760 1120 0 0 {name=l162 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 800 1150 0 1 {name=l163 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 800 1120 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1280 0 0 {name=M39 l=8u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1250 0 1 {name=l165 sig_type=std_logic lab=sink3}
C {lab_pin.sym} 760 1280 0 0 {name=l166 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 800 1310 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1280 0 1 {name=l168 sig_type=std_logic lab=vss}
T {8 units, one finger each} 850 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1440 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1410 0 1 {name=l169 sig_type=std_logic lab=sink3_on}
C {lab_pin.sym} 760 1440 0 0 {name=l170 sig_type=std_logic lab=s4}
C {lab_pin.sym} 800 1470 0 1 {name=l171 sig_type=std_logic lab=sink3}
C {lab_pin.sym} 800 1440 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l173 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 760 1600 0 0 {name=l174 sig_type=std_logic lab=s3}
C {lab_pin.sym} 800 1630 0 1 {name=l175 sig_type=std_logic lab=sink3_on}
C {lab_pin.sym} 800 1600 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1760 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1730 0 1 {name=l177 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 760 1760 0 0 {name=l178 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 800 1790 0 1 {name=l179 sig_type=std_logic lab=sink3_on}
C {lab_pin.sym} 800 1760 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l181 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 0 0 0 {name=l182 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 1060 30 0 1 {name=l183 sig_type=std_logic lab=sink3}
C {lab_pin.sym} 1060 0 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=M44 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l185 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 160 0 0 {name=l186 sig_type=std_logic lab=punit}
C {lab_pin.sym} 1060 190 0 1 {name=l187 sig_type=std_logic lab=source0}
C {lab_pin.sym} 1060 160 0 1 {name=l188 sig_type=std_logic lab=vdd_int}
T {1 unit. Below 16 a group sources into pbias while its bit is clear} 1110 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l189 sig_type=std_logic lab=source0}
C {lab_pin.sym} 1020 320 0 0 {name=l190 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1060 350 0 1 {name=l191 sig_type=std_logic lab=source0_on}
C {lab_pin.sym} 1060 320 0 1 {name=l192 sig_type=std_logic lab=vdd_int}
T {below 16} 1110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l193 sig_type=std_logic lab=source0_on}
C {lab_pin.sym} 1020 480 0 0 {name=l194 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1060 510 0 1 {name=l195 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 480 0 1 {name=l196 sig_type=std_logic lab=vdd_int}
T {sources into pbias} 1110 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l197 sig_type=std_logic lab=source0_on}
C {lab_pin.sym} 1020 640 0 0 {name=l198 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 1060 670 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 640 0 1 {name=l200 sig_type=std_logic lab=vdd_int}
T {dump} 1110 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l201 sig_type=std_logic lab=source0}
C {lab_pin.sym} 1020 800 0 0 {name=l202 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 1060 830 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l204 sig_type=std_logic lab=vdd_int}
T {dump from 16 up} 1110 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 960 0 0 {name=M49 l=8u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l205 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 960 0 0 {name=l206 sig_type=std_logic lab=punit}
C {lab_pin.sym} 1060 990 0 1 {name=l207 sig_type=std_logic lab=source1}
C {lab_pin.sym} 1060 960 0 1 {name=l208 sig_type=std_logic lab=vdd_int}
T {2 units, one finger each} 1110 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1120 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l209 sig_type=std_logic lab=source1}
C {lab_pin.sym} 1020 1120 0 0 {name=l210 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1060 1150 0 1 {name=l211 sig_type=std_logic lab=source1_on}
C {lab_pin.sym} 1060 1120 0 1 {name=l212 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1280 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 1 {name=l213 sig_type=std_logic lab=source1_on}
C {lab_pin.sym} 1020 1280 0 0 {name=l214 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1060 1310 0 1 {name=l215 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 1280 0 1 {name=l216 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1440 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l217 sig_type=std_logic lab=source1_on}
C {lab_pin.sym} 1020 1440 0 0 {name=l218 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1060 1470 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1440 0 1 {name=l220 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1600 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l221 sig_type=std_logic lab=source1}
C {lab_pin.sym} 1020 1600 0 0 {name=l222 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 1060 1630 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1600 0 1 {name=l224 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1760 0 0 {name=M54 l=8u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 1 {name=l225 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1020 1760 0 0 {name=l226 sig_type=std_logic lab=punit}
C {lab_pin.sym} 1060 1790 0 1 {name=l227 sig_type=std_logic lab=source2}
C {lab_pin.sym} 1060 1760 0 1 {name=l228 sig_type=std_logic lab=vdd_int}
T {4 units, one finger each} 1110 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l229 sig_type=std_logic lab=source2}
C {lab_pin.sym} 1280 0 0 0 {name=l230 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1320 30 0 1 {name=l231 sig_type=std_logic lab=source2_on}
C {lab_pin.sym} 1320 0 0 1 {name=l232 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l233 sig_type=std_logic lab=source2_on}
C {lab_pin.sym} 1280 160 0 0 {name=l234 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1320 190 0 1 {name=l235 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 160 0 1 {name=l236 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 320 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l237 sig_type=std_logic lab=source2_on}
C {lab_pin.sym} 1280 320 0 0 {name=l238 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 1320 350 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 320 0 1 {name=l240 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 480 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l241 sig_type=std_logic lab=source2}
C {lab_pin.sym} 1280 480 0 0 {name=l242 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 1320 510 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 480 0 1 {name=l244 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 640 0 0 {name=M59 l=8u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l245 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1280 640 0 0 {name=l246 sig_type=std_logic lab=punit}
C {lab_pin.sym} 1320 670 0 1 {name=l247 sig_type=std_logic lab=source3}
C {lab_pin.sym} 1320 640 0 1 {name=l248 sig_type=std_logic lab=vdd_int}
T {8 units, one finger each} 1370 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l249 sig_type=std_logic lab=source3}
C {lab_pin.sym} 1280 800 0 0 {name=l250 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1320 830 0 1 {name=l251 sig_type=std_logic lab=source3_on}
C {lab_pin.sym} 1320 800 0 1 {name=l252 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 960 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=l253 sig_type=std_logic lab=source3_on}
C {lab_pin.sym} 1280 960 0 0 {name=l254 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1320 990 0 1 {name=l255 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 960 0 1 {name=l256 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1120 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 1 {name=l257 sig_type=std_logic lab=source3_on}
C {lab_pin.sym} 1280 1120 0 0 {name=l258 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 1320 1150 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1120 0 1 {name=l260 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1280 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1250 0 1 {name=l261 sig_type=std_logic lab=source3}
C {lab_pin.sym} 1280 1280 0 0 {name=l262 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 1320 1310 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1280 0 1 {name=l264 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1440 0 0 {name=M64 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1410 0 1 {name=l265 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1280 1440 0 0 {name=l266 sig_type=std_logic lab=punit}
C {lab_pin.sym} 1320 1470 0 1 {name=l267 sig_type=std_logic lab=source_extra}
C {lab_pin.sym} 1320 1440 0 1 {name=l268 sig_type=std_logic lab=vdd_int}
T {1 unit, into pbias at every code below 16, so code c sources 16 - c units} 1370 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1600 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l269 sig_type=std_logic lab=source_extra}
C {lab_pin.sym} 1280 1600 0 0 {name=l270 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1320 1630 0 1 {name=l271 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 1600 0 1 {name=l272 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1760 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 1 {name=l273 sig_type=std_logic lab=source_extra}
C {lab_pin.sym} 1280 1760 0 0 {name=l274 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 1320 1790 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1760 0 1 {name=l276 sig_type=std_logic lab=vdd_int}
T {dump} 1370 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M67 l=8u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l277 sig_type=std_logic lab=punit}
C {lab_pin.sym} 1540 0 0 0 {name=l278 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 1580 30 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l280 sig_type=std_logic lab=vss}
T {8 units for the pmos diode} 1630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 160 0 0 {name=M68 l=8u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l281 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 1540 160 0 0 {name=l282 sig_type=std_logic lab=punit}
C {lab_pin.sym} 1580 190 0 1 {name=l283 sig_type=std_logic lab=punit}
C {lab_pin.sym} 1580 160 0 1 {name=l284 sig_type=std_logic lab=vdd_int}
T {pmos unit diode, 8 units, always on so that no bias line has to slew when the code crosses 16} 1630 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 320 0 0 {name=CP7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 290 0 1 {name=l285 sig_type=std_logic lab=punit}
C {lab_pin.sym} 1560 350 0 1 {name=l286 sig_type=std_logic lab=vss}
T {pmos unit gate line, about 40 um} 1600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 480 0 0 {name=CP8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 450 0 1 {name=l287 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1560 510 0 1 {name=l288 sig_type=std_logic lab=vss}
T {line to the ring} 1600 470 0 0 0.2 0.2 {}
