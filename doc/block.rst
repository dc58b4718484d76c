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

The block has no register, so ``block/constraint.sdc`` bounds every path with a virtual clock of 5 ns and input and output delays of 1 ns each. Every output carries 6 fF, about four INV_X1 inputs and their wire. Every input has a transition of 0.02 ns, which is what a four-unit buffer gives into one port buffer and its wire (about 5 fF) at the typical corner. At 5 fF the transition tables give 0.018 ns to 0.019 ns for our BUF_X4 and 0.019 ns to 0.023 ns for the kit's sg13g2_buf_4 (fall and rise). The value lies just above the least input transition of both tables (0.0186 ns), so no delay is extrapolated. The SDC names no library cell, because the kit's run reads the same file and the kit's Liberty has no BUF_X4 (``set_driving_cell -lib_cell BUF_X4`` stops OpenROAD there with STA-0453).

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

- The settings that the kit's run shares (RTL, SDC, front end, ABC script, ``PLACE_DENSITY`` and ``OR_SEED``) are in ``block/design.mk``, which ``block/config.mk`` includes. ``block/config.mk`` adds our platform folder and the floorplan.
- The run folder is deleted before every run, because ORFS does not redo a stage when only the platform's scripts or the design config change.
- The flow runs with ``TMPDIR=/tmp``, and with ``TERM=dumb`` where ``TERM`` is unset, because Yosys's ABC hangs where ``TMPDIR`` is long or ``TERM`` is unset.
- ``NUM_CORES`` is the machine's core count. ``BLOCK_CORES=4 make block`` takes fewer.
- The detailed router has a fixed seed (``OR_SEED``). With the earlier SDC, which named BUF_X4 as the driving cell, runs on 4 and on 8 cores and a run from a copy of the sources with an empty ``build/`` gave the same DEF, byte for byte.
- Yosys reads the RTL with its slang front end and maps it with ABC's area script onto our Liberty alone. TIE takes the constants.
- The floorplan is square at 40 % utilisation with a 5.04 um margin. ORFS then puts a BUF_X4 on every port but the four constant outputs, which raises the utilisation.
- Fillers go into every gap after routing. A trial of the platform on a hand-written netlist of INV_X1, NAND3_X1 and NOR3_X1, before the fillers were drawn, routed without a violation, but the kit's DRC found NW.b and NW.b1 between NWells a few sites apart, LU.a in NWell islands that held no TAP and pSD.a across a rail, and LVS found those islands untied.
- The flow writes the commit, the command and its own wall time into ``build/block/run.txt``.

The flow extracts the routed layout with OpenRCX and times it at the typical corner only. The flow's own ``make lvs`` and its density fill are not used, and ``signoff`` checks the layout.

Figures of a routed run
~~~~~~~~~~~~~~~~~~~~~~~

``block/figures.tcl`` reads the final database, its SPEF and SDC and the Liberty of one corner into OpenROAD and writes a plain report: the run's commit and command, the rows, every instance with its master, whether the Liberty calls it a buffer, the top-level ports on its nets, and its internal, switching and leakage power, then the worst setup path (start, end, arrival, required time and slack) and the count of slew and capacitance violations. ``make block`` writes it at both corners, as ``build/block/figures_typ_1p20V_25C.rpt`` and ``figures_slow_1p08V_125C.rpt`` (``make block-figures`` remakes them).

Power is given at ``set_power_activity -input -activity 0.1``. OpenSTA reads an activity as transitions per clock period and divides it by the shortest period it knows, here the 5 ns of the virtual clock. Every input port therefore makes 2 x 10\ :sup:`7` transitions a second (one every 50 ns on average) and is high half of the time. The virtual clock clocks nothing else, so these inputs are the only source of activity. OpenSTA carries the transition density through each cell's Boolean function as if the inputs of every gate were independent, and it does not simulate, so glitches are not counted and reconvergent paths are not handled exactly. Two results of this should be kept in mind:

- Parity should toggle with every request, 3.2 x 10\ :sup:`8` transitions a second. OpenSTA gives our parity output 0.99 x 10\ :sup:`8` and the kit's 2.39 x 10\ :sup:`8`, so the power of our logic is understated more than the kit's.
- A TIE output has no input, so OpenSTA takes it for an input and gives it the same 2 x 10\ :sup:`7` transitions a second. Each TIE cell therefore shows about 0.1 uW of switching power that a constant never draws. Both runs have four such cells.

OpenSTA uses the same 0.1 where no activity is set, and ORFS's own final report gives the same total power for our run (37.93 uW).

``python -m cistack.block`` counts the cells of the final DEF and sums their LEF areas. ``python -m cistack.block --table`` reads the figure reports of both runs and prints the comparison below, with the cell areas taken from ``lef/*.lef`` and from the kit's ``sg13g2_stdcell.lef``. It sorts every instance by the CLASS of its LEF macro: ``CORE SPACER`` is fill (the kit's decap cells included), ``CORE WELLTAP`` is a tap, and a ``CORE`` cell is a port buffer when the Liberty calls it a buffer and one of its nets is a top-level port, and logic otherwise. TIE cells count as logic.

Results
-------

The figures below come from ``make block BLOCK_CORES=3`` on commit ec16f6269904, after ``make all`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Flow wall time, synthesis to GDS, 3 cores
     - 77 s
   * - Cells after synthesis
     - 140 (1587 um²)
   * - Die
     - 73.07 x 73.07 um
   * - Core
     - 62.40 x 60.48 um (3774 um²), 12 rows
   * - Cell area, TAP included, fillers left out
     - 2332 um², 62 % of the core
   * - Worst setup slack at 5 ns, typical corner, extracted
     - 1.387 ns (``request[15]`` to ``parity``)
   * - Worst setup slack at 5 ns, slow corner, extracted
     - 0.373 ns (``request[10]`` to ``parity``)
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
     - 111
   * - FILL_X2
     - 47
   * - FILL_X1
     - 58

The cell area, core area and utilisation of ``python -m cistack.block`` equal ORFS's own report (``6_report.json``) to 0.01 um², which ``tests/test_block.py`` checks on every build of the block. The test also checks the port buffers and fill of the figure report against the report's timing repair buffers and fill cells, and it works out the switching power of one net by hand. The port buffer of ``request[0]`` drives 4.78 fF of wire (SPEF) and five inputs of 14.79 fF together (the greater of the rise and fall capacitance of each in the Liberty), 19.56 fF in all. At 1.2 V and 2 x 10\ :sup:`7` transitions a second that is 0.5 x 19.56 fF x 1.44 V² x 2 x 10\ :sup:`7` /s = 0.2817 uW, and ``report_power`` gives the buffer 0.2817 uW of switching power.

All 38 BUF_X4 are port buffers, because ORFS removed the five that ABC had placed before it buffered the ports. ``repair_tie_fanout`` gives each constant output its own TIE.

Beside the kit's cells
----------------------

``make block-kit`` routes the same RTL with the same SDC and the settings of ``block/design.mk`` on the kit's own ORFS platform (``$FLOW_HOME/platforms/ihp-sg13g2``, used where it is installed) into ``build/block-kit/``, and writes its figures at the kit's typical corner (``make block-kit-figures``). It is a comparison, not a sign-off, and it stays out of ``make all``. Its design config is ``block/config_kit.mk``.

- The kit platform's power ring needs a core of at least 100 um, placed about 20 um inside the die, so the kit's run has its own floorplan, with a die of 145 x 145 um and ``CORE_AREA`` from 20 um to 125 um. The core is then 104.64 x 102.06 um in 27 rows. ``CORE_UTILIZATION`` does not apply there.
- The kit's default ``FILL_CELLS`` are kept. They include ``sg13g2_decap_4`` and ``sg13g2_decap_8``, which leak, so the table gives the power of the fill apart from the logic and the port buffers.
- The kit's cells have no tap cells, and the platform's ``tapcell.tcl`` only cuts the rows.
- The flow reads the Liberty of the ORFS platform (revision 0.1.3), while the figures read the kit's ``libs.ref`` Liberty (revision 0.1.4). On the same layout ORFS's own report gives a worst slack of 1.926 ns and a total power of 41.19 uW, against 1.872 ns and 43.35 uW in the table.

``make block-table`` prints the table below from both figure reports. The kit's report is also kept in ``tests/fixtures/``, because CI does not run the kit's flow.

.. Printed by python -m cistack.block --table (make block-table); remake it, never edit it.

===================================  ======  =======  ============
Figure                               Ours    Kit      Ours/kit
===================================  ======  =======  ============
Logic cells                          137     102      1.34
Logic cell area (um²)                1528.9  921.7    1.66
Port buffers                         38      38       1.00
Port buffer area (um²)               551.6   275.8    2.00
Taps                                 52      0        kit has none
Tap area (um²)                       251.6   0.0      kit has none
Fill cells                           216     838      0.26
Fill area (um²)                      1441.8  9482.1   0.15
Core area (um²)                      3774.0  10679.6  0.35
Utilisation, fill left out (%)       61.8    11.2     5.51
Worst path arrival, tt (ns)          2.613   2.128    1.23
Worst slack, tt (ns)                 1.387   1.872    0.74
Worst slack, ss (ns)                 0.373   not run  –
Power, logic, tt (uW)                23.30   32.23    0.72
Leakage, logic, tt (nW)              8.79    12.07    0.73
Power, port buffers, tt (uW)         14.63   10.55    1.39
Leakage, port buffers, tt (nW)       12.13   4.25     2.85
Power, taps, tt (uW)                 0.000   0.000    –
Power, fill, tt (uW)                 0.000   0.572    0.00
Power, total, tt (uW)                37.93   43.35    0.88
Slew and capacitance violations, tt  0       0        –
===================================  ======  =======  ============

========  =====  ==========  ==============  =====  ==========
Our cell  Count  Area (um²)  Kit cell        Count  Area (um²)
========  =====  ==========  ==============  =====  ==========
NOR2_X2   41     595.1       sg13g2_xnor2_1  12     174.2
NOR3_X1   30     362.9       sg13g2_nand2_2  15     163.3
INV_X1    43     312.1       sg13g2_nor2_1   20     145.2
AOI21_X1  11     133.1       sg13g2_nand2_1  13     94.3
NAND3_X1  8      96.8        sg13g2_inv_1    17     92.5
TIE       4      29.0        sg13g2_nand3_1  6      54.4
                             sg13g2_nor2b_1  3      27.2
                             sg13g2_nor2b_2  2      25.4
                             sg13g2_inv_4    2      21.8
                             sg13g2_inv_8    1      18.1
                             sg13g2_a21oi_2  1      14.5
                             sg13g2_tiehi    2      14.5
                             sg13g2_tielo    2      14.5
                             sg13g2_xor2_1   1      14.5
                             sg13g2_nand4_1  1      10.9
                             sg13g2_nor4_1   1      10.9
                             sg13g2_nor3_1   1      9.1
                             sg13g2_o21ai_1  1      9.1
                             sg13g2_inv_2    1      7.3
========  =====  ==========  ==============  =====  ==========

- Ours: ``make block BLOCK_CORES=3`` on commit ec16f6269904, flow wall time 77 s, figures at activity 0.1 a 5 ns period
- Kit: ``make block-kit BLOCK_CORES=3`` on commit ec16f6269904, flow wall time 91 s, figures at activity 0.1 a 5 ns period

The utilisation ratio says little, because the kit's core is set by its power ring and not by the cells. Where our block loses and where it wins:

- Logic area is 1.66 times the kit's with 1.34 times the cells. NOR2_X2 is our only two-input gate, at X2 widths (14.5 um², twice the kit's ``sg13g2_nor2_1``), and its 41 instances hold 595 um², 39 % of our logic. Our library has no XOR, so ABC builds the parity from the cells it has, where the kit's run uses 12 ``sg13g2_xnor2_1`` and one ``sg13g2_xor2_1``. Our rows are 5.04 um high against the kit's 3.78 um, so a cell a third higher takes a third more area for the same number of sites.
- Our only buffer is BUF_X4, so the 38 port buffers take twice the area of the kit's ``sg13g2_buf_1``, leak 2.85 times as much and draw 1.39 times the power. They are 39 % of our power and 24 % of the kit's.
- The 52 TAP cells take 252 um², a cost that the kit's cells do not have.
- The worst path of both runs ends at ``parity``. Ours arrives 0.485 ns later at the typical corner, so its slack is 0.74 times the kit's. Without the input delay of 1 ns, the path takes 1.613 ns through our cells and 1.128 ns through the kit's, 1.43 times as long. The slowest stage is a NOR3_X1 that drives six inputs and 7.8 fF of wire in 0.41 ns, and the resizer has no stronger NOR3 to choose, where the kit's run uses ``sg13g2_nor2b_2``, ``sg13g2_nand2_2``, ``sg13g2_inv_4`` and ``sg13g2_inv_8`` as well as the X1 cells.
- Our logic draws 0.72 times the kit's power and leaks 0.73 times as much. OpenSTA's propagation carries fewer transitions through our parity network than through the kit's XOR cells (see above), so the power figure favours our cells and this gain is not proved.
- Our fillers hold no device and leak nothing. The kit's decap cells leak 0.572 uW, because the core that the ring needs is 89 % fill. In all our block draws 0.88 times the kit's power at this activity.

The flow of ``make block BLOCK_CORES=3`` took 77 s and that of ``make block-kit BLOCK_CORES=3`` took 91 s, synthesis to GDS, as each run's ``run.txt`` records. The two ran at the same time, beside ``make datasheets``. Both are within the block budget of 5 min.

Checks
------

``signoff run signoff/cistack.toml`` judges the block in its ``routed`` check. It requires an instance of every row cell, as the cell is now drawn in ``build/gds/``, and runs the kit's KLayout DRC (main and extra rules) and an LVS of the flattened GDS against the database's netlist over the cells' schematics. Signoff draws the pins from the database itself, so the flow's GDS needs no pin layer of its own. Density, timing and antennas are not checked there. On the block of the run above (commit ec16f6269904), the check found every cell in use, no DRC violation, and 786 devices matched in LVS. The kit's block is not signed off, because it is a comparison of our cells with the kit's and none of its cells are ours.
