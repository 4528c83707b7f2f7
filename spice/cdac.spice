* cdac: one side's capacitor array and its drivers

.subckt cdac top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ drv_en fb0 fb1 fb2 fb3 fb4 fb5 vref vrefn vss

xdrv bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ drv_en fp0 fp1 fp2 fp3 fp4 fp5 fb0 fb1 fb2 fb3 fb4 fb5 vref vrefn vss dac_driver

xarray top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ fp0 fp1 fp2 fp3 fp4 fp5 vss cdac_array

.ends cdac
