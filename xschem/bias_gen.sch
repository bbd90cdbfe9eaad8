v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vref}
C {opin.sym} -400 120 0 0 {name=p4 lab=ibias_dac}
C {opin.sym} -400 160 0 0 {name=p5 lab=ibias_ldo}
C {opin.sym} -400 200 0 0 {name=p6 lab=bias_ok}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {mirror load, long for matching} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=mir}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {mirror load, same as M3} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M6 l=2u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=x0}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {8 units of 5 uA, feeds R} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M8 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1 unit, 5 uA to the NMOS bias, no cascode so that it starts} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M13 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {2 units, 10 uA to the DAC} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M15 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {1 unit, 5 uA to the LDO} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M12 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {dense diode, sets the cascode gate one vdsat low} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M18 l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=okn}
C {lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.4 uA: at 20 um it outgrew the sink at ss, -40 C, 3.6 V} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M7 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l33 sig_type=std_logic lab=x0}
C {lab_pin.sym} 580 300 0 0 {name=l34 sig_type=std_logic lab=pc}
C {lab_pin.sym} 620 330 0 1 {name=l35 sig_type=std_logic lab=fb}
C {lab_pin.sym} 620 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {cascode, holds x0 like the copies' drains} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1220 330 0 1 {name=l43 sig_type=std_logic lab=ibias_dac}
C {lab_pin.sym} 1220 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {cascode} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l45 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1480 300 0 0 {name=l46 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1520 330 0 1 {name=l47 sig_type=std_logic lab=ibias_ldo}
C {lab_pin.sym} 1520 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {cascode} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l49 sig_type=std_logic lab=mir}
C {lab_pin.sym} -20 300 0 0 {name=l50 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 330 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {input pair, wide for tail headroom at ss cold} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l53 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 300 0 0 {name=l54 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 330 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {input pair, same as M2} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 600 0 0 {name=M5 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 570 0 1 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 130 600 0 0 {name=l58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 170 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {tail, 5 uA, copy of M10} 190 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M10 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l61 sig_type=std_logic lab=nb}
C {lab_pin.sym} 880 600 0 0 {name=l62 sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {NMOS bias diode, low vdsat for the tail} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=M11 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l65 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1780 300 0 0 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 330 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l68 sig_type=std_logic lab=vss}
T {2.5 uA into the cascode bias} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=M17 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l69 sig_type=std_logic lab=okn}
C {lab_pin.sym} 2080 300 0 0 {name=l70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2120 330 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l72 sig_type=std_logic lab=vss}
T {detector sink, 2.5 uA at full I_R} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=M19 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l73 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2380 300 0 0 {name=l74 sig_type=std_logic lab=okn}
C {lab_pin.sym} 2420 330 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l76 sig_type=std_logic lab=vss}
T {start-up, pulls pg while okn is high} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 700 0 0 {name=R1 w=0.5e-6 l=75.3e-6 model=rsil body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 600 670 0 1 {name=l77 sig_type=std_logic lab=fb}
C {lab_pin.sym} 600 730 0 1 {name=l78 sig_type=std_logic lab=mid}
T {positive TC part, Rsil/Rhigh 0.56: balances the ring at ff, 125 C against ss, -40 C} 640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 900 0 0 {name=R2 w=1e-6 l=13.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 1 {name=l79 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 930 0 1 {name=l80 sig_type=std_logic lab=vss}
T {negative TC part, R about 30 kohm in all} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 1 {name=l81 sig_type=std_logic lab=pg}
C {lab_pin.sym} 400 730 0 1 {name=l82 sig_type=std_logic lab=fb}
T {Miller across M6, about 1.35 pF} 300 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 900 0 0 {name=M20 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 900 0 0 {name=l84 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2120 930 0 1 {name=l85 sig_type=std_logic lab=ok1}
C {lab_pin.sym} 2120 900 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {load of M28, 1/8 unit (0.6 uA), a copy of I_R so that M28 sits at a set current density} 2140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 900 0 0 {name=M24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 870 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 900 0 0 {name=l100 sig_type=std_logic lab=ok1}
C {lab_pin.sym} 2720 930 0 1 {name=l101 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 2720 900 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {output NOR with sup_n, series pair twice as wide as one inverter PMOS} 2740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1100 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1070 0 1 {name=l103 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 2680 1100 0 0 {name=l104 sig_type=std_logic lab=ok1}
C {lab_pin.sym} 2720 1130 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1100 0 1 {name=l106 sig_type=std_logic lab=vss}
T {output NOR, drives the LDO pull-up and the latches} 2740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l107 sig_type=std_logic lab=pg}
C {lab_pin.sym} 0 1430 0 1 {name=l108 sig_type=std_logic lab=vss}
T {gate line to seven copies} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1400 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 200 1370 0 1 {name=l109 sig_type=std_logic lab=fb}
C {lab_pin.sym} 200 1430 0 1 {name=l110 sig_type=std_logic lab=vss}
T {resistor feed} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1400 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1370 0 1 {name=l111 sig_type=std_logic lab=mir}
C {lab_pin.sym} 400 1430 0 1 {name=l112 sig_type=std_logic lab=vss}
T {default} 440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 1 {name=l113 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 1430 0 1 {name=l114 sig_type=std_logic lab=vss}
T {default} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l115 sig_type=std_logic lab=nb}
C {lab_pin.sym} 800 1430 0 1 {name=l116 sig_type=std_logic lab=vss}
T {gate line to four sinks} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1400 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 1 {name=l117 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1000 1430 0 1 {name=l118 sig_type=std_logic lab=vss}
T {gate line to four cascodes} 1040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 1 {name=l119 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1200 1430 0 1 {name=l120 sig_type=std_logic lab=vss}
T {default} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1400 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 1 {name=l121 sig_type=std_logic lab=okn}
C {lab_pin.sym} 1400 1430 0 1 {name=l122 sig_type=std_logic lab=vss}
T {default} 1440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1400 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 1370 0 1 {name=l123 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 1600 1430 0 1 {name=l124 sig_type=std_logic lab=vss}
T {runs to the LDO and both latches} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 900 0 0 {name=M26 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l126 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1520 930 0 1 {name=l127 sig_type=std_logic lab=okd}
C {lab_pin.sym} 1520 900 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {one unit like M6's, 5 uA copy of I_R for bias_ok} 1540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1100 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l129 sig_type=std_logic lab=okd}
C {lab_pin.sym} 1480 1100 0 0 {name=l130 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1520 1130 0 1 {name=l131 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1520 1100 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {cascode like M16, so the copy does not follow vdd} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=M28 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l133 sig_type=std_logic lab=ok1}
C {lab_pin.sym} 1780 1100 0 0 {name=l134 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1820 1130 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1100 0 1 {name=l136 sig_type=std_logic lab=vss}
T {wide, in weak inversion at M20's current, where its vgs falls with temperature about as fast as R3} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1400 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 1 {name=l137 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1800 1430 0 1 {name=l138 sig_type=std_logic lab=vss}
T {default} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 900 0 0 {name=M33 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l139 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 2980 900 0 0 {name=l140 sig_type=std_logic lab=sup_n}
C {lab_pin.sym} 3020 930 0 1 {name=l141 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 3020 900 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {NOR series PMOS, off while sup_n is high} 3040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1100 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 1 {name=l143 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 2980 1100 0 0 {name=l144 sig_type=std_logic lab=sup_n}
C {lab_pin.sym} 3020 1130 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1100 0 1 {name=l146 sig_type=std_logic lab=vss}
T {holds bias_ok low below the supply trip, wins by exp(vdd/nVt) in weak inversion} 3040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 900 0 0 {name=M29 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 870 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 900 0 0 {name=l148 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 3320 930 0 1 {name=l149 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 3320 900 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {supply detector: one PMOS vth above sd1} 3340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1100 0 0 {name=M30 l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1070 0 1 {name=l151 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 3280 1100 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 1130 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 1100 0 1 {name=l154 sig_type=std_logic lab=vss}
T {long load, under 1 uA, keeps sd1 low until the diode conducts} 3340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1100 0 0 {name=M31 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1070 0 1 {name=l155 sig_type=std_logic lab=sup_n}
C {lab_pin.sym} 3580 1100 0 0 {name=l156 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 3620 1130 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1100 0 1 {name=l158 sig_type=std_logic lab=vss}
T {trips when vdd passes vth(P) + vth(N), 1.2 V typ, 1.5 V slow cold, 0.75 V fast hot} 3640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 900 0 0 {name=M32 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 870 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 900 0 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 930 0 1 {name=l161 sig_type=std_logic lab=sup_n}
C {lab_pin.sym} 3620 900 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {weak pull-up, sup_n at vdd below the trip} 3640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3900 1100 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3900 1070 0 0 {name=l163 sig_type=std_logic lab=sup_n}
C {lab_pin.sym} 3900 1130 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4000 1100 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 1070 0 0 {name=l165 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 4000 1130 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3900 800 0 0 {name=C14 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 770 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3900 830 0 1 {name=l168 sig_type=std_logic lab=sup_n}
T {37 fF to vdd: sup_n follows a 1 us ramp before the weak pull-up can} 3940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 700 0 0 {name=R3 w=1e-6 l=93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 670 0 1 {name=l2000 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1800 730 0 1 {name=l2001 sig_type=std_logic lab=vss}
T {rhigh, about 140 kohm: M26's copy must lift sense to M28's vgs, so bias_ok needs I_R above about 80% (vref about 0.96 V)} 1840 640 0 0 0.2 0.2 {}
