Characterisation
================

Liberty for cistack comes only from our own ngspice runs on the netlist that ``signoff extract signoff/cistack.toml CELL`` writes to ``build/extracted/CELL.spice``. The decks load the kit's PSP models through the same corner sections that signoff uses (``cornerMOSlv.lib`` ``mos_tt`` or ``mos_ss``, and the passive, bipolar and diode sections of the corner), so the tables and signoff's own runs simulate the same transistors. ``make liberty`` runs ``python -m cistack.characterise`` and merges the per-cell files into ``build/lib/cistack_CORNER.lib``. ``make views`` copies them to ``lib/``, where they are committed.

Method
------

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Item
     - Choice
   * - Corners
     - ``typ_1p20V_25C`` (tt) and ``slow_1p08V_125C`` (ss, wcs passives), read from ``signoff/cistack.limits.toml``
   * - Tables
     - 7 by 7 on the kit's index values: input transition 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF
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

- A job is one input edge of one pin in one side state, and one process runs its whole table. Each ngspice run has its own folder under ``build/characterise/CORNER/CELL/`` and one thread, and a pool over all cores takes the jobs in a fixed order, so a rebuild gives the same numbers.
- The first column (the fastest input) runs first with short steps and long stop times. Its output transitions then set the step (a fifth of the faster of the input and output edges) and the stop time (the ramp, eight output transitions and 50 ps) of every other point.
- A point runs again when its output has not settled within 1 % of VDD by the stop time (with twice the window), when a crossing is missing (likewise), or when its step turns out longer than a fifth of the measured output transition (with that step). After four reruns a point that still misses fails the run, and so do an ngspice error, a missing value and an unreadable number. No point is ever written as zero.
- Leakage is taken off the supply charge as the starting state's current up to the output's 50 % crossing and the final state's current after it.
- The falling-output arc can hold a negative energy at fast inputs. The input's edge pushes charge through the PMOS gate capacitance back into VDD, and the rising-output arc of the same pin draws it again, so only the sum of a pin's rise and fall energy has a meaning on its own.

Side states
-----------

Every side state that lets a pin switch the output is simulated, and each is written as its own ``timing`` and ``internal_power`` group with ``when`` and ``sdf_cond``. A default group without ``when`` follows them and holds, at every table point, the values of the state with the longest delay there. Ties go to the first state in counting order, so the order in which the jobs finish does not matter. A pin with one side state (every pin of INV, NAND and NOR) gets one group without ``when``.

Timing analysis therefore sees both the shortest and the longest delay of a pin. On an AOI21 schematic with 0.30 um NMOS and 0.90 um PMOS at the typical corner (18.6 ps input, 23.4 fF load), B falling raises Y in 134 ps with A1 A2 = 00, where both parallel PMOS feed the pull-up, against 182 and 187 ps in 01 and 10. A table of the slowest state alone would give a hold check 50 ps of false margin. ``tests/test_characterise.py`` holds both the simulation and the assembly of such states into Liberty.

INV_X1
------

INV_X1 still has the kit inverter's widths (0.74 / 1.12 um) until the sizing study sets them. The table compares it with ``sg13g2_inv_1`` of the kit's Liberty at the ``specify`` point (18.6 ps input transition, 10 fF load). Both are read from the committed files by ``cistack.characterise.liberty``. The kit's figures come from its own characterisation and extraction, so they are context only.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14

   * - Figure
     - INV_X1 tt
     - inv_1 tt
     - INV_X1 ss
     - inv_1 ss
   * - Rise delay (ps)
     - 44.1
     - 46.4
     - 65.3
     - 68.4
   * - Fall delay (ps)
     - 37.6
     - 40.9
     - 57.5
     - 61.8
   * - Rise transition (ps)
     - 47.3
     - 48.1
     - 73.1
     - 73.5
   * - Fall transition (ps)
     - 35.3
     - 36.4
     - 58.2
     - 58.8
   * - Rise plus fall energy (fJ)
     - 3.35
     - 3.42
     - 2.86
     - 2.92
   * - Pin A capacitance (fF)
     - 3.09
     - 2.87
     - 2.97
     - 2.70
   * - Mean leakage (pW)
     - 58.0
     - 63.0
     - 303.5
     - 306.5
   * - Area (um2)
     - 7.26
     - 5.44
     - 7.26
     - 5.44

In ``signoff run signoff/cistack.toml`` on the commit that added the characteriser, the checks ``liberty`` and ``arcs`` pass for INV_X1 at both corners. Signoff's own simulations agree with the tables within 1 % on delay and transition and within 0.3 % on energy, capacitance and leakage.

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
     - 3.74
     - 3.85
     - 25 %
   * - Energy per cycle with the load's (fJ)
     - 37.44
     - 37.55
     - 5 %
   * - Pin A capacitance (fF)
     - 3.09
     - 3.48
     - 25 %
   * - Leakage with A low and high, against an operating point of the test's own (pW)
     - 37.48, 78.51
     - 37.48, 78.51
     - 2 %

- The own capacitance of the output is its wiring, both drain junctions over a swing from 0 to VDD, and each gate-to-drain overlap with its outer fringe counted twice for the Miller effect (2.68 fF).
- The pin capacitance is the wiring on A with the A-Y coupling counted twice, the overlaps, and both channels at PSP's charge length scaled by (VDD - 0.4 V) / VDD. The drawn length would give 5.5 fF, because the model card takes its overlap and charge offsets off the drawn 0.13 um.
- The leakage check runs the same models and netlist, so it checks states, units and sign rather than the device physics.
- At the 1 fF column the energy per cycle is 3.09 fJ against 3.74 to 3.82 fJ at the larger loads. The output overshoots the rails by 70 to 90 mV on a fast edge there and hands part of the Miller charge back to the supplies, so the check uses the 23.4 fF column.

Run time
--------

``python -m cistack.characterise INV_X1 TAP`` on this machine runs 196 table points in four jobs and two leakage jobs, in 3.3 s on 8 cores and 7.4 s on 2 cores (``taskset -c 0,1``, ``--cores 2``), with about 7 s of ngspice time for each corner. That is 73 ms of one core for each table point, model loading included. One job of an AOI21 schematic takes 6.7 s.

The complete core has 80 jobs a corner with its side states (INV_X1 2, NAND3_X1 6, NOR3_X1 6, AOI21_X1 10, NOR2_X2 4, BUF_X4 2, INV_X4 2, NAND4_X1 8, OAI211_X1 16, AOI22_X1 24). At the AOI21's 6.7 s a job, the two corners take about 18 minutes of one core, so about 2.3 minutes on 8 cores and 9 minutes on 2, against budgets of 7 and 25 minutes.
