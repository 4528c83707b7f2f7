* offset bench body: the deck sets common_mode_frames (0 or 1) before including it

.include $ROOT/spice/hazel_sar_ctrl.spice

* the trim search ends at the falling edge tframe0
.include $ROOT/benches/frame_timing.inc

* bisection on the DACs' low references: 8 units of each side sit at vrefn,
* so a step s moves the top plates apart by s*8Cu/Ctop, and a step on both
* moves them together
.param trimmed_span=8m untrimmed_span=28m widest_span=60m
* 8Cu/Ctop, only to set the common-mode steps
.param plate_gain_estimate=0.375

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

* top plates: both capacitor arrays at the starting pattern, as during the
* trim search, with the bottom plates held through 1 kohm. The DAC drivers
* only hold these levels here, so the bench leaves them out.
rhi_p vref hip 1k
rlo_p vrefnp lop 1k
rhi_n vref hin 1k
rlo_n vrefnn lon 1k
xdacp topp hip hip hip hip hip hip hip hip lop lop lop lop lop lop lop lop
+ hip hip hip hip hip hip 0 cdac_array
xdacn topn hin hin hin hin hin hin hin hin lon lon lon lon lon lon lon lon
+ hin hin hin hin hin hin 0 cdac_array
xtp topp vcm smpt_top vdd 0 top_switch
xtn topn vcm smpt_top vdd 0 top_switch

xcmp topp topn clk en_cmp 0 t4 t3 t2 t1 t0 cal_done cmp vref vdd 0 comparator
cw_cmp cmp 0 5f

* The controller's clock stops once calibration is done: its conversion
* frames after that drive nothing here and cost a fifth of the run.
bclk_ctrl clk_ctrl 0 v = v(clk)*(1 - min(max(v(cal_done)/{vdd}, 0), 1))
* continuous conversion without tracking
vtrack track 0 0
vcont cont 0 {vdd}
vstart start 0 0
xctrl clk_ctrl rst_n cmp track cont start smp smpt drv_en en
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ un15 un14 un13 un12 un11 un10 un9 un8 un7 un6 un5 un4 un3 un2 un1 un0
+ fp5 fp4 fp3 fp2 fp1 fp0 fn5 fn4 fn3 fn2 fn1 fn0
+ tc4 tc3 tc2 tc1 tc0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid cal_done trim_limit busy pd
+ hazel_sar_ctrl

* trim lines follow the controller; for the untrimmed offset of the same
* sample the bench holds them at code 16 instead (vsel high)
vsel sel 0 0
bt4 t4 0 v = v(sel) > 0.5 ? {vdd} : v(tc4)
bt3 t3 0 v = v(sel) > 0.5 ? 0 : v(tc3)
bt2 t2 0 v = v(sel) > 0.5 ? 0 : v(tc2)
bt1 t1 0 v = v(sel) > 0.5 ? 0 : v(tc1)
bt0 t0 0 v = v(sel) > 0.5 ? 0 : v(tc0)

* Once calibration is done the bench, not the controller's conversion frames,
* drives the top switches and the comparator enable, so that the plates are
* sampled once and the comparator decides on every cycle. The bench levels
* change between edges and reach the gates through 1 kohm.
vsmpt_bench smpt_bench_src 0 {vdd}
rsmpt_bench smpt_bench_src smpt_bench 1k
csmpt_bench smpt_bench 0 100f
ven_bench en_bench_src 0 0
ren_bench en_bench_src en_bench 1k
cen_bench en_bench 0 100f
* The hand-over follows the 100 ps edge of cal_done instead of jumping at its
* midpoint, because a step in en_cmp there stopped two runs in 60 with
* "timestep too small".
bsmpt smpt_top 0 v = v(smpt_bench)*min(max(v(cal_done)/{vdd}, 0), 1) + v(smpt)*(1 - min(max(v(cal_done)/{vdd}, 0), 1))
ben en_cmp 0 v = v(en_bench)*min(max(v(cal_done)/{vdd}, 0), 1) + v(en)*(1 - min(max(v(cal_done)/{vdd}, 0), 1))

* A tighter current tolerance than sign-off's: with the drawn array and switches one
* mismatch sample in 20 stopped with "timestep too small" in its first latch decision
.options abstol=1e-13

.save v(topp) v(topn) v(cmp) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(trim_limit) v(cal_done)

.csparam tf0={tframe0} tc={tclk} cm={common_mode_frames}
.csparam vdd_level={vdd}
.csparam span_trimmed={trimmed_span} span_untrimmed={untrimmed_span}
.csparam span_widest={widest_span} plate_gain={plate_gain_estimate}

.control
set num_threads=1
let lsb_in = 2/1024
let half = vdd_level/2

* reset and trim search, up to the falling edge that ends it
let tnext = tf0 + 1n
stop when time > $&tnext
tran 1n 20u 0 5n uic
let n = length(time)

* frames: 0 trimmed at vcm, 1 untrimmed (code 16) on the same sample,
* 2 and 3 trimmed at a top-plate common mode 25 mV above and below; the
* offset deck runs 0 and 1, the common-mode deck 0, 2 and 3
let code = 16*(v(tc4)[n-1] gt half) + 8*(v(tc3)[n-1] gt half) + 4*(v(tc2)[n-1] gt half) + 2*(v(tc1)[n-1] gt half) + (v(tc0)[n-1] gt half)
let t_lo = vector(4)
let t_hi = vector(4)
let s_lo = vector(4)
let s_hi = vector(4)
let bracketed = vector(4)
let wanted = vector(4)
let wanted[0] = 1
let wanted[1] = 1 - cm
let wanted[2] = cm
let wanted[3] = cm
let shift = 0
let t_edge = tf0
let frame = 0
while frame < 4
  if wanted[frame]
    let center = 0
    let span = span_trimmed
    let steps_needed = 7
    let search = 1
    if frame eq 0
      * the plates have sat at vcm through the trim search; the top switch
      * opens at the rising edge half a cycle before the first trial, as in
      * the controller's frames
      let tnext = t_edge + 0.5*tc + 1n
      delete all
      stop when time > $&tnext
      resume
      alter vsmpt_bench dc = 0
      let t_edge = t_edge + tc
    end
    if frame eq 1
      let span = span_untrimmed
      let steps_needed = 9
      if code eq 16
        * the trimmed search already ran at code 16
        let search = 0
        let t_lo[1] = t_lo[0]
        let t_hi[1] = t_hi[0]
        let bracketed[1] = bracketed[0]
      else
        alter vsel dc = vdd_level
      end
    end
    if frame eq 2
      alter vsel dc = 0
    end
    if frame ge 2
      * the plates move together by the common-mode shift on both low
      * references; the search repeats frame 0's window, so a trip point that
      * does not move with the common mode sees the same trials
      let shift = 0.025/plate_gain
      if frame eq 3
        let shift = -shift
      end
    end

    let lo = center - span
    let hi = center + span
    if frame ge 1 & search
      * after a change of trim code or common mode the comparator idles for
      * two cycles at the first trial's input before it decides again, because
      * the first decision straight after such a step can come out wrong
      alter ven_bench dc = 0
      alter vstimp dc = shift + (lo + hi)/4
      alter vstimn dc = shift - (lo + hi)/4
      let t_edge = t_edge + 2*tc
      let tnext = t_edge + 1n
      delete all
      stop when time > $&tnext
      resume
    end
    let seen_lo = 0
    let seen_hi = 0
    let step = 0
    let last = 1 - search
    while last eq 0
      * trial just after the falling edge, decided at the next rising edge and
      * read once the following falling edge has reset the latch
      let s = (lo + hi)/2
      alter vstimp dc = shift + s/2
      alter vstimn dc = shift - s/2
      alter ven_bench dc = vdd_level
      let tlook = t_edge + 0.5*tc - 1n
      let t_edge = t_edge + tc
      let tnext = t_edge + 1n
      delete all
      stop when time > $&tnext
      resume
      let n = length(time)
      let decision = v(cmp)[n-1] gt half
      if decision
        let hi = s
        let seen_hi = 1
        let t_hi[frame] = tlook
        let s_hi[frame] = s
      else
        let lo = s
        let seen_lo = 1
        let t_lo[frame] = tlook
        let s_lo[frame] = s
      end
      let step = step + 1

      * a trip point outside the window moves the window out on that side
      * and starts the count again
      if step ge steps_needed
        let last = 1
        if seen_hi eq 0
          let lo = hi
          let hi = hi + 2*span
        end
        if seen_lo eq 0
          let hi = lo
          let lo = lo - 2*span
        end
        if seen_lo eq 0 | seen_hi eq 0
          let last = 0
          let step = 0
        end
        if hi gt span_widest | lo lt -span_widest
          let last = 1
        end
      end
    end
    if search
      let bracketed[frame] = seen_lo & seen_hi
    end
  end
  let frame = frame + 1
end

* attenuation: a known step on the low references, the comparator idle,
* against the plates before the last latch edge
alter ven_bench dc = 0
let s_step = s + span_widest
alter vstimp dc = shift + s_step/2
alter vstimn dc = shift - s_step/2
let tnext = t_edge + tc - 5n
delete all
stop when time > $&tnext
resume
let n = length(time)
let vdiff = v(topp) - v(topn)
let k = vecmax((time le tlook)*vector(n))
let vd_before = vdiff[k] + (tlook - time[k])/(time[k+1] - time[k])*(vdiff[k+1] - vdiff[k])
let gain = (vdiff[n-1] - vd_before)/span_widest

* flags as the controller holds them
let limit = v(trim_limit)[n-1] gt half
let done = v(cal_done)[n-1] gt half

* top-plate difference just before the latch edges that bracket each trip
let vdiff = v(topp) - v(topn)
let index = vector(length(time))
let trip = vector(4)
let frame = 0
while frame < 4
  if wanted[frame]
    let tl = t_lo[frame]
    let k = vecmax((time le tl)*index)
    let vd_lo = vdiff[k] + (tl - time[k])/(time[k+1] - time[k])*(vdiff[k+1] - vdiff[k])
    let th = t_hi[frame]
    let k = vecmax((time le th)*index)
    let vd_hi = vdiff[k] + (th - time[k])/(time[k+1] - time[k])*(vdiff[k+1] - vdiff[k])
    let trip[frame] = (vd_lo + vd_hi)/2
  end
  let frame = frame + 1
end

* converter LSB at the comparator: 16 Cu / Ctop = 2 * (8 Cu / Ctop)
let ratio = 2*gain
let lsb_cmp = lsb_in*ratio
let trimmed = trip[0]/lsb_cmp
let untrimmed = 1e3*trip[1]
let trimmed_hi = trip[2]/lsb_cmp
let trimmed_lo = trip[3]/lsb_cmp

* a trip point outside the widest window prints 1000
if bracketed[1] = 0
  let untrimmed = 1000
end
if bracketed[2] = 0
  let trimmed_hi = 1000
end
if bracketed[3] = 0
  let trimmed_lo = 1000
end
if done = 0 | bracketed[0] = 0
  echo "offset: the trim search did not finish or the trimmed trip point lies outside the widest window"
  let trimmed = 1000
end
let cm_shift = abs(trimmed_hi - trimmed)
if abs(trimmed_lo - trimmed) gt cm_shift
  let cm_shift = abs(trimmed_lo - trimmed)
end
echo "trim_code = $&code"
echo "trim_limit = $&limit"
echo "ratio = $&ratio"
echo "trimmed_lsb = $&trimmed"
if cm eq 0
  echo "untrimmed_mv = $&untrimmed"
else
  echo "trimmed_vcm_hi_lsb = $&trimmed_hi"
  echo "trimmed_vcm_lo_lsb = $&trimmed_lo"
  echo "cm_shift_lsb = $&cm_shift"
end
.endc
