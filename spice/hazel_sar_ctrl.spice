* hazel_sar_ctrl: SAR controller (Verilator model in d_cosim) with its bridges

.subckt hazel_sar_ctrl clk rst_n cmp track cont start smp smpt drv_en en ubp15 ubp14
+ ubp13 ubp12 ubp11 ubp10 ubp9 ubp8 ubp7 ubp6 ubp5 ubp4 ubp3 ubp2 ubp1 ubp0 ubn15 ubn14
+ ubn13 ubn12 ubn11 ubn10 ubn9 ubn8 ubn7 ubn6 ubn5 ubn4 ubn3 ubn2 ubn1 ubn0 fbp5 fbp4
+ fbp3 fbp2 fbp1 fbp0 fbn5 fbn4 fbn3 fbn2 fbn1 fbn0 t4 t3 t2 t1 t0 d9 d8 d7 d6 d5 d4 d3
+ d2 d1 d0 valid cal_done trim_limit busy pd

* inputs, switching with hysteresis between 40 % and 60 % of vdd
ain [clk rst_n cmp track cont start] [clk_d rst_n_d cmp_d track_d cont_d start_d] hazel_ctrl_in
.model hazel_ctrl_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
+ rise_delay=100p fall_delay=100p

* controller, outputs most significant first in the order of the ports above
acore [clk_d rst_n_d cmp_d track_d cont_d start_d] [smp_d smpt_d drv_en_d en_d ubp15_d
+ ubp14_d ubp13_d ubp12_d ubp11_d ubp10_d ubp9_d ubp8_d ubp7_d ubp6_d ubp5_d ubp4_d
+ ubp3_d ubp2_d ubp1_d ubp0_d ubn15_d ubn14_d ubn13_d ubn12_d ubn11_d ubn10_d ubn9_d
+ ubn8_d ubn7_d ubn6_d ubn5_d ubn4_d ubn3_d ubn2_d ubn1_d ubn0_d fbp5_d fbp4_d fbp3_d
+ fbp2_d fbp1_d fbp0_d fbn5_d fbn4_d fbn3_d fbn2_d fbn1_d fbn0_d t4_d t3_d t2_d t1_d
+ t0_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d cal_done_d trim_limit_d
+ busy_d pd_d] hazel_ctrl_core
.model hazel_ctrl_core d_cosim simulation="$ROOT/build/ctrl/sar_ctrl_cosim.so" delay=100p

* outputs, full swing on vdd
aout [smp_d smpt_d drv_en_d en_d ubp15_d ubp14_d ubp13_d ubp12_d ubp11_d ubp10_d ubp9_d
+ ubp8_d ubp7_d ubp6_d ubp5_d ubp4_d ubp3_d ubp2_d ubp1_d ubp0_d ubn15_d ubn14_d ubn13_d
+ ubn12_d ubn11_d ubn10_d ubn9_d ubn8_d ubn7_d ubn6_d ubn5_d ubn4_d ubn3_d ubn2_d ubn1_d
+ ubn0_d fbp5_d fbp4_d fbp3_d fbp2_d fbp1_d fbp0_d fbn5_d fbn4_d fbn3_d fbn2_d fbn1_d
+ fbn0_d t4_d t3_d t2_d t1_d t0_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ valid_d cal_done_d trim_limit_d busy_d pd_d] [smp smpt drv_en en ubp15 ubp14 ubp13
+ ubp12 ubp11 ubp10 ubp9 ubp8 ubp7 ubp6 ubp5 ubp4 ubp3 ubp2 ubp1 ubp0 ubn15 ubn14 ubn13
+ ubn12 ubn11 ubn10 ubn9 ubn8 ubn7 ubn6 ubn5 ubn4 ubn3 ubn2 ubn1 ubn0 fbp5 fbp4 fbp3
+ fbp2 fbp1 fbp0 fbn5 fbn4 fbn3 fbn2 fbn1 fbn0 t4 t3 t2 t1 t0 d9 d8 d7 d6 d5 d4 d3 d2 d1
+ d0 valid cal_done trim_limit busy pd] hazel_ctrl_out
.model hazel_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p

.ends hazel_sar_ctrl
