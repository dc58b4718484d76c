# cistack

cistack is a tall-row static CMOS cell library for IHP SG13G2, together with the rule-driven generators that draw it. It is meant for low-activity control logic at 1.2 V with strong output drivers. Every device is drawn from the technology's layer roles and rule values, every cell is assembled from those devices on one 12-track row template, and every view is built from source by `make`.

The library is signed off by the `signoff` command. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures that all stand in `signoff/pending`, and it is not signed off.

## Status

| Cell | Sites | Size (um) | Views |
|---|---|---|---|
| INV_X1 | 3 | 1.44 x 5.04 | schematic, GDS, LEF, Verilog |
| TAP | 2 | 0.96 x 5.04 | schematic, GDS, LEF |

In `signoff run signoff/cistack.toml` both cells pass the kit's DRC (main and extra rules), abutment in every flip, LVS, extraction and the LEF check, and INV_X1 passes the logic check at the typical and the slow corner. Liberty, the sizing study, the routed block and the other cells are not built yet. `signoff/pending` lists each of them.

The device generators are signed off on their own sweep of 66 transistors and 6 ties (`doc/devices.rst`). `signoff run signoff/devices.toml` ends `SIGNOFF PASS`: the kit's DRC and LVS are clean, the drive of every extracted variant is within 1e-7 of the kit model's at tt, ss and ff, and both of its planted faults are caught.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, LEF, logic, the device sweep's drive bench and planted faults, and later Liberty and the routed block |
| KLayout, Magic, Netgen, ngspice | run by `signoff`; ngspice also runs in the drive bench's unit test |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | rule table, layer map, models and decks (`PDK_ROOT` defaults to `/opt/pdk`) |
| Python 3.11 or newer with `venv`, GNU make | the generators |

## Set-up

On a fresh machine, from the project's root:

```
make          # makes .venv with the pinned packages and builds every cell, view and the device sweep into build/
make check    # unit tests, then signoff run on every configuration, then prints signoff/pending
```

`make views` copies the rebuilt LEF over the committed files in `lef/`, after a deliberate change. The committed LEF is compared with the rebuilt one by signoff's `rebuilt` check, so a change that moves a pin and is not committed fails.

## Packages

| Package | Version | What we take from it |
|---|---|---|
| c4m-pdk-ihpsg13g2 | 0.1.3 | the technology: rule values, layer roles and GDS numbers |
| PDKMaster | 0.12.1 | the layout model in which devices and cells are drawn, and the GDS export (`pdkmaster.io.klayout`) |
| c4m-flexcell | 0.4.7 | `StdCellCanvas`, which takes the row template's numbers and checks them against the technology |
| klayout | 0.30.12 | reading GDS for the LEF writer, the few shapes that the layout model can't express, and the device sweep's top cell, which places the variant cells |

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
| `cistack/cells/` | one generator per cell |
| `cistack/lef.py` | the LEF writer; pin order comes from the schematic |
| `lef/` | committed LEF of each cell and of the site, generated |
| `verilog/` | functional models |
| `signoff/` | signoff configurations, the locked limits and the pending list |
| `doc/` | the row template, the device generators and the design review table |
| `tests/cases/device_sweep.toml` | the device sweep's parameter list |
| `tests/faults/` | the planted faults that signoff must catch, one patch each |

## Testing

`make check` runs the unit tests under `tests/` (inputs we wrote in `tests/cases/`), then `signoff run` on `signoff/devices.toml` and `signoff/cistack.toml`, then prints `signoff/pending`. CI runs `.ci/run` on a clean clone. It installs what it uses, builds everything, runs `make check` and prints the wall time of each stage.
