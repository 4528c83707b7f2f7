v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=bot0}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=bot1}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=bot2}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=bot3}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=bot4}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=bot5}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=bot6}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=bot7}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=bot8}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=bot9}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=bot10}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=bot11}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=bot12}
C {iopin.sym} -600 -10 0 0 {name=p14 lab=bot13}
C {iopin.sym} -600 20 0 0 {name=p15 lab=bot14}
C {iopin.sym} -600 50 0 0 {name=p16 lab=bot15}
C {ipin.sym} -600 80 0 0 {name=p17 lab=ub0}
C {ipin.sym} -600 110 0 0 {name=p18 lab=ub1}
C {ipin.sym} -600 140 0 0 {name=p19 lab=ub2}
C {ipin.sym} -600 170 0 0 {name=p20 lab=ub3}
C {ipin.sym} -600 200 0 0 {name=p21 lab=ub4}
C {ipin.sym} -600 230 0 0 {name=p22 lab=ub5}
C {ipin.sym} -600 260 0 0 {name=p23 lab=ub6}
C {ipin.sym} -600 290 0 0 {name=p24 lab=ub7}
C {ipin.sym} -600 320 0 0 {name=p25 lab=ub8}
C {ipin.sym} -600 350 0 0 {name=p26 lab=ub9}
C {ipin.sym} -600 380 0 0 {name=p27 lab=ub10}
C {ipin.sym} -600 410 0 0 {name=p28 lab=ub11}
C {ipin.sym} -600 440 0 0 {name=p29 lab=ub12}
C {ipin.sym} -600 470 0 0 {name=p30 lab=ub13}
C {ipin.sym} -600 500 0 0 {name=p31 lab=ub14}
C {ipin.sym} -600 530 0 0 {name=p32 lab=ub15}
C {ipin.sym} -600 560 0 0 {name=p33 lab=drv_en}
C {iopin.sym} -600 590 0 0 {name=p34 lab=fp0}
C {iopin.sym} -600 620 0 0 {name=p35 lab=fp1}
C {iopin.sym} -600 650 0 0 {name=p36 lab=fp2}
C {iopin.sym} -600 680 0 0 {name=p37 lab=fp3}
C {iopin.sym} -600 710 0 0 {name=p38 lab=fp4}
C {iopin.sym} -600 740 0 0 {name=p39 lab=fp5}
C {ipin.sym} -600 770 0 0 {name=p40 lab=fb0}
C {ipin.sym} -600 800 0 0 {name=p41 lab=fb1}
C {ipin.sym} -600 830 0 0 {name=p42 lab=fb2}
C {ipin.sym} -600 860 0 0 {name=p43 lab=fb3}
C {ipin.sym} -600 890 0 0 {name=p44 lab=fb4}
C {ipin.sym} -600 920 0 0 {name=p45 lab=fb5}
C {iopin.sym} -600 950 0 0 {name=p46 lab=vref}
C {iopin.sym} -600 980 0 0 {name=p47 lab=vrefn}
C {iopin.sym} -600 1040 0 0 {name=p49 lab=vss}
T {driver enable} -300 -460 0 0 0.3 0.3 {}
T {The cell runs from the references alone. Every PMOS, wells included, sits on vref,
so that no supply edge reaches a plate through a drain junction} -300 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -380 0 0 {name=M100 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -410 0 1 {name=l45 sig_type=std_logic lab=vref}
C {lab_pin.sym} -220 -350 0 1 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} -260 -380 0 0 {name=l47 sig_type=std_logic lab=drv_en}
C {lab_pin.sym} -220 -380 0 1 {name=l48 sig_type=std_logic lab=vref}
T {drives the six enable PMOS gates and the second inverter; both enables are on within 0.6 ns at ss} -150 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -260 0 0 {name=M101 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -290 0 1 {name=l49 sig_type=std_logic lab=enb}
C {lab_pin.sym} -220 -230 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 -260 0 0 {name=l51 sig_type=std_logic lab=drv_en}
C {lab_pin.sym} -220 -260 0 1 {name=l52 sig_type=std_logic lab=vss}
T {half of M100} -150 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -120 0 0 {name=M102 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -150 0 1 {name=l53 sig_type=std_logic lab=vref}
C {lab_pin.sym} -220 -90 0 1 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} -260 -120 0 0 {name=l55 sig_type=std_logic lab=enb}
C {lab_pin.sym} -220 -120 0 1 {name=l56 sig_type=std_logic lab=vref}
T {drives the six enable NMOS gates} -150 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 0 0 0 {name=M103 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -30 0 1 {name=l57 sig_type=std_logic lab=en}
C {lab_pin.sym} -220 30 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 0 0 0 {name=l59 sig_type=std_logic lab=enb}
C {lab_pin.sym} -220 0 0 1 {name=l60 sig_type=std_logic lab=vss}
T {half of M102} -150 -10 0 0 0.2 0.2 {}
T {shared driver enable} -300 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 640 0 0 {name=M104 l=0.13u w=8u ng=2 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 610 0 1 {name=l1001 sig_type=std_logic lab=vref}
C {lab_pin.sym} -220 670 0 1 {name=l1002 sig_type=std_logic lab=pu}
C {lab_pin.sym} -260 640 0 0 {name=l1003 sig_type=std_logic lab=enb}
C {lab_pin.sym} -220 640 0 1 {name=l1004 sig_type=std_logic lab=vref}
T {one enable for all 16 pull-ups, drawn as six columns. Near either end of
full scale every held plate draws up to 0.6 uA through its off sampling
switch at ff, 85 C, and the sum flows here: 48 um keeps its drop near 0.45 mV} -150 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 760 0 0 {name=M105 l=0.13u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 730 0 1 {name=l1005 sig_type=std_logic lab=pd}
C {lab_pin.sym} -220 790 0 1 {name=l1006 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -260 760 0 0 {name=l1007 sig_type=std_logic lab=en}
C {lab_pin.sym} -220 760 0 1 {name=l1008 sig_type=std_logic lab=vss}
T {as M104, for the pull-downs} -150 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -190 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -220 0 1 {name=l73 sig_type=std_logic lab=pu}
C {lab_pin.sym} 280 -160 0 1 {name=l74 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 240 -190 0 0 {name=l75 sig_type=std_logic lab=ub0}
C {lab_pin.sym} 280 -190 0 1 {name=l76 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 350 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -90 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -120 0 1 {name=l77 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 280 -60 0 1 {name=l78 sig_type=std_logic lab=pd}
C {lab_pin.sym} 240 -90 0 0 {name=l79 sig_type=std_logic lab=ub0}
C {lab_pin.sym} 280 -90 0 1 {name=l80 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 350 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 710 -190 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -220 0 1 {name=l91 sig_type=std_logic lab=pu}
C {lab_pin.sym} 730 -160 0 1 {name=l92 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 690 -190 0 0 {name=l93 sig_type=std_logic lab=ub1}
C {lab_pin.sym} 730 -190 0 1 {name=l94 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 800 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 -90 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 -120 0 1 {name=l95 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 730 -60 0 1 {name=l96 sig_type=std_logic lab=pd}
C {lab_pin.sym} 690 -90 0 0 {name=l97 sig_type=std_logic lab=ub1}
C {lab_pin.sym} 730 -90 0 1 {name=l98 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 800 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -190 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -220 0 1 {name=l109 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1180 -160 0 1 {name=l110 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 1140 -190 0 0 {name=l111 sig_type=std_logic lab=ub2}
C {lab_pin.sym} 1180 -190 0 1 {name=l112 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 1250 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -90 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -120 0 1 {name=l113 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 1180 -60 0 1 {name=l114 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1140 -90 0 0 {name=l115 sig_type=std_logic lab=ub2}
C {lab_pin.sym} 1180 -90 0 1 {name=l116 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 1250 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1610 -190 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 -220 0 1 {name=l127 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1630 -160 0 1 {name=l128 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1590 -190 0 0 {name=l129 sig_type=std_logic lab=ub3}
C {lab_pin.sym} 1630 -190 0 1 {name=l130 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 1700 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 -90 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 -120 0 1 {name=l131 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1630 -60 0 1 {name=l132 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1590 -90 0 0 {name=l133 sig_type=std_logic lab=ub3}
C {lab_pin.sym} 1630 -90 0 1 {name=l134 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 1700 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -190 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -220 0 1 {name=l145 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2080 -160 0 1 {name=l146 sig_type=std_logic lab=bot4}
C {lab_pin.sym} 2040 -190 0 0 {name=l147 sig_type=std_logic lab=ub4}
C {lab_pin.sym} 2080 -190 0 1 {name=l148 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 2150 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -90 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -120 0 1 {name=l149 sig_type=std_logic lab=bot4}
C {lab_pin.sym} 2080 -60 0 1 {name=l150 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2040 -90 0 0 {name=l151 sig_type=std_logic lab=ub4}
C {lab_pin.sym} 2080 -90 0 1 {name=l152 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 2150 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2510 -190 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2530 -220 0 1 {name=l163 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2530 -160 0 1 {name=l164 sig_type=std_logic lab=bot5}
C {lab_pin.sym} 2490 -190 0 0 {name=l165 sig_type=std_logic lab=ub5}
C {lab_pin.sym} 2530 -190 0 1 {name=l166 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 2600 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2510 -90 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 -120 0 1 {name=l167 sig_type=std_logic lab=bot5}
C {lab_pin.sym} 2530 -60 0 1 {name=l168 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2490 -90 0 0 {name=l169 sig_type=std_logic lab=ub5}
C {lab_pin.sym} 2530 -90 0 1 {name=l170 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 2600 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -190 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -220 0 1 {name=l181 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2980 -160 0 1 {name=l182 sig_type=std_logic lab=bot6}
C {lab_pin.sym} 2940 -190 0 0 {name=l183 sig_type=std_logic lab=ub6}
C {lab_pin.sym} 2980 -190 0 1 {name=l184 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 3050 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -90 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -120 0 1 {name=l185 sig_type=std_logic lab=bot6}
C {lab_pin.sym} 2980 -60 0 1 {name=l186 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2940 -90 0 0 {name=l187 sig_type=std_logic lab=ub6}
C {lab_pin.sym} 2980 -90 0 1 {name=l188 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 3050 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3410 -190 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3430 -220 0 1 {name=l199 sig_type=std_logic lab=pu}
C {lab_pin.sym} 3430 -160 0 1 {name=l200 sig_type=std_logic lab=bot7}
C {lab_pin.sym} 3390 -190 0 0 {name=l201 sig_type=std_logic lab=ub7}
C {lab_pin.sym} 3430 -190 0 1 {name=l202 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 3500 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3410 -90 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3430 -120 0 1 {name=l203 sig_type=std_logic lab=bot7}
C {lab_pin.sym} 3430 -60 0 1 {name=l204 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3390 -90 0 0 {name=l205 sig_type=std_logic lab=ub7}
C {lab_pin.sym} 3430 -90 0 1 {name=l206 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 3500 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 430 0 0 {name=M33 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 1 {name=l217 sig_type=std_logic lab=pu}
C {lab_pin.sym} 280 460 0 1 {name=l218 sig_type=std_logic lab=bot8}
C {lab_pin.sym} 240 430 0 0 {name=l219 sig_type=std_logic lab=ub8}
C {lab_pin.sym} 280 430 0 1 {name=l220 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 350 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 530 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 1 {name=l221 sig_type=std_logic lab=bot8}
C {lab_pin.sym} 280 560 0 1 {name=l222 sig_type=std_logic lab=pd}
C {lab_pin.sym} 240 530 0 0 {name=l223 sig_type=std_logic lab=ub8}
C {lab_pin.sym} 280 530 0 1 {name=l224 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 350 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 710 430 0 0 {name=M37 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 400 0 1 {name=l235 sig_type=std_logic lab=pu}
C {lab_pin.sym} 730 460 0 1 {name=l236 sig_type=std_logic lab=bot9}
C {lab_pin.sym} 690 430 0 0 {name=l237 sig_type=std_logic lab=ub9}
C {lab_pin.sym} 730 430 0 1 {name=l238 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 800 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 530 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 500 0 1 {name=l239 sig_type=std_logic lab=bot9}
C {lab_pin.sym} 730 560 0 1 {name=l240 sig_type=std_logic lab=pd}
C {lab_pin.sym} 690 530 0 0 {name=l241 sig_type=std_logic lab=ub9}
C {lab_pin.sym} 730 530 0 1 {name=l242 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 800 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 430 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 1 {name=l253 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1180 460 0 1 {name=l254 sig_type=std_logic lab=bot10}
C {lab_pin.sym} 1140 430 0 0 {name=l255 sig_type=std_logic lab=ub10}
C {lab_pin.sym} 1180 430 0 1 {name=l256 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 1250 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 530 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 1 {name=l257 sig_type=std_logic lab=bot10}
C {lab_pin.sym} 1180 560 0 1 {name=l258 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1140 530 0 0 {name=l259 sig_type=std_logic lab=ub10}
C {lab_pin.sym} 1180 530 0 1 {name=l260 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 1250 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1610 430 0 0 {name=M45 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 400 0 1 {name=l271 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1630 460 0 1 {name=l272 sig_type=std_logic lab=bot11}
C {lab_pin.sym} 1590 430 0 0 {name=l273 sig_type=std_logic lab=ub11}
C {lab_pin.sym} 1630 430 0 1 {name=l274 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 1700 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 530 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 500 0 1 {name=l275 sig_type=std_logic lab=bot11}
C {lab_pin.sym} 1630 560 0 1 {name=l276 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1590 530 0 0 {name=l277 sig_type=std_logic lab=ub11}
C {lab_pin.sym} 1630 530 0 1 {name=l278 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 1700 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 430 0 0 {name=M49 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 400 0 1 {name=l289 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2080 460 0 1 {name=l290 sig_type=std_logic lab=bot12}
C {lab_pin.sym} 2040 430 0 0 {name=l291 sig_type=std_logic lab=ub12}
C {lab_pin.sym} 2080 430 0 1 {name=l292 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 2150 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 530 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 500 0 1 {name=l293 sig_type=std_logic lab=bot12}
C {lab_pin.sym} 2080 560 0 1 {name=l294 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2040 530 0 0 {name=l295 sig_type=std_logic lab=ub12}
C {lab_pin.sym} 2080 530 0 1 {name=l296 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 2150 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2510 430 0 0 {name=M53 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2530 400 0 1 {name=l307 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2530 460 0 1 {name=l308 sig_type=std_logic lab=bot13}
C {lab_pin.sym} 2490 430 0 0 {name=l309 sig_type=std_logic lab=ub13}
C {lab_pin.sym} 2530 430 0 1 {name=l310 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 2600 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2510 530 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 500 0 1 {name=l311 sig_type=std_logic lab=bot13}
C {lab_pin.sym} 2530 560 0 1 {name=l312 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2490 530 0 0 {name=l313 sig_type=std_logic lab=ub13}
C {lab_pin.sym} 2530 530 0 1 {name=l314 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 2600 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 430 0 0 {name=M57 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 400 0 1 {name=l325 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2980 460 0 1 {name=l326 sig_type=std_logic lab=bot14}
C {lab_pin.sym} 2940 430 0 0 {name=l327 sig_type=std_logic lab=ub14}
C {lab_pin.sym} 2980 430 0 1 {name=l328 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 3050 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 530 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 500 0 1 {name=l329 sig_type=std_logic lab=bot14}
C {lab_pin.sym} 2980 560 0 1 {name=l330 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2940 530 0 0 {name=l331 sig_type=std_logic lab=ub14}
C {lab_pin.sym} 2980 530 0 1 {name=l332 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 3050 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3410 430 0 0 {name=M61 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3430 400 0 1 {name=l343 sig_type=std_logic lab=pu}
C {lab_pin.sym} 3430 460 0 1 {name=l344 sig_type=std_logic lab=bot15}
C {lab_pin.sym} 3390 430 0 0 {name=l345 sig_type=std_logic lab=ub15}
C {lab_pin.sym} 3430 430 0 1 {name=l346 sig_type=std_logic lab=vref}
T {pull-up through the shared enable, 4 um to hold the plate against the off switch leakage} 3500 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3410 530 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3430 500 0 1 {name=l347 sig_type=std_logic lab=bot15}
C {lab_pin.sym} 3430 560 0 1 {name=l348 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3390 530 0 0 {name=l349 sig_type=std_logic lab=ub15}
C {lab_pin.sym} 3430 530 0 1 {name=l350 sig_type=std_logic lab=vss}
T {half the PMOS width, matches its pull} 3500 520 0 0 0.2 0.2 {}
T {fine drivers} 200 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1070 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1040 0 1 {name=l357 sig_type=std_logic lab=vref}
C {lab_pin.sym} 280 1100 0 1 {name=l358 sig_type=std_logic lab=fp0}
C {lab_pin.sym} 240 1070 0 0 {name=l359 sig_type=std_logic lab=fb0}
C {lab_pin.sym} 280 1070 0 1 {name=l360 sig_type=std_logic lab=vref}
T {minimum size, half a unit or less} 350 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1170 0 0 {name=M65 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1140 0 1 {name=l361 sig_type=std_logic lab=fp0}
C {lab_pin.sym} 280 1200 0 1 {name=l362 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 240 1170 0 0 {name=l363 sig_type=std_logic lab=fb0}
C {lab_pin.sym} 280 1170 0 1 {name=l364 sig_type=std_logic lab=vss}
T {minimum size} 350 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 710 1070 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1040 0 1 {name=l367 sig_type=std_logic lab=vref}
C {lab_pin.sym} 730 1100 0 1 {name=l368 sig_type=std_logic lab=fp1}
C {lab_pin.sym} 690 1070 0 0 {name=l369 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 730 1070 0 1 {name=l370 sig_type=std_logic lab=vref}
T {minimum size, half a unit or less} 800 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 1170 0 0 {name=M67 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 1140 0 1 {name=l371 sig_type=std_logic lab=fp1}
C {lab_pin.sym} 730 1200 0 1 {name=l372 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 690 1170 0 0 {name=l373 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 730 1170 0 1 {name=l374 sig_type=std_logic lab=vss}
T {minimum size} 800 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1070 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1040 0 1 {name=l377 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1180 1100 0 1 {name=l378 sig_type=std_logic lab=fp2}
C {lab_pin.sym} 1140 1070 0 0 {name=l379 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 1180 1070 0 1 {name=l380 sig_type=std_logic lab=vref}
T {minimum size, half a unit or less} 1250 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1170 0 0 {name=M69 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1140 0 1 {name=l381 sig_type=std_logic lab=fp2}
C {lab_pin.sym} 1180 1200 0 1 {name=l382 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1140 1170 0 0 {name=l383 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 1180 1170 0 1 {name=l384 sig_type=std_logic lab=vss}
T {minimum size} 1250 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1610 1070 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 1040 0 1 {name=l387 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1630 1100 0 1 {name=l388 sig_type=std_logic lab=fp3}
C {lab_pin.sym} 1590 1070 0 0 {name=l389 sig_type=std_logic lab=fb3}
C {lab_pin.sym} 1630 1070 0 1 {name=l390 sig_type=std_logic lab=vref}
T {minimum size, half a unit or less} 1700 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 1170 0 0 {name=M71 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 1140 0 1 {name=l391 sig_type=std_logic lab=fp3}
C {lab_pin.sym} 1630 1200 0 1 {name=l392 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1590 1170 0 0 {name=l393 sig_type=std_logic lab=fb3}
C {lab_pin.sym} 1630 1170 0 1 {name=l394 sig_type=std_logic lab=vss}
T {minimum size} 1700 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1070 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1040 0 1 {name=l397 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2080 1100 0 1 {name=l398 sig_type=std_logic lab=fp4}
C {lab_pin.sym} 2040 1070 0 0 {name=l399 sig_type=std_logic lab=fb4}
C {lab_pin.sym} 2080 1070 0 1 {name=l400 sig_type=std_logic lab=vref}
T {minimum size, half a unit or less} 2150 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 1170 0 0 {name=M73 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1140 0 1 {name=l401 sig_type=std_logic lab=fp4}
C {lab_pin.sym} 2080 1200 0 1 {name=l402 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2040 1170 0 0 {name=l403 sig_type=std_logic lab=fb4}
C {lab_pin.sym} 2080 1170 0 1 {name=l404 sig_type=std_logic lab=vss}
T {minimum size} 2150 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2510 1070 0 0 {name=M74 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2530 1040 0 1 {name=l407 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2530 1100 0 1 {name=l408 sig_type=std_logic lab=fp5}
C {lab_pin.sym} 2490 1070 0 0 {name=l409 sig_type=std_logic lab=fb5}
C {lab_pin.sym} 2530 1070 0 1 {name=l410 sig_type=std_logic lab=vref}
T {drives the largest fine plate, Cu} 2600 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2510 1170 0 0 {name=M75 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 1140 0 1 {name=l411 sig_type=std_logic lab=fp5}
C {lab_pin.sym} 2530 1200 0 1 {name=l412 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2490 1170 0 0 {name=l413 sig_type=std_logic lab=fb5}
C {lab_pin.sym} 2530 1170 0 1 {name=l414 sig_type=std_logic lab=vss}
T {drives the largest fine plate, Cu} 2600 1160 0 0 0.2 0.2 {}
T {unit drivers} 200 -460 0 0 0.3 0.3 {}
