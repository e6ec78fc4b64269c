# basalt-flop

basalt-flop is an upset-hardened flip-flop library for IHP SG13G2 at 1.2 V. It starts from the static C2MOS flip-flop of "A New Design Technique for Low Power Subthreshold Logic Circuits with Enhanced Robustness Against Process Variations" (section IV) and grows it into DICE and trim flops for a detector front end.

Every cell is generated from source. A hand-written transistor schematic (`cells/NAME.spice`) and a short description (`cells/NAME.toml`) go in. OR-Tools CP-SAT places the transistor stacks, a negotiated-congestion router wires them on Metal1 and Metal2, and klayout.db draws the cell in the kit's layers. The LEF, CDL and Verilog views are written from the drawn result. The row template and the hardening rules live in `tech/template.toml` and `tech/hardening.toml`, and `doc/` describes them.

## Cells

| Cell | Pins | Function |
|---|---|---|
| hb_inv_x2 | A, Y | Y = !A |
| hb_dff_c2mos_x1 | D, CLK, Q | Q takes D on the rising CLK edge, static C2MOS |
| hb_dff_dice_x1 | D, CLK, Q | Q takes D on the rising CLK edge, DICE master and slave with C2MOS write stages and a guard gate on Q |
| hb_tap | VDD, VSS | tap columns that close the guard rings |
| hb_fill1, hb_fill2 | VDD, VSS | guard bars and wells only |
| hb_fill4 | VDD, VSS | guard bars and wells, with one pair of tap columns |

## Blocks

| Block | Content |
|---|---|
| hb_sr8_c2mos | eight hb_dff_c2mos_x1 in a chain, clocked through two hb_inv_x2 |
| hb_sr8_dice | eight hb_dff_dice_x1 in a chain, clocked through two hb_inv_x2 |
| hb_showcase | a chain that uses every row cell, the routed block of the sign-off |

Each block is a structural netlist in `blocks/`, placed and routed by OpenROAD through `python3 -m flow.build_block BLOCK`, as the Blocks document describes. The trim and upset-proof flops and their blocks come later. `signoff/pending` lists every part that is not built yet.

## Studies

| Study | Command | Document |
|---|---|---|
| gate length against threshold, drive, leakage and capacitance of sg13_lv_nmos and sg13_lv_pmos at the four corners | `make study` (runs with every build), `make study-plot` | Device study |
| eight hb_dff_c2mos_x1 in a chain, schematic, fastest clock at each corner | `make chain` | Device study, section Chain of eight |
| places of the trim flop's auxiliary drivers, eight DICE flops in a chain, schematic, rates with trim off and on | `make trim-study` | Device study, section Trim study |

## Building and testing

On a fresh machine, two commands set up and run everything.

| Command | What it does |
|---|---|
| `make` | builds every view of every cell into `build/`, places and routes the blocks into `build/block/`, extracts the cells and blocks and characterises the cells into `build/lib/` |
| `make test` | builds, runs the pytest suite, and runs `signoff run signoff/hb.toml` whole |

`make` also writes the reference tables of the row template and the hardening rules into `build/doc/tables/`, the Verilog models with specify blocks from the typical Liberty into `build/verilog/` (`python -m basalt.verilog`), and a datasheet of each logic cell into `build/doc/datasheets/` (`python -m basalt.datasheet`). `make views` copies the rebuilt LEF, CDL, Verilog and Liberty over the committed ones in `lef/`, `cdl/`, `verilog/` and `lib/`, and `make docs` copies the rebuilt tables and datasheets into `doc/tables/` and `doc/datasheets/`. The `rebuilt` check of signoff compares every committed view and table with the one just built, so a change to a source that is not followed by `make views docs` fails sign-off.

`.ci/run` is what CI runs. It installs the Debian packages (make, git) and the Python packages of `pyproject.toml` (OR-Tools for CP-SAT, pytest), calls `make test`, prints `signoff/pending` and the time of each step.

## Tools

The project needs these tools on the machine.

| Tool | Use |
|---|---|
| Python 3.11 with klayout.db | the generator. klayout.db is part of the image's `python3`; `.ci/run` checks that it imports and installs it from PyPI only where it is missing |
| OR-Tools 9.15 | CP-SAT placement, installed from PyPI |
| `signoff` | the project's sign-off: kit DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and the specification rows |
| Magic, netgen, KLayout, ngspice | run by `signoff`; ngspice also by the characteriser and the benches, KLayout by the rings bench |
| OpenROAD with OpenSTA, Yosys | the block flow, its timing and the block schematics |
| the IHP SG13G2 PDK | under `$PDK_ROOT/ihp-sg13g2`; every run sets `PDK=ihp-sg13g2` |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/hb.toml` is signed off. A run that ends in `SIGNOFF OPEN` has failed only items that stand in `signoff/pending`, and no release is cut while that list holds a row.

## Layout of the repository

| Path | Content |
|---|---|
| basalt/ | the Python package: generate, place, the routing room of each stack, route, layout, views, tables, ngspice runs, the rate search, the characteriser, Verilog, datasheets and the HR.1 spacing measurement (basalt/measure) |
| cells/ | schematics and cell descriptions |
| tech/ | template.toml, hardening.toml, hardening.drc |
| lef/, cdl/, verilog/ | committed views, each written by `python -m basalt.generate` |
| lib/ | committed Liberty at the four corners, written by `python -m basalt.characterise` |
| signoff/ | hb.toml, the locked hb.limits.toml, pending |
| doc/ | template, hardening rules, device study, characterisation, benches, design review, and run reports under doc/runs |
| blocks/ | structural Verilog of the blocks |
| flow/ | the block flow: OpenROAD script, tap check, GDS merge, timing constraints |
| benches/ | the device study, the schematic chain of eight, and the benches that signoff runs: single-event upsets, shift rate and power, guard rings |
| tests/ | pytest suite, tests/cases (own inputs), tests/fixtures (files from elsewhere), tests/faults (patches) |
