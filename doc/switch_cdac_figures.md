# Sampling switches and capacitor DAC

Each bottom plate samples through a transmission gate (NMOS 12/0.4 µm, PMOS 28/0.2 µm). The sixteen gates of a side are driven from `smp` by one `sample_driver`, two inverters of 9.6/4.8 µm, which is sixteen times the pair that each switch had in the first cut. The top plate goes to vcm through one NMOS (2/0.3 µm) with a half-size dummy on each side, and the dummies are driven by a third inverter so that they turn on just after the switch opens. The DAC has 16 unit `cap_cmim` of 6.78 µm square, a tri-state driver per unit (data PMOS 1.0 µm, data NMOS 0.5 µm, all 0.13 µm) supplied from vref and vrefn through one enable PMOS (4 µm) and one enable NMOS (2 µm) shared by the sixteen units, and six fine capacitors, each driven by a plain inverter.

All figures below are from schematic netlists, run with `benches/switch_sweep.sp` and `benches/cdac_settle.sp` through `signoff sim` at the three corners and at ss, −40 °C, 1.055 V, on the cells of commit 1c7ee08 (shared gate drivers and shared enable devices). The slow corner was run at 1.055 V unless noted, and the wiring on the top plate is an estimate of 75 fF plus 5 fF for the comparator input. Each gate line has an estimated 16 fF of wiring.

## Sampling gate

The gate was sized from the sweep in `benches/switch_sweep.sp`, which holds the cell's gate areas (4.8 µm² NMOS, 5.6 µm² PMOS) and varies each length. At ss, −40 °C, 1.055 V the variation of R·Cu is 0.16 ns at L = 0.13 µm, 0.082 ns at 0.3 to 0.4 µm and 0.14 ns at 0.8 µm for the NMOS. Longer channels have a lower threshold, which fills the mid-rail dead zone, until the lost W/L dominates. The PMOS is best near 0.13 to 0.2 µm.

| Corner | R min (Ω) | R max (Ω) | R·Cu variation (ns) | gates per cell (fF) | 32 gates + 2 top switches (pF) |
|---|---|---|---|---|---|
| ss, −40 °C, 1.055 V | 104 | 1274 (at 0.57 V) | 0.082 | 51 | 1.66 |
| tt, 27 °C, 1.2 V | 113 | 302 | 0.013 | 63 | 2.04 |
| ff, 85 °C, 1.32 V | 129 | 201 | 0.005 | 73 | 2.38 |

Cu is taken as 70 fF. The gate capacitance is the charge drawn from vdd and from `smp` by one side's driver, its lines and its sixteen cells over one closing and opening, divided by vdd and by sixteen, so it includes the driver's short-circuit charge. At typical, 2.0 pF is about 2.9 µW at 1 MS/s.

## Top-plate switch

| Corner | R at vcm (Ω) | step at opening (mV) | error to vcm at the end of sampling (mV) |
|---|---|---|---|
| ss, −40 °C, 1.055 V | 5980 | −0.008 | < 0.001 |
| tt, 27 °C, 1.2 V | 1550 | 0.002 | < 0.001 |
| ff, 85 °C, 1.32 V | 1140 | 0.026 | < 0.001 |

The step is measured on the cdac with its top switch in `benches/cdac_settle.sp`. Without the dummies the step at ff is −2.4 mV, so the budget of 20 mV holds with a wide margin either way. The top plate droops by less than 1 µV in 50 ns of hold at ff, 85 °C.

When the sampling gates open, their PMOS turns off first and kicks all bottom plates, and with them the floating top plate, upward by about 0.4 V for under a nanosecond until the drivers take over. With a 1.0 V input the bottom plates peak at 1.33 V at ss (1.055 V supply) and 1.46 V at ff, and the top plate stays between 0.065 V and 0.89 V. No junction reaches forward conduction, and the top charge is not disturbed.

## Capacitor DAC

| Capacitor | w × l (µm) | value (fF) | ideal (fF) | error |
|---|---|---|---|---|
| Cu, fb5 | 6.78 × 6.78 | 70.04 | 70.04 | 0 |
| Cu/2, fb4 | 4.78 × 4.78 | 35.04 | 35.02 | +0.05 % |
| Cu/4, fb3 | 3.365 × 3.365 | 17.52 | 17.51 | +0.08 % |
| Cu/8, fb2 | 2.36 × 2.365 | 8.750 | 8.755 | −0.05 % |
| Cu/16, fb1 | 1.655 × 1.655 | 4.373 | 4.377 | −0.09 % |
| Cu/32, fb0 | 1.14 × 1.17 | 2.186 | 2.189 | −0.15 % |

Values are from an AC run of the kit model at the typical corner, which agrees with 1.5 fF/µm² plus 40 aF/µm.

| Corner | 16 Cu / C_top | unit step τ (ns) | unit step to 1/4 LSB (ns) | fine Cu step τ (ns) |
|---|---|---|---|---|
| ss, −40 °C, 1.055 V | 0.838 | 1.05 | 3.7 | 0.62 |
| ss, −40 °C, 1.08 V | 0.838 | 1.07 | 3.8 | 0.56 |
| tt, 27 °C, 1.2 V | 0.833 | 0.87 | 3.2 | 0.29 |
| ff, 85 °C, 1.32 V | 0.827 | 0.65 | 2.5 | 0.19 |

τ is taken from the control edge to 63 % of the top-plate step, so it includes the driver's delay. The unit step is one unit from vrefn to vref (52 mV on the top plate, 32 LSB), and 1/4 LSB is 0.41 mV at the comparator. The drivers work at ss, −40 °C, 1.08 V with the gates at 0 and vdd while their sources sit at vref. The bottom plates track steps of 0.4 V and 0.6 V from a 1 kΩ source to within 1 µV by the end of sampling at every corner.

## Simulation cost

| Bench | Holds | Time per run |
|---|---|---|
| switch_sweep | 20 transistors for the sweep, one sample_switch and one top_switch for R, one side's driver with 16 sample_switch and one top_switch for gate charge | 4 to 8 s |
| cdac_settle | cdac, top_switch, sample_driver, 16 sample_switch (95 transistors), 740 ns | 3 to 4 s |

Transistor counts are 2 per sample_switch, 4 per sample_driver, 9 per top_switch and 50 per cdac, so the two sides hold 190 transistors in these cells. The times are wall seconds of those `signoff sim` runs, three at a time on this machine.

## Drawn switches and driver

The three cells are drawn by `layout/sample_switch.tcl`, `layout/sample_driver.tcl` and `layout/top_switch.tcl` from the kit's device generators, and every figure in this section is from Magic's extraction (capacitance only) as `signoff run` simulates it. The sampling switch and its driver run from vref (design notes, supply ripple away from mid-scale) and are drawn with few, wide fingers (design notes, converter ran twice as long with the extracted switches).

| Cell | Size (µm) | Devices extracted | Wiring (fF) | Own row | tt | ss, −40 °C, 1.08 V | ff, 85 °C, 1.32 V |
|---|---|---|---|---|---|---|---|
| sample_switch with sample_driver | 8.2 × 22.7 and 5.9 × 15.0 | 3 and 8 | 16.0 and 10.7 | tracking error at the end of sampling, at most 0.49 mV | 0.0059 mV | 0.0013 mV | 0.0248 mV |
| top_switch | 5.2 × 7.4 | 9 | 5.1 | common-mode step at opening, at most 20 mV | 0.012 mV | 0.026 mV | 0.026 mV |

The switch cell is one DAC unit wide. The rails, the two vin lines and the ngate and pgate lines run straight across it on fixed tracks, so sixteen cells placed side by side join them and every switch sees the same gate wiring, and `bot` leaves upwards on Metal3 towards its unit. The top switch puts 0.6 fF of wiring on its top plate. In the `switch_sweep` bench at ss, −40 °C, 1.08 V (crossings configuration) the extracted switch's resistance is 62 to 1043 Ω over 0 to 1.0 V of input, an R·Cu variation of 0.069 ns against the 0.1 ns budget, and one side's driver and cells draw 2.31 pF of gate charge for the 32 switches (2.43 pF with the schematic cells), inside the 3 pF budget.

The units settle to within 1/4 LSB of a 1 V step 24 to 25 ns into the 250 ns window (`sample_track` bench). The top switch's step 20 ns after opening is a few tens of microvolts, because the dummies take back the switch's charge, and the common mode moves by at most 0.7 to 1.8 mV during the gate delay before they turn on (`top_open` bench).

The sampling row and the settling times are from the sample_switch configuration in the CI run of commit b4db116, the top switch's row from `signoff run` of its configuration on the commit that drew it; the sweep is `signoff sim` of `benches/crossings.toml`.
