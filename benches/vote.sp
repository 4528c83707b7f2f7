hazel_sar vote: start-up trim search, then two tracking frames whose votes probe the codes either side

.include $ROOT/spice/hazel_sar_ctrl.spice
.include $ROOT/benches/frame_timing.inc

vdd vdd 0 {vdd}
vref vref 0 {vref}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

vclk clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+200p} {vdd})
rrst rst_src rst_n 1k

* Both arrays sit at the starting pattern, bottom plates held through
* 1 kohm. The vote clocks hold the DAC there anyway, and the conversions
* that follow each vote are not read, so the bench leaves out the drivers
* and the sampling network.
rhi_p vref hip 1k
rlo_p 0 lop 1k
rhi_n vref hin 1k
rlo_n 0 lon 1k
xdacp topp hip hip hip hip hip hip hip hip lop lop lop lop lop lop lop lop
+ hip hip hip hip hip hip 0 cdac_array
xdacn topn hin hin hin hin hin hin hin hin lon lon lon lon lon lon lon lon
+ hin hin hin hin hin hin 0 cdac_array
xtp topp vcm smpt vdd 0 top_switch
xtn topn vcm smpt vdd 0 top_switch

xcmp topp topn clk en pd t4 t3 t2 t1 t0 cal_done cmp vref vdd 0 comparator
cw_cmp cmp 0 5f

* continuous conversion with tracking
vtrack track 0 {vdd}
vcont cont 0 {vdd}
vstart start 0 0

xctrl clk rst_n cmp track cont start smp smpt drv_en en
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ un15 un14 un13 un12 un11 un10 un9 un8 un7 un6 un5 un4 un3 un2 un1 un0
+ fp5 fp4 fp3 fp2 fp1 fp0 fn5 fn4 fn3 fn2 fn1 fn0
+ t4 t3 t2 t1 t0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid cal_done trim_limit busy pd
+ hazel_sar_ctrl

.save v(clk) v(rst_n) v(en) v(cmp) v(smpt) v(cal_done) v(t4) v(t3) v(t2) v(t1) v(t0) v(topp) v(topn)

.csparam tstop={tframe0 + 2*tconv + 100n}

.control
set num_threads=1
tran 1n $&tstop 0 5n uic
set wr_singlescale
set wr_vecnames
set wr_precision=6
wrdata vote_probe.txt v(clk) v(rst_n) v(en) v(cmp) v(smpt) v(cal_done) v(t4) v(t3) v(t2) v(t1) v(t0) v(topp) v(topn)
.endc
.end
