from dataclasses import dataclass, field

from cistack import tech
from cistack.tech import rule


class DeviceError(ValueError):
    pass


@dataclass
class Mos:
    active: tuple
    gates: list                          # (left, right) of each finger's gate
    columns: list                        # (left, right, net) of each contact column
    contacts: tuple                      # (bottom, top) of the contact stack
    metal: list = field(default_factory=list)   # (box, net) of each Metal1 column


def least_width():
    return rule("Cnt.a") + 2 * rule("Cnt.c")


def contact_stack(low, high):
    """Contacts in one column between low and high (Activ or poly edges), centred on the grid."""
    size, space, inset = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.c")
    room = high - low - 2 * inset
    count = (room + space) // (size + space)
    if count < 1:
        raise DeviceError(f"width {high - low} is below the minimum {least_width()} (one contact: Cnt.a + 2 Cnt.c)")
    span = count * size + (count - 1) * space
    start = low + inset + (room - span) // 2 // tech.GRID * tech.GRID
    return [(start + n * (size + space), start + n * (size + space) + size) for n in range(count)]


def mos(drawing, w, l, nf, x, y, source, drain, gate):
    """Fingers S, D, S, ... from the left edge x of the active; y is its bottom edge. Contacts keep exactly Cnt.f from each gate."""
    if w < least_width():
        raise DeviceError(f"width {w} is below the minimum {least_width()} (one contact: Cnt.a + 2 Cnt.c)")
    if l < rule("Gat.a"):
        raise DeviceError(f"length {l} is below the minimum {rule('Gat.a')} (Gat.a)")
    if nf < 1:
        raise DeviceError(f"fingers {nf} is below the minimum 1")
    size, inset, spacing = rule("Cnt.a"), rule("Cnt.c"), rule("Cnt.f")
    stack = contact_stack(y, y + w)
    bottom, top = stack[0][0], stack[-1][1]
    columns, gates = [], []
    left = x + inset
    for index in range(nf + 1):
        net = source if index % 2 == 0 else drain
        columns.append((left, left + size, net))
        if index < nf:
            gate_left = left + size + spacing
            gates.append((gate_left, gate_left + l))
            left = gate_left + l + spacing
    active = (x, y, columns[-1][1] + inset, y + w)

    drawing.rect("Activ", active)
    extension = rule("Gat.c")
    for gate_left, gate_right in gates:
        drawing.rect("GatPoly", (gate_left, y - extension, gate_right, y + w + extension), gate)
    device = Mos(active=active, gates=gates, columns=columns, contacts=(bottom, top))
    endcap = rule("M1.c1")
    for column_left, column_right, net in columns:
        for contact_bottom, contact_top in stack:
            drawing.rect("Cont", (column_left, contact_bottom, column_right, contact_top))
        box = (column_left, bottom - endcap, column_right, top + endcap)
        drawing.rect("Metal1", box, net)
        device.metal.append((box, net))
    return device


def poly_contact(drawing, x, y, net):
    """One contact on a GatPoly pad centred on (x, y); returns the pad."""
    half = rule("Cnt.a") // 2
    pad = half + rule("Cnt.d")
    drawing.rect("Cont", (x - half, y - half, x + half, y + half))
    box = (x - pad, y - pad, x + pad, y + pad)
    drawing.rect("GatPoly", box, net)
    return box


def tap(drawing, kind, box, net):
    """A ptap or ntap filling box with contacts; a ptap carries its own pSD. Returns the Metal1 box over the contacts."""
    left, bottom, right, top = box
    rows = contact_stack(bottom, top)
    columns = contact_stack(left, right)
    drawing.rect("Activ", box)
    if kind == "ptap":
        grow = rule("pSD.c1")
        drawing.rect("pSD", (left - grow, bottom - grow, right + grow, top + grow))
    elif kind != "ntap":
        raise DeviceError(f"unknown tap kind {kind}")
    for column_left, column_right in columns:
        for row_bottom, row_top in rows:
            drawing.rect("Cont", (column_left, row_bottom, column_right, row_top))
    endcap = rule("M1.c1")
    metal = (columns[0][0], rows[0][0] - endcap, columns[-1][1], rows[-1][1] + endcap)
    drawing.rect("Metal1", metal, net)
    return metal
