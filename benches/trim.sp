comparator trim bank: step and range in converter LSB

vdd vdd 0 {vdd}
vref vref 0 {vref}

* comparator inputs, held through a bias resistor far slower than one decision
vinp srcp 0 {vcm}
vinn srcn 0 {vcm}
rbp srcp top_p 10meg
rbn srcn top_n 10meg

* capacitor arrays as the comparator's input load, bottom plates at vref through
* a source impedance; side P steps its 16 units to 0 V (vrefn) at 30 ns for the
* attenuation. The DAC drivers only hold these levels, so the bench leaves them out.
vbp bp_src 0 pwl(0 {vref} 30n {vref} 30.2n 0)
rbp0 bp_src bp0 200
rfp vref fp 1k
rhn vref hn 1k
xdacp top_p bp0 bp0 bp0 bp0 bp0 bp0 bp0 bp0 bp0 bp0 bp0 bp0 bp0 bp0 bp0 bp0
+ fp fp fp fp fp fp 0 cdac_array
xdacn top_n hn hn hn hn hn hn hn hn hn hn hn hn hn hn hn hn
+ hn hn hn hn hn hn 0 cdac_array

* one decision: latch clock edge at 0.5 ns, read 7.5 ns later
vclk clksrc 0 pulse(0 {vdd} 0.5n 200p 200p 20n 50n)
rclk clksrc clk 1k
ven en 0 {vdd}

vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut top_p top_n clk en 0 t4 t3 t2 t1 t0 vdd out vref vdd 0 comparator
* wire to the controller, estimate
cout out 0 5f

.csparam vdd_level={vdd} vcm_level={vcm}

* start the output latch low, so the operating point of each trial is not metastable
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save top_p bp0 out

* attenuation from bottom plates to the top plate
tran 100p 35n
meas tran vt0 find v(top_p) at=29n
meas tran vt1 find v(top_p) at=34n
meas tran vb0 find v(bp0) at=29n
meas tran vb1 find v(bp0) at=34n
let ratio = (vt1 - vt0)/(vb1 - vb0)
set ratio_kept = $&ratio
destroy all
let ratio = $ratio_kept
let lsb_cmp = 2/1024*ratio

* trip point of every code: ten halvings of a wide window for code 0, then seven
* of a window from 0.75 mV below to 3.5 mV above the previous trip point
let half = vdd_level/2
let trip = vector(32)
let edge = 0
let code = 0
while code < 32
  let b = code
  let bit = 4
  while bit >= 0
    let w = 2^bit
    let q = floor(b/w)
    let level = vdd_level*q
    let b = b - w*q
    if bit = 4
      alter vt4 dc = level
    end
    if bit = 3
      alter vt3 dc = level
    end
    if bit = 2
      alter vt2 dc = level
    end
    if bit = 1
      alter vt1 dc = level
    end
    if bit = 0
      alter vt0 dc = level
    end
    let bit = bit - 1
  end

  if code = 0
    let lo = -40m
    let hi = 40m
  else
    let lo = trip[code - 1] - 0.75m
    let hi = trip[code - 1] + 3.5m
  end
  let lo0 = lo
  let hi0 = hi
  let steps = 7
  if code = 0
    let steps = 10
  end
  let step = 0
  while step < steps
    let vd = (lo + hi)/2
    alter vinp dc = vcm_level + vd/2
    alter vinn dc = vcm_level - vd/2
    tran 200p 8n 0 100p
    let n = length(time)
    if v(out)[n-1] > half
      let hi = vd
    else
      let lo = vd
    end
    destroy all
    let step = step + 1
  end
  if lo = lo0 | hi = hi0
    let edge = 1
  end
  let trip[code] = (lo + hi)/2
  let code = code + 1
end

* trip points, for the log
let trip_mv = 1e3*trip
print trip_mv

* figures in converter LSB at the comparator
let delta = trip[1,31] - trip[0,30]
let step_lsb = vecmax(abs(delta))/lsb_cmp
let step_min_lsb = vecmin(abs(delta))/lsb_cmp
let range_neg = 1e3*trip[0]
let range_pos = 1e3*trip[31]
let range_lsb = -trip[0]/lsb_cmp
if trip[31] < -trip[0]
  let range_lsb = trip[31]/lsb_cmp
end
if edge = 1 | trip[31] < trip[0]
  echo "trim: a trip point left its search window or the polarity is reversed"
  let step_lsb = 1000
  let range_lsb = -1000
end
echo "ratio = $&ratio"
echo "step_lsb = $&step_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "range_neg_mv = $&range_neg"
echo "range_pos_mv = $&range_pos"
echo "range_lsb = $&range_lsb"
.endc
.end
