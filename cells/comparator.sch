v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -1200 -370 0 0 {name=p2 lab=inn}
C {ipin.sym} -1200 -340 0 0 {name=p3 lab=clk}
C {ipin.sym} -1200 -310 0 0 {name=p4 lab=en}
C {ipin.sym} -1200 -295 0 0 {name=p15 lab=pd}
C {ipin.sym} -1200 -280 0 0 {name=p5 lab=t4}
C {ipin.sym} -1200 -250 0 0 {name=p6 lab=t3}
C {ipin.sym} -1200 -220 0 0 {name=p7 lab=t2}
C {ipin.sym} -1200 -190 0 0 {name=p8 lab=t1}
C {ipin.sym} -1200 -160 0 0 {name=p9 lab=t0}
C {ipin.sym} -1200 -145 0 0 {name=p14 lab=cal_done}
C {opin.sym} -1200 -130 0 0 {name=p10 lab=out}
C {iopin.sym} -1200 -100 0 0 {name=p11 lab=vref}
C {iopin.sym} -1200 -70 0 0 {name=p12 lab=vdd}
C {iopin.sym} -1200 -40 0 0 {name=p13 lab=vss}
T {bias} -900 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -880 -360 0 0 {name=R1 w=0.5u l=330u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -880 -390 0 1 {name=l1 sig_type=std_logic lab=bias_top}
C {lab_pin.sym} -880 -330 0 1 {name=l2 sig_type=std_logic lab=nbias}
T {about 170 kohm, 4 uA at typical. rppd because its spread over the corners
is far smaller than that of rhigh. Folded in layout.} -810 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -220 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -250 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -880 -190 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 -220 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -880 -220 0 1 {name=l6 sig_type=std_logic lab=vss}
T {long, so the mirror matches} -810 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -600 0 0 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -630 0 1 {name=l401 sig_type=std_logic lab=vref}
C {lab_pin.sym} -880 -570 0 1 {name=l402 sig_type=std_logic lab=bias_top}
C {lab_pin.sym} -920 -600 0 0 {name=l403 sig_type=std_logic lab=pd}
C {lab_pin.sym} -880 -600 0 1 {name=l404 sig_type=std_logic lab=vdd}
T {Power-down switch. Wide, so that its on resistance lowers the bias current
by only 0.4 %. With pd at VDD its gate sits above its source at vref, so it is
held off at every corner.} -810 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -100 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -130 0 1 {name=l405 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -880 -70 0 1 {name=l406 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 -100 0 0 {name=l407 sig_type=std_logic lab=pd}
C {lab_pin.sym} -880 -100 0 1 {name=l408 sig_type=std_logic lab=vss}
T {Holds nbias and the tail off while pd is high. Minimum size, because it
only discharges the mirror gates and its leakage must not steal bias current.} -810 -110 0 0 0.2 0.2 {}
T {preamplifier} -300 -480 0 0 0.3 0.3 {}
T {NMOS pair because its source sits 0.2 V above vss at 0.45 V common mode,
where a PMOS pair leaves its tail no headroom at ss, -40 C, 1.055 V.
Each load is a PMOS diode of the latch input geometry (L 0.25) in series with a resistor.
The latch pair then sees the diode Vgs plus the resistor drop (0.14 to 0.23 V over the corners),
so its overdrive and the trim strength follow the PMOS threshold.} -300 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 220 0 0 {name=M2 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 190 0 1 {name=l7 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -260 250 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 220 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -260 220 0 1 {name=l10 sig_type=std_logic lab=vss}
T {four times M1 at the same density, weak inversion for 60 mV of headroom} -190 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 80 0 0 {name=M3 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 50 0 1 {name=l11 sig_type=std_logic lab=on}
C {lab_pin.sym} -360 110 0 1 {name=l12 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -400 80 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} -360 80 0 1 {name=l14 sig_type=std_logic lab=vss}
T {weak inversion for the most gm per current;
long for matching and a low threshold} -290 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 80 0 0 {name=M4 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 50 0 1 {name=l15 sig_type=std_logic lab=op}
C {lab_pin.sym} -160 110 0 1 {name=l16 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -200 80 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} -160 80 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -300 0 0 {name=M5 l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -330 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -270 0 1 {name=l20 sig_type=std_logic lab=gn}
C {lab_pin.sym} -400 -300 0 0 {name=l21 sig_type=std_logic lab=gn}
C {lab_pin.sym} -360 -300 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {same length as the latch input pair, width with the current} -290 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -300 0 0 {name=M6 l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -330 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 -270 0 1 {name=l24 sig_type=std_logic lab=gp}
C {lab_pin.sym} -200 -300 0 0 {name=l25 sig_type=std_logic lab=gp}
C {lab_pin.sym} -160 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} -360 -160 0 0 {name=R2 w=0.5u l=45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -360 -190 0 1 {name=l27 sig_type=std_logic lab=gn}
C {lab_pin.sym} -360 -130 0 1 {name=l28 sig_type=std_logic lab=on}
T {about 24 kohm; with four times the tail current the gain stays near 5,
and the output settles against its wiring within a quarter of a clock} -290 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -160 -160 0 0 {name=R3 w=0.5u l=45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -190 0 1 {name=l29 sig_type=std_logic lab=gp}
C {lab_pin.sym} -160 -130 0 1 {name=l30 sig_type=std_logic lab=op}
T {latch clock gate} -900 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 340 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 310 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 370 0 1 {name=l32 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -920 340 0 0 {name=l33 sig_type=std_logic lab=clk}
C {lab_pin.sym} -880 340 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 340 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -740 310 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -740 370 0 1 {name=l36 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -780 340 0 0 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} -740 340 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 460 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 430 0 1 {name=l39 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -880 490 0 1 {name=l40 sig_type=std_logic lab=gmid}
C {lab_pin.sym} -920 460 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} -880 460 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 580 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 550 0 1 {name=l43 sig_type=std_logic lab=gmid}
C {lab_pin.sym} -880 610 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 580 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} -880 580 0 1 {name=l46 sig_type=std_logic lab=vss}
T {NAND(clk, en)} -810 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 720 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 690 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 750 0 1 {name=l48 sig_type=std_logic lab=lclk}
C {lab_pin.sym} -920 720 0 0 {name=l49 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -880 720 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 840 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 810 0 1 {name=l51 sig_type=std_logic lab=lclk}
C {lab_pin.sym} -880 870 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 840 0 0 {name=l53 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -880 840 0 1 {name=l54 sig_type=std_logic lab=vss}
T {latch clock, high to evaluate} -810 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 980 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 950 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 1010 0 1 {name=l56 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} -920 980 0 0 {name=l57 sig_type=std_logic lab=lclk}
C {lab_pin.sym} -880 980 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1100 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 1070 0 1 {name=l59 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} -880 1130 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 1100 0 0 {name=l61 sig_type=std_logic lab=lclk}
C {lab_pin.sym} -880 1100 0 1 {name=l62 sig_type=std_logic lab=vss}
T {drives the latch tail and the four reset devices} -810 1090 0 0 0.2 0.2 {}
T {StrongARM latch, PMOS input} 300 -480 0 0 0.3 0.3 {}
T {Resets every node low while lclkb is high. Node da is driven by the inp side,
so out=1 when inp > inn, and the trim capacitors on da slow that side.} 300 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l64 sig_type=std_logic lab=ltail}
C {lab_pin.sym} 480 -300 0 0 {name=l65 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} 520 -300 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {tail switch} 590 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=M16 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l67 sig_type=std_logic lab=ltail}
C {lab_pin.sym} 420 -130 0 1 {name=l68 sig_type=std_logic lab=da}
C {lab_pin.sym} 380 -160 0 0 {name=l69 sig_type=std_logic lab=on}
C {lab_pin.sym} 420 -160 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {L 0.25 for matching;
its offset is divided by the preamplifier gain} 490 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=M17 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l71 sig_type=std_logic lab=ltail}
C {lab_pin.sym} 620 -130 0 1 {name=l72 sig_type=std_logic lab=db}
C {lab_pin.sym} 580 -160 0 0 {name=l73 sig_type=std_logic lab=op}
C {lab_pin.sym} 620 -160 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -20 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l75 sig_type=std_logic lab=da}
C {lab_pin.sym} 420 10 0 1 {name=l76 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 -20 0 0 {name=l77 sig_type=std_logic lab=xb}
C {lab_pin.sym} 420 -20 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {cross-coupled pairs, minimum length for speed} 490 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -20 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -50 0 1 {name=l79 sig_type=std_logic lab=db}
C {lab_pin.sym} 620 10 0 1 {name=l80 sig_type=std_logic lab=xb}
C {lab_pin.sym} 580 -20 0 0 {name=l81 sig_type=std_logic lab=xa}
C {lab_pin.sym} 620 -20 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l83 sig_type=std_logic lab=xa}
C {lab_pin.sym} 420 150 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 120 0 0 {name=l85 sig_type=std_logic lab=xb}
C {lab_pin.sym} 420 120 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l87 sig_type=std_logic lab=xb}
C {lab_pin.sym} 620 150 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 120 0 0 {name=l89 sig_type=std_logic lab=xa}
C {lab_pin.sym} 620 120 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l91 sig_type=std_logic lab=da}
C {lab_pin.sym} 420 290 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 260 0 0 {name=l93 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} 420 260 0 1 {name=l94 sig_type=std_logic lab=vss}
T {reset devices, small to keep the nodes light} 490 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l95 sig_type=std_logic lab=db}
C {lab_pin.sym} 620 290 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 260 0 0 {name=l97 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} 620 260 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 1 {name=l99 sig_type=std_logic lab=xa}
C {lab_pin.sym} 420 410 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 380 0 0 {name=l101 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} 420 380 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 350 0 1 {name=l103 sig_type=std_logic lab=xb}
C {lab_pin.sym} 620 410 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 380 0 0 {name=l105 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} 620 380 0 1 {name=l106 sig_type=std_logic lab=vss}
T {offset trim} 300 500 0 0 0.3 0.3 {}
C {cells/trim_bank.sym} 500 640 0 0 {name=x1}
C {lab_pin.sym} 580 580 0 1 {name=l107 sig_type=std_logic lab=da}
C {lab_pin.sym} 580 600 0 1 {name=l108 sig_type=std_logic lab=db}
C {lab_pin.sym} 420 580 0 0 {name=l109 sig_type=std_logic lab=t4}
C {lab_pin.sym} 420 600 0 0 {name=l110 sig_type=std_logic lab=t3}
C {lab_pin.sym} 420 620 0 0 {name=l111 sig_type=std_logic lab=t2}
C {lab_pin.sym} 420 640 0 0 {name=l112 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 660 0 0 {name=l113 sig_type=std_logic lab=t0}
C {lab_pin.sym} 420 680 0 0 {name=l400 sig_type=std_logic lab=cal_done}
C {lab_pin.sym} 580 660 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 680 0 1 {name=l115 sig_type=std_logic lab=vss}
T {output latch} 1200 -480 0 0 0.3 0.3 {}
T {Inverters give both latch outputs the same load whatever the state of the NAND pair,
so the held decision does not feed back as an offset. Both inverter outputs are high
in reset, so the NAND pair holds out until the next decision.} 1200 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -270 0 1 {name=l117 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1180 -300 0 0 {name=l118 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1220 -300 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -180 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=l120 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1220 -150 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -180 0 0 {name=l122 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1220 -180 0 1 {name=l123 sig_type=std_logic lab=vss}
T {sa low when inp > inn} 1290 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -270 0 1 {name=l125 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1380 -300 0 0 {name=l126 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1420 -300 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -180 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -210 0 1 {name=l128 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1420 -150 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -180 0 0 {name=l130 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1420 -180 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -20 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 10 0 1 {name=l133 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 -20 0 0 {name=l134 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1220 -20 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -20 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -50 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 10 0 1 {name=l137 sig_type=std_logic lab=q}
C {lab_pin.sym} 1340 -20 0 0 {name=l138 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1380 -20 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l140 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 130 0 1 {name=l141 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1180 100 0 0 {name=l142 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1220 100 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l144 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1220 250 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 220 0 0 {name=l146 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 220 0 1 {name=l147 sig_type=std_logic lab=vss}
T {q = NAND(sa, qb)} 1290 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 360 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 390 0 1 {name=l149 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 360 0 0 {name=l150 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1220 360 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 360 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 330 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 390 0 1 {name=l153 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1340 360 0 0 {name=l154 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 360 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l156 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 510 0 1 {name=l157 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 1180 480 0 0 {name=l158 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1220 480 0 1 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l160 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 1220 630 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l162 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 600 0 1 {name=l163 sig_type=std_logic lab=vss}
T {qb = NAND(sb, q)} 1290 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 740 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 710 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 770 0 1 {name=l165 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 740 0 0 {name=l166 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 740 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 860 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l168 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 890 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 860 0 0 {name=l170 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 860 0 1 {name=l171 sig_type=std_logic lab=vss}
T {output buffer for the wire to the controller} 1290 850 0 0 0.2 0.2 {}
