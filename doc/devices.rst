Device generators
=================

Every transistor and tie in cistack is drawn by ``cistack.mos`` from a request in database units (1 nm). The generator reads each rule value from the technology when it runs, so no rule value is typed into it. This follows the parameterised-cell design of the IC Studio manual (chapter "PCells and User-Defined Devices"), ported to SG13G2 and to the PDKMaster layout model.

Requests and names
------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 30

   * - Request
     - Parameters
     - Variant name
   * - ``Mos``
     - kind (``nmos``, ``pmos``), w per finger, l, nf, contact pattern, width of the uncontacted columns, L-shaped arm lx and ly
     - ``nmos_w1000_l130_nf2``, ``nmos_w300_l130_nf3_c1001``, ``nmos_w300_l130_nf3_c1001_g380``, ``nmos_w1000_l130_nf1_lx500_ly400``
   * - ``Tap``
     - kind (``ptap``, ``ntap``), w, h
     - ``ptap_w1000_h300``

The name holds every parameter that changes the geometry. The contact pattern has one digit for each diffusion column, 1 where the column is contacted, and is left out of the name only when every column is contacted. A request whose pattern is all ones is the plain device, and a gap of Gat.b is the least one and is left out too, so two requests never share a name. A gap needs an uncontacted column to widen. ``mos.parse`` gives back the request of a name.

Geometry
--------

- Fingers alternate with diffusion columns. Contacted columns take S and D in turn, and an uncontacted column is an inner node of a series stack (``c1001`` is three devices in series).
- Contacts on the active keep exactly Cnt.f from the gate. An end column reaches Cnt.c + Cnt.a + Cnt.f beyond its gate, or Act.c if that were larger. An inner contacted column is 2 Cnt.f + Cnt.a wide, and an uncontacted one Gat.b or the request's gap. The NAND and NOR cells draw their stacks with a gap of 0.38 um, as wide as a contacted column, so that the gates of the stack line up with those of the parallel devices.
- Every gate is one straight rectangle across the active, extended by Gat.c on both sides (Gat.f).
- An L-shaped arm of lx by ly rises from the top of the first column and holds that column's contacts. The main part of the column carries no contact, and the first gate lies Gat.d from the arm.
- A tie fills its box with contacts. Its Metal1 is grown along its longer side to M1.d, and a ptap's pSD, which encloses it by pSD.c1, is grown in height to pSD.k.
- A variant cell (``mos.variant``) holds the request alone at the origin. A PMOS cell adds pSD 0.30 um around its active (the larger of pSD.c and pSD.i) and NWell by NW.c. An ntap cell adds NWell by NW.e. Inside a standard cell the row template draws wells and implants instead.

Refusals
--------

A request is checked before anything is drawn. Values off the 5 nm grid are refused first, and nothing is snapped, because a snapped value would either break the 1% size match of LVS or give a second request the same name.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Request
     - Message
   * - w below the least contacted width
     - ``width 295 is below the minimum 300 (one contact: Cnt.a + 2 Cnt.c)``
   * - l below Gat.a
     - ``length 125 is below the minimum 130 (Gat.a)``
   * - a value off the grid
     - ``length 132 is not on the 5 nm grid``
   * - nf below 1
     - ``fingers 0 is below the minimum 1``
   * - an arm that can't hold a contact
     - ``arm width lx 295 is below the minimum 300 (one contact: Cnt.a + 2 Cnt.c)``
   * - a bent, ring or angled gate
     - ``gate shape 'ring' is refused: every gate is a straight rectangle across the active (Gat.f)``
   * - a pattern with an uncontacted end column
     - ``contact pattern 0111 leaves an end column without a contact, so its diffusion joins nothing``
   * - a tie below Act.d
     - ``area 121500 is below the minimum 122000 (Act.d, in nm2)``

Act.a (0.15 um) never binds, because one contact needs Cnt.a + 2 Cnt.c = 0.30 um.

The sweep
---------

``tests/cases/device_sweep.toml`` lists 68 transistors and 6 ties. It covers widths of 0.30, 0.305, 1 and 1.8 um (the height of a device band) against lengths of 0.13, 0.135, 0.5 and 1 um, two to four fingers, five stacks (one with the 0.38 um gap of the NAND and NOR cells) and four L-shapes, for both kinds. ``make devices`` runs ``cistack.sweep``, which writes three files into ``build/devices/``.

- ``cistack_devices.gds`` has one top cell. Each request is placed as its variant cell with its tie 0.21 um (NMOS) or 0.33 um (PMOS) to its left. Straps bring its terminals out (S above, D below, the gates joined under the active to one poly contact), and each terminal is labelled. Every NMOS body is the substrate, labelled ``sub``. Each PMOS has its own NWell and body port.
- ``cistack_devices.spice`` is the schematic, written from the parameter list and never from the layout. Each finger is one device line.
- ``drive.sp`` is the bench ``drive``. It biases every extracted variant and the kit model at the requested size at VGS = VDS = VDD. Then it prints the ratio of their drain currents once for each variant.

The variant cells are drawn in the PDKMaster layout model. The top cell and its instances are assembled with ``klayout.db``, because the layout model does not hold a cell hierarchy that exports to one GDS.

``signoff run signoff/devices.toml`` runs the kit DRC with the extra rules, LVS (sizes within 1%) and the drive bench at tt, ss and ff, where every ratio must lie between 0.95 and 1.05.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 24 40 20

   * - Fault
     - Patch
     - Caught by
   * - ``contact_gate_spacing``
     - contacts one grid step closer to the gate than Cnt.f, sweep rebuilt with ``make devices``
     - ``drc`` (Cnt.f)
   * - ``variant_name_clash``
     - the contact pattern left out of the name
     - ``tests/test_names.py``

Results
-------

From ``signoff run signoff/devices.toml`` in the working tree of the commit that added the NAND and NOR cells, on 8 cores (SIGNOFF PASS):

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Variants
     - 68 transistors and 6 ties, with 68 more tie placements and 128 devices
   * - Area of the top cell
     - 1422 um2
   * - Kit DRC, main and extra rules
     - no violation, 14 s
   * - LVS
     - match, 3 s
   * - Drive ratio, typ_1p20V_25C
     - 1.0000000000 to 1.0000000313
   * - Drive ratio, slow_1p08V_125C
     - 0.9999999948 to 1.0000000209
   * - Drive ratio, fast_1p32V_m40C
     - 1.0000000000 to 1.0000000464
   * - Faults
     - both caught (440 Cnt.f markers for the spacing fault), 24 s

Each of the 128 devices in the extracted netlist of that run has exactly the W and L of its schematic line, compared for each variant by its gate net. At VGS = VDS = VDD the drain current does not depend on the junction areas that extraction adds, so the ratio stays within 1e-7 of 1. The bench still catches a finger that lost its contacts. ``tests/test_sweep.py`` runs it against the schematic with one of two fingers removed and reads 0.5, which is the hand figure for one of two equal parallel fingers.

The bench sees W, L and connectivity only. Extraction here gives capacitance and no resistance, so the resistance of contacts and diffusion, such as the path through a long arm, does not move the ratio.
