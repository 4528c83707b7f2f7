dac_driver settling: every plate a full 1 V step into one 70 fF unit

* references, each through its own small return; the drivers take nothing from VDD
vrefs vrefs 0 {vref}
rref vrefs vref 2
vrefns vrefns 0 0
rrefn vrefns vrefn 2
vtop top 0 {vcm}

* Sampling stand-in: until 15 ns the plates of units 0-7 are held at 0 V and those of
* units 8-15 at vref, so the enable edge at 20 ns moves every unit plate by a full
* step, eight at once through each shared enable device. The fine drivers are not
* gated by the enable and step only with their controls.
vsmp smp 0 pwl(0 {vdd} 15n {vdd} 15.3n 0)
vlow low 0 0
vhigh high 0 {vref}
.model hold sw vt={vdd/2} vh=0.1 ron=50 roff=1e12
shold0 bot0 low smp 0 hold
shold1 bot1 low smp 0 hold
shold2 bot2 low smp 0 hold
shold3 bot3 low smp 0 hold
shold4 bot4 low smp 0 hold
shold5 bot5 low smp 0 hold
shold6 bot6 low smp 0 hold
shold7 bot7 low smp 0 hold
shold8 bot8 high smp 0 hold
shold9 bot9 high smp 0 hold
shold10 bot10 high smp 0 hold
shold11 bot11 high smp 0 hold
shold12 bot12 high smp 0 hold
shold13 bot13 high smp 0 hold
shold14 bot14 high smp 0 hold
shold15 bot15 high smp 0 hold

* controls with 0.3 ns edges through 200 ohm each, as from the controller's bridges.
* Every unit and fine plate flips at 60 ns and flips back at 100 ns.
vdrv_en drv_ens 0 pwl(0 0 20n 0 20.3n {vdd})
rdrv_en drv_ens drv_en 200
va as 0 pwl(0 0 60n 0 60.3n {vdd} 100n {vdd} 100.3n 0)
vb bs 0 pwl(0 {vdd} 60n {vdd} 60.3n 0 100n 0 100.3n {vdd})
rub0 as ub0 200
rub1 as ub1 200
rub2 as ub2 200
rub3 as ub3 200
rub4 as ub4 200
rub5 as ub5 200
rub6 as ub6 200
rub7 as ub7 200
rub8 bs ub8 200
rub9 bs ub9 200
rub10 bs ub10 200
rub11 bs ub11 200
rub12 bs ub12 200
rub13 bs ub13 200
rub14 bs ub14 200
rub15 bs ub15 200
rfb0 as fb0 200
rfb1 as fb1 200
rfb2 as fb2 200
rfb3 bs fb3 200
rfb4 bs fb4 200
rfb5 bs fb5 200

xdrv bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ drv_en fp0 fp1 fp2 fp3 fp4 fp5 fb0 fb1 fb2 fb3 fb4 fb5
+ vref vrefn 0 dac_driver

* one unit capacitor on every plate, its top plate at vcm
xc0 top bot0 cap_cmim w=6.78e-6 l=6.78e-6
xc1 top bot1 cap_cmim w=6.78e-6 l=6.78e-6
xc2 top bot2 cap_cmim w=6.78e-6 l=6.78e-6
xc3 top bot3 cap_cmim w=6.78e-6 l=6.78e-6
xc4 top bot4 cap_cmim w=6.78e-6 l=6.78e-6
xc5 top bot5 cap_cmim w=6.78e-6 l=6.78e-6
xc6 top bot6 cap_cmim w=6.78e-6 l=6.78e-6
xc7 top bot7 cap_cmim w=6.78e-6 l=6.78e-6
xc8 top bot8 cap_cmim w=6.78e-6 l=6.78e-6
xc9 top bot9 cap_cmim w=6.78e-6 l=6.78e-6
xc10 top bot10 cap_cmim w=6.78e-6 l=6.78e-6
xc11 top bot11 cap_cmim w=6.78e-6 l=6.78e-6
xc12 top bot12 cap_cmim w=6.78e-6 l=6.78e-6
xc13 top bot13 cap_cmim w=6.78e-6 l=6.78e-6
xc14 top bot14 cap_cmim w=6.78e-6 l=6.78e-6
xc15 top bot15 cap_cmim w=6.78e-6 l=6.78e-6
xcf0 top fp0 cap_cmim w=6.78e-6 l=6.78e-6
xcf1 top fp1 cap_cmim w=6.78e-6 l=6.78e-6
xcf2 top fp2 cap_cmim w=6.78e-6 l=6.78e-6
xcf3 top fp3 cap_cmim w=6.78e-6 l=6.78e-6
xcf4 top fp4 cap_cmim w=6.78e-6 l=6.78e-6
xcf5 top fp5 cap_cmim w=6.78e-6 l=6.78e-6

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(bot0) v(bot1) v(bot2) v(bot3) v(bot4) v(bot5) v(bot6) v(bot7) v(bot8) v(bot9) v(bot10) v(bot11) v(bot12) v(bot13) v(bot14) v(bot15) v(fp0) v(fp1) v(fp2) v(fp3) v(fp4) v(fp5)
tran 20p 140n 0 20p

* Each plate's settled level is its value 39.5 ns after the edge. The settling time
* runs from the middle of the control's source edge to the first sample after the
* plate last stood more than 1/4 LSB (0.49 mV) from that level.
let tol = 0.49e-3
let index = vector(length(time))
let edges = vector(3)
let edges[0] = 20.15n
let edges[1] = 60.15n
let edges[2] = 100.15n
let step_min = 1e9

* unit plates: enable edge, flip and flip back
let settle = vector(3)
foreach plate bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
  let w = v($plate)
  let case = 0
  while case < 3
    let t0 = edges[case]
    let k0 = vecmax((time le t0)*index)
    let k1 = vecmax((time le t0 + 39.5n)*index)
    let level = w[k1]
    let step_min = min(step_min, abs(level - w[k0]))
    let outside = (abs(w - level) gt tol)*(time ge t0)*(time le t0 + 39.5n)
    let k = vecmax(outside*index)
    let settle[case] = max(settle[case], 1e9*(time[k+1] - t0))
    let case = case + 1
  end
end

* fine plates: flip and flip back
let fine_ns = 0
foreach plate fp0 fp1 fp2 fp3 fp4 fp5
  let w = v($plate)
  let case = 1
  while case < 3
    let t0 = edges[case]
    let k0 = vecmax((time le t0)*index)
    let k1 = vecmax((time le t0 + 39.5n)*index)
    let level = w[k1]
    let step_min = min(step_min, abs(level - w[k0]))
    let outside = (abs(w - level) gt tol)*(time ge t0)*(time le t0 + 39.5n)
    let k = vecmax(outside*index)
    let fine_ns = max(fine_ns, 1e9*(time[k+1] - t0))
    let case = case + 1
  end
end

let enable_ns = settle[0]
let flip_ns = settle[1]
let back_ns = settle[2]
let settle_ns = max(vecmax(settle), fine_ns)
echo "enable_settle_ns = $&enable_ns"
echo "flip_settle_ns = $&flip_ns"
echo "back_settle_ns = $&back_ns"
echo "fine_settle_ns = $&fine_ns"
echo "step_min_v = $&step_min"
echo "settle_ns = $&settle_ns"
.endc

.end
