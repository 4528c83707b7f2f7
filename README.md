# hazel-sar

hazel-sar is a 10-bit, 1 MS/s fully differential SAR ADC on IHP SG13G2. It is
the housekeeping converter of a low-power radio and digitises the battery
voltage, the RSSI and the on-die temperature sensor. It runs from the 1.2 V
supply that it shares with the digital baseband, so code stability under
supply ripple is its headline figure, and it trims its own comparator offset
every time it leaves reset.

```
 vinp ─▶ sample_switch ×16 ─▶ cdac (P) ── top plate P ─┐
                                  ▲      top_switch ─ vcm ├─▶ comparator ─▶ sar_ctrl ─▶ data[9:0], valid
 vinn ─▶ sample_switch ×16 ─▶ cdac (N) ── top plate N ─┘    (preamplifier,   (SystemVerilog,
                                  ▲                          StrongARM,       d_cosim in ngspice)
                      unit and fine drivers                  trim_bank)           │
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

All figures are from transistor-level schematic netlists (no layout is drawn
yet) in ngspice with the kit's corner models, from the `signoff run` of this
revision unless a row says otherwise. Corners: tt is tt, 1.2 V, 27 °C; ss is
ss, 1.08 V, −40 °C with worst-case passives; ff is ff, 1.32 V, 85 °C with
best-case passives. One LSB is 1.953 mV at the input.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Largest code error, six DC inputs after calibration | ±2 LSB | 1 | 1 | 1 | dc bench, schematic |
| First valid code after reset release | 5 µs | 2.24 µs | 2.24 µs | 2.24 µs | dc bench, schematic |
| Coarse decisions in a conversion, largest | 8 | 8 | 8 | 8 | dc bench, schematic |
| Decisions in a conversion, largest | 15 | 15 | 15 | 15 | dc bench, schematic |
| Power from VDD, vref and vcm at 1 MS/s | 250 µW (tt) | 14.5 µW | 11.4 µW | 18.6 µW | dc bench, schematic |
| Trimmed offset, 20 mismatch runs a corner | ±1 LSB | −0.82 to −0.02 | −0.44 to +0.02 | −0.87 to +0.03 | offset bench, schematic |
| Trimmed offset at vcm ± 25 mV, same runs | (R7, reported) | −0.82 to −0.02 | −0.50 to +0.02 | −0.87 to +0.03 | offset bench, schematic |
| Untrimmed offset at the comparator, same runs | reported | −1.30 to +4.16 mV | −1.22 to +3.87 mV | −1.54 to +4.50 mV | offset bench, schematic |
| Largest trim step | 2 LSB | 0.76 LSB | 0.42 LSB | 1.12 LSB | trim bench, schematic |
| Trim range at the comparator | (±8 mV, plan) | ±17.1 mV | ±9.7 mV | ±23.7 mV | trim bench, schematic |
| Decision for ±1 mV, −40 / 85 °C | 10 ns (ss, 1.08 V) | | 2.33 / 2.27 ns | | comparator bench, schematic |
| Decision for ±1 mV at 1.055 V, −40 / 85 °C | (5 ns, plan) | | 2.38 / 2.31 ns | | comparator bench, schematic |
| Code spread under 50 mVpp, 3 MHz supply ripple, −40 / 85 °C | 2 LSB (stretch 1) | | 0 / 0 LSB | | ripple bench, schematic |
| Top-plate common-mode step at the first opening | (20 mV, plan) | 0.04 mV | 0.01 mV | 0.09 mV | dc bench, schematic |
| Lag of the first fine step at the latch edge | (0.25 LSB, plan) | 0.0004 LSB | 0.0010 LSB | 0.0005 LSB | dc bench, schematic, top plates |
| Model SNDR, near-Nyquist sine | 54 dB (stretch 57) | not built | | | |
| Model against transistors, six DC inputs | ±1 LSB | not built | | | |

The trimmed offset always comes out at or below zero because a successive
search leaves its residue on one side, up to one trim step. The attenuation
from the DAC to the comparator, which turns comparator millivolts into
converter LSB, is measured in each bench on the DAC netlist: 0.73 to 0.76 in
the offset bench and 0.79 to 0.81 in the trim bench, whose step drives all
sixteen units at once. The settling figure is measured on the top plates, not
yet at the preamplifier output. CPU time and CI time are in
`doc/simulation_time.rst`.

## Using it

The converter's main job, the whole converter on transistors at the typical
corner from reset through calibration and six DC inputs, printing each
input's code and error:

    make sim

The tests, as CI runs them (pytest, then `signoff run` on every configuration
in `signoff/`):

    make test

`make cpu` times every bench at the typical corner. `bash .ci/run` installs
what the project needs, builds from source and runs `make test`.

### Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. `signoff run signoff/hazel_sar.toml` ends in one verdict line, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with the IHP SG13G2 models | every bench |
| xschem | leaf-cell netlists |
| Verilator (through `ngspice vlnggen`) | the controller inside ngspice |
| Icarus Verilog | the controller test |
| Python 3 with numpy and pytest | readout, bench post-processing, tests |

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
| `cells/` | leaf cells, xschem: `sample_switch`, `top_switch`, `cdac`, `comparator`, `trim_bank` |
| `spice/` | top level `hazel_sar.spice` and the controller's d_cosim netlist `hazel_sar_ctrl.spice` |
| `rtl/` | controller `sar_ctrl.sv` and its d_cosim wrapper |
| `benches/` | ngspice benches and their post-processing |
| `hazel/` | code readout and frame measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the controller test bench, test records and planted faults |
| `doc/` | design review, design notes, simulation time |

Not built yet: the drawn comparator, the Python model, the controller's
reference-model bench, reset test and flow, and the datasheet. Each is listed
in `signoff/pending`, which CI prints.
