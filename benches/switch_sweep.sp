sampling gate sweep: R(vin) against channel length, cell resistance and gate charge

* run at ss, -40 C with --at vdd=1.055 for the tracking budget; Cu is the nominal 70 fF unit

vdd vdd 0 {vdd}
vref vref 0 {vref}
vin vin 0 0

* gates of the cell's areas at other lengths, gates held on from vref as the driver does
vs0 d0 vin 1m
XN0 d0 vref vin 0 sg13_lv_nmos w=36.92u l=0.13u ng=4 m=1
XP0 vin 0 d0 vref sg13_lv_pmos w=28.0u l=0.2u ng=8 m=1
vs1 d1 vin 1m
XN1 d1 vref vin 0 sg13_lv_nmos w=24.0u l=0.2u ng=4 m=1
XP1 vin 0 d1 vref sg13_lv_pmos w=28.0u l=0.2u ng=8 m=1
vs2 d2 vin 1m
XN2 d2 vref vin 0 sg13_lv_nmos w=16.0u l=0.3u ng=4 m=1
XP2 vin 0 d2 vref sg13_lv_pmos w=28.0u l=0.2u ng=8 m=1
vs3 d3 vin 1m
XN3 d3 vref vin 0 sg13_lv_nmos w=12.0u l=0.4u ng=4 m=1
XP3 vin 0 d3 vref sg13_lv_pmos w=28.0u l=0.2u ng=8 m=1
vs4 d4 vin 1m
XN4 d4 vref vin 0 sg13_lv_nmos w=9.6u l=0.5u ng=4 m=1
XP4 vin 0 d4 vref sg13_lv_pmos w=28.0u l=0.2u ng=8 m=1
vs5 d5 vin 1m
XN5 d5 vref vin 0 sg13_lv_nmos w=6.0u l=0.8u ng=4 m=1
XP5 vin 0 d5 vref sg13_lv_pmos w=28.0u l=0.2u ng=8 m=1
vs6 d6 vin 1m
XN6 d6 vref vin 0 sg13_lv_nmos w=12.0u l=0.4u ng=4 m=1
XP6 vin 0 d6 vref sg13_lv_pmos w=43.08u l=0.13u ng=8 m=1
vs7 d7 vin 1m
XN7 d7 vref vin 0 sg13_lv_nmos w=12.0u l=0.4u ng=4 m=1
XP7 vin 0 d7 vref sg13_lv_pmos w=18.67u l=0.3u ng=8 m=1
vs8 d8 vin 1m
XN8 d8 vref vin 0 sg13_lv_nmos w=12.0u l=0.4u ng=4 m=1
XP8 vin 0 d8 vref sg13_lv_pmos w=14.0u l=0.4u ng=8 m=1
vs9 d9 vin 1m
XN9 d9 vref vin 0 sg13_lv_nmos w=12.0u l=0.4u ng=4 m=1
XP9 vin 0 d9 vref sg13_lv_pmos w=11.2u l=0.5u ng=8 m=1

* the cell, gates held on through 100 ohm
vdut bot vin 1m
rng vref ngd 100
rpg 0 pgd 100
Xdut vin bot ngd pgd vref 0 sample_switch

* top-plate switch, closed, read at vin = vcm
vtop topr vin 1m
rsmpt vdd smptr 100
Xtopr topr vin smptr vdd 0 top_switch

* one side's driver and 16 cells, and a top switch, switched once: one
* conversion's gate charge
vddq vddq 0 {vref}
vsq smpsrc 0 pulse(0 {vdd} 5n 0.5n 0.5n 95n 200n)
rsq smpsrc smpq 100
rinq vmid inq 1k
vmid vmid 0 0.5
Xdq smpq ngq pgq vddq 0 sample_driver
cwq_n ngq 0 16f
cwq_p pgq 0 16f
XCq0 botq0 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq0 inq botq0 ngq pgq vddq 0 sample_switch
XCq1 botq1 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq1 inq botq1 ngq pgq vddq 0 sample_switch
XCq2 botq2 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq2 inq botq2 ngq pgq vddq 0 sample_switch
XCq3 botq3 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq3 inq botq3 ngq pgq vddq 0 sample_switch
XCq4 botq4 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq4 inq botq4 ngq pgq vddq 0 sample_switch
XCq5 botq5 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq5 inq botq5 ngq pgq vddq 0 sample_switch
XCq6 botq6 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq6 inq botq6 ngq pgq vddq 0 sample_switch
XCq7 botq7 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq7 inq botq7 ngq pgq vddq 0 sample_switch
XCq8 botq8 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq8 inq botq8 ngq pgq vddq 0 sample_switch
XCq9 botq9 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq9 inq botq9 ngq pgq vddq 0 sample_switch
XCq10 botq10 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq10 inq botq10 ngq pgq vddq 0 sample_switch
XCq11 botq11 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq11 inq botq11 ngq pgq vddq 0 sample_switch
XCq12 botq12 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq12 inq botq12 ngq pgq vddq 0 sample_switch
XCq13 botq13 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq13 inq botq13 ngq pgq vddq 0 sample_switch
XCq14 botq14 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq14 inq botq14 ngq pgq vddq 0 sample_switch
XCq15 botq15 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
Xq15 inq botq15 ngq pgq vddq 0 sample_switch
vddt vddt 0 {vdd}
vst smptsrc 0 pulse(0 {vdd} 5n 0.5n 0.5n 95n 200n)
rst smptsrc smptq 100
XCt topq 0 cap_cmim w=30e-6 l=30e-6 m=1
Xt topq vmid smptq vddt 0 top_switch

.control
set num_threads=1
let cu = 70e-15
dc vin 0 1.0 0.01

* length sweep
let r = 1m/abs(i(vs0))
let dr = (vecmax(r) - vecmin(r))*cu*1e9
echo "sweep_ln0p13_lp0p20_rcu_var_ns = $&dr"
let r = 1m/abs(i(vs1))
let dr = (vecmax(r) - vecmin(r))*cu*1e9
echo "sweep_ln0p20_lp0p20_rcu_var_ns = $&dr"
let r = 1m/abs(i(vs2))
let dr = (vecmax(r) - vecmin(r))*cu*1e9
echo "sweep_ln0p30_lp0p20_rcu_var_ns = $&dr"
let r = 1m/abs(i(vs3))
let dr = (vecmax(r) - vecmin(r))*cu*1e9
echo "sweep_ln0p40_lp0p20_rcu_var_ns = $&dr"
let r = 1m/abs(i(vs4))
let dr = (vecmax(r) - vecmin(r))*cu*1e9
echo "sweep_ln0p50_lp0p20_rcu_var_ns = $&dr"
let r = 1m/abs(i(vs5))
let dr = (vecmax(r) - vecmin(r))*cu*1e9
echo "sweep_ln0p80_lp0p20_rcu_var_ns = $&dr"
let r = 1m/abs(i(vs6))
let dr = (vecmax(r) - vecmin(r))*cu*1e9
echo "sweep_ln0p40_lp0p13_rcu_var_ns = $&dr"
let r = 1m/abs(i(vs7))
let dr = (vecmax(r) - vecmin(r))*cu*1e9
echo "sweep_ln0p40_lp0p30_rcu_var_ns = $&dr"
let r = 1m/abs(i(vs8))
let dr = (vecmax(r) - vecmin(r))*cu*1e9
echo "sweep_ln0p40_lp0p40_rcu_var_ns = $&dr"
let r = 1m/abs(i(vs9))
let dr = (vecmax(r) - vecmin(r))*cu*1e9
echo "sweep_ln0p40_lp0p50_rcu_var_ns = $&dr"

* cell
let r = 1m/abs(i(vdut))
let rmax = vecmax(r)
let rmin = vecmin(r)
let dr = (rmax - rmin)*cu*1e9
echo "r_max_ohm = $&rmax"
echo "r_min_ohm = $&rmin"
echo "rcu_var_ns = $&dr"
let rt = 1m/abs(i(vtop))
let rtop = rt[50]
echo "r_top_switch_ohm = $&rtop"

* gate charge
tran 0.1n 205n
meas tran qdd integ i(vddq) from=0 to=200n
meas tran qin integ i(vsq) from=0 to=100n
if (qdd > 0 or qin > 0)
  echo "gate_cap_ff = 1e9"
else
  * per cell, with a sixteenth of the driver and its lines
  let cg = -(qdd + qin)/vecmax(v(vddq))*1e15/16
  let cg32 = 32*cg/1000
  echo "gate_cap_ff = $&cg"
  echo "gate_cap_32_pf = $&cg32"
end
meas tran qddt integ i(vddt) from=0 to=200n
meas tran qint integ i(vst) from=0 to=100n
if (qddt > 0 or qint > 0)
  echo "top_gate_cap_ff = 1e9"
  echo "gate_cap_34_pf = 1e9"
else
  let cgt = -(qddt + qint)/vecmax(v(vddt))*1e15
  let cg34 = (32*cg + 2*cgt)/1000
  echo "top_gate_cap_ff = $&cgt"
  echo "gate_cap_34_pf = $&cg34"
end
.endc

.end
