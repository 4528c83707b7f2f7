* hazel_sar: 10-bit 1 MS/s fully differential SAR ADC, top level

.include $ROOT/spice/cdac.spice

.subckt hazel_sar vinp vinn vcm vref vrefn vdd vss clk rst_n
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid t4 t3 t2 t1 t0 cal_done trim_limit
+ track cont start busy

* bottom-plate sampling, P side
xsp0 vinp botp0 ngp pgp vref vss sample_switch
xsp1 vinp botp1 ngp pgp vref vss sample_switch
xsp2 vinp botp2 ngp pgp vref vss sample_switch
xsp3 vinp botp3 ngp pgp vref vss sample_switch
xsp4 vinp botp4 ngp pgp vref vss sample_switch
xsp5 vinp botp5 ngp pgp vref vss sample_switch
xsp6 vinp botp6 ngp pgp vref vss sample_switch
xsp7 vinp botp7 ngp pgp vref vss sample_switch
xsp8 vinp botp8 ngp pgp vref vss sample_switch
xsp9 vinp botp9 ngp pgp vref vss sample_switch
xsp10 vinp botp10 ngp pgp vref vss sample_switch
xsp11 vinp botp11 ngp pgp vref vss sample_switch
xsp12 vinp botp12 ngp pgp vref vss sample_switch
xsp13 vinp botp13 ngp pgp vref vss sample_switch
xsp14 vinp botp14 ngp pgp vref vss sample_switch
xsp15 vinp botp15 ngp pgp vref vss sample_switch

* bottom-plate sampling, N side
xsn0 vinn botn0 ngn pgn vref vss sample_switch
xsn1 vinn botn1 ngn pgn vref vss sample_switch
xsn2 vinn botn2 ngn pgn vref vss sample_switch
xsn3 vinn botn3 ngn pgn vref vss sample_switch
xsn4 vinn botn4 ngn pgn vref vss sample_switch
xsn5 vinn botn5 ngn pgn vref vss sample_switch
xsn6 vinn botn6 ngn pgn vref vss sample_switch
xsn7 vinn botn7 ngn pgn vref vss sample_switch
xsn8 vinn botn8 ngn pgn vref vss sample_switch
xsn9 vinn botn9 ngn pgn vref vss sample_switch
xsn10 vinn botn10 ngn pgn vref vss sample_switch
xsn11 vinn botn11 ngn pgn vref vss sample_switch
xsn12 vinn botn12 ngn pgn vref vss sample_switch
xsn13 vinn botn13 ngn pgn vref vss sample_switch
xsn14 vinn botn14 ngn pgn vref vss sample_switch
xsn15 vinn botn15 ngn pgn vref vss sample_switch

* sampling gate drivers, one a side, and the switches' wells on vref, which
* keeps supply ripple out of the sampled charge
xsdp smp ngp pgp vref vss sample_driver
xsdn smp ngn pgn vref vss sample_driver

* top plates to vcm
xtp topp vcm smpt vdd vss top_switch
xtn topn vcm smpt vdd vss top_switch

* capacitor DAC, one a side
xdacp topp botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7
+ botp8 botp9 botp10 botp11 botp12 botp13 botp14 botp15
+ ubp0 ubp1 ubp2 ubp3 ubp4 ubp5 ubp6 ubp7
+ ubp8 ubp9 ubp10 ubp11 ubp12 ubp13 ubp14 ubp15
+ drv_en fbp0 fbp1 fbp2 fbp3 fbp4 fbp5 vref vrefn vss cdac
xdacn topn botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7
+ botn8 botn9 botn10 botn11 botn12 botn13 botn14 botn15
+ ubn0 ubn1 ubn2 ubn3 ubn4 ubn5 ubn6 ubn7
+ ubn8 ubn9 ubn10 ubn11 ubn12 ubn13 ubn14 ubn15
+ drv_en fbn0 fbn1 fbn2 fbn3 fbn4 fbn5 vref vrefn vss cdac

* comparator with its trim bank
xcmp topp topn clk en pd t4 t3 t2 t1 t0 cal_done cmp vref vdd vss comparator

* controller
xctrl clk rst_n cmp track cont start smp smpt drv_en en
+ ubp15 ubp14 ubp13 ubp12 ubp11 ubp10 ubp9 ubp8 ubp7 ubp6 ubp5 ubp4 ubp3 ubp2 ubp1 ubp0
+ ubn15 ubn14 ubn13 ubn12 ubn11 ubn10 ubn9 ubn8 ubn7 ubn6 ubn5 ubn4 ubn3 ubn2 ubn1 ubn0
+ fbp5 fbp4 fbp3 fbp2 fbp1 fbp0 fbn5 fbn4 fbn3 fbn2 fbn1 fbn0
+ t4 t3 t2 t1 t0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid cal_done trim_limit busy pd
+ hazel_sar_ctrl

* wire load estimates between cells: control lines running the length of
* both arrays (about 400 um of Metal2 at 0.08 fF/um) and the clock to the
* comparator. The sampling gate lines run through the abutted switch cells,
* whose extraction carries them.
cw_smp smp vss 32f
cw_drv drv_en vss 32f
cw_clk clk vss 10f
cw_cmp cmp vss 5f
cw_pd pd vss 5f

.ends hazel_sar
