v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=smp}
C {opin.sym} -400 -170 0 0 {name=p2 lab=ngate}
C {opin.sym} -400 -140 0 0 {name=p3 lab=pgate}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vss}
T {gate drive for the 16 switches of one side} -160 -260 0 0 0.3 0.3 {}
T {Runs from vref, not VDD: a supply edge just before the top plates
open would otherwise kick the two sides' sampled charge apart} -160 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -150 0 0 {name=M1 l=0.13u w=14.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l6 sig_type=std_logic lab=vref}
C {lab_pin.sym} -80 -120 0 1 {name=l7 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -120 -150 0 0 {name=l8 sig_type=std_logic lab=smp}
C {lab_pin.sym} -80 -150 0 1 {name=l9 sig_type=std_logic lab=vref}
T {16 x 0.9u: about 2 ns into 16 PMOS gates (0.75 pF) and the line at ss cold} -10 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -30 0 0 {name=M2 l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -60 0 1 {name=l10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -80 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -30 0 0 {name=l12 sig_type=std_logic lab=smp}
C {lab_pin.sym} -80 -30 0 1 {name=l13 sig_type=std_logic lab=vss}
T {half of M1, the edge is not critical
because the top plate opens first} -10 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 110 0 0 {name=M3 l=0.13u w=14.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 80 0 1 {name=l14 sig_type=std_logic lab=vref}
C {lab_pin.sym} -80 140 0 1 {name=l15 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -120 110 0 0 {name=l16 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -80 110 0 1 {name=l17 sig_type=std_logic lab=vref}
T {as M1, into 16 NMOS gates (0.83 pF)} -10 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 230 0 0 {name=M4 l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 200 0 1 {name=l18 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -80 260 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 230 0 0 {name=l20 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -80 230 0 1 {name=l21 sig_type=std_logic lab=vss}
T {as M2} -10 220 0 0 0.2 0.2 {}
T {two fingers each, so the extracted driver stays at eight transistors} -160 -210 0 0 0.2 0.2 {}
