v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -260 60 240 {}
L 4 60 -240 80 -240 {}
B 5 77.5 -242.5 82.5 -237.5 {name=top dir=inout}
T {top} 55 -246 0 1 0.2 0.2 {}
L 4 -60 -220 -80 -220 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=bot0 dir=inout}
T {bot0} -55 -226 0 0 0.2 0.2 {}
L 4 -60 -200 -80 -200 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=bot1 dir=inout}
T {bot1} -55 -206 0 0 0.2 0.2 {}
L 4 -60 -180 -80 -180 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=bot2 dir=inout}
T {bot2} -55 -186 0 0 0.2 0.2 {}
L 4 -60 -160 -80 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=bot3 dir=inout}
T {bot3} -55 -166 0 0 0.2 0.2 {}
L 4 -60 -140 -80 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=bot4 dir=inout}
T {bot4} -55 -146 0 0 0.2 0.2 {}
L 4 -60 -120 -80 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=bot5 dir=inout}
T {bot5} -55 -126 0 0 0.2 0.2 {}
L 4 -60 -100 -80 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=bot6 dir=inout}
T {bot6} -55 -106 0 0 0.2 0.2 {}
L 4 -60 -80 -80 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=bot7 dir=inout}
T {bot7} -55 -86 0 0 0.2 0.2 {}
L 4 -60 -60 -80 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=bot8 dir=inout}
T {bot8} -55 -66 0 0 0.2 0.2 {}
L 4 -60 -40 -80 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=bot9 dir=inout}
T {bot9} -55 -46 0 0 0.2 0.2 {}
L 4 -60 -20 -80 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bot10 dir=inout}
T {bot10} -55 -26 0 0 0.2 0.2 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=bot11 dir=inout}
T {bot11} -55 -6 0 0 0.2 0.2 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=bot12 dir=inout}
T {bot12} -55 14 0 0 0.2 0.2 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bot13 dir=inout}
T {bot13} -55 34 0 0 0.2 0.2 {}
L 4 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=bot14 dir=inout}
T {bot14} -55 54 0 0 0.2 0.2 {}
L 4 -60 80 -80 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=bot15 dir=inout}
T {bot15} -55 74 0 0 0.2 0.2 {}
L 4 -60 100 -80 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=fp0 dir=inout}
T {fp0} -55 94 0 0 0.2 0.2 {}
L 4 -60 120 -80 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=fp1 dir=inout}
T {fp1} -55 114 0 0 0.2 0.2 {}
L 4 -60 140 -80 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=fp2 dir=inout}
T {fp2} -55 134 0 0 0.2 0.2 {}
L 4 -60 160 -80 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=fp3 dir=inout}
T {fp3} -55 154 0 0 0.2 0.2 {}
L 4 -60 180 -80 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=fp4 dir=inout}
T {fp4} -55 174 0 0 0.2 0.2 {}
L 4 -60 200 -80 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=fp5 dir=inout}
T {fp5} -55 194 0 0 0.2 0.2 {}
L 4 -60 220 -80 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=vss dir=inout}
T {vss} -55 214 0 0 0.2 0.2 {}
T {@symname} -50 -280 0 0 0.25 0.25 {}
T {@name} -50 250 0 0 0.2 0.2 {}
