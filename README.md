# edkeep

edkeep is a library of SEU-tolerant 3.3 V cells for IHP SG13G2, built from thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos) only. Its storage element is the BISER cell with a C-element and keeper, built as the bit slice `edk_biser` from the library's own leaf cells. The bit slice `edk_mbiser` adds the CSER extensions for slow-speed snapshot and manufacturing test, with its own Liberty at both corners and its own upset figures. The library will grow into a tiled register macro of `edk_mbiser` slices, with signature analysis and defect tolerance as further slices.

Every layout is drawn by a klayout.db script from the rule table `tech/rules.toml` and the row and slice template `tech/template.toml`. A slice's script places the leaf layouts as instances and draws only its own wiring. No PCell or kit cell is used. The schematics (`cells/NAME/NAME.cdl`) are written by hand.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds every layout, LEF, extracted netlist, Liberty file and Verilog model from source under `build/`, then places and routes the block `flow/leafbank` |
| `make check` | the test command: unit tests, the same build, then `signoff run signoff/edkeep.toml` on it, with the wall time and CPU time of every stage |
| `make views` | copies the fresh LEF, Liberty and Verilog over the committed ones, for a developer to commit |
| `make platform` | assembles the OpenROAD-flow-scripts platform folder `build/platform/edkeep` from the kit's technology files and the fresh views |
| `make flow` | places and routes `flow/leafbank` with that platform, up to `6_final.odb` and `6_final.gds` under `build/flow` |
| `make upset-scan` | strikes every node of each slice at every strike time at both corners, rewrites `tests/cases/upset/SLICE_worst.csv` (the strike times that the sign-off sets use), measures the missed-update band into `tests/cases/upset/SLICE_band.csv` and writes the upset chapter's tables to `build/upset/SLICE.rst` |
| `python3 -m edkeep.ratios` | prints the area, leakage, energy per cycle and delays of each built CSER slice as ratios to `edk_biser`, from the committed LEF and Liberty |
| `make upset-random` | strikes random nodes at random times at the 500 fC ceiling (`UPSET_SEED`, `UPSET_DRAWS`) and prints a score, which gates nothing |

Neither `make` nor `make check` writes a committed file, so the sign-off's `rebuilt` check compares the committed views with fresh ones. `make signoff`, and so `make check`, ends by printing the miss list of each slice's sign-off strike set from signoff's logs, also when signoff fails. `.ci/run` installs the packages it uses, runs `make check` and prints `signoff/pending`.

## Tools

The project needs the machine's EDA tools on PATH (KLayout with its Python module, Magic, Netgen, ngspice, Icarus Verilog, OpenSTA, OpenROAD, Yosys), OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Python 3.11 with pytest runs the project's own code.

Sign-off is the command `signoff`, installed on the machine. The project configures it in `signoff/edkeep.toml`, which includes the locked limits in `signoff/edkeep.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Layout

| folder | contents |
| --- | --- |
| `tech/` | rule table, row template and slice template |
| `cells/NAME/` | schematic, layout script and Verilog model of each cell |
| `edkeep/` | drawing code for cells and slices, LEF writer, characteriser, mode-table runner, layout checks, upset bench, setup and hold bench and ratios report |
| `lef/`, `lib/` | committed LEF and Liberty views |
| `flow/platform/` | OpenROAD-flow-scripts platform settings for the edkeep cells |
| `flow/leafbank/` | the routed block: netlist, constraints and design configuration |
| `tests/` | unit tests, with the project's own inputs in `tests/cases/`, and `tests/keepout.py`, the thin-oxide keep-out study that is run by hand through the kit's DRC |
| `doc/` | reference manual in reStructuredText |
