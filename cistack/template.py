from dataclasses import dataclass, replace

from cistack import tech


@dataclass(frozen=True)
class Template:
    track: int = 420
    tracks: int = 12
    site_name: str = "cistack_12t"
    site_width: int = 480
    rail_width: int = 480
    m1_first_track: int = 2                 # tracks 1 and 11 lie under the rails
    m1_last_track: int = 10
    nmos_band: tuple = (300, 2100)
    pmos_band: tuple = (2940, 4740)
    nwell_bottom: int = 2520
    nwell_overhang: int = 310
    psd_bottom: int = 2520
    psd_overhang: int = 75
    active_margin: int = 105
    poly_margin: int = 90
    metal1_margin: int = 110
    tap_sites: int = 2
    tap_psd_margin: int = 300
    tap_distance: int = 15000

    @property
    def height(self):
        return self.tracks * self.track

    @property
    def tap_psd_strip_bottom(self):
        """Bottom of the TAP's pSD strip along its top edge, as narrow as pSD.a allows."""
        return self.height - tech.rule("pSD.a")

    @property
    def m1_tracks(self):
        return [self.track * k for k in range(self.m1_first_track, self.m1_last_track + 1)]

    def m2_tracks(self, width):
        return list(range(self.site_width // 2, width, self.site_width))


TEMPLATE = Template()


def problems(template=TEMPLATE):
    """Each template number against the rules that bound it; an empty list means the template holds."""
    t = template
    rule = tech.rule
    found = []

    def need(ok, text):
        if not ok:
            found.append(text)

    wire = rule("M1.a")
    rail_edge = t.rail_width // 2
    contacted_width = rule("Cnt.a") + 2 * rule("Cnt.c")
    nmos_bottom, nmos_top = t.nmos_band
    pmos_bottom, pmos_top = t.pmos_band

    # ROWS AND TRACKS
    need(t.height % t.track == 0 and t.height % (2 * tech.GRID) == 0, "row height off the track grid")
    need(t.site_width % (2 * tech.GRID) == 0, "site width has no grid point at its centre")
    need(t.track * t.m1_first_track - wire // 2 - rail_edge >= rule("M1.e"),
         f"first Metal1 track is closer than M1.e ({rule('M1.e')}) to the VSS rail")
    need(t.height - rail_edge - (t.track * t.m1_last_track + wire // 2) >= rule("M1.e"),
         f"last Metal1 track is closer than M1.e ({rule('M1.e')}) to the VDD rail")
    need(t.track * (t.m1_first_track - 1) - wire // 2 - rail_edge < rule("M1.e"),
         "a Metal1 track under the rail is free and should be a pin track")

    # DEVICE BANDS AND WELLS
    need(nmos_top - nmos_bottom >= contacted_width and pmos_top - pmos_bottom >= contacted_width,
         "a device band can't hold one contacted finger")
    need(nmos_bottom >= rule("Act.b") // 2, f"NMOS band is closer than Act.b/2 to the VSS edge")
    need(t.nwell_bottom - nmos_top >= rule("NW.d"), f"NWell is closer than NW.d ({rule('NW.d')}) to the NMOS band")
    need(pmos_bottom - t.nwell_bottom >= rule("NW.c"), f"NWell encloses the PMOS band by less than NW.c ({rule('NW.c')})")
    need(t.height - pmos_top + t.nwell_overhang >= rule("NW.c"), "NWell encloses the PMOS band by less than NW.c at the top")
    need(t.active_margin + t.nwell_overhang >= rule("NW.c"), "NWell encloses PMOS by less than NW.c at a row end")
    need(t.psd_bottom - nmos_top >= rule("pSD.j"), f"pSD is closer than pSD.j ({rule('pSD.j')}) to the NMOS band")
    need(pmos_bottom - t.psd_bottom >= rule("pSD.i"), f"pSD encloses the PMOS band by less than pSD.i ({rule('pSD.i')})")
    need(t.height - pmos_top >= rule("pSD.i"), "pSD encloses the PMOS band by less than pSD.i at the top edge")
    need(t.active_margin + t.psd_overhang >= rule("pSD.c"), f"pSD encloses PMOS by less than pSD.c ({rule('pSD.c')}) at a cell side")

    # SIDE MARGINS
    need(2 * t.active_margin >= rule("Act.b"), f"two side margins of Activ are less than Act.b ({rule('Act.b')})")
    need(2 * t.poly_margin >= rule("Gat.b"), f"two side margins of GatPoly are less than Gat.b ({rule('Gat.b')})")
    need(2 * t.metal1_margin >= rule("M1.e"), f"two side margins of Metal1 are less than M1.e ({rule('M1.e')})")

    # TAP
    tap_width = t.tap_sites * t.site_width
    need(t.active_margin - t.psd_overhang >= rule("pSD.d1"),
         f"a neighbour's pSD lies closer than pSD.d1 ({rule('pSD.d1')}) to the TAP's ntap")
    need(t.tap_psd_margin >= rule("pSD.j"), "the TAP's pSD is closer than pSD.j to a neighbour's NFET gate")
    need(tap_width - 2 * t.tap_psd_margin >= rule("pSD.a"), "the TAP's pSD is narrower than pSD.a")
    need(tap_width - 2 * t.tap_psd_margin - 2 * rule("pSD.c1") >= contacted_width,
         "the TAP's ptap can't hold a contact inside its pSD")
    need(tap_width - 2 * t.active_margin >= contacted_width, "the TAP's ntap can't hold a contact")
    need(t.tap_psd_strip_bottom - rule("pSD.d1") - pmos_bottom >= contacted_width,
         "below the pSD strip at the TAP's top edge the ntap can't hold a contact")
    need(tap_width - 2 * t.psd_overhang >= rule("pSD.b"),
         f"pSD of the TAP's two neighbours lies closer than pSD.b ({rule('pSD.b')}) across it")
    need(t.tap_distance + tap_width <= rule("LU.a") and t.tap_distance + tap_width <= rule("LU.b"),
         "tap distance and TAP width exceed LU.a or LU.b")
    return found


def check(template=TEMPLATE):
    found = problems(template)
    if found:
        raise ValueError("row template breaks the rules: " + "; ".join(found))
    return template


def with_values(**changes):
    return replace(TEMPLATE, **changes)


def canvas(template=TEMPLATE):
    """The template held in c4m-flexcell's StdCellCanvas, which checks it against the technology."""
    from c4m.flexcell import StdCellCanvas
    from c4m.pdk.ihpsg13g2 import tech as technology

    check(template)
    um = tech.DBU
    smallest = (tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")) * um
    return StdCellCanvas(
        tech=technology,
        nmos=technology.primitives["sg13g2_lv_nmos"], nmos_min_w=smallest,
        pmos=technology.primitives["sg13g2_lv_pmos"], pmos_min_w=smallest,
        cell_height=template.height * um,
        cell_horplacement_grid=template.site_width * um,
        m1_vssrail_width=template.rail_width * um,
        m1_vddrail_width=template.rail_width * um,
        well_edge_height=template.nwell_bottom * um,
    )
