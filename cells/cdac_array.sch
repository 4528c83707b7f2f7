v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=top}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=bot0}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=bot1}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=bot2}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=bot3}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=bot4}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=bot5}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=bot6}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=bot7}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=bot8}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=bot9}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=bot10}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=bot11}
C {iopin.sym} -600 -10 0 0 {name=p14 lab=bot12}
C {iopin.sym} -600 20 0 0 {name=p15 lab=bot13}
C {iopin.sym} -600 50 0 0 {name=p16 lab=bot14}
C {iopin.sym} -600 80 0 0 {name=p17 lab=bot15}
C {iopin.sym} -600 110 0 0 {name=p18 lab=fp0}
C {iopin.sym} -600 140 0 0 {name=p19 lab=fp1}
C {iopin.sym} -600 170 0 0 {name=p20 lab=fp2}
C {iopin.sym} -600 200 0 0 {name=p21 lab=fp3}
C {iopin.sym} -600 230 0 0 {name=p22 lab=fp4}
C {iopin.sym} -600 260 0 0 {name=p23 lab=fp5}
C {iopin.sym} -600 290 0 0 {name=p24 lab=vss}
T {unit capacitors} 200 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 -380 0 0 {name=C0 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -410 0 1 {name=l67 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 -350 0 1 {name=l68 sig_type=std_logic lab=bot0}
T {Cu, 70 fF from 1.5 fF/um2 and 40 aF/um, 71.1 fF extracted} 290 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 -380 0 0 {name=C1 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 -410 0 1 {name=l85 sig_type=std_logic lab=top}
C {lab_pin.sym} 650 -350 0 1 {name=l86 sig_type=std_logic lab=bot1}
T {Cu, 70 fF} 740 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -380 0 0 {name=C2 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -410 0 1 {name=l103 sig_type=std_logic lab=top}
C {lab_pin.sym} 1100 -350 0 1 {name=l104 sig_type=std_logic lab=bot2}
T {Cu, 70 fF} 1190 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 -380 0 0 {name=C3 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 -410 0 1 {name=l121 sig_type=std_logic lab=top}
C {lab_pin.sym} 1550 -350 0 1 {name=l122 sig_type=std_logic lab=bot3}
T {Cu, 70 fF} 1640 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -380 0 0 {name=C4 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -410 0 1 {name=l139 sig_type=std_logic lab=top}
C {lab_pin.sym} 2000 -350 0 1 {name=l140 sig_type=std_logic lab=bot4}
T {Cu, 70 fF} 2090 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2450 -380 0 0 {name=C5 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2450 -410 0 1 {name=l157 sig_type=std_logic lab=top}
C {lab_pin.sym} 2450 -350 0 1 {name=l158 sig_type=std_logic lab=bot5}
T {Cu, 70 fF} 2540 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 -380 0 0 {name=C6 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -410 0 1 {name=l175 sig_type=std_logic lab=top}
C {lab_pin.sym} 2900 -350 0 1 {name=l176 sig_type=std_logic lab=bot6}
T {Cu, 70 fF} 2990 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3350 -380 0 0 {name=C7 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3350 -410 0 1 {name=l193 sig_type=std_logic lab=top}
C {lab_pin.sym} 3350 -350 0 1 {name=l194 sig_type=std_logic lab=bot7}
T {Cu, 70 fF} 3440 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 240 0 0 {name=C8 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 210 0 1 {name=l211 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 270 0 1 {name=l212 sig_type=std_logic lab=bot8}
T {Cu, 70 fF} 290 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 240 0 0 {name=C9 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 210 0 1 {name=l229 sig_type=std_logic lab=top}
C {lab_pin.sym} 650 270 0 1 {name=l230 sig_type=std_logic lab=bot9}
T {Cu, 70 fF} 740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 240 0 0 {name=C10 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 210 0 1 {name=l247 sig_type=std_logic lab=top}
C {lab_pin.sym} 1100 270 0 1 {name=l248 sig_type=std_logic lab=bot10}
T {Cu, 70 fF} 1190 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 240 0 0 {name=C11 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 210 0 1 {name=l265 sig_type=std_logic lab=top}
C {lab_pin.sym} 1550 270 0 1 {name=l266 sig_type=std_logic lab=bot11}
T {Cu, 70 fF} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 240 0 0 {name=C12 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 210 0 1 {name=l283 sig_type=std_logic lab=top}
C {lab_pin.sym} 2000 270 0 1 {name=l284 sig_type=std_logic lab=bot12}
T {Cu, 70 fF} 2090 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2450 240 0 0 {name=C13 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2450 210 0 1 {name=l301 sig_type=std_logic lab=top}
C {lab_pin.sym} 2450 270 0 1 {name=l302 sig_type=std_logic lab=bot13}
T {Cu, 70 fF} 2540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 240 0 0 {name=C14 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 210 0 1 {name=l319 sig_type=std_logic lab=top}
C {lab_pin.sym} 2900 270 0 1 {name=l320 sig_type=std_logic lab=bot14}
T {Cu, 70 fF} 2990 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3350 240 0 0 {name=C15 model=cap_cmim w=6.78e-6 l=6.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3350 210 0 1 {name=l337 sig_type=std_logic lab=top}
C {lab_pin.sym} 3350 270 0 1 {name=l338 sig_type=std_logic lab=bot15}
T {Cu, 70 fF} 3440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 980 0 0 {name=C16 model=cap_cmim w=1.14e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 950 0 1 {name=l355 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 1010 0 1 {name=l356 sig_type=std_logic lab=fp0}
T {Cu/32, minimum width and area, 2.38 fF extracted} 290 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 980 0 0 {name=C17 model=cap_cmim w=1.62e-6 l=1.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 950 0 1 {name=l365 sig_type=std_logic lab=top}
C {lab_pin.sym} 650 1010 0 1 {name=l366 sig_type=std_logic lab=fp1}
T {Cu/16, 4.42 fF extracted} 740 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 980 0 0 {name=C18 model=cap_cmim w=2.34e-6 l=2.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 950 0 1 {name=l375 sig_type=std_logic lab=top}
C {lab_pin.sym} 1100 1010 0 1 {name=l376 sig_type=std_logic lab=fp2}
T {Cu/8, 8.86 fF extracted} 1190 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 980 0 0 {name=C19 model=cap_cmim w=3.35e-6 l=3.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 950 0 1 {name=l385 sig_type=std_logic lab=top}
C {lab_pin.sym} 1550 1010 0 1 {name=l386 sig_type=std_logic lab=fp3}
T {Cu/4, 17.73 fF extracted} 1640 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 980 0 0 {name=C20 model=cap_cmim w=4.78e-6 l=4.80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 950 0 1 {name=l395 sig_type=std_logic lab=top}
C {lab_pin.sym} 2000 1010 0 1 {name=l396 sig_type=std_logic lab=fp4}
T {Cu/2, 35.49 fF extracted} 2090 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2450 980 0 0 {name=C21 model=cap_cmim w=6.82e-6 l=6.81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2450 950 0 1 {name=l405 sig_type=std_logic lab=top}
C {lab_pin.sym} 2450 1010 0 1 {name=l406 sig_type=std_logic lab=fp5}
T {Cu, 71.06 fF extracted, larger than a unit for its narrower rim} 2540 970 0 0 0.2 0.2 {}
T {fine capacitors, sized on the extracted array to make 63/32 Cu together. Cu/32 at minimum size is 0.16 fF high, and Cu/16 to Cu/2 give that back} 200 900 0 0 0.3 0.3 {}
