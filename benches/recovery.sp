hazel_sar recovery: first fine decision after a full-scale run of coarse decisions

.include $ROOT/spice/cdac.spice

* timing: the clock falls at k*50 ns and the latch fires 25 ns later; the
* top switch opens at the fourth rising edge and decisions start at 200 ns
.param tclk=50n tsample=200n

vdd vdd 0 {vdd}
vref vref 0 {vref}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* residue on the DACs' low references: 8 units of each side sit at vrefn,
* while the input is sampled on all 16, so a step s there moves the plates as
* an input of s/2 would and a quarter LSB of input is s = 2/1024/2
vstimp vrefnp 0 0
vstimn vrefnn 0 0

vclk clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
rclk clk_src clk 1k
vsmpt smpt_src 0 pwl(0 {vdd} {tsample - 25n} {vdd} {tsample - 25n + 200p} 0)
rsmpt smpt_src smpt 1k
ven en_src 0 pwl(0 0 {tsample} 0 {tsample + 200p} {vdd})
ren en_src en 1k

* unit lines in four groups of eight: units 0-7 of each side start at vref
* (line low), units 8-15 at vrefn (line high). A full-scale input of either
* sign is eight units moved on each side, set by the control section between
* edges and reaching the drivers through 1 kohm and the lines' wire load.
vpa pa_src 0 0
vpb pb_src 0 {vdd}
vna na_src 0 0
vnb nb_src 0 {vdd}
rpa pa_src pa 1k
rpb pb_src pb 1k
rna na_src na 1k
rnb nb_src nb 1k
cpa pa 0 32f
cpb pb 0 32f
cna na 0 32f
cnb nb 0 32f

vdrv drv 0 {vdd}
xdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ pa pa pa pa pa pa pa pa pb pb pb pb pb pb pb pb
+ drv 0 0 0 0 0 0 vref vrefnp 0 cdac
xdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15
+ na na na na na na na na nb nb nb nb nb nb nb nb
+ drv 0 0 0 0 0 0 vref vrefnn 0 cdac
xtp topp vcm smpt vdd 0 top_switch
xtn topn vcm smpt vdd 0 top_switch

* comparator at mid trim code after calibration
xcmp topp topn clk en 0 vdd 0 0 0 0 vdd cmp vref vdd 0 comparator
* wire to the controller, estimate
cw_cmp cmp 0 5f

.save v(cmp) v(xcmp.op) v(xcmp.on) v(topp) v(topn)

.csparam tc={tclk} tfirst={tsample} vdd_level={vdd}

.control
set num_threads=1
let lsb_in = 2/1024
let quarter = lsb_in/2
let half = vdd_level/2
let tnext = tfirst + 1n
stop when time > $&tnext
tran 100p 10u 0 1n uic

* static trip point: fourteen halvings of a +-16 mV window at small inputs
let t_edge = tfirst
let lo = -16m
let hi = 16m
let seen_lo = 0
let seen_hi = 0
let step = 0
while step < 14
  let s = (lo + hi)/2
  alter vstimp dc = s/2
  alter vstimn dc = -s/2
  let t_edge = t_edge + tc
  let tnext = t_edge + 1n
  delete all
  stop when time > $&tnext
  resume
  let n = length(time)
  if v(cmp)[n-1] gt half
    let hi = s
    let seen_hi = 1
  else
    let lo = s
    let seen_lo = 1
  end
  let step = step + 1
end
let trip = (lo + hi)/2

* cases: rested at +q and -q, then full scale of each sign followed by a
* residue of the other sign and of the same sign, each after eight lead-in
* decisions
let od_sign = vector(6)
let res_sign = vector(6)
let od_sign[0] = 0
let res_sign[0] = 1
let od_sign[1] = 0
let res_sign[1] = -1
let od_sign[2] = 1
let res_sign[2] = -1
let od_sign[3] = 1
let res_sign[3] = 1
let od_sign[4] = -1
let res_sign[4] = 1
let od_sign[5] = -1
let res_sign[5] = -1
let correct = vector(6)
let t_latch = vector(6)
let lead_in = 8

let case = 0
while case < 6
  alter vstimp dc = (trip + res_sign[case]*quarter)/2
  alter vstimn dc = -(trip + res_sign[case]*quarter)/2
  let cycle = 0
  while cycle le lead_in
    * full scale for the lead-in decisions, then back to the starting pattern
    * at the falling edge before the test decision
    let up = 0
    let down = 0
    if cycle lt lead_in
      let up = od_sign[case] gt 0
      let down = od_sign[case] lt 0
    end
    if up
      alter vpb dc = 0
      alter vna dc = vdd_level
    else
      alter vpb dc = vdd_level
      alter vna dc = 0
    end
    if down
      alter vpa dc = vdd_level
      alter vnb dc = 0
    else
      alter vpa dc = 0
      alter vnb dc = vdd_level
    end
    let t_latch[case] = t_edge + 0.5*tc
    let t_edge = t_edge + tc
    let tnext = t_edge + 1n
    delete all
    stop when time > $&tnext
    resume
    let cycle = cycle + 1
  end
  let n = length(time)
  let decision = v(cmp)[n-1] gt half
  let correct[case] = decision eq (res_sign[case] gt 0)
  let case = case + 1
end

* preamplifier output, its common mode and the plates at each test
* decision's latch edge
let pre = v(xcmp.op) - v(xcmp.on)
let pre_cm = (v(xcmp.op) + v(xcmp.on))/2
let plates = v(topp) - v(topn)
let index = vector(length(time))
let pre_mv = vector(6)
let cm_mv = vector(6)
let plates_mv = vector(6)
let case = 0
while case < 6
  let tl = t_latch[case]
  let k = vecmax((time le tl)*index)
  let w = (tl - time[k])/(time[k+1] - time[k])
  let pre_mv[case] = 1e3*(pre[k] + w*(pre[k+1] - pre[k]))
  let cm_mv[case] = 1e3*(pre_cm[k] + w*(pre_cm[k+1] - pre_cm[k]))
  let plates_mv[case] = 1e3*(plates[k] + w*(plates[k+1] - plates[k]))
  let case = case + 1
end

* memory: the test decision's preamplifier output against the rested one at
* the same residue, referred to the input through the rested +-q difference
let swing = pre_mv[0] - pre_mv[1]
let error_mv = vector(4)
let error_mv[0] = abs(pre_mv[2] - pre_mv[1])
let error_mv[1] = abs(pre_mv[3] - pre_mv[0])
let error_mv[2] = abs(pre_mv[4] - pre_mv[0])
let error_mv[3] = abs(pre_mv[5] - pre_mv[1])
let memory = 0.5*vecmax(error_mv)/abs(swing)

* the same comparison for the plates (DAC settling and charge) and for the
* preamplifier's output common mode
let plate_error = vector(4)
let plate_error[0] = abs(plates_mv[2] - plates_mv[1])
let plate_error[1] = abs(plates_mv[3] - plates_mv[0])
let plate_error[2] = abs(plates_mv[4] - plates_mv[0])
let plate_error[3] = abs(plates_mv[5] - plates_mv[1])
let plate_swing = plates_mv[0] - plates_mv[1]
let plates_lsb = 0.5*vecmax(plate_error)/abs(plate_swing)
let cm_shift = vector(4)
let cm_shift[0] = cm_mv[2] - cm_mv[1]
let cm_shift[1] = cm_mv[3] - cm_mv[0]
let cm_shift[2] = cm_mv[4] - cm_mv[0]
let cm_shift[3] = cm_mv[5] - cm_mv[1]
let cm_low = vecmin(cm_shift)
let cm_high = vecmax(cm_shift)
let cm_rested = cm_mv[0]

let offset = trip/(2*lsb_in)
let bracketed = seen_lo & seen_hi
let rested_pos = correct[0]
let rested_neg = correct[1]
let pos_to_neg = correct[2]
let pos_to_pos = correct[3]
let neg_to_pos = correct[4]
let neg_to_neg = correct[5]
let pre_rested_pos = pre_mv[0]
let pre_rested_neg = pre_mv[1]
let pre_pos_to_neg = pre_mv[2]
let pre_pos_to_pos = pre_mv[3]
let pre_neg_to_pos = pre_mv[4]
let pre_neg_to_neg = pre_mv[5]
let all_correct = correct[2] & correct[3] & correct[4] & correct[5]

echo "trip_bracketed = $&bracketed"
echo "offset_lsb = $&offset"
echo "rested_pos = $&rested_pos"
echo "rested_neg = $&rested_neg"
echo "pos_to_neg = $&pos_to_neg"
echo "pos_to_pos = $&pos_to_pos"
echo "neg_to_pos = $&neg_to_pos"
echo "neg_to_neg = $&neg_to_neg"
echo "preamp_rested_pos_mv = $&pre_rested_pos"
echo "preamp_rested_neg_mv = $&pre_rested_neg"
echo "preamp_pos_to_neg_mv = $&pre_pos_to_neg"
echo "preamp_pos_to_pos_mv = $&pre_pos_to_pos"
echo "preamp_neg_to_pos_mv = $&pre_neg_to_pos"
echo "preamp_neg_to_neg_mv = $&pre_neg_to_neg"
echo "memory_lsb = $&memory"
echo "plates_lsb = $&plates_lsb"
echo "preamp_cm_rested_mv = $&cm_rested"
echo "preamp_cm_shift_low_mv = $&cm_low"
echo "preamp_cm_shift_high_mv = $&cm_high"
echo "recovered = $&all_correct"
.endc
.end
