Routed block
============

``cistack_ctrl`` is a small control block that we place and route with our own cells, so that every row cell is proved in a routed layout. It takes a vector of 16 requests and gives the lowest asserted request as an index, the one-hot grant of that index, the parity of the requests, a standby status of the last four requests, that status as it was at the last rising edge of ``clock``, and a fixed identity field. The identity field is tied to ``0110``, so the block holds TIE cells. The RTL is ``block/cistack_ctrl.sv``.

Every logic output leaves through a strong inverter, as the outputs of our users' control blocks do, and the logic computes the complement of each output. Five parts of the logic are library cells that the RTL instantiates by name through small modules:

- ``valid`` is an OR tree, a NOR over each pair of requests and a NAND4 over each half of the pairs (``ctrl_nand4``).
- Bit 1 of ``index`` is set where the lowest request is the third or fourth of its quad. For quads 1 to 3 that case is one OAI211 (``ctrl_pick``) of the quad's upper pair, the NOR of its lower pair and the emptiness of every lower quad.
- The last stage of ``parity`` is an XNOR of the halves' parities, drawn as an AOI22 that picks the upper half's parity or its complement by the lower half's (``ctrl_choose``).
- Every output leaves through an X4 inverter (``ctrl_drive``).
- ``standby`` is built from the four low-leakage cells alone, and ``standby_held`` registers it on DFF_X1, both in the idle part ``ctrl_idle`` (see below).

``block/bind.sv`` binds these modules to NAND4_X1, OAI211_X1, AOI22_X1, INV_X4 and the idle part's INV_X1_LL, NAND3_X1_LL, NOR3_X1_LL, AOI21_X1_LL and DFF_X1, and ``block/bind_kit.sv`` binds them to the kit's ``sg13g2_nand4_1``, ``sg13g2_a22oi_1``, ``sg13g2_inv_4``, ``sg13g2_inv_1``, ``sg13g2_nand3_1``, ``sg13g2_nor3_1``, ``sg13g2_a21oi_1`` and ``sg13g2_dfrbpq_1``. The kit has no OAI211, so its ``ctrl_pick`` holds the function and synthesis maps it onto the kit's cells. The kit has no flip-flop without a reset either, so its ``ctrl_idle_flop`` ties the reset (``RESET_B``) high. Both runs therefore route one RTL. ABC in area mode left NAND4_X1 and AOI22_X1 out of free mappings of this block, and used OAI211_X1 once in one run and not at all in another, so the RTL names all three. The grant is found from the requests, not decoded from ``index``, which keeps it off the encoder's path. An encoder that chose between the halves' encodings with three AOI22 (the block of commit 251b511) kept 0.382 ns of slack at the slow corner, but its logic took 2168 um² and drew 1.39 times the power of this one, so it was dropped. The rest of the logic is mapped by ABC. ``tests/test_block_rtl.py`` flattens the RTL with each binding in Yosys and simulates every one of the 65536 request vectors with Icarus Verilog, on our cells' Verilog models and on the kit's. No output differs from the behaviour in the table below, and a NAND4 model that gives the AND, an AOI22 model with its pairs crossed and an OAI211 model with A1 and B swapped each make the bench count wrong outputs. After each vector the bench raises ``clock`` and checks that ``standby_held`` takes ``standby`` at the rising edge and keeps it through the next vector, and through a vector of the opposite status applied while ``clock`` is high and held across its falling edge. A DFF_X1 model that samples at the falling edge and one that is a latch open while CLK is high are both counted wrong. Yosys keeps the flip-flops as black boxes in this test and Icarus simulates their models, because Yosys resolves the timing-check notifier of our model against the register and ties its output to x.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Port
     - Direction
     - Width
     - Function
   * - ``clock``
     - input
     - 1
     - clock of the idle part's flip-flop, rising edge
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
   * - ``standby``
     - output
     - 1
     - asserted when none of requests 12 to 15 is granted
   * - ``standby_held``
     - output
     - 1
     - ``standby`` at the last rising edge of ``clock``, unknown before the first edge (no reset)
   * - ``identity``
     - output
     - 4
     - constant ``0110``

``block/constraint.sdc`` bounds every path from an input to an output with a virtual clock of 5 ns and input and output delays of 1 ns each. A real clock of the same period is defined on ``clock`` for the idle part's flip-flop, and ``standby_held`` has an output delay of 1 ns against it. The clocks are not declared asynchronous, so the paths from the requests to the flip-flop's D are timed from the virtual clock to ``clock``. Every output carries 6 fF, about four INV_X1 inputs and their wire. Every input has a transition of 0.02 ns, which is what a four-unit buffer gives into one port buffer and its wire (about 5 fF) at the typical corner. At 5 fF the transition tables give 0.018 ns to 0.019 ns for our BUF_X4 and 0.019 ns to 0.023 ns for the kit's sg13g2_buf_4 (fall and rise). The value lies just above the least input transition of both tables (0.0186 ns), so no delay is extrapolated. The SDC names no library cell, because the kit's run reads the same file and the kit's Liberty has no BUF_X4 (``set_driving_cell -lib_cell BUF_X4`` stops OpenROAD there with STA-0453).

Idle part
~~~~~~~~~

The low-leakage cells are slower than the standard cells on a rising output, 1.8 times (NAND3_X1_LL) to 6.7 times (INV_X1_LL) at 18.6 ps and 10 fF in their datasheets, and one or two sites wider, so a free mapping has no reason to use them, and signoff's ``routed`` check would then fail for want of them. The block therefore holds an idle part, ``ctrl_idle`` (instance ``idle``), that instantiates each of them by name. It drives ``standby``, which is asserted while no request of the last quad (12 to 15) is granted, that is while the quad holds no request or a lower quad holds one. The requesters of that quad can stay idle while it is asserted. The idle part gives the complement, and ``ctrl_drive`` inverts it like every other output.

The idle part also holds the block's only flip-flop, a DFF_X1 that takes the complement of ``standby`` at every rising edge of ``clock``. Its own X4 inverter (``drivers[23]``) drives ``standby_held``, so the drivers of the other outputs keep their indices. The flip-flop is there so that the block holds an instance of every row cell. The registered outputs and a gcd block follow in the next step, with DFFR_X1.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Instance
     - Cell
     - Output
   * - ``idle.upper.gate``
     - NOR3_X1_LL
     - none of requests 13 to 15
   * - ``idle.first.inverter``
     - INV_X1_LL
     - request 12 clear
   * - ``idle.below.gate``
     - NAND3_X1_LL
     - a request in quads 0 to 2, from the encoder's ``quad_n``
   * - ``idle.status.gate``
     - AOI21_X1_LL
     - complement of ``standby``
   * - ``idle.held.flop``
     - DFF_X1
     - complement of ``standby`` at the last rising edge of ``clock``

The platform's ``DONT_USE_CELLS`` holds every ``_LL`` cell that has a GDS in ``build/platform/gds/``, beside TAP and the fillers. ABC, and the resizer in placement, clock tree and routing, therefore do not put one into the ordinary logic. The floorplan's timing repair in this ORFS does not read ``DONT_USE_CELLS``, so the final netlist is checked as well (see Flow). DFF_X1 is not in ``DONT_USE_CELLS``. The RTL holds no other register and the resizer does not add one, and the netlist check refuses a DFF_X1 outside the idle part as it refuses a stray ``_LL`` cell.

The idle instances are not marked ``dont_touch``. In a trial with ``set_dont_touch`` on them in a ``PRE_FLOORPLAN_TCL`` hook, ``buffer_ports`` left ``request[12]`` to ``request[15]`` without a port buffer (RSZ-0085, a dont-touch instance in the fanout) and inserted 12 buffers instead of 16.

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
   * - Buffer, ABC driver, input port buffers
     - BUF_X4
   * - Output drivers, by name in the RTL
     - INV_X4
   * - OR tree of ``valid``, by name in the RTL
     - NAND4_X1
   * - Bit 1 of ``index``, by name in the RTL
     - OAI211_X1
   * - Last stage of ``parity``, by name in the RTL
     - AOI22_X1
   * - Idle part, by name in the RTL
     - INV_X1_LL, NAND3_X1_LL, NOR3_X1_LL, AOI21_X1_LL, DFF_X1
   * - Kept from synthesis and resizing (``DONT_USE_CELLS``)
     - TAP, the fillers and every ``_LL`` cell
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

``make block`` builds the platform and then runs ORFS with ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk``, first to ``synth`` and then to ``finish``. Everything that the flow writes goes under ``build/block/`` (``WORK_HOME``), and the final database and GDS are ``build/block/results/ihp-sg13g2/cistack_ctrl/base/6_final.odb`` and ``6_final.gds``. ``make all`` includes the block.

- The settings that the kit's run shares (RTL, SDC, front end, ABC script, port buffering, ``PLACE_DENSITY`` and ``OR_SEED``) are in ``block/design.mk``, which ``block/config.mk`` includes. ``block/config.mk`` adds our platform folder, the floorplan and ``bind.sv``.
- The run folder is deleted before every run, because ORFS does not redo a stage when only the platform's scripts or the design config change.
- The flow runs with ``TMPDIR=/tmp``, and with ``TERM=dumb`` where ``TERM`` is unset, because Yosys's ABC hangs where ``TMPDIR`` is long or ``TERM`` is unset.
- ``NUM_CORES`` is the machine's core count. ``BLOCK_CORES=4 make block`` takes fewer.
- The detailed router has a fixed seed (``OR_SEED``). With the earlier SDC, which named BUF_X4 as the driving cell, runs on 4 and on 8 cores and a run from a copy of the sources with an empty ``build/`` gave the same DEF, byte for byte.
- Yosys reads the RTL with its slang front end and maps it with ABC's area script onto our Liberty alone. TIE takes the constants.
- The floorplan is square at 40 % utilisation with a 5.04 um margin. ORFS then puts a BUF_X4 on every input port but ``clock``, which raises the utilisation. The outputs leave through the RTL's X4 inverters, so ``BUFFER_PORTS_ARGS = -inputs`` keeps the resizer from putting a buffer behind each of them.
- Clock tree synthesis finds one sink on ``clock`` and inserts no buffer. It would take BUF_X4, the only buffer outside ``DONT_USE_CELLS``, so the platform sets no clock tree variables.
- Fillers go into every gap after routing. A trial of the platform on a hand-written netlist of INV_X1, NAND3_X1 and NOR3_X1, before the fillers were drawn, routed without a violation, but the kit's DRC found NW.b and NW.b1 between NWells a few sites apart, LU.a in NWell islands that held no TAP and pSD.a across a rail, and LVS found those islands untied.
- The flow writes the commit, the command and its own wall time into ``build/block/run.txt``.

Between the two ORFS runs, ``python -m cistack.block --netlist`` reads the Yosys netlist (``1_2_yosys.v``, from which this ORFS builds ``1_synth.odb``) and stops the flow before the floorplan if a row cell has no instance there, naming every such cell. It also fails on any ``_LL`` or DFF_X1 instance whose path does not begin with ``idle.``. The cells expected after synthesis are those of the cell table with a logic function, TIE included, because Yosys's ``hilomap`` maps the constants. TAP and the fillers are not expected, because ``tapcell`` and the filler placement add them after the floorplan. The same check runs on ``6_final.v`` after ``finish``, where it catches a cell that the resizer removed or swapped and an ``_LL`` cell that the floorplan's repair put into the logic. ``make block-kit`` runs the same two stages without the check, since the kit's cells are not ours.

These runs exercised the check before the ``_LL`` views were in ``lef/`` and ``lib/``:

- On the netlists of the routed run in ``build/block/`` (commit d0f6c7bb3a34 with uncommitted changes, before the idle part), it fails on both ``1_2_yosys.v`` and ``6_final.v`` with ``no instance of INV_X1_LL NAND3_X1_LL NOR3_X1_LL AOI21_X1_LL``.
- ORFS's ``synth`` on the present RTL and platform, with the idle wrappers bound to INV_X1, NAND3_X1, NOR3_X1 and AOI21_X1 in a scratch binding, fails the check with the same four names.
- With ``block/bind.sv`` on a platform without the ``_LL`` Liberty, Yosys stops at elaboration, so ``make block`` cannot pass synthesis until those views exist.
- A trial platform held INV_X1, NAND3_X1, NOR3_X1 and AOI21_X1 copied under the ``_LL`` names in LEF, Liberty and GDS, so that only ``DONT_USE_CELLS`` told the copies apart. The check passed after synthesis (187 instances) and on the final netlist (180 instances, the four ``_LL`` cells in ``idle``), and the run on 2 cores took 85 s with no routing violation. The copies have the standard cells' timing, so the trial says nothing about the slack of ``standby`` on the real variants. With the ``_LL`` names left out of ``DONT_USE_CELLS``, ABC mapped 13 inverters onto INV_X1_LL and one gate onto NOR3_X1_LL, and the check named all 14.

``tests/test_block_idle.py`` holds the check to netlists in ``tests/cases/`` and to variants that the test makes of ``block_synth_every_cell.v``: that netlist passes, one without NOR2_X2 fails naming it, missing, truncated, garbled and hierarchical netlists fail, an ``_LL`` instance outside ``idle`` fails, after synthesis and in a final netlist, and so does a DFF_X1 outside it after synthesis. It also reads ``DONT_USE_CELLS`` through ORFS from a platform folder with a GDS of every cell of the table.

The flow extracts the routed layout with OpenRCX and times it at the typical corner only. The flow's own ``make lvs`` and its density fill are not used, and ``signoff`` checks the layout.

Figures of a routed run
~~~~~~~~~~~~~~~~~~~~~~~

``block/figures.tcl`` reads the final database, its SPEF and SDC and the Liberty of one corner into OpenROAD and writes a plain report: the run's commit and command, the rows, every instance with its master, whether the Liberty calls it a buffer, the top-level ports on its nets, and its internal, switching and leakage power, then the worst setup path over both clocks (start, end, arrival, required time and slack) and the count of slew and capacitance violations. ``make block`` writes it at both corners, as ``build/block/figures_typ_1p20V_25C.rpt`` and ``figures_slow_1p08V_125C.rpt`` (``make block-figures`` remakes them).

Power is given at ``set_power_activity -input -activity 0.1``. OpenSTA reads an activity as transitions per clock period and divides it by the shortest period it knows, here the 5 ns of both clocks. Every input port but ``clock`` therefore makes 2 x 10\ :sup:`7` transitions a second (one every 50 ns on average) and is high half of the time. ``clock`` toggles as a clock, twice a period or 4 x 10\ :sup:`8` times a second, so the flip-flop's clock pin draws power at full rate (3.17 uW for our DFF_X1 in the run below). OpenSTA carries the transition density through each cell's Boolean function as if the inputs of every gate were independent, and it does not simulate, so glitches are not counted and reconvergent paths are not handled exactly. Two results of this should be kept in mind:

- Parity should toggle with every request, 3.2 x 10\ :sup:`8` transitions a second. In the runs on commit ec16f6269904, before the output drivers, OpenSTA gave our parity output 0.99 x 10\ :sup:`8` and the kit's 2.39 x 10\ :sup:`8`, so the power of our logic is understated more than the kit's. These two figures were not measured again on the run below.
- A TIE output has no input, so OpenSTA takes it for an input and gives it the same 2 x 10\ :sup:`7` transitions a second. Each TIE cell therefore shows about 0.1 uW of switching power that a constant never draws. Our run has four such cells and the kit's five, one of which holds the flip-flop's ``RESET_B`` high.

OpenSTA uses the same 0.1 where no activity is set, and ORFS's own final report gives the same total power for our run (40.63 uW).

``python -m cistack.block`` counts the cells of the final DEF and sums their LEF areas. ``python -m cistack.block --table`` reads the figure reports of both runs and prints the comparison below, with the cell areas taken from ``lef/*.lef`` and from the kit's ``sg13g2_stdcell.lef``. It sorts every instance by the CLASS of its LEF macro: ``CORE SPACER`` is fill (the kit's decap cells included), ``CORE WELLTAP`` is a tap, and a ``CORE`` cell is a port buffer when the Liberty calls it a buffer and one of its nets is a top-level port, and logic otherwise. TIE cells count as logic.

Results
-------

The figures below come from ``make block BLOCK_CORES=8`` on commit a1d2b77724d2, which added DFF_X1 and the idle part's flip-flop.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Flow wall time, synthesis to GDS, 8 cores
     - 54 s
   * - Cells after synthesis
     - 189 (2318 um²)
   * - Die
     - 86.20 x 86.20 um
   * - Core
     - 75.84 x 75.60 um (5734 um²), 15 rows
   * - Cell area, TAP included, fillers left out
     - 2550 um², 44.5 % of the core
   * - Worst setup slack at 5 ns, typical corner, extracted
     - 1.570 ns (``request[11]`` to ``standby``)
   * - Worst setup slack at 5 ns, slow corner, extracted
     - 0.711 ns (``request[11]`` to ``standby``)
   * - Worst hold slack, typical corner, extracted
     - 1.323 ns (``idle.held.flop`` to ``standby_held``)
   * - Slew and capacitance violations, both corners
     - none
   * - Detailed routing violations
     - 0

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Cell
     - Instances
   * - NOR2_X2
     - 48
   * - INV_X1
     - 38
   * - INV_X4
     - 25
   * - NOR3_X1
     - 18
   * - NAND3_X1
     - 16
   * - BUF_X4
     - 16
   * - AOI21_X1
     - 5
   * - TIE
     - 4
   * - NAND4_X1
     - 3
   * - OAI211_X1
     - 3
   * - AOI22_X1
     - 1
   * - INV_X1_LL
     - 1
   * - NAND3_X1_LL
     - 1
   * - NOR3_X1_LL
     - 1
   * - AOI21_X1_LL
     - 1
   * - DFF_X1
     - 1
   * - TAP
     - 72
   * - FILL_X4
     - 282
   * - FILL_X2
     - 63
   * - FILL_X1
     - 62

The cell area, core area and utilisation of ``python -m cistack.block`` equal ORFS's own report (``6_report.json``) to 0.01 um², which ``tests/test_block.py`` checks on every build of the block. The test also checks the port buffers and fill of the figure report against the report's timing repair buffers and fill cells, and it works out the switching power of one net by hand. The port buffer of ``request[0]`` drives 3.09 fF of wire (SPEF) and four inputs of 30.39 fF together (the greater of the rise and fall capacitance of each in the Liberty), 33.48 fF in all. At 1.2 V and 2 x 10\ :sup:`7` transitions a second that is 0.5 x 33.48 fF x 1.44 V² x 2 x 10\ :sup:`7` /s = 0.4820 uW, and ``report_power`` gives the buffer 0.4820 uW of switching power.

All 16 BUF_X4 are input port buffers, because ORFS removed the ones that ABC had placed before it buffered the ports. 24 of the 25 INV_X4 are the output drivers of the RTL, and ABC chose the other one. The four ``_LL`` cells and DFF_X1 are the idle part's, one each. ``repair_tie_fanout`` gives each constant output its own TIE.

Beside the kit's cells
----------------------

``make block-kit`` routes the same RTL with the same SDC and the settings of ``block/design.mk`` on the kit's own ORFS platform (``$FLOW_HOME/platforms/ihp-sg13g2``, used where it is installed) into ``build/block-kit/``, and writes its figures at the kit's typical corner (``make block-kit-figures``). It is a comparison, not a sign-off, and it stays out of ``make all``. Its design config is ``block/config_kit.mk``.

- The kit platform's power ring needs a core of at least 100 um, placed about 20 um inside the die, so the kit's run has its own floorplan, with a die of 145 x 145 um and ``CORE_AREA`` from 20 um to 125 um. The core is then 104.64 x 102.06 um in 27 rows. ``CORE_UTILIZATION`` does not apply there.
- The kit's default ``FILL_CELLS`` are kept. They include ``sg13g2_decap_4`` and ``sg13g2_decap_8``, which leak, so the table gives the power of the fill apart from the logic and the port buffers.
- The kit's cells have no tap cells, and the platform's ``tapcell.tcl`` only cuts the rows.
- The flow reads the Liberty of the ORFS platform (revision 0.1.3), while the figures read the kit's ``libs.ref`` Liberty (revision 0.1.4). On the same layout ORFS's own report gives a worst slack of 2.235 ns and a total power of 49.89 uW, against 2.191 ns and 52.15 uW in the table.

``make block-table`` prints the table below from both figure reports. The kit's report is also kept in ``tests/fixtures/``, because CI does not run the kit's flow.

.. Printed by python -m cistack.block --table (make block-table); remake it, never edit it.

===================================  ======  =======  ============
Figure                               Ours    Kit      Ours/kit
===================================  ======  =======  ============
Logic cells                          166     118      1.41
Logic cell area (um²)                1969.2  1195.7   1.65
Port buffers                         16      16       1.00
Port buffer area (um²)               232.2   116.1    2.00
Taps                                 72      0        kit has none
Tap area (um²)                       348.4   0.0      kit has none
Fill cells                           407     839      0.49
Fill area (um²)                      3183.7  9367.7   0.34
Core area (um²)                      5733.5  10679.6  0.54
Utilisation, fill left out (%)       44.5    12.3     3.62
Worst path arrival, tt (ns)          2.430   1.809    1.34
Worst slack, tt (ns)                 1.570   2.191    0.72
Worst slack, ss (ns)                 0.711   not run  –
Power, logic, tt (uW)                29.70   43.70    0.68
Leakage, logic, tt (nW)              16.34   18.34    0.89
Power, port buffers, tt (uW)         10.93   7.89     1.39
Leakage, port buffers, tt (nW)       4.79    1.77     2.71
Power, taps, tt (uW)                 0.000   0.000    –
Power, fill, tt (uW)                 0.000   0.564    0.00
Power, total, tt (uW)                40.63   52.15    0.78
Slew and capacitance violations, tt  0       0        –
===================================  ======  =======  ============

===========  =====  ==========  ===============  =====  ==========
Our cell     Count  Area (um²)  Kit cell         Count  Area (um²)
===========  =====  ==========  ===============  =====  ==========
NOR2_X2      48     696.7       sg13g2_inv_4     26     283.0
INV_X4       25     302.4       sg13g2_xnor2_1   8      116.1
INV_X1       38     275.8       sg13g2_nand2_1   13     94.3
NOR3_X1      18     217.7       sg13g2_nand2_2   8      87.1
NAND3_X1     16     193.5       sg13g2_xor2_1    6      87.1
AOI21_X1     5      60.5        sg13g2_inv_1     14     76.2
NAND4_X1     3      43.5        sg13g2_nor2_2    7      76.2
OAI211_X1    3      43.5        sg13g2_nand4_1   5      54.4
DFF_X1       1      36.3        sg13g2_dfrbpq_1  1      49.0
TIE          4      29.0        sg13g2_nand3_1   5      45.4
NOR3_X1_LL   1      16.9        sg13g2_a21oi_1   4      36.3
AOI21_X1_LL  1      14.5        sg13g2_nor2_1    5      36.3
AOI22_X1     1      14.5        sg13g2_o21ai_1   3      27.2
NAND3_X1_LL  1      14.5        sg13g2_nand3b_1  2      25.4
INV_X1_LL    1      9.7         sg13g2_a22oi_1   2      21.8
                                sg13g2_tiehi     3      21.8
                                sg13g2_tielo     2      14.5
                                sg13g2_a21o_1    1      12.7
                                sg13g2_nor2b_2   1      12.7
                                sg13g2_and2_1    1      9.1
                                sg13g2_nor3_1    1      9.1
===========  =====  ==========  ===============  =====  ==========

- Ours: ``make block BLOCK_CORES=8`` on commit a1d2b77724d2, flow wall time 54 s, figures at activity 0.1 a 5 ns period
- Kit: ``make block-kit BLOCK_CORES=8`` on commit a1d2b77724d2, flow wall time 58 s, figures at activity 0.1 a 5 ns period

The utilisation ratio says little, because the kit's core is set by its power ring and not by the cells. Where our block loses and where it wins:

- Logic area is 1.65 times the kit's with 1.41 times the cells. NOR2_X2 is our only two-input gate, at X2 widths (14.5 um², twice the kit's ``sg13g2_nor2_1``), and its 48 instances hold 697 um², 35 % of our logic. Our library has no XOR, so ABC builds the parity from the cells it has and the AOI22 of the last stage, where the kit's run uses eight ``sg13g2_xnor2_1`` and six ``sg13g2_xor2_1``. The idle part adds 56 um² of ``_LL`` cells on our side against 33 um² of ordinary kit cells on the kit's. Its flip-flop is smaller on our side, 36.3 um² for DFF_X1 against 49.0 um² for ``sg13g2_dfrbpq_1``, which also holds a reset. Our rows are 5.04 um high against the kit's 3.78 um, so a cell a third higher takes a third more area for the same number of sites.
- The 24 output drivers are the same in both runs. Our INV_X4 is five sites against the kit's six, so 25 of them take 302 um² against 283 um² for the kit's 26 ``sg13g2_inv_4``: 1.11 times the area each, where a cell a third taller and no wider would take 1.33 times.
- Our only buffer is BUF_X4, so the 16 input port buffers take twice the area of the kit's ``sg13g2_buf_1``, leak 2.71 times as much and draw 1.39 times the power.
- The 72 TAP cells take 348 um², a cost that the kit's cells do not have.
- Our worst path runs from ``request[11]`` through the idle part to ``standby``, so it goes through the slow ``_LL`` cells, while the kit's idle part is made of its ordinary cells and the kit's worst path runs from ``request[12]`` to ``index[0]``. Ours arrives 0.621 ns later at the typical corner, so its slack is 0.72 times the kit's. Before the idle part (commit b2bff06d9aab) our worst path ended at ``grant[11]`` and took 1.250 ns without the input delay of 1 ns. The worst path through our ordinary cells alone was not reported in this run.
- At the slow corner our worst slack is 0.711 ns on the same path to ``standby``. The flow times and repairs at the typical corner only, so nothing in it keeps the slow corner from going negative when the RTL changes. A trial without ``ctrl_pick`` and with the grant decoded from ``index``, run while the RTL was chosen and never committed, gave -0.008 ns there.
- Our logic draws 0.68 times the kit's power and leaks 0.89 times as much. Most of the gap is the flip-flop's clock pin, which draws 3.17 uW in our DFF_X1 and 10.86 uW in the kit's ``sg13g2_dfrbpq_1``. Without the flip-flops our logic draws 0.81 times the kit's power. OpenSTA's propagation carries fewer transitions through our parity network than through the kit's XOR cells (see above), so the power figure favours our cells and this gain is not proved.
- Our fillers hold no device and leak nothing. The kit's decap cells leak 0.564 uW, because the core that the ring needs is 88 % fill. In all our block draws 0.78 times the kit's power at this activity.

The flow of ``make block BLOCK_CORES=8`` took 54 s and that of ``make block-kit BLOCK_CORES=8`` took 58 s, synthesis to GDS, as each run's ``run.txt`` records. The two ran one after the other. Both are within the block budget of 5 min.

Checks
------

``signoff run signoff/cistack.toml`` judges the block in its ``routed`` check, after the flow's own netlist checks above. It requires an instance of every row cell, as the cell is now drawn in ``build/gds/``, and runs the kit's KLayout DRC (main and extra rules) and an LVS of the flattened GDS against the database's netlist over the cells' schematics. Signoff draws the pins from the database itself, so the flow's GDS needs no pin layer of its own. Density, timing and antennas are not checked there. On the block of the run above (commit a1d2b77724d2), the check found every cell in use, DFF_X1 included, no DRC violation, and 825 devices matched in LVS. The kit's block is not signed off, because it is a comparison of our cells with the kit's and none of its cells are ours.
