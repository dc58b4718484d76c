Row template
============

Every cell of cistack is drawn on one row template, 12 tracks of 0.42 um tall. The rows are taller than the kit's 9-track rows, so our cells do not abut ``sg13g2_stdcell``. The numbers below are held once in ``cistack/template.py``, and ``cistack.template.problems()`` holds each of them against the rules that bound it. The unit tests move each number that a rule bounds (margins, bands, wells, pSD, rail width, pin tracks, the TAP's numbers and the tap distance) one grid step past that rule and expect a complaint. The template is also handed to c4m-flexcell's ``StdCellCanvas``, which checks it against the technology.

Rows are flipped in pairs, so neighbouring rows share a rail and their NWells merge.

Numbers
-------

=========================  =====================================  ==========================================================
Item                       Value                                  Reason
=========================  =====================================  ==========================================================
Row height                 12 x 0.42 um = 5.04 um                 room for a band of 1.8 um for each device type
SITE                       ``cistack_12t``, 0.48 x 5.04 um,       Metal2 pitch; Y symmetry so that cells flip within a row
                           CLASS CORE, SYMMETRY Y
Cell width                 a whole number of sites
Metal1 rails               0.48 um wide, centred on y = 0 (VSS)   shared with the flipped neighbour row
                           and y = 5.04 um (VDD), full width
Metal1 pin tracks          y = 0.42 k um, k = 2 ... 10            a wire on track 1 or 11 lies 0.10 um from a rail, below M1.e
Metal2 pin tracks          x = 0.24 + 0.48 k um                   site centres; cells hold no Metal2
NMOS active band           y = 0.30 ... 2.10 um                   0.42 um below the NWell edge (NW.d, pSD.j)
PMOS active band           y = 2.94 ... 4.74 um                   0.42 um inside NWell (NW.c) and 0.30 um below the top
                                                                  edge (pSD.i)
NWell                      y = 2.52 um to 5.35 um, 0.31 um        NW.c around any PMOS, at row ends too
                           beyond each side
pSD                        y = 2.52 um to the top edge,           encloses PMOS active by pSD.c (0.105 + 0.075 um)
                           0.075 um beyond each side; in TAP
                           only a 0.31 um strip at the top edge
Side margins               Activ 0.105, GatPoly 0.09,             two abutting cells meet Act.b (0.21), Gat.b (0.18) and
                           Metal1 signal 0.11 um                  M1.e (0.22)
Tap distance               15 um (``tapcell -distance``)          with the TAP's width, within LU.a and LU.b (20 um)
=========================  =====================================  ==========================================================

A pin is a Metal1 shape that covers at least one crossing of a Metal1 and a Metal2 pin track, with room for a Via1 there (V1.c at the sides, V1.c1 above and below), so the router can drop a via from a Metal2 track.

TAP
---

Logic cells carry no ties. TAP is placed by ``tapcell`` and as endcap at both row ends. It is two sites wide and keeps its ties inside the device bands, so nothing of it crosses a row edge into the flipped row.

- The ptap lies in the NMOS band, 0.33 ... 0.63 um from the left edge. Its pSD grows pSD.c1 around it and stays 0.30 um from the TAP's sides, so a neighbour's NFET gate is at least pSD.j away.
- The ntap fills the PMOS band to 0.105 um from the TAP's sides, and from its bottom up to 4.70 um. A neighbour's pSD overhang of 0.075 um then leaves exactly pSD.d1 (0.03 um).
- TAP draws no pSD around the ntap. Above it, a pSD strip of pSD.a (0.31 um) runs the TAP's whole width along the top edge, 0.03 um (pSD.d1) above the ntap.
- One site is too narrow: its ntap could not hold a contact, and its pSD would be narrower than pSD.a.

The strip came with the fillers. Without it, ``signoff``'s abutment check found pSD.a where a TAP in one row and a TAP in the flipped row above sit diagonally, one ending where the other begins. The cell right of the lower TAP and the cell left of the upper TAP then meet only in their two 0.075 um overhangs, corner to corner across the VDD rail, in a neck of 0.15 um. The strip joins the pSD of the TAP's neighbours and of the cells across the rail along the whole TAP, so no such neck is left, and two strips across the rail make 0.62 um.
- One site is too narrow: its ntap could not hold a contact, and its pSD would be narrower than pSD.a.

The pSD overhang exists because PMOS active sits 0.105 um from the cell edge and pSD.c needs 0.18 um around it. A pSD that ends at the cell edge breaks pSD.c beside every TAP and at every row end.

Checks
------

``signoff run signoff/cistack.toml`` runs the kit's DRC with its extra rules on every cell, and its ``abutment`` check places the row cells beside each other and themselves in every flip, in rows that share rails. In the run that brought in INV_X1 and TAP, both checks found no violation.

No rule sees an NWell or pSD edge that moves by 5 nm inside its margins, but cells drawn later abut on these edges. ``cistack.edges`` therefore holds every built cell's GDS to the template. It computes each box from the numbers above, without reading the generators, and compares the merged NWell and pSD of the cell with them. The rails must be exactly their boxes up to the edge that faces the cell, and end at that edge. TAP's pSD is its ptap's, which must sit 0.30 um from both sides and pSD.c1 around the NMOS band, and the strip along its top edge. ``tests/test_edges.py`` runs the check on each cell in ``build/gds``. On copies with the NWell moved right or cut 5 nm lower, the pSD moved up or sideways, the Metal1 moved up, or the VSS rail 5 nm thicker, it reports the edge that moved. A missing or unreadable GDS fails the test.
