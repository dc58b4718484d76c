import re
from dataclasses import dataclass, field

from cistack import tech
from cistack.drawing import Drawing
from cistack.tech import rule

MOS_KINDS = ("nmos", "pmos")
TAP_KINDS = ("ptap", "ntap")
MOS_NAME = re.compile(r"(nmos|pmos)_w(\d+)_l(\d+)_nf(\d+)(?:_c([01]+))?(?:_g(\d+))?(?:_lx(\d+)_ly(\d+))?")
TAP_NAME = re.compile(r"(ptap|ntap)_w(\d+)_h(\d+)")


class DeviceError(ValueError):
    pass


def least_width():
    return rule("Cnt.a") + 2 * rule("Cnt.c")


def _on_grid(what, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DeviceError(f"{what} {value!r} is not a whole number of nm")
    if value % tech.GRID:
        raise DeviceError(f"{what} {value} is not on the {tech.GRID} nm grid")


def _at_least(what, value, least, why):
    if value < least:
        raise DeviceError(f"{what} {value} is below the minimum {least} ({why})")


# REQUESTS
@dataclass(frozen=True)
class Mos:
    kind: str
    w: int                  # per finger
    l: int
    nf: int = 1
    contacts: str = ""      # a digit a diffusion column, 1 where contacted; empty when every column is
    lx: int = 0             # L-shaped arm on the first column, holding its source contact
    ly: int = 0
    gate: str = "straight"
    gap: int = 0            # width of each uncontacted column; 0 for the least, Gat.b

    def __post_init__(self):
        # Every column contacted is the plain device, so it has one name only
        if isinstance(self.nf, int) and self.contacts == "1" * (self.nf + 1):
            object.__setattr__(self, "contacts", "")
        if self.gap == rule("Gat.b"):
            object.__setattr__(self, "gap", 0)

    @property
    def name(self):
        text = f"{self.kind}_w{self.w}_l{self.l}_nf{self.nf}"
        if self.contacts:
            text += f"_c{self.contacts}"
        if self.gap:
            text += f"_g{self.gap}"
        if self.lx or self.ly:
            text += f"_lx{self.lx}_ly{self.ly}"
        return text

    @property
    def pattern(self):
        return self.contacts or "1" * (self.nf + 1)

    def check(self):
        if self.kind not in MOS_KINDS:
            raise DeviceError(f"unknown device kind {self.kind!r} (cistack draws {', '.join(MOS_KINDS)})")
        if isinstance(self.nf, bool) or not isinstance(self.nf, int):
            raise DeviceError(f"fingers {self.nf!r} is not a whole number")
        for what, value in (("width", self.w), ("length", self.l), ("gap", self.gap), ("arm width lx", self.lx), ("arm height ly", self.ly)):
            _on_grid(what, value)
        if self.gate != "straight":
            raise DeviceError(f"gate shape {self.gate!r} is refused: every gate is a straight rectangle across the active (Gat.f)")
        _at_least("fingers", self.nf, 1, "one gate")
        _at_least("width", self.w, least_width(), "one contact: Cnt.a + 2 Cnt.c")
        _at_least("length", self.l, rule("Gat.a"), "Gat.a")
        if not isinstance(self.contacts, str) or not re.fullmatch(r"[01]*", self.contacts):
            raise DeviceError(f"contact pattern {self.contacts!r} is not a string of 0 and 1")
        if len(self.pattern) != self.nf + 1:
            raise DeviceError(f"contact pattern {self.contacts} has {len(self.contacts)} columns, but {self.nf} fingers have {self.nf + 1}")
        if self.pattern[0] != "1" or self.pattern[-1] != "1":
            raise DeviceError(f"contact pattern {self.contacts} leaves an end column without a contact, so its diffusion joins nothing")
        if self.gap:
            _at_least("gap", self.gap, rule("Gat.b"), "Gat.b")
            if "0" not in self.pattern:
                raise DeviceError(f"gap {self.gap} widens uncontacted columns, but every column of {self.name} is contacted")
        if bool(self.lx) != bool(self.ly):
            raise DeviceError(f"an L-shaped arm needs both lx and ly (lx {self.lx}, ly {self.ly})")
        if self.lx:
            _at_least("arm width lx", self.lx, least_width(), "one contact: Cnt.a + 2 Cnt.c")
            _at_least("arm height ly", self.ly, least_width(), "one contact: Cnt.a + 2 Cnt.c")
        return self

    def columns(self):
        """Net of each diffusion column: contacted ones alternate S and D, the others are inner nodes of a stack."""
        nets, contacted = [], 0
        for index, bit in enumerate(self.pattern):
            if bit == "1":
                nets.append("SD"[contacted % 2])
                contacted += 1
            else:
                nets.append(f"n{index}")
        return nets


@dataclass(frozen=True)
class Tap:
    kind: str
    w: int
    h: int

    @property
    def name(self):
        return f"{self.kind}_w{self.w}_h{self.h}"

    def check(self):
        if self.kind not in TAP_KINDS:
            raise DeviceError(f"unknown tie kind {self.kind!r} (cistack draws {', '.join(TAP_KINDS)})")
        _on_grid("width", self.w)
        _on_grid("height", self.h)
        _at_least("width", self.w, least_width(), "one contact: Cnt.a + 2 Cnt.c")
        _at_least("height", self.h, least_width(), "one contact: Cnt.a + 2 Cnt.c")
        least_area = round(tech.area("Act.d") / tech.DBU ** 2)
        _at_least("area", self.w * self.h, least_area, "Act.d, in nm2")
        return self


def parse(name):
    """The request that a variant name stands for; a name that its request would spell otherwise is refused."""
    request = None
    if match := MOS_NAME.fullmatch(name):
        kind, w, l, nf, contacts, gap, lx, ly = match.groups()
        request = Mos(kind, int(w), int(l), int(nf), contacts or "", int(lx or 0), int(ly or 0), gap=int(gap or 0))
    elif match := TAP_NAME.fullmatch(name):
        kind, w, h = match.groups()
        request = Tap(kind, int(w), int(h))
    if request is None or request.name != name:
        raise DeviceError(f"{name!r} is not a variant name")
    return request


# DRAWING
@dataclass
class Drawn:
    active: tuple
    gates: list                          # (left, right) of each finger
    columns: list                        # (left, right, net) of each diffusion column
    contacts: tuple                      # (bottom, top) of the contact stack on the main active
    arm: tuple = None
    metal: list = field(default_factory=list)   # (box, net) of each contacted column, in column order

    def metal_of(self, net):
        return [box for box, name in self.metal if name == net]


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


def _contact_array(drawing, box, net):
    """Contacts over a box of active, and the Metal1 that covers them."""
    left, bottom, right, top = box
    rows, columns = contact_stack(bottom, top), contact_stack(left, right)
    for column_left, column_right in columns:
        for row_bottom, row_top in rows:
            drawing.rect("Cont", (column_left, row_bottom, column_right, row_top))
    side, endcap = rule("M1.c"), rule("M1.c1")
    metal = (columns[0][0] - side, rows[0][0] - endcap, columns[-1][1] + side, rows[-1][1] + endcap)
    metal = least_area(metal, tech.area("M1.d"), upright=metal[3] - metal[1] >= metal[2] - metal[0])
    drawing.rect("Metal1", metal, net)
    return metal


def least_area(box, area_um2, upright):
    """The box grown evenly in height (upright) or in width, on the grid, until it holds at least the area."""
    left, bottom, right, top = box
    least = round(area_um2 / tech.DBU ** 2)
    across, along = (right - left, top - bottom) if upright else (top - bottom, right - left)
    if across * along >= least:
        return box
    step = 2 * tech.GRID
    grow = -(-(-(-least // across) - along) // step) * step // 2
    return (left, bottom - grow, right, top + grow) if upright else (left - grow, bottom, right + grow, top)


def contacted_column():
    """Width of an inner diffusion column that holds a contact between two gates."""
    return max(2 * rule("Cnt.f") + rule("Cnt.a"), rule("Gat.b"))


def _edges(device, x):
    """Left and right edge of each diffusion column, which alternate with the gates."""
    size, spacing = rule("Cnt.a"), rule("Cnt.f")
    end = max(rule("Act.c"), rule("Cnt.c") + size + spacing)
    inner = {"1": contacted_column(), "0": device.gap or rule("Gat.b")}
    first = max(device.lx + rule("Gat.d"), rule("Act.c")) if device.lx else end
    edges = [x, x + first]
    for index in range(1, device.nf):
        edges += [edges[-1] + device.l, edges[-1] + device.l + inner[device.pattern[index]]]
    return edges + [edges[-1] + device.l, edges[-1] + device.l + end]


def active_width(device):
    return _edges(device, 0)[-1]


def gates(device, x):
    """(left, right) of each finger's gate, for the active's left edge at x."""
    edges = _edges(device, x)
    return [(edges[2 * n + 1], edges[2 * n + 2]) for n in range(device.nf)]


def draw(drawing, device, x, y, nets, gate):
    """Fingers from the left edge x of the active; y is its bottom edge, and an arm rises from its top.

    nets holds a net for each diffusion column. Contacts keep exactly Cnt.f from each gate.
    """
    device.check()
    if len(nets) != device.nf + 1:
        raise DeviceError(f"{device.name} has {device.nf + 1} diffusion columns, but {len(nets)} nets were given")
    size, spacing = rule("Cnt.a"), rule("Cnt.f")
    stack = contact_stack(y, y + device.w)
    bottom, top = stack[0][0], stack[-1][1]

    # COLUMNS AND GATES
    edges = _edges(device, x)
    columns = [(edges[2 * n], edges[2 * n + 1], nets[n]) for n in range(device.nf + 1)]
    fingers = gates(device, x)
    active = (x, y, edges[-1], y + device.w)
    drawing.rect("Activ", active)
    extension = rule("Gat.c")
    for gate_left, gate_right in fingers:
        drawing.rect("GatPoly", (gate_left, y - extension, gate_right, y + device.w + extension), gate)
    drawn = Drawn(active=active, gates=fingers, columns=columns, contacts=(bottom, top))

    # CONTACTED COLUMNS
    side, endcap = rule("M1.c"), rule("M1.c1")
    for index, (left, right, net) in enumerate(columns):
        if device.pattern[index] == "0":
            continue
        if index == 0 and device.lx:
            drawn.arm = (x, y + device.w, x + device.lx, y + device.w + device.ly)
            drawing.rect("Activ", drawn.arm)
            drawn.metal.append((_contact_array(drawing, drawn.arm, net), net))
            continue
        contact_left = right - spacing - size if index == 0 else left + spacing
        for contact_bottom, contact_top in stack:
            drawing.rect("Cont", (contact_left, contact_bottom, contact_left + size, contact_top))
        box = (contact_left - side, bottom - endcap, contact_left + size + side, top + endcap)
        drawing.rect("Metal1", box, net)
        drawn.metal.append((box, net))
    drawing.devices.append(device)
    return drawn


def draw_tap(drawing, tap, x, y, net):
    """A ptap or ntap with its bottom left corner at (x, y); a ptap carries its own pSD. Returns the Metal1 box."""
    tap.check()
    box = (x, y, x + tap.w, y + tap.h)
    drawing.rect("Activ", box)
    if tap.kind == "ptap":
        # A short ptap's pSD grows in height to reach pSD.k, so its sides keep their spacing to a device beside it
        drawing.rect("pSD", least_area(grown(box, rule("pSD.c1")), tech.area("pSD.k"), upright=True))
    drawing.devices.append(tap)
    return _contact_array(drawing, box, net)


def poly_contact(drawing, x, y, net):
    """One contact on a GatPoly pad centred on (x, y); returns the pad."""
    half = rule("Cnt.a") // 2
    pad = half + rule("Cnt.d")
    drawing.rect("Cont", (x - half, y - half, x + half, y + half))
    box = (x - pad, y - pad, x + pad, y + pad)
    drawing.rect("GatPoly", box, net)
    return box


def grown(box, by):
    left, bottom, right, top = box
    return (left - by, bottom - by, right + by, top + by)


# VARIANT CELLS
def variant(request):
    """A request drawn alone at the origin in a cell of its name, with its own well and implant.

    Returns the drawing and the geometry: a Drawn for a transistor, the Metal1 box for a tie.
    """
    request.check()
    drawing = Drawing(request.name, [])
    if isinstance(request, Tap):
        metal = draw_tap(drawing, request, 0, 0, "B")
        if request.kind == "ntap":
            drawing.rect("NWell", grown((0, 0, request.w, request.h), rule("NW.e")), "B")
        return drawing, metal
    drawn = draw(drawing, request, 0, 0, request.columns(), "G")
    if request.kind == "pmos":
        left, bottom, right, top = drawn.active
        if drawn.arm:
            top = drawn.arm[3]
        drawing.rect("pSD", grown((left, bottom, right, top), max(rule("pSD.c"), rule("pSD.i"))))
        drawing.rect("NWell", grown((left, bottom, right, top), rule("NW.c")), "B")
    return drawing, drawn
