# cistack

cistack is a tall-row static CMOS cell library for IHP SG13G2, together with the rule-driven generators that draw it. It is meant for low-activity control logic at 1.2 V with strong output drivers. Every device is drawn from the technology's layer roles and rule values, every cell is assembled from those devices on one 12-track row template, and every view is built from source by `make`.

The library is signed off by the `signoff` command. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures that all stand in `signoff/pending`, and it is not signed off.

## Status

| Cell | Sites | Size (um) | Views |
|---|---|---|---|
| INV_X1 | 3 | 1.44 x 5.04 | schematic, GDS, LEF, Liberty, Verilog with `specify` |
| INV_X4 | 5 | 2.40 x 5.04 | schematic, GDS, LEF, Liberty, Verilog with `specify` |
| NAND3_X1 | 5 | 2.40 x 5.04 | schematic, GDS, LEF, Liberty, Verilog with `specify` |
| NAND4_X1 | 6 | 2.88 x 5.04 | schematic, GDS, LEF, Liberty, Verilog with `specify` |
| NOR3_X1 | 5 | 2.40 x 5.04 | schematic, GDS, LEF, Liberty, Verilog with `specify` |
| AOI21_X1 | 5 | 2.40 x 5.04 | schematic, GDS, LEF, Liberty with an arc for each side state, Verilog with conditional `specify` paths |
| AOI22_X1 | 6 | 2.88 x 5.04 | schematic, GDS, LEF, Liberty with an arc for each side state, Verilog with conditional `specify` paths |
| OAI211_X1 | 6 | 2.88 x 5.04 | schematic, GDS, LEF, Liberty with an arc for each side state, Verilog with conditional `specify` paths |
| NOR2_X2 | 6 | 2.88 x 5.04 | schematic, GDS, LEF, Liberty, Verilog with `specify` |
| BUF_X4 | 6 | 2.88 x 5.04 | schematic, GDS, LEF, Liberty, Verilog with `specify` |
| INV_X1_LL | 4 | 1.92 x 5.04 | schematic, GDS, LEF, Liberty, Verilog with `specify` |
| NAND3_X1_LL | 6 | 2.88 x 5.04 | schematic, GDS, LEF, Liberty, Verilog with `specify` |
| NOR3_X1_LL | 7 | 3.36 x 5.04 | schematic, GDS, LEF, Liberty, Verilog with `specify` |
| AOI21_X1_LL | 6 | 2.88 x 5.04 | schematic, GDS, LEF, Liberty with an arc for each side state, Verilog with conditional `specify` paths |
| DFF_X1 | 15 | 7.20 x 5.04 | schematic, GDS, LEF, Liberty with an `ff` group, clock-to-Q, setup, hold and pulse-width tables, behavioural Verilog with `$setuphold` and `$width` |
| TIE | 3 | 1.44 x 5.04 | schematic, GDS, LEF, Liberty, Verilog (outputs HI and LO) |
| TAP | 2 | 0.96 x 5.04 | schematic, GDS, LEF, Liberty (area and supplies) |
| FILL_X1, FILL_X2, FILL_X4 | 1, 2, 4 | 0.48, 0.96, 1.92 x 5.04 | schematic, GDS, LEF, Liberty (area and supplies) |

In `signoff run signoff/cistack.toml` every cell passes the kit's DRC (main and extra rules), abutment in every flip, LVS, extraction, the LEF check and the rebuilt-view check. The logic cells pass `logic`, `liberty` and `arcs` at the typical, slow and fast corners (the fast corner, fast_1p32V_m40C, is added in `signoff/cistack.toml`), and the switching thresholds of every pin in every side state (`benches/threshold.sp`) lie in the window of 0.57 V to 0.63 V at the typical corner. The benches of TAP (`benches/tap.sp`) and of the fillers (`benches/fill.sp`) stand in for their logic. The widths come from the sizing study (`doc/sizing.rst`). The planted swaps of A1 and B in the AOI21_X1 and OAI211_X1 schematics fail `logic`. The routed block (`block/`, `doc/block.rst`) uses every row cell, and `routed` judges its GDS with the kit's DRC and LVS. Every cell has a datasheet in `doc/datasheets/` (index in `doc/datasheets/index.rst`) that prints on one A4 page, with its figures after extraction at the typical corner beside the kit's cell of the same function (the kit has no OAI211, so OAI211_X1's page gives sg13g2_o21ai_1 on its own for context), and each logic cell has a companion page (`NAME_states.rst`) with every side state and input state at both corners. `doc/block.rst` sets the block routed on our cells beside the same RTL routed on the kit's cells by the same flow and constraints (`make block-kit`), with area, power, leakage and the worst path of both. `doc/energy.rst` splits the charge that each logic cell and its kit cell draw from VDD on each output edge into the load, the output node, the inner nodes, the current straight through both networks, the gates' coupling to VDD and the leakage until the next edge, at the datasheets' timing point. The low-leakage option set (INV_X1_LL, NAND3_X1_LL, NOR3_X1_LL and AOI21_X1_LL) is in the same Liberty, sized by the sizing study's leakage mode (`python -m cistack.lowleak`, `doc/sizing.rst`) and used by name in the block's idle part, which the platform keeps from synthesis (`DONT_USE_CELLS`). Its target of three times less mean leakage than the standard cell at slow_1p08V_125C is judged by signoff on `benches/leakage.sp` and is not met by any variant (1.26 to 2.85 times on the extracted netlists), so the four rows stand in `signoff/pending`. `make block` stops after synthesis when a row cell of the table has no instance in the netlist, or an `_LL` cell sits outside the idle part. DFF_X1, a scan-free rising-edge flip-flop, is in the same library with clock-to-Q, setup, hold and pulse-width tables (`cistack/characterise/flop.py`), passes the same checks as the logic cells at all three corners, its timing constraints included, and holds the block's registered idle status. DFFR_X1 and the more cells of the plan (NAND2_X1, NOR2_X1, XOR2_X1, XNOR2_X1 and BUF_X1) are not built yet, and `signoff/pending` lists each of them.

The device generators are signed off on their own sweep of 68 transistors and 6 ties (`doc/devices.rst`). `signoff run signoff/devices.toml` ends `SIGNOFF PASS`: the kit's DRC and LVS are clean, the drive of every extracted variant is within 1e-7 of the kit model's at tt, ss and ff, and both of its planted faults are caught.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, LEF, logic, Liberty against fresh simulations, the benches and planted faults, and later the routed block; `signoff extract` also writes the netlists that we characterise |
| KLayout, Magic, Netgen | run by `signoff` |
| ngspice | our characteriser (`cistack.characterise`), and the benches that `signoff` runs |
| pdfinfo (Debian's poppler-utils) | counts the pages of each printed datasheet |
| Yosys, Icarus Verilog | the unit tests read the Verilog models' conditional `specify` paths with both; Yosys maps the routed block |
| OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow`), OpenROAD | place and route the block on our own platform under `build/platform/`, and the same block on the kit's platform for comparison |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | rule table, layer map, models and decks (`PDK_ROOT` defaults to `/opt/pdk`) |
| Python 3.11 or newer with `venv`, GNU make | the generators |

## Set-up

On a fresh machine, from the project's root:

```
make          # makes .venv with the pinned packages and builds the device sweep, every cell and view, the Liberty, the routed block, the datasheets and the energy table into build/
make check    # unit tests, then signoff run on every configuration, then prints signoff/pending
```

The venv takes every package at the version in `constraints.txt`, so two clean installs get the same packages. `make constraints` writes that file again from a clean install of the dependencies in `pyproject.toml`, after a deliberate change of them. It is never remade on its own.

`make views` copies the rebuilt LEF and Liberty over the committed files in `lef/` and `lib/`, after a deliberate change, and then writes the Verilog into `verilog/` from the new Liberty. Signoff's `rebuilt` check compares each committed view with the rebuilt one (Liberty within 1 % or 0.5 ps), so a change that moves a pin or a delay and is not committed fails.

`make block` builds our platform under `build/platform/` and places and routes the block in `block/` with OpenROAD-flow-scripts (`doc/block.rst`), and `python -m cistack.block` prints its cell count by cell and its utilisation. `make block-kit` routes the same block on the kit's ORFS platform, outside `make all`, and `make block-table` prints both runs side by side.

`make energy` writes the energy table into `build/energy/` (`energy.rst` and its figure `energy.svg`), and `make views` copies both into `doc/`. The datasheet command writes it from its own runs, so `make energy` and `make datasheets` are one step. Each row is the run of the datasheets' timing point of that pin, side state and edge, on the extracted netlist with a probe of 0 V on every device terminal, so the table's own energy equals the datasheets' switching energy, which a unit test holds. A row whose parts miss the run's supply charge by more than 3 % is marked in the table and stands in `signoff/pending`.

`make datasheets` writes a datasheet for every cell into `build/datasheets/`, and `make views` copies the pages over the committed ones in `doc/datasheets/`. It also prints each datasheet to an A4 PDF in `build/pdf/` with rst2pdf. The PDFs are never committed and stay outside `build/datasheets/`, because a PDF carries its creation time and never equals a rebuilt one, and a unit test counts their pages. The figures are measured with ngspice on the netlists that `signoff extract` writes, for our cells and for the kit's cells of the same function alike. The kit's cells are extracted from the kit's GDS by `signoff extract signoff/kit.toml`, a configuration that lists them and is used for nothing else, so nothing of the kit is copied into the project. Each page names the last commit that changed the sources of its figures (`cells/`, `cistack/`, `signoff/kit.toml` and the locked limits), so a change there needs a new page in a following commit, and signoff's `rebuilt` check holds the committed pages to the rebuilt ones.

A new cell is one row of the cell table in `cistack/cells/__init__.py` and its schematic in `cells/`. The Makefile takes its cell lists from the table, and a unit test holds the list in `signoff/cistack.toml` to the table in both directions, because TOML can't read it. Every combinational cell of the table must also have a threshold row in the locked limits, which another test checks.

`python -m cistack.fingers INV_X4` is the sizing study's finger count for the strong inverter: it splits the kit cell's NMOS into 1 to 10 fingers, centres the threshold over the PMOS finger at each count, draws each, and keeps the narrowest that draws (`doc/sizing.rst`).

`make bench` writes `benches/threshold.sp` again from the cell table and the schematics after a cell is added, and a unit test holds the committed deck to the generated one.

Liberty is characterised on the netlists that `signoff extract` writes into `build/extracted/` (`doc/characterisation.rst`). Only cells whose netlists changed are simulated again, unless the characteriser changed. X2 and X4 cells take the kit's load index scaled with their drive. Each output's `max_capacitance` is the load at which its slowest output transition reaches the tables' largest input transition, 2.5074 ns, the least over the corners. The Verilog `specify` delays are the committed typical Liberty's values at 18.6 ps input transition and 10 fF load. A pin with several side states gets a conditional path for each state and an `ifnone` path with the default arc's delays. Yosys has no `ifnone`, so under `` `ifdef YOSYS`` the default path is conditioned on none of the states instead.

## Packages

| Package | Version | What we take from it |
|---|---|---|
| c4m-pdk-ihpsg13g2 | 0.1.3 | the technology: rule values, layer roles and GDS numbers |
| PDKMaster | 0.12.1 | the layout model in which devices and cells are drawn, and the GDS export (`pdkmaster.io.klayout`) |
| c4m-flexcell | 0.4.7 | `StdCellCanvas`, which takes the row template's numbers and checks them against the technology |
| klayout | 0.30.12 | reading GDS for the LEF writer, the few shapes that the layout model can't express, and the device sweep's top cell, which places the variant cells |
| liberty-parser | 0.0.29 | reading Liberty: ours for the Verilog delays and the output limits, the kit's for its cells' pins and functions in the datasheets |
| rst2pdf, svglib | 0.105, 2.6.0 | printing each datasheet page to an A4 PDF, with its SVG figures |

c4m-flexcell's own cell factory is not used. Its cells carry ties under both rails and put their pins on a gauge whose Metal2 runs horizontally, while our template is tapless and OpenROAD routes Metal2 vertically on SG13G2.

The kit's DRC rule table (`sg13g2_tech_default.json`) supplies the rule values that PDKMaster lacks, such as pSD.d1, pSD.j and the latch-up distances. The cell outline (`prBoundary.boundary`, 189/4) is not a layer of the PDKMaster technology, so `cistack.drawing` adds it with `klayout.db` after the export and takes its numbers from the kit's layer map. Each variant of the device sweep is drawn in the PDKMaster layout model as a cell of its own. `cistack.sweep` then places those cells under one top cell with `klayout.db`, because the layout model does not export a cell hierarchy into one GDS.

## Layout of the repository

| Path | Holds |
|---|---|
| `cells/NAME.spice` | each cell's schematic, written by hand; the generator reads devices, nets and sizes from it |
| `cistack/tech.py` | rule values and layers, read from the technology and the kit's rule table |
| `cistack/template.py` | the row template's numbers and the rules that bound each of them |
| `cistack/mos.py` | the MOS and tie generators: requests, variant names, refusals and drawing |
| `cistack/sweep.py` | the device sweep: its layout, its schematic and the drive bench, from a parameter list |
| `cistack/cells/` | the cell table and the generators: the inverter, NAND and NOR (`gate.py`), AOI21, AOI22 and OAI211 (`aoi.py`), the wide NOR and the buffer (`wide.py`), the low-leakage variants (`lowleak.py`), TIE, TAP and the fillers; `python -m cistack.cells` prints the table's cells for the Makefile |
| `cistack/threshold.py` | the threshold bench and the sizing study |
| `cistack/lowleak.py` | the low-leakage option set: its leakage bench and the sizing study's leakage mode |
| `cistack/placement.py` | the candidate placements of the sizing study |
| `cistack/lef.py` | the LEF writer; pin order comes from the schematic |
| `cistack/edges.py` | holds each built cell's NWell, pSD and rails to the row template |
| `cistack/logic.py` | Liberty functions, input states and side states |
| `cistack/characterise/` | the characteriser: ngspice decks, tables, leakage, the Liberty writer and reader |
| `cistack/block.py` | the routed block's cell count by cell, cell area and utilisation, from its final DEF and our LEF, and the comparison of our run with the kit's from the figure reports of `block/figures.tcl` |
| `cistack/verilog.py` | the Verilog writer, with `specify` delays from the committed Liberty |
| `cistack/datasheet/` | the datasheets: measurement at one timing point with the split of its supply charge (`charge.py`), transfer curves, leakage and TIE levels, the layout, transfer and bar figures, the pages, the energy table (`energy.py`), and their printing to A4 (`printed.py` with the style `a4.yaml`) |
| `cistack/contacts.py`, `cistack/sizes.py` | project checks over every built cell: the contacts of each column against Cnt.a, Cnt.b and Cnt.c, and each extracted device's exact w and l against the schematic |
| `lef/` | committed LEF of each cell and of the site, generated |
| `lib/` | committed Liberty, one file per corner, generated |
| `verilog/` | Verilog models, generated |
| `benches/` | our own benches that `signoff` runs: the switching threshold (generated by `python -m cistack.threshold --deck`), the leakage of each low-leakage variant against its standard cell (generated by `python -m cistack.lowleak --deck`), and the rail current of TAP and of the fillers |
| `block/` | the routed block: its SystemVerilog, constraints, flow configuration and the scripts of our own platform |
| `signoff/` | signoff configurations, the locked limits and the pending list; `placement.toml` judges the study's candidate placements, and `kit.toml` only names the kit's cells that `signoff extract` extracts for the datasheets |
| `doc/` | the row template, the device generators, sizing, characterisation, the energy table, the block and the design review table |
| `doc/lowleak/` | the candidates of the sizing study's leakage mode, one table a variant, generated by `python -m cistack.lowleak --size` |
| `doc/datasheets/` | one page per cell and an index, generated by `make datasheets` with their SVG figures |
| `tests/cases/device_sweep.toml` | the device sweep's parameter list |
| `tests/faults/` | the planted faults, one patch each: those that signoff must catch, and the layout mutants that our own checks must catch (`tests/test_planted.py`) |

## Testing

`make check` runs the unit tests under `tests/` (inputs we wrote in `tests/cases/`), then `signoff run` on `signoff/devices.toml` and `signoff/cistack.toml`, then prints `signoff/pending`. CI runs `.ci/run` on a clean clone. It installs what it uses, builds everything, runs `make check` and prints the wall time of each stage.
