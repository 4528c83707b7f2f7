hazel_sar dc: reset, calibration and six DC inputs through 1 kohm sources, then the same six with offset tracking

.include $ROOT/spice/hazel_sar.spice
.include $ROOT/spice/hazel_sar_ctrl.spice

.include $ROOT/benches/frame_timing.inc

* the six inputs, volts differential
.param x0=-0.90 x1=-0.3753 x2=-0.0006 x3=0.2496 x4=0.55 x5=0.93

* supplies and references, each with its own return
vdd vdd 0 {vdd}
vref vref 0 {vref}
vrefn vrefn 0 0
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* clock and reset, real edges through a source impedance
vclk clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+200p} {vdd})
rrst rst_src rst_n 1k

* inputs change in the middle of the previous conversion's decisions; the
* seventh frame repeats the sixth input, and the six inputs follow again
.param tchg0={tframe0 - 0.4u}
vinp inp_src 0 pwl(0 {0.5+x0/2}
+ {tchg0+1*tconv} {0.5+x0/2} {tchg0+1*tconv+2n} {0.5+x1/2}
+ {tchg0+2*tconv} {0.5+x1/2} {tchg0+2*tconv+2n} {0.5+x2/2}
+ {tchg0+3*tconv} {0.5+x2/2} {tchg0+3*tconv+2n} {0.5+x3/2}
+ {tchg0+4*tconv} {0.5+x3/2} {tchg0+4*tconv+2n} {0.5+x4/2}
+ {tchg0+5*tconv} {0.5+x4/2} {tchg0+5*tconv+2n} {0.5+x5/2}
+ {tchg0+7*tconv} {0.5+x5/2} {tchg0+7*tconv+2n} {0.5+x0/2}
+ {tchg0+8*tconv} {0.5+x0/2} {tchg0+8*tconv+2n} {0.5+x1/2}
+ {tchg0+9*tconv} {0.5+x1/2} {tchg0+9*tconv+2n} {0.5+x2/2}
+ {tchg0+10*tconv} {0.5+x2/2} {tchg0+10*tconv+2n} {0.5+x3/2}
+ {tchg0+11*tconv} {0.5+x3/2} {tchg0+11*tconv+2n} {0.5+x4/2}
+ {tchg0+12*tconv} {0.5+x4/2} {tchg0+12*tconv+2n} {0.5+x5/2})
vinn inn_src 0 pwl(0 {0.5-x0/2}
+ {tchg0+1*tconv} {0.5-x0/2} {tchg0+1*tconv+2n} {0.5-x1/2}
+ {tchg0+2*tconv} {0.5-x1/2} {tchg0+2*tconv+2n} {0.5-x2/2}
+ {tchg0+3*tconv} {0.5-x2/2} {tchg0+3*tconv+2n} {0.5-x3/2}
+ {tchg0+4*tconv} {0.5-x3/2} {tchg0+4*tconv+2n} {0.5-x4/2}
+ {tchg0+5*tconv} {0.5-x4/2} {tchg0+5*tconv+2n} {0.5-x5/2}
+ {tchg0+7*tconv} {0.5-x5/2} {tchg0+7*tconv+2n} {0.5-x0/2}
+ {tchg0+8*tconv} {0.5-x0/2} {tchg0+8*tconv+2n} {0.5-x1/2}
+ {tchg0+9*tconv} {0.5-x1/2} {tchg0+9*tconv+2n} {0.5-x2/2}
+ {tchg0+10*tconv} {0.5-x2/2} {tchg0+10*tconv+2n} {0.5-x3/2}
+ {tchg0+11*tconv} {0.5-x3/2} {tchg0+11*tconv+2n} {0.5-x4/2}
+ {tchg0+12*tconv} {0.5-x4/2} {tchg0+12*tconv+2n} {0.5-x5/2})
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* Continuous conversion. The first seven frames run without tracking, so that
* the first six are the specification's and the sixth is followed by a frame
* of the same kind; tracking is switched on during the seventh, and the six
* frames after it each start with a vote.
vtrack track_src 0 pwl(0 0 {tframe0+6.5*tconv} 0 {tframe0+6.5*tconv+200p} {vdd})
rtrack track_src track 1k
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
.save v(xdut.xcmp.op) v(xdut.xcmp.on)
.save i(vdd) i(vref) i(vrefn) i(vcm)

.csparam tstop={tframe0 + 13*tconv + 150n}
.csparam vdd_level={vdd} vref_level={vref} vcm_level={vcm}

.control
set num_threads=1
tran 1n $&tstop 0 5n uic
let simulated = tstop*1e6
echo "simulated_us = $&simulated"
set wr_singlescale
set wr_vecnames
set wr_precision=6
wrdata dc_record.txt v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
let iref = -i(vref)
wrdata dc_supply.txt iref
wrdata dc_probe.txt v(clk) v(rst_n) v(xdut.en) v(xdut.smpt) v(xdut.topp) v(xdut.topn) v(xdut.fbp5) v(xdut.fbn5) v(inp_src) v(inn_src) v(t4) v(t3) v(t2) v(t1) v(t0) v(trim_limit) v(xdut.xcmp.op) v(xdut.xcmp.on)

* power over conversions 1 to 5, from valid strobe to valid strobe
let vhalf = vdd_level/2
meas tran tv1 when v(valid)=$&vhalf rise=1
meas tran tv6 when v(valid)=$&vhalf rise=6
meas tran ivdd avg i(vdd) from=$&tv1 to=$&tv6
meas tran ivref avg i(vref) from=$&tv1 to=$&tv6
meas tran ivcm avg i(vcm) from=$&tv1 to=$&tv6
let pw = -1e6*(ivdd*vdd_level + ivref*vref_level + ivcm*vcm_level)
echo "power_uw = $&pw"
.endc
.end
