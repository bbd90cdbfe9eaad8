v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Set-reset latch on vdd, held reset until bias_ok and vdd_int are up} 0 -1020 0 0 0.3 0.3 {}
C {ipin.sym} 0 -960 0 0 {name=p1 lab=vdd}
C {ipin.sym} 0 -930 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -900 0 0 {name=p3 lab=vdd_int}
C {ipin.sym} 0 -870 0 0 {name=p4 lab=bias_ok}
C {ipin.sym} 0 -840 0 0 {name=p5 lab=set_n}
C {ipin.sym} 0 -810 0 0 {name=p6 lab=reset_n}
C {opin.sym} 0 -780 0 0 {name=p7 lab=q}
C {opin.sym} 0 -750 0 0 {name=p8 lab=hold}
T {vdd_int detector} 180 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -700 0 0 {name=M1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -700 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -670 0 1 {name=l3 sig_type=std_logic lab=int_low}
C {lab_pin.sym} 220 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -580 0 0 {name=M2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -610 0 1 {name=l5 sig_type=std_logic lab=int_low}
C {lab_pin.sym} 180 -580 0 0 {name=l6 sig_type=std_logic lab=vdd_int}
C {lab_pin.sym} 220 -550 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -580 0 1 {name=l8 sig_type=std_logic lab=vss}
T {ratioed pair trips near 0.9 V of vdd_int, draws about 1 uA once it is up} 100 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -700 0 0 {name=M3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -730 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 -700 0 0 {name=l10 sig_type=std_logic lab=int_low}
C {lab_pin.sym} 470 -670 0 1 {name=l11 sig_type=std_logic lab=int_ok}
C {lab_pin.sym} 470 -700 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -580 0 0 {name=M4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -610 0 1 {name=l13 sig_type=std_logic lab=int_ok}
C {lab_pin.sym} 430 -580 0 0 {name=l14 sig_type=std_logic lab=int_low}
C {lab_pin.sym} 470 -550 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -580 0 1 {name=l16 sig_type=std_logic lab=vss}
T {ready gate} 680 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -700 0 0 {name=M5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -700 0 0 {name=l18 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 720 -670 0 1 {name=l19 sig_type=std_logic lab=hold}
C {lab_pin.sym} 720 -700 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -700 0 0 {name=M6 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -730 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 -700 0 0 {name=l22 sig_type=std_logic lab=int_ok}
C {lab_pin.sym} 870 -670 0 1 {name=l23 sig_type=std_logic lab=hold}
C {lab_pin.sym} 870 -700 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -580 0 0 {name=M7 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -610 0 1 {name=l25 sig_type=std_logic lab=hold}
C {lab_pin.sym} 680 -580 0 0 {name=l26 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 720 -550 0 1 {name=l27 sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 720 -580 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -450 0 0 {name=M8 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -480 0 1 {name=l29 sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 680 -450 0 0 {name=l30 sig_type=std_logic lab=int_ok}
C {lab_pin.sym} 720 -420 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -450 0 1 {name=l32 sig_type=std_logic lab=vss}
T {hold is high unless both are up} 650 -390 0 0 0.2 0.2 {}
T {q = not(set_n and qb or hold)} 1080 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -720 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -750 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -720 0 0 {name=l34 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1120 -690 0 1 {name=l35 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 1120 -720 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -600 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l37 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 1080 -600 0 0 {name=l38 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1120 -570 0 1 {name=l39 sig_type=std_logic lab=q}
C {lab_pin.sym} 1120 -600 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -600 0 0 {name=M11 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -630 0 1 {name=l41 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 1230 -600 0 0 {name=l42 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1270 -570 0 1 {name=l43 sig_type=std_logic lab=q}
C {lab_pin.sym} 1270 -600 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -480 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -510 0 1 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 1080 -480 0 0 {name=l46 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1120 -450 0 1 {name=l47 sig_type=std_logic lab=q_sink}
C {lab_pin.sym} 1120 -480 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -360 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -390 0 1 {name=l49 sig_type=std_logic lab=q_sink}
C {lab_pin.sym} 1080 -360 0 0 {name=l50 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1120 -330 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -360 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 -480 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -510 0 1 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 1230 -480 0 0 {name=l54 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1270 -450 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 -480 0 1 {name=l56 sig_type=std_logic lab=vss}
T {M9/M10 wide for the set edge; M14 wins over any set_n at power-up} 1000 -300 0 0 0.2 0.2 {}
T {qb = not(q and reset_n)} 1480 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -720 0 0 {name=M15 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -750 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -720 0 0 {name=l58 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1520 -690 0 1 {name=l59 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 -720 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -720 0 0 {name=M16 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -750 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1630 -720 0 0 {name=l62 sig_type=std_logic lab=q}
C {lab_pin.sym} 1670 -690 0 1 {name=l63 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1670 -720 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -600 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l65 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1480 -600 0 0 {name=l66 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1520 -570 0 1 {name=l67 sig_type=std_logic lab=qb_sink}
C {lab_pin.sym} 1520 -600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -480 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 1 {name=l69 sig_type=std_logic lab=qb_sink}
C {lab_pin.sym} 1480 -480 0 0 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 -450 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -480 0 1 {name=l72 sig_type=std_logic lab=vss}
T {M15 sized like M10 so both edges leave the latch alike} 1430 -420 0 0 0.2 0.2 {}
T {wire estimates} 1780 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -700 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -730 0 0 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 1800 -670 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -700 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 -730 0 0 {name=l75 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1900 -670 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -700 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 -730 0 0 {name=l77 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2000 -670 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -500 0 0 {name=C4 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -530 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -470 0 1 {name=l80 sig_type=std_logic lab=hold}
T {20 fF to vdd: hold rides a 1 us ramp while its devices are still below threshold} 1840 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=C5 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 1 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 1800 -270 0 1 {name=l82 sig_type=std_logic lab=vss}
T {20 fF to vss: outweighs the buffer gate coupling q up the ramp until hold clears it} 1840 -360 0 0 0.2 0.2 {}
