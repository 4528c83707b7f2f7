v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=b}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=t4}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=t3}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=t2}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=t1}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=t0}
C {ipin.sym} -600 -105 0 0 {name=p10 lab=cal_done}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -60 0 0 {name=p9 lab=vss}
T {bit buffers} -300 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -300 0 0 {name=M1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -270 0 1 {name=l2 sig_type=std_logic lab=tb4}
C {lab_pin.sym} -280 -300 0 0 {name=l3 sig_type=std_logic lab=t4}
C {lab_pin.sym} -240 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -200 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 -230 0 1 {name=l5 sig_type=std_logic lab=tb4}
C {lab_pin.sym} -240 -170 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -200 0 0 {name=l7 sig_type=std_logic lab=t4}
C {lab_pin.sym} -240 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -300 0 0 {name=M3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -270 0 1 {name=l10 sig_type=std_logic lab=ta4}
C {lab_pin.sym} -60 -300 0 0 {name=l11 sig_type=std_logic lab=tb4}
C {lab_pin.sym} -20 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {widths follow the bit weight: the channel charge of the capacitors flows
through these devices during evaluation, and a weak driver lets the line droop
and shrinks the upper bits at ff} 50 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -200 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -230 0 1 {name=l13 sig_type=std_logic lab=ta4}
C {lab_pin.sym} -20 -170 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -200 0 0 {name=l15 sig_type=std_logic lab=tb4}
C {lab_pin.sym} -20 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -60 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -90 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -30 0 1 {name=l18 sig_type=std_logic lab=tb3}
C {lab_pin.sym} -280 -60 0 0 {name=l19 sig_type=std_logic lab=t3}
C {lab_pin.sym} -240 -60 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 40 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 10 0 1 {name=l21 sig_type=std_logic lab=tb3}
C {lab_pin.sym} -240 70 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 40 0 0 {name=l23 sig_type=std_logic lab=t3}
C {lab_pin.sym} -240 40 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -60 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -90 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -30 0 1 {name=l26 sig_type=std_logic lab=ta3}
C {lab_pin.sym} -60 -60 0 0 {name=l27 sig_type=std_logic lab=tb3}
C {lab_pin.sym} -20 -60 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 40 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 10 0 1 {name=l29 sig_type=std_logic lab=ta3}
C {lab_pin.sym} -20 70 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 40 0 0 {name=l31 sig_type=std_logic lab=tb3}
C {lab_pin.sym} -20 40 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 180 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 150 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 210 0 1 {name=l34 sig_type=std_logic lab=tb2}
C {lab_pin.sym} -280 180 0 0 {name=l35 sig_type=std_logic lab=t2}
C {lab_pin.sym} -240 180 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 280 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 250 0 1 {name=l37 sig_type=std_logic lab=tb2}
C {lab_pin.sym} -240 310 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 280 0 0 {name=l39 sig_type=std_logic lab=t2}
C {lab_pin.sym} -240 280 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 180 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 210 0 1 {name=l42 sig_type=std_logic lab=ta2}
C {lab_pin.sym} -60 180 0 0 {name=l43 sig_type=std_logic lab=tb2}
C {lab_pin.sym} -20 180 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 280 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 1 {name=l45 sig_type=std_logic lab=ta2}
C {lab_pin.sym} -20 310 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 280 0 0 {name=l47 sig_type=std_logic lab=tb2}
C {lab_pin.sym} -20 280 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 420 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 390 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 450 0 1 {name=l50 sig_type=std_logic lab=tb1}
C {lab_pin.sym} -280 420 0 0 {name=l51 sig_type=std_logic lab=t1}
C {lab_pin.sym} -240 420 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 520 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 490 0 1 {name=l53 sig_type=std_logic lab=tb1}
C {lab_pin.sym} -240 550 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 520 0 0 {name=l55 sig_type=std_logic lab=t1}
C {lab_pin.sym} -240 520 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 420 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 390 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 450 0 1 {name=l58 sig_type=std_logic lab=ta1}
C {lab_pin.sym} -60 420 0 0 {name=l59 sig_type=std_logic lab=tb1}
C {lab_pin.sym} -20 420 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 520 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 490 0 1 {name=l61 sig_type=std_logic lab=ta1}
C {lab_pin.sym} -20 550 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 520 0 0 {name=l63 sig_type=std_logic lab=tb1}
C {lab_pin.sym} -20 520 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 660 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 630 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 690 0 1 {name=l66 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -280 660 0 0 {name=l67 sig_type=std_logic lab=t0}
C {lab_pin.sym} -240 660 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 760 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 730 0 1 {name=l69 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -240 790 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 760 0 0 {name=l71 sig_type=std_logic lab=t0}
C {lab_pin.sym} -240 760 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 660 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 630 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 690 0 1 {name=l74 sig_type=std_logic lab=ta0}
C {lab_pin.sym} -60 660 0 0 {name=l75 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -20 660 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 760 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 730 0 1 {name=l77 sig_type=std_logic lab=ta0}
C {lab_pin.sym} -20 790 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 760 0 0 {name=l79 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -20 760 0 1 {name=l80 sig_type=std_logic lab=vss}
T {node a takes the bits of t, node b the bits of 31-t} 300 -380 0 0 0.3 0.3 {}
T {PMOS capacitors: the gate sits on the latch node, which rises from 0 V during evaluation,
and the channel is present while source and drain are high. A bit is on when its line is at vdd,
so node a holds t units and node b 31-t units, and a higher code slows node a.
MOS rather than MIM because a unit is about 0.7 fF, under half the smallest MIM capacitor.} 300 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -160 0 0 {name=MA4[15:0] l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -190 0 1 {name=l81 sig_type=std_logic lab=ta4}
C {lab_pin.sym} 360 -130 0 1 {name=l82 sig_type=std_logic lab=ta4}
C {lab_pin.sym} 320 -160 0 0 {name=l83 sig_type=std_logic lab=a}
C {lab_pin.sym} 360 -160 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {16 units, each its own instance so that each
draws its own mismatch, as the drawn devices do} 430 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=MB4[15:0] l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l85 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 820 -130 0 1 {name=l86 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 780 -160 0 0 {name=l87 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 -160 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -40 0 0 {name=MA3[7:0] l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -70 0 1 {name=l89 sig_type=std_logic lab=ta3}
C {lab_pin.sym} 360 -10 0 1 {name=l90 sig_type=std_logic lab=ta3}
C {lab_pin.sym} 320 -40 0 0 {name=l91 sig_type=std_logic lab=a}
C {lab_pin.sym} 360 -40 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {8 units} 430 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -40 0 0 {name=MB3[7:0] l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l93 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 820 -10 0 1 {name=l94 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 780 -40 0 0 {name=l95 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 -40 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 80 0 0 {name=MA2[3:0] l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 50 0 1 {name=l97 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 360 110 0 1 {name=l98 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 320 80 0 0 {name=l99 sig_type=std_logic lab=a}
C {lab_pin.sym} 360 80 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {4 units} 430 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=MB2[3:0] l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l101 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 820 110 0 1 {name=l102 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 780 80 0 0 {name=l103 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 80 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 200 0 0 {name=MA1[1:0] l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l105 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 360 230 0 1 {name=l106 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 320 200 0 0 {name=l107 sig_type=std_logic lab=a}
C {lab_pin.sym} 360 200 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {2 units} 430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MB1[1:0] l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l109 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 820 230 0 1 {name=l110 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 780 200 0 0 {name=l111 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 200 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 320 0 0 {name=MA0 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 290 0 1 {name=l113 sig_type=std_logic lab=ta0}
C {lab_pin.sym} 360 350 0 1 {name=l114 sig_type=std_logic lab=ta0}
C {lab_pin.sym} 320 320 0 0 {name=l115 sig_type=std_logic lab=a}
C {lab_pin.sym} 360 320 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {one unit: 0.7 fF with the channel present, 0.1 fF without.
L 0.8 for a lower threshold, so the channel stays while the node
rises to the cross-coupled PMOS threshold at ss} 430 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MB0 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l117 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 820 350 0 1 {name=l118 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 780 320 0 0 {name=l119 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 320 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {search offset} -300 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 900 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 870 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 930 0 1 {name=l122 sig_type=std_logic lab=tcal}
C {lab_pin.sym} -280 900 0 0 {name=l123 sig_type=std_logic lab=cal_done}
C {lab_pin.sym} -240 900 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 1000 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 970 0 1 {name=l125 sig_type=std_logic lab=tcal}
C {lab_pin.sym} -240 1030 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1000 0 0 {name=l127 sig_type=std_logic lab=cal_done}
C {lab_pin.sym} -240 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
T {bit-0 driver size} -180 930 0 0 0.2 0.2 {}
T {One unit on node b while the trim search runs, that is half a step towards
lower codes. A successive search ends on the last code whose trip point lies
below zero, so the residue was one-sided; with the search done half a step low
it ends within half a step of zero both ways. After calibration the unit is off,
like its twin on node a.} 300 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 480 0 0 {name=MAH l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 450 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 510 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 480 0 0 {name=l131 sig_type=std_logic lab=a}
C {lab_pin.sym} 360 480 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {twin, always off} 430 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=MBH l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l133 sig_type=std_logic lab=tcal}
C {lab_pin.sym} 820 510 0 1 {name=l134 sig_type=std_logic lab=tcal}
C {lab_pin.sym} 780 480 0 0 {name=l135 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 480 0 1 {name=l136 sig_type=std_logic lab=vdd}
