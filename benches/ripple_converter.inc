* whole converter under 3 MHz square VDD ripple, six conversions of the input xin
.include $ROOT/spice/hazel_sar.spice
.include $ROOT/spice/hazel_sar_ctrl.spice

.include $ROOT/benches/frame_timing.inc

* ripple 50 mVpp, 3 MHz, 2 ns edges
.param fripple=3meg ripple=0.05 redge=2n

* supplies and references, each with its own return
* ripple phase is k/6 of its period in conversion k; the phase steps within
* 2 ns at the start of each frame, during sampling
.param sharp={1/(2*3.14159265*fripple*redge/2)}
bvdd vdd 0 v = {vdd} + {ripple/2}*max(-1, min(1, {sharp}*sin(2*pi*{fripple}*time
+ - 2*pi*max(0, floor((time-{tframe0})/{tconv}) - 1
+ + min(1, ((time-{tframe0})/{tconv} - floor((time-{tframe0})/{tconv}))*{tconv}/{redge}))/6)))
vref vref 0 {vref}
vrefn vrefn 0 0
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* clock and reset, real edges through a source impedance
vclk clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+200p} {vdd})
rrst rst_src rst_n 1k

vinp inp_src 0 {0.5+xin/2}
vinn inn_src 0 {0.5-xin/2}
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* continuous conversion without tracking
vtrack track 0 0
vcont cont 0 {vdd}
vstart start 0 0

xdut vinp vinn vcm vref vrefn vdd 0 clk rst_n
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid t4 t3 t2 t1 t0 cal_done trim_limit
+ track cont start busy
+ hazel_sar

* outputs into the next stage's inputs
cload_valid valid 0 5f
cload_d9 d9 0 5f
cload_d8 d8 0 5f
cload_d7 d7 0 5f
cload_d6 d6 0 5f
cload_d5 d5 0 5f
cload_d4 d4 0 5f
cload_d3 d3 0 5f
cload_d2 d2 0 5f
cload_d1 d1 0 5f
cload_d0 d0 0 5f

.options method=gear reltol=1e-4
.save v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(cal_done) v(xdut.en) v(xdut.smpt) v(xdut.topp) v(xdut.topn)
.save v(xdut.fbp5) v(xdut.fbn5) v(clk) v(rst_n) v(inp_src) v(inn_src)
.save v(t4) v(t3) v(t2) v(t1) v(t0) v(trim_limit)
.save v(vdd)

.csparam tstop={tframe0 + 6*tconv + 150n}
.csparam vdd_level={vdd} vref_level={vref} vcm_level={vcm}

.control
set num_threads=1
tran 1n $&tstop 0 5n uic
let simulated = tstop*1e6
echo "simulated_us = $&simulated"
set wr_singlescale
set wr_vecnames
set wr_precision=6
wrdata ripple_record.txt v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata ripple_probe.txt v(vdd) v(clk) v(rst_n) v(xdut.en) v(xdut.smpt) v(xdut.topp) v(xdut.topn) v(xdut.fbp5) v(xdut.fbn5) v(inp_src) v(inn_src) v(t4) v(t3) v(t2) v(t1) v(t0) v(trim_limit)

.endc
