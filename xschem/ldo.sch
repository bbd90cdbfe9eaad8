v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 160 0 0 {name=p5 lab=bias_ok}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=md}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=md}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {mirror load} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=md}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=og}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {mirror load, same as M3} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M8 l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=og}
C {lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=vout}
C {lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pass device, wide for gm at light load} 740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 1020 30 0 1 {name=l15 sig_type=std_logic lab=og}
C {lab_pin.sym} 1020 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {holds the pass gate at vdd until bias_ok} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=md}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {input pair, wide for tail headroom} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l21 sig_type=std_logic lab=og}
C {lab_pin.sym} 280 300 0 0 {name=l22 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 330 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {input pair, same as M2} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 600 0 0 {name=M5 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 570 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 130 600 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 170 630 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {tail, twice M6} 190 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 600 0 0 {name=M6 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 570 0 1 {name=l29 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 430 600 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 470 630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {bias diode for the 5 uA from bias_gen} 490 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 600 0 0 {name=M7 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l33 sig_type=std_logic lab=vout}
C {lab_pin.sym} 730 600 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 770 630 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {bleed, keeps the output pole up with the ring off} 790 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l37 sig_type=std_logic lab=og}
C {lab_pin.sym} 1000 330 0 1 {name=l38 sig_type=std_logic lab=cz}
T {Miller capacitor, about 2 pF} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=R1 w=1e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 470 0 1 {name=l39 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1000 530 0 1 {name=l40 sig_type=std_logic lab=vout}
T {zero nulling, about 18 kohm; rppd, since rhigh fell to 7.2 kohm at fast and moved the zero to 23 MHz} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=C2 model=cap_cmim w=70e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l41 sig_type=std_logic lab=vdecap}
C {lab_pin.sym} 1300 330 0 1 {name=l42 sig_type=std_logic lab=vss}
T {decap half, 3500 um2 under the MIM limit} 1340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C3 model=cap_cmim w=70e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l43 sig_type=std_logic lab=vdecap}
C {lab_pin.sym} 1600 330 0 1 {name=l44 sig_type=std_logic lab=vss}
T {decap half} 1640 240 0 0 0.2 0.2 {}
C {res.sym} 1300 600 0 0 {name=R2 value="5 tc1=3.53e-3" m=1}
C {lab_pin.sym} 1300 570 0 1 {name=l57 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1300 630 0 1 {name=l58 sig_type=std_logic lab=vdecap}
T {decap wiring estimate: vias to TopMetal1, vss return and plates, 4.3 ohm rounded up; ideal, with aluminium's TC} 1340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l45 sig_type=std_logic lab=og}
C {lab_pin.sym} 0 930 0 1 {name=l46 sig_type=std_logic lab=vss}
T {gate line to the pass device} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 870 0 1 {name=l47 sig_type=std_logic lab=md}
C {lab_pin.sym} 200 930 0 1 {name=l48 sig_type=std_logic lab=vss}
T {default} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 930 0 1 {name=l50 sig_type=std_logic lab=vss}
T {default} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l51 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 600 930 0 1 {name=l52 sig_type=std_logic lab=vss}
T {default} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l53 sig_type=std_logic lab=cz}
C {lab_pin.sym} 800 930 0 1 {name=l54 sig_type=std_logic lab=vss}
T {default} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l55 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1000 930 0 1 {name=l56 sig_type=std_logic lab=vss}
T {rail feed to the lv blocks} 1040 840 0 0 0.2 0.2 {}
