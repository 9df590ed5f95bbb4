# dikeep

dikeep is a generator and library of hardened footed-domino cells for the IHP SG13G2 process, drawn on the thick-oxide devices (sg13_hv_nmos and sg13_hv_pmos) at 3.3 V for the read-out logic of a space instrument. It ports the keeper topologies of "Footer Voltage Controlled Dual Keeper Domino Logic with Static Switching Approach" (Parashar, Trivedi, Agarwal, Pandey) to the project's own row template: the Grounded PMOS Keeper (GPK) as the baseline, FVCDK, and FVCDK-SS with its pseudo-dynamic buffer.

Every cell starts from a hand-written schematic (`cells/NAME.sp`) and a short recipe (`cells/NAME.toml`). The generator folds wide devices, places the fingers with OR-Tools CP-SAT, assigns every net a routing track with CP-SAT, and writes the layout with klayout.db and the LEF abstract from the drawn geometry. The schematic is never derived from the layout.

## Prerequisites

The project is built on a machine that already holds the EDA tools and the kit. It installs none of them itself.

| Prerequisite | Found through |
|---|---|
| IHP SG13G2 kit (ihp-sg13g2) | `PDK_ROOT`, the folder that holds `ihp-sg13g2` |
| OpenROAD flow scripts with the ihp-sg13g2 platform (its technology LEF, extraction rules and layer map) | `FLOW_HOME`, the flow folder that holds `platforms/ihp-sg13g2` |
| `signoff` | `PATH` |
| Magic, netgen, KLayout, ngspice, OpenROAD, OpenSTA (`sta`), Yosys, Icarus Verilog (`iverilog`, `vvp`), taskset | `PATH` |
| Python's tkinter (the phase check evaluates the SDC in a Tcl interpreter) | the Python that creates `.venv` |
| Python 3.11 with `venv`, GNU make | `PATH` (`.ci/run` installs make with apt where it is missing) |

`.ci/run` stops with a message naming the first prerequisite that it does not find. It runs every stage on the two lowest CPUs of the affinity it was started with, and stops with a message when that affinity holds only one CPU.

## Set-up and use

With the prerequisites in place, two commands do all the set-up, build every view and run every test:

```
make
make test
```

`make` creates the virtual environment `.venv` with the packages in `requirements.txt` and marks it with the file `.venv/installed`, builds every cell into `build/gds` and `build/lef`, extracts each cell with `signoff extract signoff/dikeep.toml` into `build/extracted`, characterises the extracted netlists in ngspice at tt, ss and ff into `build/char`, and writes the Liberty files to `build/lib` and the Verilog models to `build/verilog`. It then builds the read-out block in `block/` with OpenROAD into `build/block`, and runs the block's STA at tt, ss and ff, its phase and spacing checks and its gate-level simulation (`make -C block`, described in the block document). `make views` copies the rebuilt LEF, Liberty and Verilog files into `lef/`, `lib/` and `verilog/`, where they are committed. `make test` runs the unit tests and then `signoff run signoff/dikeep.toml`. The unit tests read the library cells, extracted netlists, characterisation and routed block from `build/`, so `make unit` first brings the build up to date. A file missing from `build/` fails its test.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It judges the drawn cells in the kit's DRC, in every abutment, in LVS against the schematics, in extraction and LEF, against the kit's own cells, and later the Verilog, Liberty and specification rows. The configuration is `signoff/dikeep.toml`, which includes the locked specification `signoff/dikeep.limits.toml`. Only `SIGNOFF PASS`, the last line of a run, means the library is signed off. Until then `signoff/pending` lists every open item, and CI prints it.

## Packages

| Package | Use |
|---|---|
| OR-Tools (PyPI `ortools`) | CP-SAT placement and track assignment |
| KLayout (PyPI `klayout`) | klayout.db for drawing, GDS writing and region operations |
| liberty-parser (PyPI, with numpy and lark) | reading the Liberty files for the Verilog models and the tests |
| pytest | unit tests |
| ngspice | characterisation runs of the project |
| Magic, netgen, KLayout, OpenSTA, Yosys | run by `signoff`, Magic extraction through `signoff extract` |
| OpenROAD, OpenSTA, Yosys, Icarus Verilog | the routed block, its STA, the netlist reader of the phase check and the gate-level simulation |

## Folders

| Folder | Contents |
|---|---|
| `dikeep/` | generator, LEF writer, characteriser, Liberty and Verilog writers and the device-rating check |
| `cells/` | schematics and recipes |
| `lef/` | committed LEF abstracts, written by `dikeep.build` |
| `lib/` | committed Liberty files, one for each corner, written by `dikeep.liberty` |
| `verilog/` | committed Verilog models with delays from the tt Liberty file, written by `dikeep.verilog` |
| `benches/` | ngspice testbenches of the specification (delay, power, noise of OR8 and OR16), which signoff runs at every corner on the extracted cells |
| `block/` | read-out block netlist, constraints, OpenROAD flow scripts, platform files and testbench |
| `signoff/` | sign-off configuration, locked specification, pending list |
| `study/` | schematic sizing runs and circuit studies |
| `tests/` | unit tests, `tests/cases` (the project's own test inputs, with the trial cells under `tests/cases/trials`) and `tests/faults` (deliberate test bugs that signoff plants in a copy) |
| `doc/` | row template, cells, routed block, results of the paper's comparison, CI times, design review |
| `build/` | GDS, extracted netlists, characterisation runs and sign-off runs, never committed |

The project's own checks run on their own as well:

| Command | Check |
|---|---|
| `python -m dikeep.rating cells/*.sp` | every device is an hv device at its rated gate length, and no supply is above 3.3 V |
| `python -m dikeep.access build/gds/*.gds` | every signal pin offers two Via1 landings on the block's Metal2 tracks |
| `python -m dikeep.characterise --corner tt dikeep_or8_gpk_1` | one cell at one corner, into `build/char` |
| `python -m dikeep.midpoint --corner tt dikeep_inv_2` | every table of a characterised cell against a fresh simulation at the midpoint of each grid cell (a study, not run in CI) |
| `make -C block phase` (`python -m dikeep.phase`) | the block obeys the domino phase rule that STA cannot see |
| `make -C block spacing` (`python -m dikeep.spacing`) | the held FVCDK-SS outputs keep twice the minimum spacing in the routed DEF |
| `make -C block timing sim` (`python -m dikeep.timing`) | no setup, hold, max capacitance, max slew or clock slew violation at tt, ss and ff, and the gate-level simulation matches the block's function |
