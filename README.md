# oloprim

oloprim draws analog primitives for the SkyWater SKY130 PDK (sky130A) with klayout.db and writes a matching SPICE subcircuit for each one. The geometry is the library's own, taken from the SKY130 periphery design rules. Every cell is built from a parameter object that is checked on entry, and the same object feeds both the layout and the netlist.

The first release is the integrating current-to-pulse-width channel of "A Wideband Ultra-Low-Current On-Chip Ammeter". It is built only from these primitives on 1.8 V devices. What is built so far is listed under Status.

## Commands

| Command | What it does |
|---|---|
| `make` | Installs the Python packages of `requirements.txt`, installs the library in editable mode with its `oloprim` command, builds every layout (`build/gds/CELL.gds`) and netlist (`build/spice/CELL.spice`) of the cell list, and builds the controller's Verilator model |
| `make model` | Builds the controller's Verilator model for ngspice's d_cosim (`build/channel_ctrl.so`) with `ngspice vlnggen`, after a Verilator lint of `rtl/channel_ctrl.v` |
| `make test-rtl` | Runs every case of the controller's Icarus testbench (`tb/`) and fails when one fails |
| `make test` | Runs pytest, the Icarus testbench, the build, the shield check on every MiM cell, the sizing record rebuilt into `build/design`, the whole sign-off run (`signoff run signoff/oloprim.toml`), the hand calculations against its figures, and prints `signoff/pending` |

`make test` fails when signoff's last line is SIGNOFF FAIL or SIGNOFF ERROR. Outside CI, `make crossings` runs the primitive benches and the stages' own benches (the integrator's settle bench, the post-amplifier's gain and loop gain, the comparator's trips and follower loop) at the crossings of process, supply and passives (`signoff/crossings.toml`, results in `doc/crossings.rst`). CI runs `.ci/run`, which installs the Python packages and calls `make test`.

`make sizing` sizes C_INT and the integrator's input pair by capacitive noise matching (`python3 -m oloprim size`) and writes `design/sizing.toml` and `design/sizing.spice`. Both files are generated and committed. The integrator and its benches read them, and signoff's rebuilt check fails when the committed record differs from the one that `make test` rebuilds.

You can build single cells, or cells from a parameter file of your own, from any folder:

    oloprim build nfet_pair_w2_l1
    oloprim build --params my_cells.toml --out my_build

`python3 -m oloprim` does the same from the project's root. A file named in a parameter file (the integrator's `sizing` record) is read relative to the parameter file's folder. The project's cell list is package data (`oloprim/cells.toml`), and its integrator reads the committed `design/sizing.toml`, which lies beside the package, so the editable install that `make` makes is the one that builds it.

`make` installs the package with `pip install -e .`. The build backend (setuptools) comes from the wheel of Debian's `python3-setuptools-whl` package in `/usr/share/python-wheels`, so that nothing but the packages the library imports is fetched from PyPI.

## Package

The package is built in floors, and each floor imports only from the floors below it.

| Folder or module | Holds |
|---|---|
| `oloprim/tech.py`, `params.py`, `files.py` | The kit's rules and layers, the parameter checks, the output files |
| `oloprim/primitives/` | FET arrays, guard rings, switches, MiM arrays, resistor strings, PNP arrays, and their layouts and netlists |
| `oloprim/blocks/` | The placer, the integrator, the post-amplifier, the comparator and the channel, and their layouts and netlists |
| `oloprim/cells.py`, `spice.py` | The cell list and the netlist writer for any cell |
| `oloprim/measure/` | The sizing, the layout checks, the wiring and loop-gain measurements, the hand calculations and the footprint against the kit's Magic generator, run as `python3 -m oloprim.measure.NAME` |
| `oloprim/__main__.py` | The `oloprim` command |

## Sign-off

The project needs the command `signoff`, which is installed on the build machine. It runs the PDK's KLayout and Magic DRC decks, Magic extraction with netgen LVS, parasitic extraction, and the benches in `benches/` on the extracted netlists at the corners of `signoff/oloprim.limits.toml`. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all on the open list `signoff/pending`, so it is not signed off either. The list names every binding row not met yet and every part of the specification not built yet. No release is cut while it holds a row.

The locked files (`signoff/oloprim.limits.toml`, `signoff/yield.limits.toml`) are copies that must not be edited.

## Other tools

The build and the benches use the tools of the machine as installed: Python 3.11 with the klayout module, ngspice, Magic and netgen (through `signoff`), Icarus Verilog and Verilator 5 for the controller, and the sky130A PDK under `$PDK_ROOT`.

## Status

| Part | State |
|---|---|
| FET arrays at the rules' minimum, common-centroid pairs with balanced drains, mirror arrays in one or two rows, junctions (ad, as, pd, ps) in every netlist | Built, in sign-off |
| Guard rings (p-tap, n-tap) | Built, around every FET cell |
| Isolated p-well, charge-compensated switch, plain switch | Built, in sign-off |
| MiM arrays with a grounded shield, every whole-unit ratio, and the shield check | Built, in sign-off |
| Resistor strings (res_xhigh_po), PNP arrays (pnp_05v5) of any odd size | Built, in sign-off |
| Sizing by capacitive noise matching, integrator with its reset switches, its benches | Built, in sign-off |
| Post-amplifier with a gain of 20, comparator with switched compensation, hysteresis and the V_P multiplexer, their benches | Built, in sign-off |
| Controller (`rtl/channel_ctrl.v`) with its Icarus testbench and its Verilator model | Built, run inside the channel benches |
| Channel schematic, its convert and range benches, the fault cint_doubled | Built, in sign-off on the schematic |
| Channel layout, the clamp on `iin`, the linearity, noise, zero and fifty benches | Not built |

The user guide is in `doc/`: `primitives.rst` for the primitives and their datasheet figures, `channel.rst` for the channel's blocks, its controller and its schematic benches, `crossings.rst` for the crossing corners, `design_review.rst` for the review of the channel plan and of the primitives.
