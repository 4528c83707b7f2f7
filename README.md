# hazel-sar

hazel-sar is a 10-bit, 1 MS/s fully differential SAR ADC on IHP SG13G2. It is
the housekeeping converter of a low-power radio and digitises the battery
voltage, the RSSI and the on-die temperature sensor. It runs from the 1.2 V
supply that it shares with the digital baseband, so code stability under
supply ripple is its headline figure, and it trims its own comparator offset
every time it leaves reset.

```
           sample_driver
                 ▼
 vinp ─▶ sample_switch ×16 ─▶ cdac (P) ── top plate P ─┐
                                  ▲      top_switch ─ vcm ├─▶ comparator ─▶ sar_ctrl ─▶ data[9:0], valid
 vinn ─▶ sample_switch ×16 ─▶ cdac (N) ── top plate N ─┘    (preamplifier,   (SystemVerilog,
                 ▲                ▲                          StrongARM,       d_cosim in ngspice)
           sample_driver   unit and fine drivers,            trim_bank)           │
                           cdac_array                                             │
                                  └──────────────── control ◀─────────────────────┘
```

The DAC of each side has sixteen equal unit capacitors, each worth a
sixteenth of full scale, and six binary fine capacitors from Cu down to Cu/32.
After sampling, half of the units sit at vref and half at 0 V. The coarse
search moves one unit a side per decision and stops as soon as two
neighbouring decisions disagree, so an input near mid-scale costs two
decisions. The DAC then moves half a unit towards the last decision, and seven
binary fine decisions resolve the rest. The fine range reaches half a unit
past the coarse step on both sides, so a coarse decision upset by up to 32 LSB
(for example by a supply edge) is corrected. A conversion is 20 clocks at
20 MHz: five for sampling and at most fifteen decisions.

## Results

Every figure below comes from ngspice with the kit's corner models. The
comparator, with its trim bank, is simulated from the capacitance-only
extraction of its drawn layout, and the sampling switches and their
drivers, the top switches and the DAC from their xschem schematics. The model
rows come from the Python model with its parameters from block runs at
the same corner, and the controller rows from Icarus and the OpenROAD
flow. The figures are from the CI run of commit 63e8417 in a fresh clone
(`bash .ci/run`, which runs `signoff run` on both configurations).
Corners: tt is tt, 1.2 V, 27 °C; ss is ss, 1.08 V, −40 °C with worst-case
passives; ff is ff, 1.32 V, 85 °C with best-case passives. One LSB is
1.953 mV at the input.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Largest code error, six DC inputs after calibration | ±2 LSB | 0 | 0 | 0 | dc bench, extracted comparator |
| First valid code after reset release | 5 µs | 2.24 µs | 2.24 µs | 2.24 µs | dc bench, extracted comparator |
| Coarse decisions in a conversion, largest | 8 | 8 | 8 | 8 | dc bench, extracted comparator |
| Decisions in a conversion, largest | 15 | 15 | 15 | 15 | dc bench, extracted comparator |
| Power from VDD, vref and vcm at 1 MS/s | 250 µW (tt) | 34.7 µW | 26.9 µW | 44.4 µW | dc bench, extracted comparator |
| Trimmed offset, 20 mismatch runs a corner | ±1 LSB | −0.38 to +0.34 | −0.20 to +0.20 | −0.52 to +0.47 | offset bench, extracted comparator |
| Trimmed offset at vcm ± 25 mV, same runs | (R7, reported) | −0.41 to +0.35 | −0.23 to +0.21 | −0.54 to +0.48 | offset bench, extracted comparator |
| Untrimmed offset at the comparator, same runs | reported | −1.58 to +3.32 mV | −1.64 to +2.60 mV | −1.67 to +4.10 mV | offset bench, extracted comparator |
| Largest trim step (smallest) | 2 LSB | 0.69 (0.60) LSB | 0.40 (0.36) LSB | 0.94 (0.81) LSB | trim bench, extracted comparator |
| Trim range at the comparator | (±8 mV, plan) | −15.6 to +15.1 mV | −9.6 to +9.2 mV | −21.3 to +20.6 mV | trim bench, extracted comparator |
| Decision for ±1 mV, −40 / 85 °C | 10 ns (ss, 1.08 V) | | 4.33 / 4.58 ns | | comparator bench, extracted comparator, both configurations |
| Decision for ±1 mV at 1.055 V, −40 / 85 °C | (5 ns, plan) | | 4.53 / 4.72 ns | | comparator bench, extracted comparator, both configurations |
| Code spread under 50 mVpp, 3 MHz supply ripple, −40 / 85 °C | 2 LSB (stretch 1) | | 0 / 0 LSB | | ripple bench, extracted comparator |
| Top-plate common-mode step at the first opening | (20 mV, plan) | 0.05 mV | 0.01 mV | 0.10 mV | dc bench, extracted comparator |
| Lag of the first fine step at the latch edge, top plates | (0.25 LSB, plan) | 0.004 LSB | 0.006 LSB | 0.004 LSB | dc bench, extracted comparator |
| Lag of the first fine step at the latch edge, preamplifier output | (0.25 LSB, plan) | 0.017 LSB | 0.021 LSB | 0.010 LSB | dc bench, extracted comparator |
| SNDR, 497.8 kHz at −0.5 dBFS, worst of 20 mismatch draws | 54 dB (stretch 57) | 60.1 dB | 60.3 dB | 59.6 dB | model bench |
| ENOB, same | | 9.68 | 9.72 | 9.61 | model bench |
| SFDR, lowest of the draws | | 71.7 dB | 71.1 dB | 71.9 dB | model bench |
| INL / DNL, largest of the draws | | 0.415 / 0.22 LSB | 0.405 / 0.25 LSB | 0.452 / 0.22 LSB | model bench |
| Model against transistors, six DC inputs | ±1 LSB | 0 | 0 | 0 | dc bench, model and extracted comparator |
| Failed checks of the controller against its reference model | 0 | 0 | | | logic bench, Icarus |
| Output bits unknown after reset | 0 | 0 | | | logic bench, Icarus reset test |
| Router violations of the controller | 0 | 0 | | | flow bench, OpenROAD |
| Worst setup / hold slack, slow and fast corners, 5 % derate | 0 ns | 3.69 / 0.097 ns | | | flow bench, OpenROAD |
| Controller power at 1 MS/s, typical library | (40 µW, aim) | 41.0 µW | | | flow bench, OpenSTA with the logic bench's activity |

No search of the 60 offset runs ended at code 0 or 31. The trim search runs
half a step low, so it ends within about half a trim step of zero on either
side. The attenuation from the DAC to the comparator, which turns comparator
millivolts into converter LSB, is measured in each bench: 0.70 to 0.73 in
the offset bench and 0.78 to 0.80 in the trim bench, whose step drives all
sixteen units at once. Both benches load the comparator with the two
capacitor arrays and hold the bottom plates through 1 kΩ, without the DAC
drivers. The first fine decision after eight full-scale coarse decisions
resolves ±¼ LSB correctly at ss, −40 °C, 1.055 V (`make recovery` on
commit 1c7ee08, extracted comparator, 0.036 LSB of memory). The corner crossings and the
converter's mismatch sweep, both run outside CI, are in `doc/corners.rst`.
CPU time and CI time are in `doc/simulation_time.rst`. The datasheet,
with the timing, the power split, the area and notes for integration, is
`doc/datasheet.rst`.

The model takes, at each corner, the DAC's capacitances from an ac run of
the arrays with the comparator and top switches on the top plates, the
sampling switch's resistance against input from a dc sweep, the
comparator's trip point against trim code, with cal_done and with VDD
±25 mV, from bisections of single decisions, the comparator's offset spread
from eight mismatch runs, and its noise from .noise of the preamplifier.
Capacitor mismatch follows the kit's cap_cmim law, 1 % divided by the
square root of the area in µm², which is a kit constant and not a
simulation. The noise figures are estimates, because ngspice has no
periodic noise analysis. Each draw is calibrated from reset with noisy
votes before its sine and ramp records.

Every analog leaf cell is drawn by a short Magic script of its own in
`layout/` and passes the kit's DRC deck and LVS in its own configuration:
the comparator with its trim bank (8,669 µm²), one side's capacitor array
(3,392 µm²), one side's DAC drivers (2,253 µm²), the sampling switch
(193 µm², 32 of them), its gate driver and the top-plate switch. Each
configuration also holds one row on its cell alone, simulated on the
extraction at the three corners: the array's unit and fine-span error from
an ac run, the drivers' settling, the sampling network's tracking and the
top switch's common-mode step at opening. The areas and layout pictures are
in the datasheet.

![drawn capacitor array](doc/cdac_array_layout.png)

## Using it

The converter's main job, the whole converter on transistors at the typical
corner from reset through calibration and six DC inputs, printing each
input's code and error:

    make sim

The tests, as CI runs them (pytest, then `signoff run` on every configuration
in `signoff/` side by side: each drawn cell alone, and the converter):

    make test

`make all` netlists the leaf cells, builds the controller library and draws
every drawn cell (`make gds`, into `build/gds/`, with Magic's output in
`build/log/`). `make cpu` times every bench
at the typical corner. `make model` runs the model at the three corners and
prints its table, and takes longer records than CI's, for example `make
model MODEL_DRAWS=100 MODEL_SAMPLES=65536 MODEL_STARTS=50` for a long
spectrum and the calibration from 50 starts of each draw. `make flow` takes
the controller through the stock OpenROAD flow into `build/flow/`, and
`make plots` redraws the datasheet's curves from the last `signoff run`.
Three longer runs stay outside CI. `make crossings` runs the block benches
at the corner crossings and `make mismatch` runs the whole converter over
eight mismatch samples at ss and at ff; both print the table that `signoff
sim` leaves, with signoff's own status for every row. `make recovery`
checks the preamplifier's recovery after a full-scale run of coarse
decisions. `make layout-png` redraws the pictures of the drawn cells. `bash .ci/run` installs what the project needs, builds from
source and runs `make test`.

### Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off, with the kit's KLayout DRC deck, Magic extraction and Netgen LVS for the drawn cells. Each `signoff run signoff/NAME.toml` ends in one verdict line, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with the IHP SG13G2 models | every bench |
| xschem | leaf-cell netlists |
| Magic with the kit's device generators | the drawn cells |
| KLayout (Python module) | EXTBlock over the comparator's resistors, the layout pictures |
| Verilator (through `ngspice vlnggen`) | the controller inside ngspice |
| Icarus Verilog | the controller's benches and reset test |
| OpenROAD-flow-scripts with Yosys and OpenROAD (`FLOW_HOME`) | the controller's synthesis, placement, clock tree, routing and power |
| Python 3 with numpy and pytest | the model, readout, INL and FFT scripts, bench post-processing, tests |
| matplotlib | the datasheet's curves (`make plots`) |

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | input, 0 to 1.0 V each around 0.5 V, from a source of 1 kΩ or less |
| vcm | in | top-plate common mode, 0.5 V |
| vref, vrefn | in | references, 1.0 V and 0 V, each with its own return |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V), shared with the baseband |
| clk | in | 20 MHz |
| rst_n | in | active low; the offset trim runs at every release |
| d9 … d0 | out | code, offset binary, new once a conversion |
| valid | out | high for one clock when the code is new |
| t4 … t0, cal_done, trim_limit | out | trim code found, calibration finished, trim search ended at code 0 or 31 |

## Repository

| Path | Contents |
|---|---|
| `cells/` | leaf cells, xschem: `sample_switch`, `sample_driver`, `top_switch`, `dac_driver`, `cdac_array`, `comparator` with its `trim_bank` |
| `layout/` | the drawn cells, one Magic Tcl script each: the comparator with its trim bank, the capacitor array, the DAC drivers, the sampling switch and its gate driver, and the top-plate switch |
| `spice/` | top level `hazel_sar.spice`, one side's DAC `cdac.spice` (drivers and capacitor array), and the controller's d_cosim netlist `hazel_sar_ctrl.spice` |
| `rtl/` | controller `sar_ctrl.sv` with its clock gates, and its d_cosim wrapper |
| `flow/` | the controller's configuration and constraints for the stock OpenROAD flow |
| `benches/` | ngspice benches, their post-processing, and the configurations of the runs kept outside CI |
| `hazel/` | the converter model and its block runs, INL and FFT scripts, code readout and frame measurements |
| `signoff/` | sign-off configurations (the converter and each drawn cell, with the drawn cells' corners in `include/`), the locked limits and the pending list |
| `mk/` | make rules for the controller, the layout and the runs outside CI |
| `tests/` | pytest tests, the controller's benches (`ctrl/`, and `logic/` with the reference model and reset test), test records and planted faults |
| `doc/` | datasheet with its curves and their script, design review, design notes, corners and mismatch, simulation time, layout pictures |

