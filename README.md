# Kiesa

Kiesa sizes a 10-bit, 1 MS/s differential SAR ADC on the SKY130 5 V thick-oxide devices from equations. It writes the netlists, the ngspice benches and the Magic Tcl that draws the layouts, and it proves the result in batch ngspice 45. The converter must still convert when its supply sags to 2.5 V. Kiesa also sizes switches for a target on-resistance in the smallest area, in finger, waffle, asymmetric waffle and cut waffle styles.

## Set-up and use

On a fresh machine, run one of these from the project's root. Each installs what Kiesa needs (a virtual environment in `.venv` and any missing system package) before it starts.

| Command | What it does |
|---|---|
| `bash .ci/setup make` | sizes every cell and writes its schematic, Magic Tcl, predictions and bench, then draws each GDS in `build/gds` |
| `bash .ci/run` | the above, then the tests (pytest), every sign-off run and a check that the committed views equal the built ones, and it prints `signoff/pending` |

CI runs the second command. `make test` runs it too.

The Python dependencies are numpy, scipy, sympy, optuna, spicelib, jinja2 and matplotlib, with pytest and the klayout module for the tests. Every one is served by PyPI, so none is replaced.

## Tools the project needs

Kiesa uses Magic, ngspice 45, netgen and KLayout, with the SKY130 kit `sky130A` under `$PDK_ROOT`. The tests run the SAR logic `rtl/sar_logic.v` in Icarus Verilog, lint it with Verilator and run it in ngspice through d_cosim.

Sign-off is the `signoff` command, which the project does not contain. It runs DRC in KLayout and Magic, LVS in netgen, extraction and the benches on the extracted netlists. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the one list of unmet figures and of parts not built yet.

## Commands

| Command | Job |
|---|---|
| `kiesa build switches` | sizes the switches of `design/switches.toml` and writes `cells/`, `layout/`, `cells/switch_predictions.toml` and one ron bench a style |
| `kiesa build cdac` | writes the schematic and Magic Tcl of the capacitor array `sar10_cdac` |
| `kiesa build comparator` | writes the schematic and Magic Tcl of the comparator `sar10_comp` |
| `kiesa build sampling` | writes the schematic and Magic Tcl of the bootstrapped sampling switch `sar10_sample` |
| `kiesa build drivers` | sizes the nine group drivers `sar10_driver0` to `sar10_driver8` and writes their schematics and Magic Tcl |
| `kiesa build top` | places the array, both sampling switches, the comparator and the 36 inverters of the drivers in the top cell `sar10` and writes its schematic and Magic Tcl |
| `kiesa fit device` | fits k' and Vt of both thick-oxide devices at the three corners and writes `data/device_fit.toml` |
| `kiesa fit mim` | fits the MiM mismatch coefficient from the kit's Monte Carlo and writes `data/mim_fit.toml` |
| `kiesa fit mismatch` | fits A_VT and A_beta of both thick-oxide devices from the kit's Monte Carlo and writes `data/mismatch_fit.toml` |
| `kiesa fit body` | fits the threshold rise of nfet_g5v0d10v5 with its source level at the three corners and writes `data/body_fit.toml` |
| `kiesa size design/sar10.toml` | prints each bound on the unit capacitor and which one wins, then each bound of the comparator and of the sampling switch at the searched and the drawn sizes |
| `kiesa laplace` | solves the waffle gate crossing and prints (W/L)E and (W/L)B, or with `--cut` the crossing of the cut waffle |
| `kiesa style` | compares the finger, waffle, asymmetric waffle and cut waffle cells for the rule file and picks a style |
| `kiesa ratios` | extracts every switch and prints Kiesa's W/L beside Magic's |
| `kiesa sheet` | simulates a drawn waffle gate as a resistive sheet in ngspice |
| `kiesa check guard-ring CELL` | fails a cell of `build/gds` in which a transistor does not sit in a closed, contacted tap ring of its type |
| `kiesa check soa NETLIST CELL WAVEFORM PREFIX` | fails a cell in which a thick-oxide device of a recorded transient exceeds 5.5 V on \|Vgs\| or \|Vgd\| or 10.5 V on \|Vds\| |
| `make rtl` | builds the SAR logic as the shared object `build/rtl/sar_logic.so` that ngspice's d_cosim loads |
| `make reports` | writes the short sign-off reports in `reports/` that the guides quote |
| `.venv/bin/python doc/spectrum.py` | draws the spectrum of each corner's 1024-point fft record in `tests/cases/` as `doc/fft_CORNER.png` |

## Documents

| Document | Contents |
|---|---|
| `doc/switches.rst` | the switch library: cells, device fit, sizing, the waffle study and results |
| `doc/converter.rst` | the converter: unit capacitor, capacitor array, SAR logic, group drivers, the top cell sar10, its benches and its datasheet |
| `doc/comparator.rst` | the comparator: circuit, ports, sizing, layout, benches, results at every corner and crossing, device mismatch fit and guard-ring check |
| `doc/sampling.rst` | the bootstrapped sampling switch: circuit, ports, sizing, layout, track, delay and device-voltage benches, results at every corner and crossing |
| `doc/design_review.rst` | every finding of the plan's reviews with its fix and the test or run that covers it |
