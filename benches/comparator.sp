comparator decision time for 1 mV at mid trim code

* supplies
vdd vdd 0 {vdd}
vlow vlow 0 1.055
vref vref 0 {vref}
vrefl vrefl 0 {vref}

* differential input, -1 mV then +1 mV then -1 mV, changing in the low half clock
.param vstep=0.5m
vinp srcp 0 pwl(0 {vcm-vstep} 50n {vcm-vstep} 50.2n {vcm+vstep} 100n {vcm+vstep} 100.2n {vcm-vstep})
vinn srcn 0 pwl(0 {vcm+vstep} 50n {vcm+vstep} 50.2n {vcm-vstep} 100n {vcm-vstep} 100.2n {vcm+vstep})

* top plates, driven through the DAC source impedance
rsp srcp top_p 1k
rsn srcn top_n 1k
xctp top_p 0 cap_cmim w=28.2u l=28.2u m=1
xctn top_n 0 cap_cmim w=28.2u l=28.2u m=1

* clocks, 20 MHz, 200 ps edges, 1 kohm source
vclk clksrc 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
rclk clksrc clk 1k
vclkl clksrcl 0 pulse(0 1.055 25n 200p 200p 24.8n 50n)
rclkl clksrcl clkl 1k

* device under test at the corner supply, mid code 16 with cal_done low, so
* that the search unit balances the code: both latch nodes carry 16 units.
* With cal_done high, code 16 is half a trim step off balance, which at the
* fast crossings is more than the 1 mV input.
xdut top_p top_n clk vdd 0 vdd 0 0 0 0 0 out vref vdd 0 comparator
* wire to the controller, estimate
cout out 0 5f

* second copy at 1.055 V
xlow top_p top_n clkl vlow 0 vlow 0 0 0 0 0 outl vrefl vlow 0 comparator
coutl outl 0 5f

.csparam vref_level={vref}

.control
set num_threads=1
save vdd clk clkl out outl top_p top_n xdut.op xdut.on vdd#branch vref#branch
* steps of at most 50 ps: the decision times agree within 5 ps with 20 ps steps
tran 20p 150n 0 50p

meas tran vsup find v(vdd) at=1n
let half = vsup/2
let halfl = 1.055/2

* corner supply: rising decision at the second edge, falling at the third
let tcr = -1
let tor = -1
let tcf = -1
let tof = -1
meas tran tcr when v(clk)=half rise=2
meas tran tor when v(out)=half rise=1 td=70n
meas tran tcf when v(clk)=half rise=3
meas tran tof when v(out)=half fall=1 td=120n
meas tran vhi find v(out) at=99n
meas tran vlo find v(out) at=149n
let resolve = 1000
if tcr > 0 & tor > tcr & tcf > 0 & tof > tcf & vhi > 0.9*vsup & vlo < 0.1*vsup
  let resolve = 1e9*max(tor - tcr, tof - tcf)
end
echo "resolve_ns = $&resolve"

* preamplifier gain from the settled -1 mV and +1 mV inputs, supply and reference power over one cycle
let dpre = v(xdut.op) - v(xdut.on)
let dtop = v(top_p) - v(top_n)
meas tran vpre1 find dpre at=74n
meas tran vpre2 find dpre at=124n
meas tran vin1 find dtop at=74n
meas tran vin2 find dtop at=124n
let gain = (vpre1 - vpre2)/(vin1 - vin2)
echo "preamp_gain = $&gain"
meas tran idd avg i(vdd) from=50n to=100n
meas tran iref avg i(vref) from=50n to=100n
let power = -1e6*(vsup*idd + vref_level*iref)
echo "power_uw = $&power"

* 1.055 V copy
let tcr = -1
let tor = -1
let tcf = -1
let tof = -1
meas tran tcr when v(clkl)=halfl rise=2
meas tran tor when v(outl)=halfl rise=1 td=70n
meas tran tcf when v(clkl)=halfl rise=3
meas tran tof when v(outl)=halfl fall=1 td=120n
meas tran vhi find v(outl) at=99n
meas tran vlo find v(outl) at=149n
let resolve = 1000
if tcr > 0 & tor > tcr & tcf > 0 & tof > tcf & vhi > 0.9*1.055 & vlo < 0.1*1.055
  let resolve = 1e9*max(tor - tcr, tof - tcf)
end
echo "resolve_1p055_ns = $&resolve"
.endc
.end
