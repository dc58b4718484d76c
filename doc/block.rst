Routed block
============

``cistack_ctrl`` is a small combinational control block that we place and route with our own cells, so that every row cell is proved in a routed layout. It takes a vector of 16 requests and gives the lowest asserted request as an index, the one-hot grant of that index, the parity of the requests and a fixed identity field. The identity field is tied to ``0110``, so the block holds TIE cells. The RTL is ``block/cistack_ctrl.sv``.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Port
     - Direction
     - Width
     - Function
   * - ``request``
     - input
     - 16
     - request lines, bit 0 has the highest priority
   * - ``valid``
     - output
     - 1
     - asserted when any request is asserted
   * - ``index``
     - output
     - 4
     - lowest asserted request, 0 when none is
   * - ``grant``
     - output
     - 16
     - one-hot of ``index``, all zero when no request is asserted
   * - ``parity``
     - output
     - 1
     - XOR of all requests (even parity bit)
   * - ``identity``
     - output
     - 4
     - constant ``0110``

The block has no register, so ``block/constraint.sdc`` bounds every path with a virtual clock of 5 ns and input and output delays of 1 ns each. Every input is driven by a BUF_X4 and every output carries 6 fF, about four INV_X1 inputs and their wire.

Platform
--------

OpenROAD-flow-scripts runs on a platform folder of our own, ``build/platform/``, and never on the kit's standard cells. ``make platform`` builds the folder in one rule from these sources:

- the kit's technology LEF (``libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`` under ``PDK_ROOT``)
- our SITE ``lef/cistack_12t.lef`` and every cell LEF in ``lef/``, merged into ``lef/cistack.lef`` because ORFS reads ``SC_LEF`` as one file
- our Liberty at the typical and the slow corner from ``lib/``
- our GDS from ``build/gds/``, one file for each cell with a LEF
- ``sg13g2.lyt``, ``sg13g2.lyp``, ``setRC.tcl`` and ``rcx_patterns.rules`` from the kit's ORFS platform
- ``block/make_tracks.tcl``, ``block/tapcell.tcl`` and ``block/pdn.tcl``, and ``block/platform.mk`` as the platform's ``config.mk``

A cell added to ``lef/`` therefore reaches the platform without a change in ``block/``. The cells have these roles in the flow:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Role
     - Cells
   * - Well tap and endcap
     - TAP
   * - Filler, after routing
     - FILL_X4, FILL_X2, FILL_X1
   * - Constants
     - TIE (``HI`` and ``LO``)
   * - Buffer, ABC driver, port buffers
     - BUF_X4
   * - Kept from synthesis
     - TAP and the fillers
   * - Logic
     - every other cell of the Liberty

Tracks
~~~~~~

The kit platform's ``make_tracks.tcl`` puts Metal1 on a 0.48 um pitch and Metal2 on 0.42 um, the other way round from the technology LEF, so our platform writes its own tracks. Metal1 runs horizontally at 0.42 um and Metal2 vertically at 0.48 um. Both offsets are taken from the first row's origin, so every Metal1 track lies on a pin track of the row template and every Metal2 track runs over a site centre (0.24 um plus a whole number of sites), where each pin holds a Via1 landing. Metal3 to TopMetal2 keep the pitches and offsets of the technology LEF.

Taps and power
~~~~~~~~~~~~~~

``tapcell -distance 15`` places TAP as the well tie and as the endcap at both ends of every row. The kit's power ring wants a core of 100 um or more, and ours is about 60 um, so ``block/pdn.tcl`` builds a grid without a ring:

- Metal1 followpins, 0.48 um wide, on the cell rails
- Metal4 straps, 1.20 um wide, every 19.20 um
- Metal5 straps, 1.20 um wide, every 20.16 um, which are also the ``VDD`` and ``VSS`` pins

Flow
----

``make block`` builds the platform and then runs ORFS to ``finish`` with ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk``. Everything that the flow writes goes under ``build/block/`` (``WORK_HOME``), and the final database and GDS are ``build/block/results/ihp-sg13g2/cistack_ctrl/base/6_final.odb`` and ``6_final.gds``. ``make all`` includes the block.

- The run folder is deleted before every run, because ORFS does not redo a stage when only the platform's scripts or the design config change.
- The flow runs with ``TMPDIR=/tmp``, because Yosys's ABC hangs where ``TMPDIR`` is long.
- ``NUM_CORES`` is the machine's core count. ``BLOCK_CORES=4 make block`` takes fewer.
- The detailed router has a fixed seed (``OR_SEED``). Runs on 4 and on 8 cores, and a run from a copy of the sources with an empty ``build/``, gave the same DEF, byte for byte.
- Yosys reads the RTL with its slang front end and maps it with ABC's area script onto our Liberty alone. TIE takes the constants.
- The floorplan is square at 40 % utilisation with a 5.04 um margin. ORFS then puts a BUF_X4 on every port but the four constant outputs, which raises the utilisation.
- Fillers go into every gap after routing. A trial of the platform on a hand-written netlist of INV_X1, NAND3_X1 and NOR3_X1, before the fillers were drawn, routed without a violation, but the kit's DRC found NW.b and NW.b1 between NWells a few sites apart, LU.a in NWell islands that held no TAP and pSD.a across a rail, and LVS found those islands untied.

The flow extracts the routed layout with OpenRCX and times it at the typical corner only. ``make block-timing`` reads the same database and parasitics with the Liberty of each corner and prints the worst setup slack and any slew or capacitance violation. The flow's own ``make lvs`` and its density fill are not used, and ``signoff`` checks the layout.

Results
-------

The figures below come from ``make block`` and ``make block-timing`` on 8 cores, from a copy of the sources with an empty ``build/`` and the cell views of the commit that brought the block in.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Flow wall time, synthesis to GDS
     - 68 s (the tools' own steps 20 s)
   * - Cells after synthesis
     - 140 (1587 um²)
   * - Die
     - 73.07 x 73.07 um
   * - Core
     - 62.40 x 60.48 um (3774 um²), 12 rows
   * - Cell area, TAP included, fillers left out
     - 2332 um², 62 % of the core
   * - Worst setup slack at 5 ns, typical corner, extracted
     - 1.38 ns
   * - Worst setup slack at 5 ns, slow corner, extracted
     - 0.33 ns
   * - Slew and capacitance violations, both corners
     - none
   * - Detailed routing violations
     - 0

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Cell
     - Instances
   * - INV_X1
     - 43
   * - NOR2_X2
     - 41
   * - BUF_X4
     - 38
   * - NOR3_X1
     - 30
   * - AOI21_X1
     - 11
   * - NAND3_X1
     - 8
   * - TIE
     - 4
   * - TAP
     - 52
   * - FILL_X4
     - 113
   * - FILL_X2
     - 43
   * - FILL_X1
     - 58

``python -m cistack.block`` counts the cells of the final DEF and sums their LEF areas. Its cell area, core area and utilisation equal ORFS's own report (``6_report.json``) to 0.01 um², which ``tests/test_block.py`` checks on every build of the block.

All 38 BUF_X4 are port buffers, because ORFS removed the five that ABC had placed before it buffered the ports. ``repair_tie_fanout`` gives each constant output its own TIE.

Checks
------

``signoff run signoff/cistack.toml`` judges the block in its ``routed`` check. It requires an instance of every row cell, as the cell is now drawn in ``build/gds/``, and runs the kit's KLayout DRC (main and extra rules) and an LVS of the flattened GDS against the database's netlist over the cells' schematics. Signoff draws the pins from the database itself, so the flow's GDS needs no pin layer of its own. Density, timing and antennas are not checked there. On the block of the run above, the check found every cell in use, no DRC violation, and 786 devices matched in LVS.
