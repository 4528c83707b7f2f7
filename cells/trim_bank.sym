v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 60 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=a dir=inout}
T {a} 55 -66 0 1 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=b dir=inout}
T {b} 55 -46 0 1 0.2 0.2 {}
L 4 -60 -60 -80 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=t4 dir=in}
T {t4} -55 -66 0 0 0.2 0.2 {}
L 4 -60 -40 -80 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=t3 dir=in}
T {t3} -55 -46 0 0 0.2 0.2 {}
L 4 -60 -20 -80 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t2 dir=in}
T {t2} -55 -26 0 0 0.2 0.2 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=t1 dir=in}
T {t1} -55 -6 0 0 0.2 0.2 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=t0 dir=in}
T {t0} -55 14 0 0 0.2 0.2 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=cal_done dir=in}
T {cal_done} -55 34 0 0 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
T {vdd} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {vss} 55 34 0 1 0.2 0.2 {}
T {@symname} -50 -100 0 0 0.25 0.25 {}
T {@name} -50 65 0 0 0.2 0.2 {}
