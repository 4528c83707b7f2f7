cdac settling, top-plate switch step and attenuation, one side

.include $ROOT/spice/cdac.spice

* supplies and references, each through its own small return
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 2
vrefns vrefns 0 0
rrefn vrefns vrefn 2
vcms vcms 0 {vcm}
rcm vcms vcm 10

* input from a 1 kohm source, 0.9 V in the first sample and 0.6 V in the second
vins vins 0 pwl(0 0.9 480n 0.9 481n 0.6)
rin vins vin 1k

* controls with 0.3 ns edges through 200 ohm, as from the controller's bridges
* sampling until 250 ns with the top switch opening at 225 ns, then the starting pattern.
* Unit 8 goes to vref at 300 ns and fine Cu to vrefn at 400 ns, and sampling restarts at 500 ns.
vsmpt smpts 0 pwl(0 {vdd} 225n {vdd} 225.3n 0 500n 0 500.3n {vdd} 725n {vdd} 725.3n 0)
rsmpt smpts smpt 200
vsmp smps 0 pwl(0 {vdd} 250n {vdd} 250.3n 0 500n 0 500.3n {vdd} 750n {vdd} 750.3n 0)
rsmp smps smp 200
vdrv_en drv_ens 0 pwl(0 0 250n 0 250.3n {vdd} 500n {vdd} 500.3n 0)
rdrv_en drv_ens drv_en 200
vub8 ub8s 0 pwl(0 {vdd} 300n {vdd} 300.3n 0)
rub8 ub8s ub8 200
vfb5 fb5s 0 pwl(0 0 400n 0 400.3n {vdd})
rfb5 fb5s fb5 200
vhi his 0 {vdd}
rhi his hi 200
vlo los 0 0
rlo los lo 200

* cdac with its top switch, 16 sampling gates with their driver and line, and an
* estimated comparator input
Xdac top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ lo lo lo lo lo lo lo lo ub8 hi hi hi hi hi hi hi
+ drv_en lo lo lo lo lo fb5 vref vrefn 0 cdac
Xtop top vcm smpt vdd 0 top_switch
Xsd smp ngate pgate vref 0 sample_driver
cw_ngate ngate 0 16f
cw_pgate pgate 0 16f
Xs0 vin bot0 ngate pgate vref 0 sample_switch
Xs1 vin bot1 ngate pgate vref 0 sample_switch
Xs2 vin bot2 ngate pgate vref 0 sample_switch
Xs3 vin bot3 ngate pgate vref 0 sample_switch
Xs4 vin bot4 ngate pgate vref 0 sample_switch
Xs5 vin bot5 ngate pgate vref 0 sample_switch
Xs6 vin bot6 ngate pgate vref 0 sample_switch
Xs7 vin bot7 ngate pgate vref 0 sample_switch
Xs8 vin bot8 ngate pgate vref 0 sample_switch
Xs9 vin bot9 ngate pgate vref 0 sample_switch
Xs10 vin bot10 ngate pgate vref 0 sample_switch
Xs11 vin bot11 ngate pgate vref 0 sample_switch
Xs12 vin bot12 ngate pgate vref 0 sample_switch
Xs13 vin bot13 ngate pgate vref 0 sample_switch
Xs14 vin bot14 ngate pgate vref 0 sample_switch
Xs15 vin bot15 ngate pgate vref 0 sample_switch
ccmp top 0 5f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(top) v(vcm) v(vref) v(vrefn) v(vin) v(bot0) v(bot15)
tran 1n 740n

* common-mode step at opening
let cm_step_mv = 1e9
meas tran va find v(top) at=224n
meas tran vb find v(top) at=248n
let cm_step_mv = (vb - va)*1000
echo "cm_step_mv = $&cm_step_mv"

* unit step, 32 LSB
let tau_unit_ns = 1e9
let settle_unit_ns = 1e9
meas tran u0 find v(top) at=299n
meas tran u1 find v(top) at=398n
let u63 = u0 + 0.632*(u1 - u0)
let uq = u1 - 0.41e-3
meas tran t63 when v(top)=u63 rise=1 from=299n
meas tran tq when v(top)=uq cross=last from=299n to=398n
let tau_unit_ns = (t63 - 300.15e-9)*1e9
let settle_unit_ns = (tq - 300.15e-9)*1e9
let att = 1e9
meas tran vr find v(vref) at=398n
meas tran vrn find v(vrefn) at=398n
let att = 16*(u1 - u0)/(vr - vrn)
echo "tau_unit_ns = $&tau_unit_ns"
echo "settle_unit_ns = $&settle_unit_ns"
echo "attenuation = $&att"

* fine Cu step
let tau_fine_ns = 1e9
meas tran f0 find v(top) at=399n
meas tran f1 find v(top) at=498n
let f63 = f0 + 0.632*(f1 - f0)
meas tran tf63 when v(top)=f63 fall=1 from=399n
let tau_fine_ns = (tf63 - 400.15e-9)*1e9
echo "tau_fine_ns = $&tau_fine_ns"

* top plate at the end of the second sample
let top_error_mv = 1e9
meas tran vt find v(top) at=724n
meas tran vc find v(vcm) at=724n
let top_error_mv = abs(vt - vc)*1000
echo "top_error_mv = $&top_error_mv"

* bottom plates at the end of the second sample, from vref and from vrefn
let bot_error_mv = 1e9
meas tran vi find v(vin) at=724n
meas tran vb0 find v(bot0) at=724n
meas tran vb15 find v(bot15) at=724n
let bot_error_mv = max(abs(vb0 - vi), abs(vb15 - vi))*1000
echo "bot_error_mv = $&bot_error_mv"
.endc

.end
