dac_driver hold: every unit plate held at a reference against its own off sampling switch

* All sixteen unit plates are held at vref while the input sits at 0 V, then at
* vrefn while it sits at vref. The off switches then leak their most into the held
* plates, and the whole sum runs through the shared enable devices, as in a
* conversion whose input crosses to the other end of full scale.

* references, each through its own small return; the drivers take nothing from VDD
vrefs vrefs 0 {vref}
rref vrefs vref 2
vrefns vrefns 0 0
rrefn vrefns vrefn 2

vdrv_en drv_en 0 {vdd}
vub ub 0 0
vfb fb 0 0
vin vin 0 0

* sampling switches off, gates where the sampling driver holds them
vngate ngate 0 0
vpgate pgate 0 {vref}

xdrv bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ ub ub ub ub ub ub ub ub ub ub ub ub ub ub ub ub
+ drv_en fp0 fp1 fp2 fp3 fp4 fp5 fb fb fb fb fb fb
+ vref vrefn 0 dac_driver

xs0 vin bot0 ngate pgate vref 0 sample_switch
xs1 vin bot1 ngate pgate vref 0 sample_switch
xs2 vin bot2 ngate pgate vref 0 sample_switch
xs3 vin bot3 ngate pgate vref 0 sample_switch
xs4 vin bot4 ngate pgate vref 0 sample_switch
xs5 vin bot5 ngate pgate vref 0 sample_switch
xs6 vin bot6 ngate pgate vref 0 sample_switch
xs7 vin bot7 ngate pgate vref 0 sample_switch
xs8 vin bot8 ngate pgate vref 0 sample_switch
xs9 vin bot9 ngate pgate vref 0 sample_switch
xs10 vin bot10 ngate pgate vref 0 sample_switch
xs11 vin bot11 ngate pgate vref 0 sample_switch
xs12 vin bot12 ngate pgate vref 0 sample_switch
xs13 vin bot13 ngate pgate vref 0 sample_switch
xs14 vin bot14 ngate pgate vref 0 sample_switch
xs15 vin bot15 ngate pgate vref 0 sample_switch

.csparam vdd_level={vdd} vref_level={vref}

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let drop = 0
foreach plate bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
  let drop = max(drop, v(vrefs) - v($plate))
end
let high_mv = 1e3*drop
let leak_ua = 1e6*i(vin)/16
echo "hold_high_mv = $&high_mv"
echo "leak_high_ua = $&leak_ua"
set high = $&high_mv

* every plate at vrefn, the input at vref
alter vub dc = $&vdd_level
alter vin dc = $&vref_level
op
let drop = 0
foreach plate bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
  let drop = max(drop, v($plate) - v(vrefns))
end
let low_mv = 1e3*drop
let leak_ua = -1e6*i(vin)/16
echo "hold_low_mv = $&low_mv"
echo "leak_low_ua = $&leak_ua"

* both sides' errors add in a conversion whose input crosses the range
let hold_mv = low_mv + $high
echo "hold_mv = $&hold_mv"
.endc
.end
