v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=top}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vcm}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=smpt}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vss}
T {gate drive} -160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -150 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -120 0 1 {name=l7 sig_type=std_logic lab=gateb}
C {lab_pin.sym} -120 -150 0 0 {name=l8 sig_type=std_logic lab=smpt}
C {lab_pin.sym} -80 -150 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {minimum size, light load} -10 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -30 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -60 0 1 {name=l10 sig_type=std_logic lab=gateb}
C {lab_pin.sym} -80 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -30 0 0 {name=l12 sig_type=std_logic lab=smpt}
C {lab_pin.sym} -80 -30 0 1 {name=l13 sig_type=std_logic lab=vss}
T {minimum size} -10 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 110 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 80 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 140 0 1 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} -120 110 0 0 {name=l16 sig_type=std_logic lab=gateb}
C {lab_pin.sym} -80 110 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {minimum size, 5 fF of switch gate} -10 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 230 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 200 0 1 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} -80 260 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 230 0 0 {name=l20 sig_type=std_logic lab=gateb}
C {lab_pin.sym} -80 230 0 1 {name=l21 sig_type=std_logic lab=vss}
T {minimum size} -10 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 370 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 340 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 400 0 1 {name=l23 sig_type=std_logic lab=dgate}
C {lab_pin.sym} -120 370 0 0 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} -80 370 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {dummies turn on one gate delay after the switch opens,
so they take their channel charge from the plates} -10 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 490 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 460 0 1 {name=l26 sig_type=std_logic lab=dgate}
C {lab_pin.sym} -80 520 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 490 0 0 {name=l28 sig_type=std_logic lab=gate}
C {lab_pin.sym} -80 490 0 1 {name=l29 sig_type=std_logic lab=vss}
T {minimum size} -10 480 0 0 0.2 0.2 {}
T {switch and half-size dummies} 400 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -150 0 0 {name=M7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -180 0 1 {name=l30 sig_type=std_logic lab=top}
C {lab_pin.sym} 480 -120 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 440 -150 0 0 {name=l32 sig_type=std_logic lab=gate}
C {lab_pin.sym} 480 -150 0 1 {name=l33 sig_type=std_logic lab=vss}
T {NMOS alone because a PMOS barely conducts at 0.5 V at ss cold.
L 0.3 gives the most conductance per gate area at 0.5 V.
6 kohm at ss cold, 8 ns with the top plate} 550 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 30 0 0 {name=M8 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 1 {name=l34 sig_type=std_logic lab=top}
C {lab_pin.sym} 480 60 0 1 {name=l35 sig_type=std_logic lab=top}
C {lab_pin.sym} 440 30 0 0 {name=l36 sig_type=std_logic lab=dgate}
C {lab_pin.sym} 480 30 0 1 {name=l37 sig_type=std_logic lab=vss}
T {half of M7} 550 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 170 0 0 {name=M9 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 140 0 1 {name=l38 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 200 0 1 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 440 170 0 0 {name=l40 sig_type=std_logic lab=dgate}
C {lab_pin.sym} 480 170 0 1 {name=l41 sig_type=std_logic lab=vss}
T {half of M7} 550 160 0 0 0.2 0.2 {}
