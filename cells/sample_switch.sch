v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=bot}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=ngate}
C {ipin.sym} -400 -110 0 0 {name=p6 lab=pgate}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=vss}
T {transmission gate, gates from the shared sample_driver} 400 -260 0 0 0.3 0.3 {}
T {The PMOS well sits on vref, not VDD, so that supply ripple
cannot reach the sampled charge through the well} 400 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -150 0 0 {name=M5 l=0.4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -180 0 1 {name=l22 sig_type=std_logic lab=bot}
C {lab_pin.sym} 480 -120 0 1 {name=l23 sig_type=std_logic lab=vin}
C {lab_pin.sym} 440 -150 0 0 {name=l24 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 480 -150 0 1 {name=l25 sig_type=std_logic lab=vss}
T {L 0.4 gives the most mid-rail conductance per gate area
at ss cold in the R(vin) sweep (lower threshold)} 550 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 30 0 0 {name=M6 l=0.2u w=36u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 1 {name=l26 sig_type=std_logic lab=bot}
C {lab_pin.sym} 480 60 0 1 {name=l27 sig_type=std_logic lab=vin}
C {lab_pin.sym} 440 30 0 0 {name=l28 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 480 30 0 1 {name=l29 sig_type=std_logic lab=vref}
T {L 0.2 is the PMOS optimum of the same sweep. With the gates
driven from vref, 20 um in one finger and 36 um in two hold
the R*Cu variation to 0.076 ns at ss, -40 C, at any VDD (wide
fingers have the lower threshold). So few fingers also keep the
extracted cell at three transistors, and 32 of them sit in every
converter simulation} 550 20 0 0 0.2 0.2 {}
