hazel_sar_ctrl on its own, with an ideal comparator standing in for the analog part
* Inputs in LSB: 100.5, then -200.25, then 377.5 (codes 612, 311, 889), comparator
* offset 3.3 LSB with one trim step worth 1 LSB (trim code 19).

.param vdd=1.2
.param offset=3.3
.include hazel_sar_ctrl.spice

vsupply vdd 0 {vdd}

* clock and reset through 1 kohm, 200 ps edges, first falling edge at 25 ns
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
rclk clk_source clk 1k
cclk clk 0 10f
vrst rst_source 0 pwl(0 0 130n 0 130.2n {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 10f

* input level in LSB, changed during the sampling cycles of frames 1 and 2
vin x 0 pwl(0 100.5 2.41u 100.5 2.42u -200.25 3.41u -200.25 3.42u 377.5)

* DAC level in LSB from the plate lines (low line = plate at vref)
blevel level 0 v = (32*(v(ubn0) + v(ubn1) + v(ubn2) + v(ubn3) + v(ubn4) + v(ubn5) + v(ubn6) + v(ubn7)
+ + v(ubn8) + v(ubn9) + v(ubn10) + v(ubn11) + v(ubn12) + v(ubn13) + v(ubn14) + v(ubn15))
+ - 32*(v(ubp0) + v(ubp1) + v(ubp2) + v(ubp3) + v(ubp4) + v(ubp5) + v(ubp6) + v(ubp7)
+ + v(ubp8) + v(ubp9) + v(ubp10) + v(ubp11) + v(ubp12) + v(ubp13) + v(ubp14) + v(ubp15))
+ + 1*v(fbn0) + 2*v(fbn1) + 4*v(fbn2) + 8*v(fbn3) + 16*v(fbn4) + 32*v(fbn5)
+ - (1*v(fbp0) + 2*v(fbp1) + 4*v(fbp2) + 8*v(fbp3) + 16*v(fbp4) + 32*v(fbp5)))/{vdd}
btrim trim 0 v = (1*v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4))/{vdd}

* ideal comparator, 1 = DAC above input, read by the controller at the falling edge;
* it sees no input while smpt holds both top plates at vcm
bcmp cmp_source 0 v = {vdd}/2*(1 + tanh(20*((1 - v(smpt)/{vdd})*(v(level) - v(x))
+ + offset - (v(trim) - 16))))
rcmp cmp_source cmp 1k
ccmp cmp 0 10f

* continuous mode: track low, cont high, start low
xctrl clk rst_n cmp 0 vdd 0 smp smpt drv_en en ubp15 ubp14 ubp13 ubp12 ubp11 ubp10 ubp9 ubp8
+ ubp7 ubp6 ubp5 ubp4 ubp3 ubp2 ubp1 ubp0 ubn15 ubn14 ubn13 ubn12 ubn11 ubn10 ubn9 ubn8
+ ubn7 ubn6 ubn5 ubn4 ubn3 ubn2 ubn1 ubn0 fbp5 fbp4 fbp3 fbp2 fbp1 fbp0 fbn5 fbn4 fbn3
+ fbn2 fbn1 fbn0 t4 t3 t2 t1 t0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid cal_done trim_limit
+ busy pd hazel_sar_ctrl

.control
set num_threads=1
save clk cmp smp smpt en valid cal_done trim_limit busy pd level x trim d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
tran 1n 4.5u
rusage time
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata frame.txt v(clk) v(smp) v(smpt) v(en) v(cmp) v(level) v(trim) v(cal_done) v(trim_limit) v(busy) v(pd)
.endc
.end
