v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-inverting two-stage driver for one phase (200 fF)} 0 -420 0 0 0.3 0.3 {}
C {ipin.sym} 0 -360 0 0 {name=p1 lab=vdd}
C {ipin.sym} 0 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -300 0 0 {name=p3 lab=in}
C {opin.sym} 0 -270 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=p5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=p6 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -170 0 1 {name=p7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 -200 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M2
l=0.45u
w=1.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=p9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 180 -100 0 0 {name=p10 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -70 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=p12 sig_type=std_logic lab=vss}
T {first stage, taper of about 5 into M3/M4} 100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=M3
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -230 0 1 {name=p13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=p14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 520 -170 0 1 {name=p15 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 -200 0 1 {name=p16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=M4
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -130 0 1 {name=p17 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 -100 0 0 {name=p18 sig_type=std_logic lab=mid}
C {lab_pin.sym} 520 -70 0 1 {name=p19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=p20 sig_type=std_logic lab=vss}
T {output stage, 10-90% under 0.5 ns into 200 fF at ss, 2.7 V, -40 C} 400 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 -150 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=p21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 -120 0 0 {name=p22 sig_type=std_logic lab=vss}
T {wire to the output stage} 300 -260 0 0 0.2 0.2 {}
