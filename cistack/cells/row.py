from cistack import mos, tech
from cistack.tech import rule
from cistack.template import TEMPLATE as T


def frame(drawing, sites, psd=True):
    """Outline, rails, NWell and, outside TAP, the upper pSD of a cell of the given number of sites."""
    width = sites * T.site_width
    half = T.rail_width // 2
    drawing.outline = (0, 0, width, T.height)
    drawing.pin("VSS", (0, -half, width, half))
    drawing.pin("VDD", (0, T.height - half, width, T.height + half))
    drawing.rect("NWell", (-T.nwell_overhang, T.nwell_bottom, width + T.nwell_overhang, T.height + T.nwell_overhang), "VDD")
    if psd:
        drawing.rect("pSD", (-T.psd_overhang, T.psd_bottom, width + T.psd_overhang, T.height))
    return width


def via_landing(x, y):
    """Metal1 box that holds a Via1 at (x, y): V1.c at the sides, V1.c1 above and below."""
    half = rule("V1.a") // 2
    side, endcap = rule("V1.c"), rule("V1.c1")
    return (x - half - side, y - half - endcap, x + half + side, y + half + endcap)


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def rails(drawing, lower, upper):
    for box, net in lower.metal:
        if net == "VSS":
            drawing.rect("Metal1", (box[0], 0, box[2], box[3]), net)
    for box, net in upper.metal:
        if net == "VDD":
            drawing.rect("Metal1", (box[0], box[1], box[2], T.height), net)


def lane_pin(drawing, net, wire, track_x, y):
    """The lane as the pin, widened to the Via1 landing on track_x, which stands taller than the wire."""
    landing = via_landing(track_x, y)
    drawing.pin(net, (min(wire[0], landing[0]), wire[1], max(wire[2], landing[2]), wire[3]))
    drawing.pin(net, landing)


def track(k):
    """y of Metal1 pin track k of the template."""
    if not T.m1_first_track <= k <= T.m1_last_track:
        raise ValueError(f"Metal1 track {k} is not a pin track")
    return T.track * k


def pad_half():
    """Half the width of a poly pad around one contact."""
    return rule("Cnt.a") // 2 + rule("Cnt.d")


def contact_metal(x, y):
    half = rule("Cnt.a") // 2
    return (x - half, y - half - rule("M1.c1"), x + half, y + half + rule("M1.c1"))


def input_pin(x, y, track_x):
    """Metal1 over a poly contact at (x, y) and the Via1 landing on track_x in the same row, grown to M1.d."""
    return mos.least_area(union(contact_metal(x, y), via_landing(track_x, y)), tech.area("M1.d"), upright=True)


def pad_rows(metal_bottom, active_bottom):
    """Metal1 tracks under a strip where a pad and its landing keep clear of the strip's metal and active."""
    landing_half = rule("V1.a") // 2 + rule("V1.c1")
    return [y for y in T.m1_tracks if y + landing_half + rule("M1.b") <= metal_bottom
            and y + pad_half() + rule("Gat.d") <= active_bottom and y + rule("Cnt.a") // 2 + rule("Cnt.e") <= active_bottom]


def next_track(tracks, used, centre):
    """The free Metal2 track nearest a pad, taking one to its right before one to its left."""
    return min((x for x in tracks if x not in used), key=lambda x: (x < centre - rule("Cnt.a") // 2, abs(x - centre)))
