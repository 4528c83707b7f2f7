hazel_sar request: calibration, power-down, then three DC inputs converted one request at a time

.include $ROOT/spice/hazel_sar.spice
.include $ROOT/spice/hazel_sar_ctrl.spice
.include $ROOT/benches/frame_timing.inc

* requests treq apart from tstart0, a little after a falling clock edge; each
* input is set while the converter is powered down before its request
.param tidle={tframe0 + 300n} tidle_end={tframe0 + 600n}
.param tstart0={tframe0 + 710n} treq=1.55u tpulse=100n
.param x0=-0.90 x1=0.2496 x2=0.93

* supplies and references, each with its own return
vdd vdd 0 {vdd}
vref vref 0 {vref}
vrefn vrefn 0 0
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* clock, reset and start, real edges through a source impedance
vclk clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+200p} {vdd})
rrst rst_src rst_n 1k
vstart start_src 0 pulse(0 {vdd} {tstart0} 200p 200p {tpulse} {treq} 3)
rstart start_src start 1k

* conversion on request without tracking
vtrack track 0 0
vcont cont 0 0

.param tchg0={tstart0 - 300n}
vinp inp_src 0 pwl(0 {0.5+x0/2}
+ {tchg0+1*treq} {0.5+x0/2} {tchg0+1*treq+2n} {0.5+x1/2}
+ {tchg0+2*treq} {0.5+x1/2} {tchg0+2*treq+2n} {0.5+x2/2})
vinn inn_src 0 pwl(0 {0.5-x0/2}
+ {tchg0+1*treq} {0.5-x0/2} {tchg0+1*treq+2n} {0.5-x1/2}
+ {tchg0+2*treq} {0.5-x1/2} {tchg0+2*treq+2n} {0.5-x2/2})
rinp inp_src vinp 1k
rinn inn_src vinn 1k

xdut vinp vinn vcm vref vrefn vdd 0 clk rst_n
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid t4 t3 t2 t1 t0 cal_done trim_limit
+ track cont start busy
+ hazel_sar

* outputs into the next stage's inputs
cload_valid valid 0 5f
cload_busy busy 0 5f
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

.save v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(cal_done) v(xdut.en) v(xdut.smpt) v(xdut.topp) v(xdut.topn)
.save v(xdut.fbp5) v(xdut.fbn5) v(clk) v(rst_n) v(inp_src) v(inn_src)
.save v(t4) v(t3) v(t2) v(t1) v(t0) v(trim_limit) v(busy) v(start) v(xdut.pd)
.save i(vdd) i(vref) i(vcm)

.csparam tstop={tstart0 + 2*treq + 1.6u}
.csparam t_idle={tidle} t_idle_end={tidle_end} t_start={tstart0} t_req={treq}
.csparam vdd_level={vdd} vref_level={vref} vcm_level={vcm}

.control
set num_threads=1
tran 1n $&tstop 0 5n uic
let simulated = tstop*1e6
echo "simulated_us = $&simulated"
set wr_singlescale
set wr_vecnames
set wr_precision=6
wrdata request_record.txt v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata request_probe.txt v(clk) v(rst_n) v(xdut.en) v(xdut.smpt) v(xdut.topp) v(xdut.topn) v(xdut.fbp5) v(xdut.fbn5) v(inp_src) v(inn_src) v(t4) v(t3) v(t2) v(t1) v(t0) v(trim_limit) v(busy) v(start) v(xdut.pd)

* powered down after the search, over six clocks
meas tran ivdd_idle avg i(vdd) from=$&t_idle to=$&t_idle_end
meas tran ivref_idle avg i(vref) from=$&t_idle to=$&t_idle_end
meas tran ivcm_idle avg i(vcm) from=$&t_idle to=$&t_idle_end
let idle_vdd = -1e9*ivdd_idle
let idle_vref = -1e9*ivref_idle
let idle_vcm = -1e9*ivcm_idle
let idle_total = abs(idle_vdd) + abs(idle_vref) + abs(idle_vcm)
echo "idle_vdd_na = $&idle_vdd"
echo "idle_vref_na = $&idle_vref"
echo "idle_vcm_na = $&idle_vcm"
echo "idle_na = $&idle_total"

* energy of the first request, from its start to the next one
let t_end = t_start + t_req
meas tran evdd integ i(vdd) from=$&t_start to=$&t_end
meas tran evref integ i(vref) from=$&t_start to=$&t_end
meas tran evcm integ i(vcm) from=$&t_start to=$&t_end
let energy = -1e12*(evdd*vdd_level + evref*vref_level + evcm*vcm_level)
echo "request_energy_pj = $&energy"
.endc
.end
