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

RESULTS_TABLE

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
