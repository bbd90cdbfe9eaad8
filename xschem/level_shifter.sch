v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Edge pulses on vdd_int pull set_n and reset_n low on vdd} 0 -1020 0 0 0.3 0.3 {}
C {ipin.sym} 0 -960 0 0 {name=p1 lab=vdd}
C {ipin.sym} 0 -930 0 0 {name=p2 lab=vdd_int}
C {ipin.sym} 0 -900 0 0 {name=p3 lab=vss}
C {ipin.sym} 0 -870 0 0 {name=p4 lab=in}
C {opin.sym} 0 -840 0 0 {name=p5 lab=set_n}
C {opin.sym} 0 -810 0 0 {name=p6 lab=reset_n}
T {delay chain} 180 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l1 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 180 -700 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -670 0 1 {name=l3 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 -700 0 1 {name=l4 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -580 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -610 0 1 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 180 -580 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -550 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -580 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum, loads in lightly} 150 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -700 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -730 0 1 {name=l9 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 430 -700 0 0 {name=l10 sig_type=std_logic lab=a1}
C {lab_pin.sym} 470 -670 0 1 {name=l11 sig_type=std_logic lab=a2}
C {lab_pin.sym} 470 -700 0 1 {name=l12 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -580 0 0 {name=M4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -610 0 1 {name=l13 sig_type=std_logic lab=a2}
C {lab_pin.sym} 430 -580 0 0 {name=l14 sig_type=std_logic lab=a1}
C {lab_pin.sym} 470 -550 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -580 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l17 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 680 -700 0 0 {name=l18 sig_type=std_logic lab=a2}
C {lab_pin.sym} 720 -670 0 1 {name=l19 sig_type=std_logic lab=a3}
C {lab_pin.sym} 720 -700 0 1 {name=l20 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -580 0 0 {name=M6 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -610 0 1 {name=l21 sig_type=std_logic lab=a3}
C {lab_pin.sym} 680 -580 0 0 {name=l22 sig_type=std_logic lab=a2}
C {lab_pin.sym} 720 -550 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -580 0 1 {name=l24 sig_type=std_logic lab=vss}
T {long channels set the pulse width} 400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -700 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -730 0 1 {name=l25 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 930 -700 0 0 {name=l26 sig_type=std_logic lab=a3}
C {lab_pin.sym} 970 -670 0 1 {name=l27 sig_type=std_logic lab=a4}
C {lab_pin.sym} 970 -700 0 1 {name=l28 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -580 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -610 0 1 {name=l29 sig_type=std_logic lab=a4}
C {lab_pin.sym} 930 -580 0 0 {name=l30 sig_type=std_logic lab=a3}
C {lab_pin.sym} 970 -550 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 -580 0 1 {name=l32 sig_type=std_logic lab=vss}
T {matches M1/M2 so both pulses see the same chain} 900 -520 0 0 0.2 0.2 {}
T {set pulse, rising edge of in} 180 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l33 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 180 -400 0 0 {name=l34 sig_type=std_logic lab=a4}
C {lab_pin.sym} 220 -370 0 1 {name=l35 sig_type=std_logic lab=set_stack}
C {lab_pin.sym} 220 -400 0 1 {name=l36 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l37 sig_type=std_logic lab=set_stack}
C {lab_pin.sym} 180 -300 0 0 {name=l38 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 -270 0 1 {name=l39 sig_type=std_logic lab=set_pulse}
C {lab_pin.sym} 220 -300 0 1 {name=l40 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -180 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l41 sig_type=std_logic lab=set_pulse}
C {lab_pin.sym} 180 -180 0 0 {name=l42 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 -150 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -180 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -180 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -210 0 1 {name=l45 sig_type=std_logic lab=set_pulse}
C {lab_pin.sym} 330 -180 0 0 {name=l46 sig_type=std_logic lab=a4}
C {lab_pin.sym} 370 -150 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 -180 0 1 {name=l48 sig_type=std_logic lab=vss}
T {NOR; wide series PMOS for a fast rise onto M17} 150 -120 0 0 0.2 0.2 {}
T {reset pulse, falling edge of in} 580 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l49 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 580 -400 0 0 {name=l50 sig_type=std_logic lab=a3}
C {lab_pin.sym} 620 -370 0 1 {name=l51 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 620 -400 0 1 {name=l52 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l53 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 580 -300 0 0 {name=l54 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 -270 0 1 {name=l55 sig_type=std_logic lab=reset_pulse}
C {lab_pin.sym} 620 -300 0 1 {name=l56 sig_type=std_logic lab=vdd_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l57 sig_type=std_logic lab=reset_pulse}
C {lab_pin.sym} 580 -180 0 0 {name=l58 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 -150 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -180 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -180 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -210 0 1 {name=l61 sig_type=std_logic lab=reset_pulse}
C {lab_pin.sym} 730 -180 0 0 {name=l62 sig_type=std_logic lab=a3}
C {lab_pin.sym} 770 -150 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -180 0 1 {name=l64 sig_type=std_logic lab=vss}
T {same NOR as the set side} 550 -120 0 0 0.2 0.2 {}
T {pull-downs and pull-ups on vdd} 1180 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M19 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -370 0 1 {name=l67 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1220 -400 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -250 0 0 {name=M17 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l69 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1180 -250 0 0 {name=l70 sig_type=std_logic lab=set_pulse}
C {lab_pin.sym} 1220 -220 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -250 0 1 {name=l72 sig_type=std_logic lab=vss}
T {weak always-on pull-up, loses to M17 at ss, -40 C, 3.6 V} 1100 -490 0 0 0.2 0.2 {}
T {gate only sees vdd_int} 1100 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=M20 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -370 0 1 {name=l75 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1520 -400 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -250 0 0 {name=M18 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l77 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1480 -250 0 0 {name=l78 sig_type=std_logic lab=reset_pulse}
C {lab_pin.sym} 1520 -220 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -250 0 1 {name=l80 sig_type=std_logic lab=vss}
T {wire estimates} 1180 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -700 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 -730 0 0 {name=l81 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1200 -670 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -700 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 -730 0 0 {name=l83 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1300 -670 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -700 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 -730 0 0 {name=l85 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1400 -670 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -700 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 0 {name=l87 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1500 -670 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -700 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 -730 0 0 {name=l89 sig_type=std_logic lab=set_pulse}
C {lab_pin.sym} 1600 -670 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -700 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 -730 0 0 {name=l91 sig_type=std_logic lab=reset_pulse}
C {lab_pin.sym} 1700 -670 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -700 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 -730 0 0 {name=l93 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1800 -670 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -700 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 -730 0 0 {name=l95 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1900 -670 0 0 {name=l96 sig_type=std_logic lab=vss}
T {3 fF: run to the latch} 1750 -630 0 0 0.2 0.2 {}
