# hazel-sar

hazel-sar is a 10-bit, 1 MS/s fully differential SAR ADC on IHP SG13G2. It is
the housekeeping converter of a low-power radio and digitises the battery
voltage, the RSSI and the on-die temperature sensor. It runs from the 1.2 V
supply that it shares with the digital baseband, so code stability under
supply ripple is its headline figure, and it trims its own comparator offset
every time it leaves reset. Besides continuous conversion it can track its
offset in the background, with one comparator vote in every frame, and
convert on request, powered down between codes.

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

Every figure below comes from ngspice with the kit's corner models, and
every analog cell is simulated from the capacitance-only extraction of its
drawn layout: the comparator with its trim bank, the capacitor arrays, the
DAC drivers, the sampling switches and their gate drivers, and the top-plate
switches. The model rows come from the Python model with its parameters
from block runs of the same extractions at the same corner, and the
controller rows from Icarus and the OpenROAD flow. The figures are from the
CI run of commit 361bb69 in a fresh clone (`bash .ci/run`, which
runs `signoff run` on every configuration), with the two modes built and
their inputs held inactive in the specification's benches. Corners: tt is tt, 1.2 V, 27 °C; ss
is ss, 1.08 V, −40 °C with worst-case passives; ff is ff, 1.32 V, 85 °C with
best-case passives. One LSB is 1.953 mV at the input. Rows marked "ours"
are the project's own rows, in its configurations, and not locked.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Largest code error, six DC inputs after calibration | ±2 LSB | 1 | 1 | 1 | dc bench |
| Largest code error, eight inputs within 1.5 % of either end, each moving to the other end during its decisions | ±2 LSB (ours) | 0 | 0 | 1 | ends bench |
| First valid code after reset release | 5 µs | 2.24 µs | 2.24 µs | 2.24 µs | dc bench |
| Coarse decisions in a conversion, largest | 8 | 8 | 8 | 8 | dc bench |
| Decisions in a conversion, largest | 15 | 15 | 15 | 15 | dc bench |
| Power from VDD, vref and vcm at 1 MS/s | 250 µW (tt) | 36.2 µW | 28.7 µW | 45.6 µW | dc bench |
| Trimmed offset, 20 mismatch runs a corner | ±1 LSB | −0.36 to +0.29 | −0.21 to +0.21 | −0.50 to +0.50 | offset bench |
| Trimmed offset at vcm + 25 / − 25 mV, nominal sample | ±1 LSB (ours) | +0.27 / +0.27 | +0.17 / +0.18 | +0.37 / +0.34 | offset_cm bench |
| Shift of the trimmed offset over vcm ± 25 mV, nominal sample | 0.25 LSB (ours) | 0.001 | 0.001 | 0.031 | offset_cm bench |
| Untrimmed offset at the comparator, same runs | reported | −1.93 to +3.05 mV | −1.65 to +2.59 mV | −2.30 to +3.55 mV | offset bench |
| Largest trim step (smallest) | 2 LSB; 1 LSB (ours) | 0.66 (0.59) LSB | 0.39 (0.36) LSB | 0.91 (0.83) LSB | trim bench |
| Trim range at the comparator | (±8 mV, plan) | −15.6 to +15.5 mV | −9.6 to +9.5 mV | −21.4 to +21.2 mV | trim bench |
| Decision for ±1 mV, −40 / 85 °C | 10 ns (ss, 1.08 V) | | 4.46 / 4.71 ns | | comparator bench, both configurations |
| Decision for ±1 mV at 1.055 V, −40 / 85 °C | (5 ns, plan) | | 4.67 / 4.86 ns | | comparator bench |
| Code spread under 50 mVpp, 3 MHz supply ripple, near mid-scale, −40 / 85 °C | 2 LSB (stretch 1) | | 0 / 0 LSB | | ripple bench |
| Same at −0.9 V, −40 / 85 °C | 2 LSB, aim 1 (ours) | | 0 / 0 LSB | | ripple_low bench |
| Same 3 LSB above the coarse threshold at −0.375 V, −40 / 85 °C | 2 LSB, aim 1 (ours) | | 0 / 0 LSB | | ripple_edge bench |
| Top-plate common-mode step at the first opening | (20 mV, plan) | 0.006 mV | 0.026 mV | 0.034 mV | dc bench |
| Lag of the first fine step at the latch edge, top plates | (0.25 LSB, plan) | 0.002 LSB | 0.002 LSB | 0.002 LSB | dc bench |
| Lag of the first fine step at the latch edge, preamplifier output | (0.25 LSB, plan) | 0.014 LSB | 0.022 LSB | 0.008 LSB | dc bench |
| SNDR, 497.8 kHz at −0.5 dBFS, worst of 20 mismatch draws | 54 dB (stretch 57) | 59.9 dB | 59.8 dB | 59.6 dB | model bench |
| ENOB, same | | 9.66 | 9.64 | 9.60 | model bench |
| SFDR, lowest of the draws | | 71.5 dB | 71.4 dB | 71.2 dB | model bench |
| INL / DNL, largest of the draws | | 0.52 / 0.28 LSB | 0.57 / 0.25 LSB | 0.60 / 0.31 LSB | model bench |
| INL / DNL of the extracted arrays alone, ideal comparator, noiseless ramp | 1 / 0.5 LSB (ours) | 0.21 / 0.09 LSB | 0.26 / 0.09 LSB | 0.23 / 0.13 LSB | array bench |
| Missing codes, same ramp | 0 (ours) | 0 | 0 | 0 | array bench |
| Model against transistors, six DC inputs | ±1 LSB | 0 | 1 | 0 | dc bench, model and transistors |
| DAC array: largest unit error / fine span against 63/32 units | 0.25 LSB / ±0.1 % (ours) | 0.047 LSB / −0.007 % | 0.043 LSB / −0.052 % | 0.052 LSB / +0.047 % | array's ac bench, own configuration |
| DAC array: top-plate parasitic beyond the plates, a side | 75 fF (ours) | 15.0 fF | 15.0 fF | 15.0 fF | array's ac bench, own configuration |
| DAC drivers: a plate settled to 1/4 LSB of a 1 V step | 10 ns (ours) | 5.43 ns | 7.31 ns | 3.83 ns | drivers' settling bench, own configuration |
| DAC drivers: error of the sixteen held plates against their off switches' leakage, at vref plus at vrefn | 1.95 mV, 1 LSB (ours) | 0.042 mV | 0.0001 mV | 1.39 mV | driver_hold bench, own configuration |
| Sampling network: tracking error at the end of sampling, 1 V step through 1 kΩ | 0.49 mV (ours) | 0.006 mV | 0.001 mV | 0.025 mV | sample_track bench, own configuration |
| Top switch: common-mode step at opening | 20 mV (ours) | 0.012 mV | 0.026 mV | 0.026 mV | top_open bench, own configuration |
| Failed checks of the controller against its reference model | 0 | 0 | | | logic bench, Icarus |
| Output bits unknown after reset | 0 | 0 | | | logic bench, Icarus reset test |
| Router violations of the controller | 0 | 0 | | | flow bench, OpenROAD |
| Worst setup / hold slack, slow and fast corners, 5 % derate | 0 ns | 3.66 / 0.087 ns | | | flow bench, OpenROAD |
| Controller power at 1 MS/s, typical library | (40 µW, aim) | 54.5 µW | | | flow bench, OpenSTA with the logic bench's activity |

The rows of the two modes, all ours, come from the same run.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Largest code error, the six DC inputs with offset tracking on | 2 LSB | 1 | 1 | 1 | dc bench, tracked frames |
| Largest code change against the same inputs without tracking | | 0 | 0 | 0 | dc bench |
| First votes at c+1 and c−1 answer towards the search's code | 1 | 1 | 1 | 1 | vote bench |
| Conversions to recover within 1 LSB after a 3 mV offset step, worst of 20 draws | 200 | 31 | 47 | 57 | model bench |
| Trimmed offset after recovery, last 500 of 1,000 conversions | 1 LSB | 0.61 | 0.40 | 0.85 | model bench |
| Steps of c over 1,000 conversions of a sine near fs/3 / at DC | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | model bench |
| Sampling network, 1 V step settled 125 ns after it | 0.49 mV | 0.006 mV | 0.001 mV | 0.025 mV | sample_track bench, own configuration |
| Current from VDD, vref and vcm, powered down | 100 nA (tt) | 45 nA | 10 nA | 1.68 µA | request bench |
| First code after start, largest of three requests | 2 µs | 1.44 µs | 1.44 µs | 1.44 µs | request bench |
| Largest code error, three inputs one request at a time | 2 LSB | 1 | 0 | 1 | request bench |
| Energy of one request, start to the next start 1.55 µs later | | 46.8 pJ | 37.5 pJ | 59.6 pJ | request bench |
| Comparator current powered down / wake-up to a correct ±1 mV decision | 20 nA (tt) / 300 ns | 7.3 nA / 28 ns | 2.1 nA / 30 ns | 204 nA / 28 ns | comparator_pd bench, own configuration |
| Controller power powered down, clock running | | 7.7 µW | | | flow bench, OpenSTA with an idle workload |

At ff, 85 °C the powered-down current is leakage, mostly from vref, and
only the typical corner is bound. The transistor record of `make
track-recovery` at tt (100 frames of the comparator's assembly with tracking
on, run beside the sixth CI run on commit 0b3e82c) steps the vcm of the N
side's top switch by 3 mV after two frames. The trim code then went from 16
to 15, 14 and 13, 15, 31 and 47 frames after the step, and held 13 through
the remaining 51 frames. The same target on commit 62637d8 at ss stepped
five times, from 16 to 11 (15, 31, 47, 63 and 79 frames after the step, at
0.62 mV a code), and held 11 for the last 19 frames. At ff it stepped twice,
from 16 to 14 (15 and 31 frames after the step, at 1.37 mV a code), and
held 14 for the last 67 frames. Each step comes after 16 equal votes, so no
code can step sooner than 16 frames after the last.

`make test` took 13.0 minutes in the CI run of commit 361bb69, within the
30-minute aim, on a machine that ran every bench about twice as fast as
the one of the earlier CI runs (27.2 and 27.6 minutes).
`doc/simulation_time.rst` gives the split.

The code error of 1 LSB comes from the inputs that lie within a third of
an LSB of a code transition (−0.3753, −0.0006 and +0.2496 V, for example),
where the trimmed offset of a few tenths of an LSB and the array's INL
decide the code. The model's INL rose from about 0.42 LSB on the schematic
array to 0.52 to 0.60 LSB on the extracted one. Most of it is the smallest
fine plate, which at the kit's minimum MIM size extracts 0.16 fF above its
weight, with the other fine plates sized to keep the span right.

No search of the 60 offset runs ended at code 0 or 31. The trim search runs
half a step low, so it ends within about half a trim step of zero on either
side. The attenuation from the DAC to the comparator, which turns comparator
millivolts into converter LSB, is measured in each bench: 0.73 to 0.76 in
the offset bench and 0.82 to 0.83 in the trim bench, whose step drives all
sixteen units at once. Both benches load the comparator with the two
capacitor arrays and hold the bottom plates through 1 kΩ, without the DAC
drivers. The first fine decision after eight full-scale coarse decisions
resolves ±¼ LSB correctly at ss, −40 °C, 1.055 V (`make recovery` on
commit b54fe8e, every analog cell extracted, 0.046 LSB of memory). The corner crossings and the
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
votes before its sine and ramp records. The array bench takes the same ac
run and passes a slow noiseless ramp through the model with an ideal
comparator and no mismatch draw, so its INL and DNL are those of the
extracted arrays alone.

Every analog leaf cell is drawn by a short Magic script of its own in
`layout/` and passes the kit's DRC deck and LVS in its own configuration:
the comparator with its trim bank (8,873 µm² with its power-down switch), one side's capacitor array
(3,392 µm²), one side's DAC drivers (3,197 µm²), the sampling switch
(188 µm², 32 of them), its gate driver and the top-plate switch. Each
configuration also holds one row on its cell alone, simulated on the
extraction at the three corners: the array's unit and fine-span error from
an ac run, the drivers' settling and their hold against the off sampling
switches' leakage, the sampling network's tracking and the top switch's
common-mode step at opening. The areas are signoff's figures
in the CI run of commit 361bb69, and they and the layout pictures are in the
datasheet.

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
Four longer runs stay outside CI. `make crossings` runs the block benches
and the ends bench at the corner crossings and `make mismatch` runs the whole converter over
eight mismatch samples at ss and at ff; both print the table that `signoff
sim` leaves, with signoff's own status for every row. `make recovery`
checks the preamplifier's recovery after a full-scale run of coarse
decisions, and `make track-recovery` records offset tracking's recovery
after a 3 mV offset step on transistors (100 frames of the comparator's
assembly at typical). `make layout-png` redraws the pictures of the drawn cells. `bash .ci/run` installs what the project needs, builds from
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
| t4 … t0, cal_done, trim_limit | out | trim code in use, calibration finished, trim code at 0 or 31 |
| cont | in | high: continuous conversion; low: one conversion on each rising start, powered down in between |
| start | in | rising edge requests a conversion while cont is low; ignored while busy. start must stay high for longer than one clock period (50 ns at 20 MHz). A shorter pulse can be lost. |
| track | in | high: background offset tracking, a vote at the start of every frame |
| busy | out | high through the start-up search and from an accepted start until its code is out |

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

