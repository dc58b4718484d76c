Design review
=============

The findings below come from the design review of the architecture, which looked for failures in ordinary operation, at limits and errors, and against the budgets. Each finding has the test or run that covers it in this project. Where the part that covers it is not built yet, the last column names that part, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - ABC can't map the 16-bit block onto INV, NAND3, NOR3 and AOI21 alone, and OpenROAD's resizer stops (RSZ-0022) without a buffer.
     - high
     - NOR2_X2 and BUF_X4 join the central set.
     - The block flow (``make block``, in ``make all``): Yosys and ABC map ``block/cistack_ctrl.sv`` onto our Liberty alone, with INV_X4, NAND4_X1, OAI211_X1 and AOI22_X1 instantiated by name through ``block/bind.sv``, 181 cells after synthesis, and the resizer puts BUF_X4 on the inputs (16 in the final netlist). ``signoff run signoff/cistack.toml``: ``routed`` finds every row cell in the routed block as now drawn, with the kit's DRC clean and LVS matching 770 devices (block of commit b2bff06). ``doc/block.rst`` gives the run's figures.
   * - 2
     - ``signoff/devices.toml`` of kind analog fails ``spec`` with no specification row, so every CI run ends in FAIL.
     - high
     - A drive-ratio bench over every extracted variant at tt, ss and ff.
     - ``signoff run signoff/devices.toml``: ``spec`` row ``drive_ratio`` on the bench ``drive`` at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, 66 ratios at each corner, all within 1e-7 of 1. ``tests/test_sweep.py``: ``test_bench_gives_one_on_the_schematic_and_half_for_a_lost_finger``.
   * - 3
     - A request of w = 200 nm passes Act.a (150 nm), but a contact needs Cnt.a + 2 Cnt.c = 300 nm, so narrow sweep points fail Cnt.c.
     - high
     - The least width is 300 nm, and the refusal names Cnt.a and Cnt.c.
     - ``tests/test_mos.py``: ``test_refusal`` (295 nm refused with that message, for a transistor, an L-arm and a tie) and ``test_limit_is_drawn`` (300 nm drawn). ``tests/test_cells.py`` does the same through an inverter schematic. The sweep holds 23 variants at exactly 300 nm, and ``signoff run signoff/devices.toml`` finds them clean in ``drc`` and matched in ``lvs``.
   * - 4
     - Snapping l = 132 to 130 breaks the 1% LVS match or gives the l = 130 name to a second request.
     - medium
     - Off-grid requests are refused and nothing is snapped.
     - ``tests/test_mos.py``: ``test_refusal`` refuses width 302, length 132 and arm width 502 as off the 5 nm grid, ``test_grid_comes_before_any_rule`` names the grid for 297 nm, and ``test_nothing_is_snapped`` draws 305 by 135 nm exactly. ``tests/test_schematic.py`` refuses an off-grid width in a schematic with file and line (``inv_off_grid.spice``).
   * - 5
     - AOI21 pin B falling at 10 fF takes 83, 102 and 113 ps for A1A2 = 00, 01, 10 on the kit cell, so a table from 00 alone is 26% fast.
     - high
     - Every allowed side state is simulated and written as its own arc, and the default arc holds the slowest state at each table point.
     - ``tests/test_characterise.py``: ``test_slowest_state_is_kept_in_either_order`` (two states with unequal delays, each order, the slower kept at each point), ``test_equal_delays_go_to_the_first_state`` and ``test_every_state_reaches_the_liberty_with_the_slowest_as_default``. ``signoff run signoff/cistack.toml``: ``arcs`` on AOI21_X1 at both corners, with pin B in each of its three side states and the default arc, among 293 items that pass. OAI211_X1 (B and C in three states each) and AOI22_X1 (every pin in three) are characterised the same way, and ``test_oai211_fastest_and_slowest_states_reach_the_liberty`` holds pin C of OAI211 with its fastest state (A1 = A2 = 1) in either order.
   * - 6
     - Subtracting the load's CV² on both edges turns the kit inverter's 3.5 fJ per cycle at 10 fF into -10.9 fJ.
     - high
     - C·VDD·ΔV(out) is subtracted on the rising-output arc only, with leakage over the same window.
     - ``signoff run signoff/cistack.toml``: ``arcs`` items ``CELL/*/energy/Y`` of INV_X1, NAND3_X1 and NOR3_X1 at both corners (INV_X1 at tt: 1.434 fJ in Liberty against 1.424 fJ in signoff's run). ``tests/test_characterise.py``: ``test_load_charge_comes_off_the_rising_output_only``. ``tests/test_hand_checks.py``: ``test_energy_per_cycle_matches_switched_capacitance`` (INV_X1, 1.67 fJ against a hand estimate of 1.68 fJ at 18.6 ps and 23.4 fF).
   * - 7
     - At the slow corner the kit inverter switches at 0.545 V and the kit NOR3 at 0.528 to 0.538 V, so a threshold row at every corner fails.
     - high
     - The threshold rows name the typical corner only, and the crossing is taken at VDD/2 of the corner.
     - ``signoff run signoff/cistack.toml``: rows ``threshold_INV_X1``, ``threshold_NAND3_X1`` and ``threshold_NOR3_X1`` pass at the typical corner and bind nowhere else. ``doc/sizing.rst`` reports every pin at the slow corner from ``python -m cistack.threshold --extracted`` (0.542 to 0.552 V), where VDD/2 is 0.54 V. ``tests/test_threshold.py``: ``test_the_corner_supply_overrides_the_default`` holds the deck to the corner's VDD. The rows of the cells not drawn yet stay pending.
   * - 8
     - Stepping widths until the swept pin enters the window leaves the other NOR3 pins at 0.561 and 0.555 V.
     - medium
     - Step until the lowest and highest pin are both inside, and centre the range on 0.60 V.
     - ``doc/sizing.rst``: the study keeps a width only when the lowest and highest pin both lie in the window, and NOR3_X1 at 0.30 / 0.525 um holds A, B and C at 0.6068, 0.5991 and 0.5934 V. ``tests/test_threshold.py``: ``test_width_just_past_the_window_is_rejected`` and ``test_lowest_and_highest_pins_in_any_order``.
   * - 9
     - A TAP with ties across the rail puts its ptap 0.15 um from the flipped row's NMOS and its ntap into the flipped row's pSD.
     - medium
     - TAP ties stay inside the device bands, and the ptap's pSD stays 0.30 um from the TAP's sides.
     - ``signoff run signoff/cistack.toml``: ``drc`` on TAP and ``abutment`` with every row cell and TAP in every flip, both with no violation, and ``routed``, whose kit DRC of the block with 52 TAPs as taps and endcaps finds no violation. ``tests/test_template.py`` moves the TAP's pSD margin one step below pSD.j. The abutment check also found a fault that the review did not: two TAPs diagonal across a VDD rail left a 0.15 um neck of pSD (pSD.a) between their neighbours, so TAP gained a pSD strip along its top edge (``doc/template.rst``, section TAP).
   * - 10
     - 7,840 transients with a fixed 10 ps step take 16 to 28 min on 2 cores, and a fixed 1 ps step over 100 min.
     - high
     - A stop time and step for each table point, and a budget of 25 min on 2 cores.
     - ``doc/characterisation.rst``: each point's step and stop time come from the first column's output edges, INV_X1 takes 3.3 s for both corners on 8 cores, and the complete core is estimated at 2.3 min on 8 cores and 9 min on 2. The stage times that CI prints. ``tests/test_characterise.py`` moves the step and the settling limit just past their bounds.
   * - 11
     - The CI budget left out signoff and the fault builds, and one Liberty per corner makes each swap fault characterise the library again.
     - medium
     - Liberty fragments for each cell, fault builds that remake their own cell, and every stage timed.
     - The stage times that CI prints (``.ci/run`` times install, build, tests, the block flow and each signoff run), on 8 cores and on 2 (``taskset -c 0,1``) for the commit that brought the central set and the block in. On 2 cores a clean clone took 764 s in all: build 585 s (characterisation 300 s, block flow 91 s), tests 16 s, ``signoff/devices.toml`` 63 s and ``signoff/cistack.toml`` 96 s, against the 60-minute budget. With the datasheets and the checks of contact counts and device sizes (commit 32e3f5d), the same 2-core run took 774 s: build 585 s (characterisation 267 s, block flow 68 s, datasheets 51 s), tests 71 s, ``signoff/devices.toml`` 43 s and ``signoff/cistack.toml`` 70 s. With the printed datasheets and the block on the kit's platform (commit b5fbddb, whose ``make all`` does not run ``make block-kit``), a clean clone took 580 s on 8 cores (build 397 s with the block flow at 65 s, tests 107 s, ``signoff/devices.toml`` 33 s, ``signoff/cistack.toml`` 35 s) and 750 s on 2 cores (build 539 s with the block flow at 58 s, tests 90 s, ``signoff/devices.toml`` 44 s, ``signoff/cistack.toml`` 71 s). Liberty is written per cell, and ``make`` characterises only the cells whose extracted netlists changed. The AOI21 swap fault's build is ``make build/gds/AOI21_X1.gds``, one cell, and ``signoff``'s ``faults`` check took 12 s with it. With OAI211_X1 and AOI22_X1, 80 timing jobs a corner (commit 4ed1500), a clean clone took 858 s on 8 cores (build 643 s with characterisation 213 s and the block flow 70 s, tests 129 s, ``signoff/devices.toml`` 38 s, ``signoff/cistack.toml`` 43 s, and ``make check`` 213 s, which runs the tests and both signoff configurations again and prints the pending list) and 1683 s on 2 cores (build 1347 s with characterisation 830 s and the block flow 66 s, tests 133 s, ``signoff/devices.toml`` 52 s, ``signoff/cistack.toml`` 146 s, ``make check`` 334 s). The OAI211 swap fault's build remakes OAI211_X1 only, and ``faults`` took 20 s on 8 cores with both faults.
   * - 12
     - With no constant net in the block there is no TIE, and signoff ``routed`` fails for an unused row cell.
     - medium
     - The block has a constant output field.
     - ``block/cistack_ctrl.sv`` has a constant field (``identity``, 0110), which Yosys maps onto TIE (4 in the final netlist). ``signoff run signoff/cistack.toml``: ``routed`` item ``uses/TIE`` passes with the other ten row cells.
   * - 13
     - A swap planted in the layout alone fails LVS before the simulation against the Verilog model can run.
     - medium
     - The swap patches edit the schematic that layout and LVS follow.
     - ``signoff run signoff/cistack.toml``: the fault ``aoi21_swap`` (``tests/faults/aoi21_swap.patch`` swaps A1 and B in ``cells/AOI21_X1.spice``, and its build remakes that cell's GDS) passes LVS and is caught by ``logic`` (8 of 26 steps differ at the typical corner). ``tests/test_cells.py`` holds the pair's order to the schematic. The fault ``oai211_swap`` (``tests/faults/oai211_swap.patch`` swaps A1 and B in ``cells/OAI211_X1.spice``, and its build remakes that cell's GDS only) passes LVS and is caught by ``logic`` as well (7 of 42 steps differ at the typical corner).
   * - 14
     - ``[[rebuilt]]`` compares Verilog as text, but its delays would follow a Liberty allowed to drift by 1%.
     - medium
     - ``specify`` delays come from the committed Liberty.
     - ``signoff run signoff/cistack.toml``: ``rebuilt`` compares ``verilog/*.v`` as text and ``lib/*.lib`` within 1 % or 0.5 ps, and ``liberty`` item ``INV_X1/specify`` holds each delay inside its tables. ``tests/test_liberty.py``: ``test_specify_delays_are_the_liberty_values_at_the_stated_point`` and ``test_committed_verilog_is_the_generated_text``.
   * - 15
     - LVS holds the LEF's pin order to the ``.subckt`` order, which a LEF writer reading only the GDS does not know.
     - medium
     - The LEF writer takes its pin order from the schematic.
     - ``signoff run signoff/cistack.toml``: ``lvs`` items ``CELL/port_order`` pass for INV_X1, NAND3_X1, NOR3_X1 and TAP, and ``lef`` passes. ``tests/test_lef.py``: ``test_pin_order_follows_the_schematic`` writes the LEF from a schematic with its ports in another order and gets that order.
   * - 16
     - pSD that ends at the cell edge encloses the PMOS active by 0.105 um against pSD.c 0.18, beside every TAP and at row ends.
     - high
     - pSD overhangs each side edge by 0.075 um, and the TAP's ntap stays 0.105 um from its edges (pSD.d1 0.03).
     - ``signoff run signoff/cistack.toml``: ``abutment`` with every row cell and TAP in every flip, ``drc`` on every cell and the kit DRC of the routed block, with no violation. ``tests/test_template.py`` moves the overhang one step either way and gets pSD.c and pSD.d1 complaints.

   * - 17
     - Hold timing: AOI21_X1 with B falling is open for A1A2 = 00, 01 and 10, with a pull-up of about 1.5 R in 00 and 2 R in the others. A table of the slowest state alone hides a 30 ps path under a 40 ps table.
     - high
     - Each side state is its own arc with ``when`` and ``sdf_cond``, and a default arc holds the slowest state.
     - ``tests/test_characterise.py``: ``test_aoi21_pin_b_is_faster_with_both_parallel_pmos_on`` simulates B falling on an AOI21 schematic at one table point (134 ps in state 00 against 182 and 187 ps), and ``test_every_state_reaches_the_liberty_with_the_slowest_as_default`` writes all three states and the default in either order. The Verilog model carries the states too: ``tests/test_liberty.py`` writes an ``if`` path for each state and an ``ifnone`` path with the default arc's delays, and reads them with Yosys and Icarus Verilog, where a bench sees state 00's shorter delay. ``signoff run signoff/cistack.toml``: ``liberty`` (where OpenSTA and Yosys read the Liberty) and ``arcs`` pass on AOI21_X1 with an arc for each state of B and the default, and ``logic`` passes on AOI21_X1 against its Verilog model, which holds a conditional path for each state and the default under ```ifdef YOSYS`` and ``ifnone``. ``liberty``, ``arcs`` and ``logic`` run on OAI211_X1 and AOI22_X1 the same way, with an arc for each of their 8 and 12 side states.
   * - 18
     - Threshold side state: for pin B of AOI21_X1 a bench with the other pins at 0 prints the 00 state only, and can pass at 0.572 V while state 01 lies below 0.57 V.
     - high
     - Every pin is swept in every side state that lets it switch the output, each threshold is printed under the cell's name, and sizing holds the lowest and the highest.
     - ``benches/threshold.sp`` is written from the side states of each cell's function (``cistack.logic.side_states``), sweeps each pin in each of them and prints every value under the cell's name, and ``signoff run signoff/cistack.toml`` judges each. The NAND and NOR pins have one state each. AOI21_X1's pin B is swept with A1A2 = 00, 01 and 10 (0.5979, 0.5930 and 0.5930 V after extraction), and the study sized the cell on all five sweeps (``doc/sizing.rst``). ``tests/test_threshold.py``: ``test_aoi21_pin_b_is_swept_in_three_side_states``. ``make datasheets`` sweeps every pin in every side state again, ours and the kit's, and ``doc/datasheets/AOI21_X1.rst`` lists all five with the lowest and the highest named at each corner; ``tests/test_datasheet.py`` picks the lowest and highest in both orders and refuses a side state that can't switch the output (``test_side_state_that_cannot_switch_is_refused``). OAI211_X1 is swept in its 8 states and AOI22_X1 in its 12, and the study sized both on all of them (``doc/sizing.rst``). ``tests/test_logic.py``: ``test_complex_gates_of_the_table_have_their_side_states`` finds three states for every AOI22_X1 pin and for B and C of OAI211_X1, and one for A1 and A2, from the cell table's functions.
   * - 19
     - Series order: a placer that draws the NAND3_X1 pull-down as C-B-A against a schematic A-B-C fails LVS, because the kit's netgen set-up merges MOS in parallel only, and the stack position moves the threshold.
     - high
     - The schematic fixes the order of each series stack. The placer may mirror a stack, order parallel devices and choose fingers, and another order is another schematic.
     - ``signoff run signoff/cistack.toml``: ``lvs`` passes on NAND3_X1, NAND4_X1 and NOR3_X1, drawn by ``cistack.cells.gate`` with the schematic's stack order. ``doc/sizing.rst``: the two placements of each of the three cells (the schematic's order and its mirror) and their ``drc`` and ``lvs`` results from ``signoff run signoff/placement.toml``. ``tests/test_cells.py``: ``test_series_stack_keeps_the_schematic_order_with_its_rail_on_the_left``, NAND4_X1 included. The fingers of INV_X4 are chosen by ``python -m cistack.fingers``, and ``tests/test_fingers.py`` holds that choice. ``tests/test_sizes.py`` holds every extracted device's w and l to the schematic's exactly after fingers merge, on every logic cell and TAP.
   * - 20
     - Stack names: a NAND3 pull-down with contacts on its end columns only and the sweep's fully contacted device of the same w, l and nf would both be ``nmos_w300_l130_nf3``.
     - high
     - The variant name holds the contact pattern (``nmos_w300_l130_nf3_c1001``), the naming test covers every device that a cell draws, and the sweep holds stack variants.
     - ``tests/test_names.py`` over the sweep, its ties and every device of every cell generator (NAND3_X1 draws ``nmos_w300_l130_nf3_c1001_g380``), and the fault ``variant_name_clash`` (the pattern left out of the name), which that test catches in ``signoff run signoff/devices.toml``. The sweep's five stacks of each kind pass ``drc`` and ``lvs`` there.
   * - 21
     - Placement search cost: 60 stack orders at 27 to 50 s of kit DRC each is 14 to 25 minutes on 2 cores, and each swap fault would search again.
     - medium
     - Widths come from the geometry, the kit deck runs on the kept placement only, and the search is a study run recorded in ``doc/sizing.rst``.
     - ``doc/sizing.rst``: the placements are a study run, judged once by ``signoff run signoff/placement.toml --only drc,lvs`` (four candidates in 11 s of DRC), and CI builds and signs off the kept placement only. The stage times that CI prints.
   * - 22
     - NAND centring: with the PMOS held at 0.30 um and the NMOS stepped, NAND3_X1 can only keep 0.30 / 0.30 um, 15 mV below the centre.
     - medium
     - In X1 cells the NMOS is held at 0.30 um and the PMOS is stepped in every family.
     - ``doc/sizing.rst``: NAND3_X1 is stepped on its PMOS with the NMOS at 0.30 um and keeps 0.30 / 0.365 um, at 0.5970 to 0.6037 V after extraction. ``doc/datasheets/NAND3_X1.rst`` gives the same range from its own sweep, beside sg13g2_nand3_1.
   * - 23
     - Output limits: INV_X4 at 300 fF reaches only 1.15 ns (tt) and 1.44 ns (ss) of output transition, so "the load at which the table reaches 2.5074 ns" has no value. An error fails the build, extrapolation gives 0.68 pF and 2.79 ns at ss, and leaving the limit out sets none. A fast corner may never reach it either, and TIE has no table.
     - high
     - X2 and X4 cells take the kit's drive-scaled load index (to 0.6 and 1.2 pF). A corner whose rows never reach 2.5074 ns takes its last load, nothing is extrapolated, the least over the corners goes into every corner's file, and an output without an arc has no limit.
     - ``tests/test_limits.py``: ``test_row_that_never_reaches_gives_the_last_load``, ``test_crossing_between_two_points_is_interpolated``, ``test_row_just_at_and_just_below_the_bound_at_its_last_load``, ``test_table_read_just_past_the_written_limit_leaves_the_tables``, the least of two corners and of two arcs in both orders, ``test_missing_or_garbled_row_fails``, ``test_output_without_arcs_has_no_limit``, ``test_drive_scales_the_load_index_as_the_kit_does`` and the two tests on the committed library. ``tests/test_hand_checks.py``: ``test_nor3_at_its_written_limit_reaches_the_largest_input_transition`` (2.458 ns at 0.059448 pF, ss). ``signoff run signoff/cistack.toml``: ``liberty``, ``arcs`` and ``rebuilt`` on the new limits. INV_X4 is now in the library: at the slow corner its rise transition reaches 2.135 ns at 1.2 pF with the slowest input, short of 2.5074 ns, so both corner files give it the last load, 1.2 pF, as ``max_capacitance``.
   * - 24
     - Low-leakage target: splitting every NMOS into a series pair gains 3.7 times only where a lone NMOS is off. NAND3 with every input low already has three off NMOS in series, so its variant leaks 68.6 against 81.1 pA there, 1.18 times less.
     - high
     - The target is the mean over input states at 125 °C, with the worst state reported. An NMOS already in a stack is not split, the study keeps the PMOS length and width (and the split of a lone NMOS) with the least mean leakage among the candidates that pass the window, and a variant short of three times is a listed miss.
     - The study's candidate tables in ``doc/lowleak/`` and ``doc/sizing.rst``, whose NAND3_X1_LL keeps no split and gains 1.26 times on the schematic, and the rows ``leakage_CELL`` that ``signoff run signoff/cistack.toml`` judges at ss on ``benches/leakage.sp``. All four variants fall short of three times and stand in ``signoff/pending`` with their measured ratios. ``tests/test_lowleak.py`` holds the choice and the split, and ``tests/test_hand_checks.py`` holds the bench to the off currents.
   * - 25
     - Hold near zero: a transmission-gate flip-flop holds within 4 ps of zero at every corner, so signoff's test that the cell is disturbed 30 % short of the constraint moves the data edge by about 1 ps and cannot pass except by noise.
     - high
     - The constraint bench runs at signoff's grid point before the topology is fixed. A constraint that still cannot be judged so stays open as a 'tool:' row with what was seen, and our own tested bench stands in.
     - Signoff ``arcs`` on DFF_X1 and DFFR_X1 and the own constraint bench come with the flip-flops. Pending (``cell:DFF_X1``, ``cell:DFFR_X1``).
   * - 26
     - Budget after the later work: with the fast corner, the option set and the flip-flops, about 375 tables over three corners take 37 min on 2 cores at 11.7 core-seconds a table, before DRC, two routed blocks and signoff's own runs.
     - high
     - Constraint tables use the kit's 4 by 4 index, and each issue that adds cells or a corner times a clean-clone CI pinned to 2 cores.
     - The stage times that CI prints. The fast corner, the option set and the flip-flops are pending (``corner:fast_1p32V_m40C``, ``option:low_leakage``, ``cell:DFF_X1``, ``cell:DFFR_X1``), so no 2-core timing of the later work exists yet.
   * - 27
     - Low-leakage cells in the block: the variants are 1.9 to 3.3 times slower and no smaller, so Yosys never maps onto them and ``routed`` fails for unused row cells.
     - medium
     - The block holds an idle part, ``ctrl_idle`` (instance ``idle``), that instantiates INV_X1_LL, NAND3_X1_LL, NOR3_X1_LL and AOI21_X1_LL by name and drives the output ``standby``. The platform puts every ``_LL`` cell in ``DONT_USE_CELLS``, and the netlist check refuses an ``_LL`` instance outside the idle part after synthesis and in the final netlist. A block of the option set alone would put the standard cells in ``DONT_USE_CELLS`` instead.
     - Signoff ``routed`` on the block with the idle part. ``tests/test_block_rtl.py`` checks ``standby`` over all 65536 request vectors on both bindings, and counts wrong outputs with an AOI21_X1_LL model whose A1 and B are swapped. ``tests/test_block_idle.py`` holds ``DONT_USE_CELLS`` and fails a stray ``_LL`` instance after synthesis and in the final netlist. On a trial platform with renamed copies of the standard cells, ABC put 14 ``_LL`` cells into the logic without ``DONT_USE_CELLS`` and none with it.
   * - 28
     - Flip-flop threshold: a DC sweep of D leaves Q at a rail at either clock level, so a threshold row for a flip-flop has no figure and fails.
     - low
     - The threshold window binds on combinational cells only, and the flip-flops get no threshold row.
     - ``cistack.threshold.logic_cells`` builds the bench from the cells with a function, and the locked limits hold threshold rows for combinational cells only. The flip-flops' absence from the bench is checked when they are drawn (``cell:DFF_X1``, ``cell:DFFR_X1``).
   * - 29
     - PDF datasheets in the folder that ``[[rebuilt]]`` compares give it more built files than committed ones, and committing the PDFs can't help, because two renders of one page differ in ``/CreationDate`` and ``/ID``.
     - high
     - The PDFs go to ``build/pdf/``, outside the folder that ``rebuilt`` compares and ``make views`` copies.
     - ``make datasheets`` (in ``make all``) prints each page with ``python -m cistack.datasheet.printed`` into ``build/pdf/`` and writes the pages themselves into ``build/datasheets/``, which holds no PDF. ``signoff run signoff/cistack.toml``: ``rebuilt`` compares ``doc/datasheets/*`` with ``build/datasheets/*`` on a clean clone after ``make all``.
   * - 30
     - With NAND2_X1, NOR2_X1, XOR2_X1, XNOR2_X1 and BUF_X1 in the Liberty, ABC maps the block without NOR2_X2 and BUF_X4, and ``routed`` fails for each unused row cell.
     - high
     - The block's idle part instantiates by name every row cell that the mapping leaves out (today the four ``_LL`` cells). ``make block`` runs ORFS to ``synth``, and ``python -m cistack.block --netlist`` on ``1_2_yosys.v`` stops the flow before the floorplan, naming each cell of the table with a logic function (TIE included) that has no instance. The same check runs on ``6_final.v``.
     - ``tests/test_block_idle.py``: a netlist with every row cell passes, one without NOR2_X2 fails and names it, one without the four ``_LL`` cells names all four, and a missing, truncated or garbled netlist fails. On the netlists of the block before the idle part, and on ORFS ``synth`` of the present RTL with the idle part bound to standard cells, the check failed with ``no instance of INV_X1_LL NAND3_X1_LL NOR3_X1_LL AOI21_X1_LL``. The five cells of the next step are pending (``cell:NAND2_X1`` to ``cell:BUF_X1``).
   * - 31
     - One page can't hold AOI22_X1 as the pages were written, with every pin, input state, side state and both corners (37 cm of A4 at 6 pt without figures), and INV_X1 ran to three pages with the default style.
     - medium
     - The printed page holds the typical corner beside the kit's cell, every pin's threshold, the fastest and the slowest side state of each pin and output edge, and leakage as mean and worst state. A companion page holds every state at every corner.
     - ``tests/test_printed.py``: ``test_every_datasheet_prints_on_one_page`` counts the pages of every PDF in ``build/pdf/`` with pdfinfo, AOI22_X1's own page among them, and ``test_largest_cell_prints_on_one_page`` prints a page for AOI22_X1 from a schematic in ``tests/cases/`` and made-up figures of the right count (four pins in three side states each, sixteen timing rows, sixteen input states) on one page. ``doc/datasheets/NAME_states.rst`` holds every state of each logic cell.
   * - 32
     - The locked limits held threshold rows for the ten core cells only, so five new combinational cells would pass signoff with no window judged, and the rows' text did not describe side states.
     - medium
     - A threshold row in the lock for each combinational cell when its step is filed, text that names every side state, and a test that holds every combinational cell of the table to a row.
     - ``signoff/cistack.limits.toml`` is the lock with the rows of the four ``_LL`` cells and of NAND2_X1, NOR2_X1, XOR2_X1, XNOR2_X1 and BUF_X1, each pending until its cell is drawn (``cistack:spec:threshold_NAME``), and the new text. ``tests/test_table.py``: ``test_every_combinational_cell_has_a_threshold_row``, with a limits case that lacks rows and a copy whose row judges another cell's figure.
   * - 33
     - ``make block-kit`` can't read the block's SDC, because ``set_driving_cell -lib_cell BUF_X4`` stops OpenROAD on the kit's Liberty (STA-0453), and a kit buffer in its place gives the two runs different input slews.
     - medium
     - The shared SDC names no library cell, and both platforms get the same ``set_input_transition`` and ``set_load``.
     - ``block/constraint.sdc`` sets 0.02 ns on every input and 6 fF on every output, and both ``make block`` and ``make block-kit`` read it. ``doc/block.rst`` gives both runs in one table.
   * - 34
     - With BUF_X1 as the port buffer, BUF_X4 lives only in the block's idle part, and global placement's ``remove_buffers`` deletes it, so the check after synthesis passes and ``routed`` fails.
     - high
     - Every instance of the idle part is marked ``set_dont_touch`` in a ``PRE_FLOORPLAN_TCL`` hook, and the ``_LL`` cells stay in ``DONT_USE_CELLS``. A trial with the option set's idle part showed that such a hook also stops ``buffer_ports`` from buffering the inputs that feed a marked instance (RSZ-0085, 12 port buffers instead of 16), so the hook is left for the step that brings BUF_X1, where the idle inputs must come from internal nets or the mark must follow ``buffer_ports``.
     - Signoff ``routed`` with BUF_X1 as the port buffer, and a flow test in which a placed idle BUF_X4 survives. Pending: BUF_X1 comes with the more cells (``cell:BUF_X1``). Today the resizer's buffers are BUF_X4, the final-netlist check of ``make block`` fails a removed idle cell, and ``routed`` finds every row cell in the block.
   * - 35
     - The plan's rate of parity toggles under simulated activity was wrong: with each of 16 inputs toggling with probability 0.1 a cycle, parity toggles 0.486 times a cycle, not 3.2e8 times a second at 5 ns.
     - medium
     - The rate is (1 - (1 - 2p)^16)/2 a cycle, both libraries see one stimulus, one net's toggles are checked against the testbench's own count, and glitches are counted with the routed SDF where Icarus reads it.
     - The hand check of one net's toggles and the block table of both libraries. Pending: power from simulated activity comes with the more cells (``cell:BUF_X1`` and the other four). ``doc/block.rst`` still gives OpenSTA's propagated activity.
   * - 36
     - The 2-core CI projection was low: with the more cells and the flip-flops at three corners, characterisation takes about 47 min on 2 cores and the rest of CI 9 to 14 min, past 60 min.
     - high
     - The step that adds the more cells first cuts the cost of a table by a measured study, to a 2-core projection of 50 min or less, with constraint tables at 4 delay tables each.
     - The 2-core clean-clone CI time, stage by stage, in each issue that adds cells or a corner. With the fast corner for every cell and before DFF_X1, a clean clone of commit e403b7b pinned to two cores was green in 2271 s (build 1928 s, test 155 s, signoff 185 s). The flip-flop's bisection cost is in ``doc/characterisation.rst`` (section Flip-flop benches): one constraint table costs 11 to 16 combinational tables at tt, not 4. Pending: the study comes with the more cells (``cell:NAND2_X1`` and the other four). The energy table adds no runs of its own: it is written from the datasheets' typical-corner runs, which took 113 s of the 2056 s of a clean-clone CI of commit 13cc7aa on 2 cores when the table still ran them a second time.
   * - 37
     - The kit's sg13g2_xor2_1 has a ``non_unate`` default arc beside its two conditional arcs, which the plan had left out, and the project's Verilog writer needs a default arc for each pin.
     - low
     - Two conditional arcs and a ``non_unate`` default arc holding the slower state of each output edge.
     - Signoff ``liberty`` and ``arcs`` on XOR2_X1 and XNOR2_X1. Pending (``cell:XOR2_X1``, ``cell:XNOR2_X1``).

The design review did not look at the fast corner, L-shape geometry in detail, FILL abutment, the Metal2 track offset in the block's platform, or tap spacing under OpenROAD's checkerboard placement. Of these, the sweep now runs the fast corner in the drive bench and takes four L-shapes of each kind through DRC and LVS. ``tests/test_mos.py`` holds the arm's geometry (one active polygon, contacts on the arm only, the gate Gat.d from it).
