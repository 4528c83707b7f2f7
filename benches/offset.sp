hazel_sar offset: start-up trim search, then the trip point with the code held

.include $ROOT/spice/hazel_sar_ctrl.spice

* frame timing as in the dc bench
.param tclk=50n trst=210n
.param tframe0={trst + 40n + 24*tclk}
.param tconv=1u

* bisection on the DACs' low references: 8 units of each side sit at vrefn,
* so a step s moves the top plates apart by s*8Cu/Ctop
.param sspan=60m

vdd vdd 0 {vdd}
vref vref 0 {vref}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100
vstimp vrefnp 0 0
vstimn vrefnn 0 0

vclk clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+200p} {vdd})
rrst rst_src rst_n 1k

* top plates: both DACs held at the starting pattern, as during the trim search
vub_on ub_on 0 0
vub_off ub_off 0 {vdd}
vdrv drv 0 {vdd}
xdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ ub_on ub_on ub_on ub_on ub_on ub_on ub_on ub_on
+ ub_off ub_off ub_off ub_off ub_off ub_off ub_off ub_off
+ drv ub_on ub_on ub_on ub_on ub_on ub_on vref vrefnp vdd 0 cdac
xdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15
+ ub_on ub_on ub_on ub_on ub_on ub_on ub_on ub_on
+ ub_off ub_off ub_off ub_off ub_off ub_off ub_off ub_off
+ drv ub_on ub_on ub_on ub_on ub_on ub_on vref vrefnn vdd 0 cdac
xtp topp vcm smpt vdd 0 top_switch
xtn topn vcm smpt vdd 0 top_switch

xcmp topp topn clk en t4 t3 t2 t1 t0 cmp vref vdd 0 comparator
cw_cmp cmp 0 5f

xctrl clk rst_n cmp smp smpt drv_en en
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ un15 un14 un13 un12 un11 un10 un9 un8 un7 un6 un5 un4 un3 un2 un1 un0
+ fp5 fp4 fp3 fp2 fp1 fp0 fn5 fn4 fn3 fn2 fn1 fn0
+ tc4 tc3 tc2 tc1 tc0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid cal_done trim_limit
+ hazel_sar_ctrl

* trim lines follow the controller; for the untrimmed offset of the same
* sample the bench holds them at code 16 instead (vsel high)
vsel sel 0 0
bt4 t4 0 v = v(sel) > 0.5 ? {vdd} : v(tc4)
bt3 t3 0 v = v(sel) > 0.5 ? 0 : v(tc3)
bt2 t2 0 v = v(sel) > 0.5 ? 0 : v(tc2)
bt1 t1 0 v = v(sel) > 0.5 ? 0 : v(tc1)
bt0 t0 0 v = v(sel) > 0.5 ? 0 : v(tc0)

.save v(topp) v(topn) v(cmp) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(trim_limit) v(cal_done)

.csparam tf0={tframe0} tc={tclk} tend={tframe0 + 4*tconv}
.csparam vdd_level={vdd} vcm_level={vcm} span={sspan}

.control
set num_threads=1
let lsb_in = 2/1024
let half = vdd_level/2

* run to the end of the trim search
let tstop = tf0 + 200n
stop when time > $&tstop
tran 1n $&tend 0 5n uic
let n = length(time)
let code = 16*(v(tc4)[n-1] gt half) + 8*(v(tc3)[n-1] gt half) + 4*(v(tc2)[n-1] gt half) + 2*(v(tc1)[n-1] gt half) + (v(tc0)[n-1] gt half)
let limit = v(trim_limit)[n-1] gt half
let done = v(cal_done)[n-1] gt half

* frames 0..3: trimmed at vcm, vcm+25 mV, vcm-25 mV, then untrimmed at vcm
let trip = vector(4)
let frame = 0
while frame < 4
  let lo = -span
  let hi = span
  let vd_lo = -1
  let vd_hi = 1
  let step = 0
  while step < 9
    let tfr = tf0 + frame*1u
    * apply the trial just after the falling edge that opens decision cycle 5+step
    let tapply = tfr + (5 + step)*tc + 1n
    delete all
    stop when time > $&tapply
    resume
    let s = (lo + hi)/2
    alter vstimp dc = s/2
    alter vstimn dc = -s/2
    * input just before the latch edge
    let tlook = tapply + 23n
    delete all
    stop when time > $&tlook
    resume
    let n = length(time)
    let vd = v(topp)[n-1] - v(topn)[n-1]
    * decision, held by the output latch after the falling edge
    let tread = tapply + tc
    delete all
    stop when time > $&tread
    resume
    let n = length(time)
    let decision = v(cmp)[n-1] gt half
    if decision
      let hi = s
      let vd_hi = vd
    else
      let lo = s
      let vd_lo = vd
    end
    let step = step + 1
  end
  let trip[frame] = (vd_lo + vd_hi)/2

  * return the stimulus and set up the next frame while its decisions idle
  if frame eq 3
    * attenuation: a known step on the low references, plates still floating
    let n = length(time)
    let vd0 = v(topp)[n-1] - v(topn)[n-1]
    let s0 = s
    alter vstimp dc = span/2
    alter vstimn dc = -span/2
    let tgain = time[n-1] + 40n
    delete all
    stop when time > $&tgain
    resume
    let n = length(time)
    let gain = (v(topp)[n-1] - v(topn)[n-1] - vd0)/(span - s0)
  else
    alter vstimp dc = 0
    alter vstimn dc = 0
  end
  if frame eq 0
    alter vcm dc = vcm_level + 0.025
  end
  if frame eq 1
    alter vcm dc = vcm_level - 0.025
  end
  if frame eq 2
    alter vcm dc = vcm_level
    alter vsel dc = vdd_level
  end
  let frame = frame + 1
end

* converter LSB at the comparator: 16 Cu / Ctop = 2 * (8 Cu / Ctop)
let ratio = 2*gain
let lsb_cmp = lsb_in*ratio
let trimmed = trip[0]/lsb_cmp
let trimmed_hi = trip[1]/lsb_cmp
let trimmed_lo = trip[2]/lsb_cmp
let untrimmed = 1e3*trip[3]

if done = 0
  echo "offset: the trim search did not finish"
  let trimmed = 1000
end
echo "trim_code = $&code"
echo "trim_limit = $&limit"
echo "ratio = $&ratio"
echo "trimmed_lsb = $&trimmed"
echo "trimmed_vcm_hi_lsb = $&trimmed_hi"
echo "trimmed_vcm_lo_lsb = $&trimmed_lo"
echo "untrimmed_mv = $&untrimmed"
.endc
.end
