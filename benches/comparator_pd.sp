comparator power-down current and wake-up for 1 mV

* supplies: the copy under test has its own, so its current is read alone
vdd vdd 0 {vdd}
vref vref 0 {vref}
vddm vddm 0 {vdd}
vrefm vrefm 0 {vref}

* Four decisions, power-down at 200 ns, wake at twake. The input alternates
* -1 mV, +1 mV, ... on every clock, changing in the low half, and the first
* decision after the wake is on -1 mV.
.param vstep=0.5m twake=3.2u
vinp srcp 0 pulse({vcm-vstep} {vcm+vstep} 50n 200p 200p 49.8n 100n)
vinn srcn 0 pulse({vcm+vstep} {vcm-vstep} 50n 200p 200p 49.8n 100n)

* top plates, driven through the DAC source impedance
rsp srcp top_p 1k
rsn srcn top_n 1k
xctp top_p 0 cap_cmim w=28.2u l=28.2u m=1
xctn top_n 0 cap_cmim w=28.2u l=28.2u m=1

* clock, 20 MHz, 200 ps edges, 1 kohm source; it keeps running while powered down
vclk clksrc 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
rclk clksrc clk 1k

* pd and en change together at falling clock edges, as the controller's outputs do
vpd pdsrc 0 pwl(0 0 200n 0 200.2n {vdd} {twake} {vdd} {twake+0.2n} 0)
rpd pdsrc pd 1k
ven ensrc 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 {twake} 0 {twake+0.2n} {vdd})
ren ensrc en 1k

* Device under test at mid code 16 with cal_done low, as in the decision time
* bench. The second copy has its inputs crossed, so that at every decision one
* copy sees +1 mV and the other -1 mV.
xdut top_p top_n clk en pd vdd 0 0 0 0 0 out vref vdd 0 comparator
cout out 0 5f
xmir top_n top_p clk en pd vddm 0 0 0 0 0 outm vrefm vddm 0 comparator
coutm outm 0 5f

.control
set num_threads=1
save vdd clk pd out outm xdut.op xdut.on vdd#branch vref#branch
tran 1n 3.7u

meas tran vsup find v(vdd) at=1n
let half = vsup/2

* Powered-down current of the copy under test over the last 20 clocks before the
* wake, and over the 20 before those, which shows how far it is still falling
* as the floating preamplifier nodes drift. The two currents are added as
* magnitudes, so that current pushed back into vref cannot hide current drawn
* from vdd.
let idd = 1
let iref = 1
let idd_early = 1
let iref_early = 1
meas tran idd avg i(vdd) from=2.15u to=3.15u
meas tran iref avg i(vref) from=2.15u to=3.15u
meas tran idd_early avg i(vdd) from=1.15u to=2.15u
meas tran iref_early avg i(vref) from=1.15u to=2.15u
let pd_vdd = -1e9*idd
let pd_vref = -1e9*iref
let pd_current = 1e9*(abs(idd) + abs(iref))
let pd_early = 1e9*(abs(idd_early) + abs(iref_early))
echo "pd_vdd_na = $&pd_vdd"
echo "pd_vref_na = $&pd_vref"
echo "pd_early_na = $&pd_early"
echo "pd_current_na = $&pd_current"

* preamplifier outputs 0.5 ns before the last two edges ahead of the power-down
let dpre = v(xdut.op) - v(xdut.on)
let dminus = 0
let dplus = 0
meas tran dminus find dpre at=124.5n
meas tran dplus find dpre at=174.5n

* Decisions after the wake. A decision is right when both copies hold the right
* level 10 ns after the clock edge, the decision time row's limit. Its decision
* time is the later of the two output crossings; a copy that does not cross
* already held the right level.
let tpd = -1
meas tran tpd when v(pd)=half fall=1 td=1u
let decisions = 8
let edge = 0*vector(decisions)
let right = 0*vector(decisions)
let delay = 0*vector(decisions)
let ratio = 0*vector(decisions)
let j = 0
while j < decisions
  let tfind = tpd + 10n + 50n*j
  let te = -1
  meas tran te when v(clk)=half rise=1 td=$&tfind
  let edge[j] = te
  let ts = te + 10n
  let tp = te - 0.5n
  meas tran dj find dpre at=$&tp
  if j = 2*floor(j/2)
    let ratio[j] = dj/dminus
  else
    let ratio[j] = dj/dplus
  end
  meas tran va find v(out) at=$&ts
  meas tran vb find v(outm) at=$&ts
  let high = va
  let low = vb
  if j = 2*floor(j/2)
    let high = vb
    let low = va
  end
  if te > tpd & tpd > 0 & high > 0.9*vsup & low < 0.1*vsup
    let right[j] = 1
  end
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=half cross=1 td=$&te
  meas tran tb when v(outm)=half cross=1 td=$&te
  if ta > te & ta < ts
    let delay[j] = ta - te
  end
  if tb > te & tb < ts & tb - te > delay[j]
    let delay[j] = tb - te
  end
  let j = j + 1
end

* the first decision from which every later one is right
let first = decisions
let j = decisions - 1
let run = 1
while j >= 0
  if run = 1 & right[j] = 1
    let first = j
  else
    let run = 0
  end
  let j = j - 1
end
let wake = 1000
let wake_resolve = 1000
if first < decisions
  let wake = 1e9*(edge[first] + delay[first] - tpd)
  let wake_resolve = 0
  let j = first
  while j < decisions
    if 1e9*delay[j] > wake_resolve
      let wake_resolve = 1e9*delay[j]
    end
    let j = j + 1
  end
end
let wake_decision = first + 1

* the first decision from which the preamplifier's output is within 1 % of
* what it gave before the power-down
let settled = decisions
let j = decisions - 1
let run = 1
while j >= 0
  if run = 1 & abs(ratio[j] - 1) <= 0.01
    let settled = j
  else
    let run = 0
  end
  let j = j - 1
end
let wake_settle = 1000
if settled < decisions
  let wake_settle = 1e9*(edge[settled] - tpd)
end
let wake_gain_first = ratio[0]
echo "wake_gain_first = $&wake_gain_first"
echo "wake_settle_ns = $&wake_settle"
echo "wake_decision = $&wake_decision"
echo "wake_ns = $&wake"
echo "wake_resolve_ns = $&wake_resolve"
.endc
.end
