Characterisation
================

Liberty for cistack comes only from our own ngspice runs on the netlist that ``signoff extract signoff/cistack.toml CELL`` writes to ``build/extracted/CELL.spice``. The decks load the kit's PSP models through the same corner sections that signoff uses (``cornerMOSlv.lib`` ``mos_tt``, ``mos_ss`` or ``mos_ff``, and the passive, bipolar and diode sections of the corner), so the tables and signoff's own runs simulate the same transistors. Liberty is read back, ours and the kit's, with liberty-parser from PyPI behind the few functions of ``cistack.characterise.liberty``. ``make liberty`` runs ``python -m cistack.characterise`` and merges the per-cell files into ``build/lib/cistack_CORNER.lib``. ``make views`` copies them to ``lib/``, where they are committed.

Method
------

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Item
     - Choice
   * - Corners
     - ``typ_1p20V_25C`` (tt) and ``slow_1p08V_125C`` (ss, wcs passives) from ``signoff/cistack.limits.toml``, and ``fast_1p32V_m40C`` (ff, bcs passives), which ``signoff/cistack.toml`` adds. These are the only conditions characterised. They do not bound slow transistors at 1.08 V and -40 °C, where DFF_X1 needs a longer setup and hold than the slow Liberty gives, so a design used there must be timed at a corner of its own.
   * - Tables
     - 7 by 7 on the kit's index values: input transition 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF for X1 cells, scaled with the drive of the cell table for X2 (to 0.6 pF) and X4 (to 1.2 pF) as the kit's ``sg13g2_inv_2`` and ``sg13g2_inv_4``, with the least load kept at 0.001 pF
   * - Input
     - a straight ramp, rail to rail in transition / 0.6, after 10 ps at the starting level
   * - Delay and transition
     - delay from the input's 50 % to the output's first 50 % crossing, transition from 20 % to 80 %
   * - Energy
     - supply charge times VDD over the whole run, less leakage over the same window, less C·VDD·ΔV(out) on the rising-output arc only
   * - Leakage
     - an operating point in every input state, power from every source, the held output checked against the function
   * - Pin capacitance
     - input charge over VDD at the first table point, the mean over the pin's side states for each edge
   * - Output limit
     - ``max_capacitance`` where the slowest output transition at the largest input transition reaches 2.5074 ns, the least over the corners, in every corner's file

- A job is one input edge of one pin in one side state, and one process runs its whole table. Each ngspice run has its own folder under ``build/characterise/CORNER/CELL/`` and one thread, and a pool over every core that the process may run on takes the jobs in a fixed order, so a rebuild gives the same numbers.
- The first column (the fastest input) runs first with short steps and long stop times. Its output transitions then set the step (a fifth of the faster of the input and output edges) and the stop time (the ramp, eight output transitions and 50 ps) of every other point.
- A point runs again when its output has not settled within 1 % of VDD by the stop time (with twice the window), when a crossing is missing (likewise), or when its step turns out longer than a fifth of the measured output transition (with that step). After four reruns a point that still misses fails the run, and so do an ngspice error, a missing value and an unreadable number. No point is ever written as zero.
- Leakage is taken off the supply charge as the starting state's current up to the output's 50 % crossing and the final state's current after it.
- The falling-output arc can hold a negative energy at fast inputs. The input's edge pushes charge through the PMOS gate capacitance back into VDD, and the rising-output arc of the same pin draws it again, so only the sum of a pin's rise and fall energy has a meaning on its own.

Side states
-----------

Every side state that lets a pin switch the output is simulated, and each is written as its own ``timing`` and ``internal_power`` group with ``when`` and ``sdf_cond``. A default group without ``when`` follows them and holds, at every table point, the values of the state with the longest delay there. Ties go to the first state in counting order, so the order in which the jobs finish does not matter. A pin with one side state (every pin of INV, NAND and NOR) gets one group without ``when``.

Timing analysis therefore sees both the shortest and the longest delay of a pin. On an AOI21 schematic with 0.30 um NMOS and 0.90 um PMOS at the typical corner (18.6 ps input, 23.4 fF load), B falling raises Y in 134 ps with A1 A2 = 00, where both parallel PMOS feed the pull-up, against 182 and 187 ps in 01 and 10. A table of the slowest state alone would give a hold check 50 ps of false margin. ``tests/test_characterise.py`` holds both the simulation and the assembly of such states into Liberty.

Output limits
-------------

The kit writes ``max_capacitance`` 0.3 pF on every X1 output, but our X1 cells at the least NMOS width reach 3.1 to 7.6 ns of output transition there at tt and up to 11.8 ns at ss, far past the largest input transition of any table. Timing analysis and the resizer would then time such a net by extrapolation. Each output's limit is therefore read from its own tables.

- For every arc of the output (each pin, side state and edge), the row at the largest input transition is followed along the load index to the first point at or past 2.5074 ns, and the load is interpolated linearly between that point and the one before, as timing analysis reads the table.
- A row that stays below 2.5074 ns up to its last load gives the last load. Nothing is extrapolated, and a row that already starts past the bound fails the run.
- The least load over every arc and both corners is rounded down to 1 aF and written into both corners' files, so a net sized at one corner stays inside the tables at the other.
- An output without an arc (TIE) gets no ``max_capacitance``. Every input carries ``max_transition`` 2.5074 ns.

``python -m cistack.characterise`` prints each limit with the corner and arc that set it. The X1 rows come from the run for the commit that brought these limits in, and the rows of AOI21_X1, NOR2_X2 and BUF_X4 from the run that brought those cells in (NOR2_X2 and BUF_X4 on the load index scaled to 0.6 and 1.2 pF). The rows of AOI22_X1, OAI211_X1, INV_X4 (on the load index scaled to 1.2 pF) and NAND4_X1 were read back from the committed tables of commit 0e6975b with ``cistack.characterise.liberty.output_limit`` at each corner. The crossing is taken on the table values as they are written, rounded to six digits, so the written tables stay inside the bound at the limit.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Cell
     - Limit at tt (pF)
     - Limit at ss (pF)
     - Written (pF)
     - Set by
   * - INV_X1
     - 0.234344
     - 0.150879
     - 0.150879
     - Y rising from A, ss
   * - NAND3_X1
     - 0.117765
     - 0.068653
     - 0.068653
     - Y falling from A, ss
   * - NOR3_X1
     - 0.093403
     - 0.059448
     - 0.059448
     - Y rising from C, ss
   * - AOI21_X1
     - 0.122338
     - 0.077293
     - 0.077293
     - Y rising from B with A1 = 1, A2 = 0, ss
   * - AOI22_X1
     - 0.116487
     - 0.073306
     - 0.073306
     - Y rising from B2 with A1 = B1 = 1, A2 = 0, ss
   * - OAI211_X1
     - 0.107372
     - 0.067027
     - 0.067027
     - Y rising from A2, ss
   * - INV_X4
     - 1.2, the last load
     - 1.2, the last load
     - 1.2
     - no arc reaches 2.5074 ns at either corner
   * - NAND4_X1
     - 0.088721
     - 0.051247
     - 0.051247
     - Y falling from A, ss
   * - NOR2_X2
     - 0.6, the last load
     - 0.395524
     - 0.395524
     - Y rising from B, ss
   * - BUF_X4
     - 1.2, the last load
     - 1.2, the last load
     - 1.2
     - no arc reaches 2.5074 ns at either corner
   * - INV_X1_LL
     - 0.035412
     - 0.021568
     - 0.021568
     - Y rising from A, ss
   * - NAND3_X1_LL
     - 0.112893
     - 0.068748
     - 0.068748
     - Y falling from A, ss
   * - NOR3_X1_LL
     - 0.020252
     - 0.011744
     - 0.011744
     - Y rising from B, ss
   * - AOI21_X1_LL
     - 0.056052
     - 0.035774
     - 0.035774
     - Y rising from B with A1 = 1, A2 = 0, ss

The rows of the low-leakage variants were read back from the committed tables of commit 8c88d27 in the same way. Their long, narrow PMOS make them weak drivers of a rising output. NOR3_X1_LL, with three PMOS of 0.40 um in series, reaches 2.5074 ns of output transition at 11.7 fF at the slow corner, about two X1 inputs and their wire, so the resizer will buffer any longer net that one of them drives.

``tests/test_hand_checks.py`` checks one limit by a second simulation. NOR3_X1 at ss, driven on C by a 2.5074 ns ramp (4.179 ns rail to rail) with A and B low and 0.059448 pF on Y, rises in 2.458 ns from 20 % to 80 %, 2.0 % under the bound and within the test's 5 %. ``tests/test_limits.py`` holds the rule itself with cases just at and below the bound, unequal corners and arcs in both orders, and missing or garbled rows. It also recomputes every committed limit from the committed tables of both corners, and reads each table 1 fF past the limit to see it leave the range.

Central cells beside the kit
----------------------------

INV_X1, NAND3_X1 and NOR3_X1 carry the widths of the sizing study (``doc/sizing.rst``): 0.30 um NMOS and 0.425, 0.365 and 0.525 um PMOS. The tables compare them with the kit's cells of the same function at the ``specify`` point (18.6 ps input transition, 10 fF load), read from the committed Liberty of both libraries with ``cistack.characterise.liberty``. A range spans the input pins. The kit's figures come from its own characterisation and extraction, so they are context only. The datasheets (``doc/datasheets/``) measure both libraries' cells on ``signoff extract`` netlists with the same benches instead, so their ratios compare like with like.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14

   * - Figure
     - INV_X1 tt
     - inv_1 tt
     - INV_X1 ss
     - inv_1 ss
   * - Rise delay (ps)
     - 89.9
     - 46.4
     - 138.5
     - 68.4
   * - Fall delay (ps)
     - 71.4
     - 40.9
     - 116.3
     - 61.8
   * - Rise transition (ps)
     - 110.6
     - 48.1
     - 173.8
     - 73.5
   * - Fall transition (ps)
     - 81.3
     - 36.4
     - 138.2
     - 58.8
   * - Rise plus fall energy (fJ)
     - 1.53
     - 3.42
     - 1.29
     - 2.92
   * - Pin capacitance (fF)
     - 1.44
     - 2.87
     - 1.39
     - 2.70
   * - Mean leakage (pW)
     - 21.0
     - 63.0
     - 104.3
     - 306.5
   * - Area (um2)
     - 7.26
     - 5.44
     - 7.26
     - 5.44

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14

   * - Figure
     - NAND3_X1 tt
     - nand3_1 tt
     - NAND3_X1 ss
     - nand3_1 ss
   * - Rise delay (ps)
     - 107.5 to 113.6
     - 51.2 to 57.3
     - 167.5 to 176.9
     - 75.7 to 84.7
   * - Fall delay (ps)
     - 186.8 to 197.4
     - 98.7 to 111.5
     - 318.9 to 335.5
     - 158.9 to 178.8
   * - Rise transition (ps)
     - 133.9 to 141.0
     - 53.2 to 60.0
     - 212.1 to 222.3
     - 82.0 to 92.0
   * - Fall transition (ps)
     - 228.7
     - 104.9 to 105.0
     - 392.3
     - 173.1 to 173.2
   * - Rise plus fall energy (fJ)
     - 2.33 to 3.22
     - 5.74 to 9.28
     - 1.93 to 2.59
     - 4.83 to 7.56
   * - Pin capacitance (fF)
     - 1.35 to 1.38
     - 2.88 to 3.01
     - 1.30 to 1.34
     - 2.72 to 2.82
   * - Mean leakage (pW)
     - 22.9
     - 87.2
     - 73.2
     - 251.5
   * - Area (um2)
     - 12.10
     - 9.07
     - 12.10
     - 9.07

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14

   * - Figure
     - NOR3_X1 tt
     - nor3_1 tt
     - NOR3_X1 ss
     - nor3_1 ss
   * - Rise delay (ps)
     - 227.3 to 241.9
     - 135.7 to 156.7
     - 359.9 to 380.9
     - 211.9 to 241.6
   * - Fall delay (ps)
     - 75.9 to 80.2
     - 43.7 to 48.3
     - 124.0 to 131.7
     - 65.8 to 73.2
   * - Rise transition (ps)
     - 289.9
     - 161.8
     - 455.6
     - 251.1 to 251.3
   * - Fall transition (ps)
     - 86.2 to 92.2
     - 38.4 to 44.7
     - 146.9 to 156.6
     - 62.4 to 72.7
   * - Rise plus fall energy (fJ)
     - 2.35 to 3.74
     - 5.65 to 10.17
     - 2.16 to 3.24
     - 4.71 to 8.23
   * - Pin capacitance (fF)
     - 1.52 to 1.55
     - 2.90 to 3.02
     - 1.46 to 1.50
     - 2.74 to 2.83
   * - Mean leakage (pW)
     - 31.7
     - 95.1
     - 191.1
     - 471.5
   * - Area (um2)
     - 12.10
     - 9.07
     - 12.10
     - 9.07

- Our X1 cells spend 0.35 to 0.45 times the kit cells' switching energy and load their drivers with about half the pin capacitance. Their delays are 1.5 to 2.2 times the kit's, because the kit cells have 2.5 times our NMOS width. That is the trade the architecture makes for low-activity logic.
- Mean leakage is 0.26 to 0.41 times the kit's, from the narrower devices.
- The cells are 5.04 um tall against 3.78 um, so the same width gives a third more area.

In ``signoff run signoff/cistack.toml`` on the commit that added NAND3_X1 and NOR3_X1, the checks ``liberty`` (47 items) and ``arcs`` (127 items) pass for the three cells at both corners.

Hand checks
-----------

``tests/test_hand_checks.py`` compares the committed typical Liberty of INV_X1 with estimates that it works out from the extracted netlist and the kit's model card. Each bound is far tighter than a factor of 2, and a copy of the Liberty with rise and fall energy exchanged, or with the load's energy taken off the wrong arc, fails it.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 10

   * - Figure
     - Liberty
     - Estimate
     - Bound
   * - Energy per cycle less the load's, 18.6 ps and 23.4 fF (fJ)
     - 1.67
     - 1.68
     - 25 %
   * - Energy per cycle with the load's (fJ)
     - 35.36
     - 35.37
     - 5 %
   * - Pin A capacitance (fF)
     - 1.44
     - 1.59
     - 25 %
   * - Leakage with A low and high, against an operating point of the test's own (pW)
     - 11.80, 30.22
     - 11.80, 30.22
     - 2 %

- The own capacitance of the output is its wiring, both drain junctions over a swing from 0 to VDD, and each gate-to-drain overlap with its outer fringe counted twice for the Miller effect (1.17 fF).
- The pin capacitance is the wiring on A with the A-Y coupling counted twice, the overlaps, and both channels at PSP's charge length scaled by (VDD - 0.4 V) / VDD. The drawn length gave 5.5 fF against 3.48 fF at the kit inverter's widths, because the model card takes its overlap and charge offsets off the drawn 0.13 um.
- The leakage check runs the same models and netlist, so it checks states, units and sign rather than the device physics.
- At the 1 fF column the energy per cycle is 1.43 fJ against 1.67 fJ at 23.4 fF. At the kit inverter's widths the output overshot the rails by 70 to 90 mV on a fast edge there and handed part of the Miller charge back to the supplies, so the check uses the 23.4 fF column.

Flip-flop benches
-----------------

``cistack.characterise.flop`` characterises DFF_X1 on its extracted netlist at every corner, in the same pool as the combinational jobs. Every measured edge follows a clock pulse with 18.6 ps edges that stores the opposite of the value to be captured, so that Q moves on the measured edge. The pulse is high for 0.3 ns, and each later event waits 0.3 ns after the edge before it. A pulse of 0.2 ns with a 0.1 ns wait after it moved the setup of the first point at the slow corner from 86 to 132 ps, because the slave had not settled, so it was dropped. At 0.6 ns the same point moved by 1.6 ps, within the bisection's resolution.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Group
     - Method
   * - ``ff``
     - ``clocked_on`` CLK, ``next_state`` D, Q is ``IQ``
   * - Clock to Q
     - a ``rising_edge`` arc, ``non_unate``, 7 by 7 on the clock's transition and Q's load, Q rising and falling, with the step, stop-time and rerun rules of the combinational tables. D moves 0.3 ns after the storing pulse and the measured clock edge follows 0.3 ns later. Energy is taken from the start of the measured clock edge, less leakage and the load's charge on a rising Q
   * - Setup and hold
     - ``setup_rising`` and ``hold_rising`` on the kit's ``CONSTRAINT_4x4`` index (0.0186, 0.51636, 1.263 and 2.5074 ns for D and for CLK), rise and fall by D's edge, with 1 fF on Q
   * - Pulse width
     - ``min_pulse_width`` on CLK's transition over the same index, a high pulse for the rise and a low pulse for the fall, the longer of the two captured values
   * - CLK and D power
     - each pin alone, the clock with D at the stored value and D with the clock low, so Q stays. The energy of each edge over its ramp and 0.5 ns, less leakage, on the 7 input transitions. The clock's energy is the mean over both stored values
   * - Pin capacitance
     - the pin's charge at 18.6 ps over VDD, from the same runs
   * - Leakage
     - the eight states of CLK, D and the stored Q, each held for 1 ms after its last edge so that the nodes between off devices settle, power from every source

A constraint trial passes when Q has crossed VDD/2 towards the captured value by 1.1 times the settled clock-to-Q after the clock's 50 % point and stands within 1 % of its rail at the end, which comes at least twice the settled clock-to-Q after the clock edge. The settled clock-to-Q comes from the bracket's passing end, with D 0.5 ns clear of both edges, once for each clock transition of a table. The bisection runs on the data edge (the pulse width for a pulse) inside one ngspice process a table, until the bracket is 1 ps wide. A point starts from a 0.2 ns bracket around the bound of the point before (the first point of the row before, at a row's start) and widens to its full reach where either end misses. The constraint is the passing end. A point fails instead of giving a number when the settled run never captures, when the capture fails at the passing end, or when it holds at the failing end. The one exception is a pulse width that still captures at the failing end, a full-swing pulse no wider than the clock's own ramp. That pulse is written, because a narrower one cannot reach the rails.

``tests/test_flop.py`` holds these cases. It runs a setup and a hold point on the schematic and checks that the capture fails one step (1 ps) past each bound, and it runs a copy of the schematic whose slave never follows the master (``tests/cases/dff_stuck.spice``), which must fail. Unequal results of the two levels keep their edges in either order, and a table without one of its edges is refused. Clock-to-Q at 18.6 ps and 10 fF matches a plain transient deck written apart from the characteriser within 2 %. On the schematic the characteriser gave 228.5 ps (Q rising) and 241.4 ps (Q falling), and the plain deck gave 228.2 and 241.3 ps. The two edges differ by 5 %, so a swapped edge fails the test.

The committed tables at 18.6 ps on both pins and 10 fF on Q give these figures (ps).

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock to Q rise / fall
     - Setup, D rise / fall
     - Hold, D rise / fall
     - Pulse width high / low
   * - tt
     - 269.0 / 326.9
     - 48.4 / 29.7
     - -20.3 / 19.5
     - 120.3 / 163.2
   * - ss
     - 438.7 / 545.1
     - 85.9 / 48.4
     - -33.6 / 41.4
     - 203.9 / 268.1
   * - ff
     - 172.5 / 208.8
     - 30.5 / 15.6
     - -12.5 / 12.5
     - 77.3 / 99.2

The extracted clock-to-Q is 18 % (rise) and 35 % (fall) longer than the schematic's. Hold grows with the clock's transition, because the input gate closes when the cell's own clock inverters have switched, well after CLK's 50 % point on a slow edge. With D falling and a 2.5 ns clock edge it reaches 398 ps at tt and 620 ps at ss.

``signoff run signoff/cistack.toml`` chooses its own grid point for each constraint and requires the cell to work at the table's value and to be disturbed short of it. In the run on the tables of the first characterisation (the tree of commit e403b7b with DFF_X1 added), ``arcs`` passed every constraint item of DFF_X1 at all three corners. It judged the hold where the hold is large: at tt the hold of a falling D at 18.6 ps D and 1.263 ns CLK (292.5 ps in the table, working at 307.1 ps and disturbed at 187.2 ps), and of a rising D at 1.263 ns D and 18.6 ps CLK (-196 ps). Signoff can judge the hold there, so no constraint needs a stand-in bench.

Cost
~~~~

The constraint tables dominate. On the extracted netlist at tt, the four tables took 71 to 104 s each of one loaded core, the pulse widths 9 to 12 s each, the clock-to-Q tables 10 s each and the pin and leakage runs 1 to 3 s, 457 s in all (``python -m cistack.characterise DFF_X1`` on 6 cores, with other runs on the machine). A combinational table took 6.4 s at the same corner in the fast-corner run below (669 s for 104 jobs), so one constraint table costs 11 to 16 of them, against the plan's estimate of 3.9. Measuring the settled clock-to-Q once for each clock transition and starting each row from the first point of the row before brought the three corners from 1342 to 1146 s of ngspice time on the same machine, and moved no value by more than 0.9 ps. A step cap of 20 ps in place of a fifth of the fastest edge made a schematic table 35 % cheaper, but it moved the hold by up to 5 ps, so it was dropped.

The pool takes the flip-flop's jobs before the others, because its constraint searches are the longest jobs. In the clean-clone CI of commit 9e83e4c on 8 cores, where they came last, the library took 557 s to characterise, and the cores waited on them at the end.

``python -m cistack.characterise.flop NETLIST`` runs the benches of one netlist outside the library, each table on one core, and ``--table`` prints every point.

Run time
--------

``python -m cistack.characterise INV_X1 NAND3_X1 NOR3_X1 TAP`` on this machine runs 1,372 table points in 28 jobs and eight leakage jobs, in 48.5 s on 8 cores and 164 s on 2 cores (``taskset -c 0,1``, ``--cores 2``). The jobs take 125 s of ngspice time at the typical corner and 171 s at the slow one. An INV_X1 point takes 75 to 80 ms of one core, model loading included, and a NAND3_X1 or NOR3_X1 point 190 to 290 ms, so one job of those cells takes 9 to 14 s. One job of an AOI21 schematic took 6.7 s.

The complete core has 80 jobs a corner with its side states (INV_X1 2, NAND3_X1 6, NOR3_X1 6, AOI21_X1 10, NOR2_X2 4, BUF_X4 2, INV_X4 2, NAND4_X1 8, OAI211_X1 16, AOI22_X1 24). At 11 s a job, the mean of the NAND3_X1 and NOR3_X1 jobs over both corners, the two corners take about 29 minutes of one core, so about 3.7 minutes on 8 cores and 15 minutes on 2, against budgets of 7 and 25 minutes. This is an estimate from the three cells that exist.

With INV_X4 and NAND4_X1 the library has 40 timing jobs a corner. The clean-clone CI run on commit d423120 (``.ci/run``, 8 cores) characterised the 13 cells in 76.0 s, and its jobs took 585 s of ngspice time over both corners. NAND4_X1 is the slowest cell: its eight jobs took 68.0 s at the typical corner and 107.3 s at the slow one, 8.5 and 13.4 s a job, while the four jobs of INV_X4 took 26.7 s. The same CI pinned to two cores (``taskset -c 0,1``) characterised them in 314.2 s, and its whole run took 902 s against the budget of 60 minutes.

With AOI22_X1 (24 jobs) and OAI211_X1 (16) the library has the 80 timing jobs a corner of the plan. ``make liberty`` on commit 0e6975b characterised the 15 cells on 8 cores in 229.7 s. AOI22_X1 is now the slowest cell: its jobs took 221.6 s of ngspice time at the typical corner and 339.2 s at the slow one, 9.2 and 14.1 s a job, and those of OAI211_X1 took 159.3 and 250.0 s. The clean-clone CI on commit 4ed1500 characterised them in 213.3 s on 8 cores and in 829.7 s on 2 (``taskset -c 0,1``), against the plan's 7 and 25 minutes, and its whole run took 858 s and 1683 s against the budget of 60 minutes.

The low-leakage variants add 24 timing jobs a corner (INV_X1_LL 2, NAND3_X1_LL 6, NOR3_X1_LL 6, AOI21_X1_LL 10). Their slow rising edges need long stop times, so they cost more than their standard cells. In ``make views`` on the sources of commit 8c88d27 (8 cores) their jobs took 22.1 and 28.3 s of ngspice time at the typical and the slow corner for INV_X1_LL, 52.8 and 76.1 s for NAND3_X1_LL, 208.0 and 321.1 s for NOR3_X1_LL and 115.2 and 163.2 s for AOI21_X1_LL, 987 s in all, against 367 s for INV_X1, NAND3_X1, NOR3_X1 and AOI21_X1 in the same run. NOR3_X1_LL's jobs take 35 and 54 s each.

The fast corner ``fast_1p32V_m40C`` adds a third table for every timing job. The run that made the committed ``lib/cistack_fast_1p32V_m40C.lib`` (``python -m cistack.characterise`` on 4 cores, the tree of commit 32b9dce with the corner added) characterised the 19 cells in 555.8 s. Its jobs took 669 s of ngspice time at the typical corner, 1000.5 s at the slow one and 542.6 s at the fast one, so a fast table costs 0.81 of a typical one. The typical and slow files of that run equal the committed ones byte for byte, and no output's ``max_capacitance`` moved, since the slow corner sets every limit.
