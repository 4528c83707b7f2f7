hazel_sar ends: inputs near both ends of full scale, each moving to the other end during its decisions

.include $ROOT/spice/hazel_sar.spice
.include $ROOT/spice/hazel_sar_ctrl.spice

.include $ROOT/benches/frame_timing.inc

* eight inputs in the middle of a code within 1.5 % of either end (codes 1018,
* 5, 1021, 2, 1009, 14, 1015, 8), alternating ends; x8 is the move during the
* last conversion and is never converted
.param x0=0.98926 x1=-0.98926 x2=0.99512 x3=-0.99512
.param x4=0.97168 x5=-0.97168 x6=0.98340 x7=-0.98340 x8=0.98926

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

* Each input is set 0.6 us into the frame before its own, after the coarse
* decisions of that frame and before its fine ones.
.param tchg0={tframe0 - 0.4u}
vinp inp_src 0 pwl(0 {0.5+x0/2}
+ {tchg0+1*tconv} {0.5+x0/2} {tchg0+1*tconv+2n} {0.5+x1/2}
+ {tchg0+2*tconv} {0.5+x1/2} {tchg0+2*tconv+2n} {0.5+x2/2}
+ {tchg0+3*tconv} {0.5+x2/2} {tchg0+3*tconv+2n} {0.5+x3/2}
+ {tchg0+4*tconv} {0.5+x3/2} {tchg0+4*tconv+2n} {0.5+x4/2}
+ {tchg0+5*tconv} {0.5+x4/2} {tchg0+5*tconv+2n} {0.5+x5/2}
+ {tchg0+6*tconv} {0.5+x5/2} {tchg0+6*tconv+2n} {0.5+x6/2}
+ {tchg0+7*tconv} {0.5+x6/2} {tchg0+7*tconv+2n} {0.5+x7/2}
+ {tchg0+8*tconv} {0.5+x7/2} {tchg0+8*tconv+2n} {0.5+x8/2})
vinn inn_src 0 pwl(0 {0.5-x0/2}
+ {tchg0+1*tconv} {0.5-x0/2} {tchg0+1*tconv+2n} {0.5-x1/2}
+ {tchg0+2*tconv} {0.5-x1/2} {tchg0+2*tconv+2n} {0.5-x2/2}
+ {tchg0+3*tconv} {0.5-x2/2} {tchg0+3*tconv+2n} {0.5-x3/2}
+ {tchg0+4*tconv} {0.5-x3/2} {tchg0+4*tconv+2n} {0.5-x4/2}
+ {tchg0+5*tconv} {0.5-x4/2} {tchg0+5*tconv+2n} {0.5-x5/2}
+ {tchg0+6*tconv} {0.5-x5/2} {tchg0+6*tconv+2n} {0.5-x6/2}
+ {tchg0+7*tconv} {0.5-x6/2} {tchg0+7*tconv+2n} {0.5-x7/2}
+ {tchg0+8*tconv} {0.5-x7/2} {tchg0+8*tconv+2n} {0.5-x8/2})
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

.save v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(xdut.en) v(xdut.smpt) v(xdut.topp) v(xdut.topn)
.save v(xdut.fbp5) v(xdut.fbn5) v(clk) v(rst_n) v(inp_src) v(inn_src)
.save v(t4) v(t3) v(t2) v(t1) v(t0)

.csparam tstop={tframe0 + 8*tconv + 150n}

.control
set num_threads=1
tran 1n $&tstop 0 5n uic
set wr_singlescale
set wr_vecnames
set wr_precision=6
wrdata ends_record.txt v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata ends_probe.txt v(clk) v(rst_n) v(xdut.en) v(xdut.smpt) v(xdut.topp) v(xdut.topn) v(xdut.fbp5) v(xdut.fbn5) v(inp_src) v(inn_src) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
