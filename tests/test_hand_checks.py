import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from cistack.characterise import SLEWS, corner, kit, liberty, models
from cistack.characterise.spice import blocks, run as simulate
from cistack.characterise.liberty import attribute, grid, lookup, read, table

LIBRARY = Path("lib/cistack_typ_1p20V_25C.lib")
NETLIST = Path("build/extracted/INV_X1.spice")
CELL = "INV_X1"
CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}   # rfmode=0
EPSILON_0 = 8.8541878128e-12      # F/m
MICRON = 1e-6                      # PSP reference length and width
THRESHOLD = 0.4                    # V, a round figure for the lv devices
RAISED_THRESHOLD = 0.5             # V, the same with the source a few tenths above the bulk
SLEW_NS, LOAD_PF = 0.0186, 0.010   # the datasheets' timing point
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


@dataclass
class Device:
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict          # instance parameters over the subcircuit defaults, SI units


# READING
def spice(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)[a-z]*", text.strip(), re.I)
    assert match, f"'{text}' is not a SPICE number"
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


def unit(text, quantity):
    match = re.fullmatch(rf"\s*(\d+(?:\.\d*)?)\s*,?\s*([fpnum]?){quantity}\s*", text, re.I)
    assert match, f"{LIBRARY}: unit '{text}' is not in {quantity}"
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


def library():
    top = read(LIBRARY)
    conditions = corner(attribute(top, "default_operating_conditions"))
    nominal = (float(attribute(top, "nom_voltage")), float(attribute(top, "nom_temperature")))
    assert (conditions.vdd, conditions.temp) == nominal, f"{LIBRARY}: nominal conditions differ from corner {conditions.name}"
    return top, liberty.cell(top, CELL), conditions


def pins(cell):
    """(input, output, power, ground) in lower case, as the netlist nodes are compared."""
    directions = {name.lower(): direction for name, direction, _, _ in liberty.pins(cell)}
    rails = {attribute(pin, "pg_type"): liberty.name(pin).lower() for pin in cell.get_groups("pg_pin")}
    (driven,) = [name for name, direction in directions.items() if direction == "input"]
    (output,) = [name for name, direction in directions.items() if direction == "output"]
    return driven, output, rails["primary_power"], rails["primary_ground"]


def defaults(model):
    path = kit() / "models" / "sg13g2_moslv_mod.lib"
    match = re.search(rf"(?im)^\.subckt\s+{model}\s+d\s+g\s+s\s+b\s*\n\+([^\n]*)", path.read_text())
    assert match, f"{path}: no subcircuit {model}"
    return {key.lower(): spice(value) for key, value in re.findall(r"(\w+)=(\S+)", match.group(1))}


def extracted(netlist=NETLIST, name=CELL):
    """(ports, devices, wiring capacitors) of the cell, node names in lower case."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    assert body, f"{netlist}: no .subckt {name}"
    devices, wiring = [], []
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "xX":
            nodes, model = [word.lower() for word in words[1:5]], words[5].lower()
            assert model in CARDS, f"{netlist}: {words[0]} is a {model}, which the hand estimate does not cover"
            given = {key.lower(): spice(value) for key, value in (word.split("=", 1) for word in words[6:])}
            devices.append(Device(*nodes, model, {**defaults(model), **given}))
        elif words[0][0] in "cC":
            wiring.append((words[1].lower(), words[2].lower(), spice(words[3])))
    assert devices, f"{netlist}: no devices in {name}"
    return body.group(1).lower().split(), devices, wiring


def corner_factors(process):
    path = kit() / "models" / "cornerMOSlv.lib"
    name = f"mos_{process}"
    match = re.search(rf"(?ims)^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\b", path.read_text())
    assert match, f"{path}: no section {name}"
    return {key.lower(): spice(value) for key, value in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)", match.group(1))}


def card(device, factors):
    """A function giving one model parameter of the device, evaluated for its instance and corner."""
    path = kit() / "models" / "sg13g2_moslv_parm.lib"
    name = CARDS[device.model]
    block = re.search(rf"(?im)^\.model\s+{name}\s+\S+([^\n]*(?:\n\+[^\n]*)*)", path.read_text())
    assert block, f"{path}: no model {name}"
    entries = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", block.group(1)))
    names = {**factors, **device.values}

    def value(key):
        return float(eval(entries[key].strip("'"), {"__builtins__": {}}, names))
    return value


# HAND ESTIMATE
def geometry(device, value):
    """(LEcv, WEcv, Wcv, WE) of PSP 103.6 with its global geometry scaling."""
    assert value("swgeo") == 1 and device.values["ng"] == 1, f"{CELL}: the hand estimate covers single-finger devices with SWGEO=1"
    width, length = device.values["w"], device.values["l"]
    length_shift = value("lvaro") * (1 + value("lvarl") * MICRON / length) * (1 + value("lvarw") * MICRON / width)
    width_shift = value("wvaro") * (1 + value("wvarl") * MICRON / length) * (1 + value("wvarw") * MICRON / width)
    effective = width + width_shift - 2 * value("wot")
    return (length + length_shift - 2 * value("lap") + value("dlq"), effective + value("dwq"),
            width + width_shift + value("dwq"), effective)


def channel(device, factors):
    # The card takes LAP and DLQ off the drawn length for charge, more so with pre_layout=0, so W L Cox on the
    # drawn length would count the channel several times over.
    value = card(device, factors)
    length, width, _, _ = geometry(device, value)
    return EPSILON_0 * value("epsroxo") / value("toxo") * width * length * device.values["m"]


def junction(value, area, perimeter, gate_edge, vdd):
    """Charge of one drain junction over a reverse swing from 0 to VDD, divided by VDD."""
    total = 0.0
    for size, zero_bias, built_in, grading in ((area, "cjorbot", "vbirbot", "pbot"),
                                               (perimeter - gate_edge, "cjorsti", "vbirsti", "psti"),
                                               (gate_edge, "cjorgat", "vbirgat", "pgat")):
        volts, power = value(built_in), 1 - value(grading)
        total += value(zero_bias) * size * volts / power * ((1 + vdd / volts) ** power - 1) / vdd
    return total


def capacitors(devices, wiring, factors, vdd):
    """(node, node, farads): the wiring, the gate overlaps with their outer fringe, and the junctions."""
    found = list(wiring)
    for device in devices:
        value = card(device, factors)
        assert value("swjuncap") == 3, f"{CELL}: the junction perimeters below assume SWJUNCAP=3"
        _, width, fringe_width, gate_edge = geometry(device, value)
        overlap = (EPSILON_0 * value("epsroxo") * width * value("lov") / value("toxovo")
                   + value("cfrw") * fringe_width / MICRON) * device.values["m"]
        for terminal, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            found.append((device.gate, terminal, overlap))
            if terminal != device.bulk:
                found.append((terminal, device.bulk, device.values["m"] * junction(
                    value, device.values[area], device.values[perimeter], gate_edge, vdd)))
    return found


def plate_charge(capacitors, swing, nodes):
    """Charge that flows onto the plates on these nodes when every node moves by its swing."""
    total = 0.0
    for first, second, farads in capacitors:
        for node, other in ((first, second), (second, first)):
            if node in nodes:
                total += farads * (swing.get(node, 0.0) - swing.get(other, 0.0))
    return total


# TESTS
def test_energy_per_cycle_matches_switched_capacitance():
    top, cell, conditions = library()
    vdd = conditions.vdd
    farad = unit(attribute(top, "capacitive_load_unit"), "F")
    joule = farad * unit(attribute(top, "voltage_unit"), "V") ** 2
    driven, output, power, ground = pins(cell)
    (internal,) = liberty.pin(cell, output.upper()).get_groups("internal_power")
    rising, falling = table(internal, "rise_power"), table(internal, "fall_power")

    # The fastest edge keeps short-circuit energy out. The smallest load is passed over because the output
    # overshoots the rail there and hands part of the Miller charge straight back to the supply.
    slews, loads, _ = grid(rising)
    slew, load = slews[0], loads[1]
    rise, fall = lookup(rising, slew, load) * joule, lookup(falling, slew, load) * joule
    load_farads = load * farad

    # Supply charge per edge
    # The pull-up charges every plate on the output as it rises. On both edges the supply also feeds its own
    # plates, which is how the input's coupling to VDD makes the falling-output energy negative.
    _, devices, wiring = extracted()
    found = capacitors(devices, wiring, corner_factors(conditions.process), vdd)
    rise_estimate = vdd * plate_charge(found, {output: vdd, driven: -vdd}, {power, output})
    fall_estimate = vdd * plate_charge(found, {output: -vdd, driven: vdd}, {power})
    own = (rise_estimate + fall_estimate) / vdd ** 2
    at = f"at {slew:g} ns, {load:g} pF"

    internal_energy = rise + fall
    assert abs(internal_energy / (own * vdd ** 2) - 1) <= 0.25, \
        f"rise_power + fall_power {internal_energy * 1e15:.3f} fJ, C_own VDD^2 {own * vdd ** 2 * 1e15:.3f} fJ (C_own {own * 1e15:.3f} fF) {at}"
    total = internal_energy + load_farads * vdd ** 2
    expected = (load_farads + own) * vdd ** 2
    assert abs(total / expected - 1) <= 0.05, f"energy per cycle {total * 1e15:.3f} fJ, (C_load + C_own) VDD^2 {expected * 1e15:.3f} fJ {at}"

    # Per arc
    # The falling arc is a small difference of two similar terms, so both arcs are held to the margin of the sum.
    margin = 0.25 * own * vdd ** 2
    for name, measured, estimate in (("rise_power", rise, rise_estimate), ("fall_power", fall, fall_estimate)):
        assert abs(measured - estimate) <= margin, f"{name} {measured * 1e15:.3f} fJ, estimate {estimate * 1e15:.3f} fJ {at}"
    assert fall < rise, f"fall_power {fall * 1e15:.3f} fJ is not below rise_power {rise * 1e15:.3f} fJ {at}"


def test_pin_capacitance_matches_gate_and_wiring():
    top, cell, conditions = library()
    vdd = conditions.vdd
    farad = unit(attribute(top, "capacitive_load_unit"), "F")
    driven, output, _, _ = pins(cell)
    _, devices, wiring = extracted()
    factors = corner_factors(conditions.process)

    # Wiring and overlaps, the output swinging the other way
    coupled = plate_charge(capacitors(devices, wiring, factors, vdd), {driven: vdd, output: -vdd}, {driven}) / vdd

    # Between the settled states one device goes from off to fully on at zero drain voltage and the other the
    # reverse, so the input fills or empties both whole channels (not 2/3 of one, as in saturation), less the part
    # of the swing below threshold.
    gates = sum(channel(device, factors) for device in devices if device.gate == driven) * (vdd - THRESHOLD) / vdd

    estimate = coupled + gates
    pin = liberty.pin(cell, driven.upper())
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        measured = float(attribute(pin, name)) * farad
        assert abs(measured / estimate - 1) <= 0.25, \
            f"{name} {measured * 1e15:.3f} fF, estimate {estimate * 1e15:.3f} fF (wiring and overlap {coupled * 1e15:.3f} fF, channels {gates * 1e15:.3f} fF)"


def test_leakage_matches_operating_point(tmp_path):
    top, cell, conditions = library()
    vdd = conditions.vdd
    watt = unit(attribute(top, "leakage_power_unit"), "W")
    driven, _, power, ground = pins(cell)
    ports, _, _ = extracted()

    states = {}
    for group in cell.get_groups("leakage_power"):
        level = {driven: 1, f"!{driven}": 0}[attribute(group, "when").replace(" ", "").lower()]
        states[level] = float(attribute(group, "value")) * watt
    assert sorted(states) == [0, 1], f"{LIBRARY}: {CELL} leakage states {sorted(states)}"

    # Operating points
    sources = {power: vdd, ground: 0.0, driven: 0.0}
    lines = [f"* {CELL} leakage hand check", *models(conditions), f".include {NETLIST.resolve()}",
             f"xcell {' '.join(ports)} {CELL}", *(f"v{node} {node} 0 {volts:g}" for node, volts in sources.items()), ".control"]
    for level in (0, 1):
        sources[driven] = vdd * level
        lines += [f"alter v{driven} = {vdd * level:g}", "op",
                  f"let power{level} = -({' + '.join(f'{volts:g} * i(v{node})' for node, volts in sources.items())})",
                  f"print power{level}"]
    text = simulate(tmp_path, "leakage", "\n".join(lines + ["quit", ".endc", ".end", ""]))
    simulated = {int(level): float(value) for level, value in re.findall(r"(?m)^power(\d) = (\S+)", text)}

    for level, watts in states.items():
        assert level in simulated, f"{tmp_path}/leakage.sp gave no power with {driven} at {level}"
        assert abs(watts / simulated[level] - 1) <= 0.02, \
            f"leakage with {driven}={level}: Liberty {watts * 1e12:.4g} pW, operating point {simulated[level] * 1e12:.4g} pW"


# SWITCHING THRESHOLD
def test_threshold_agrees_with_a_slow_ramp(tmp_path):
    """NAND3_X1 pin B by the DC bench and by a 1 us ramp on the same extracted netlist."""
    from cistack import threshold

    ports, found = threshold.sweeps("NAND3_X1")
    sweep = found[1]
    output = f"out_{sweep.measure[2:]}"
    netlist = [f".include {Path('build/extracted/NAND3_X1.spice').resolve()}", *models(corner("typ_1p20V_25C"))]
    dc = threshold.deck([("NAND3_X1", ports, [sweep])], netlist)
    held = threshold.read(simulate(tmp_path / "dc", "dc", dc), [sweep], "dc")[sweep]

    ramp = "\n".join(["* NAND3_X1 pin B under a slow ramp", *netlist, "vsupply vdd 0 {vdd}",
                      "vsweep sweep 0 pwl(0 0 1u {vdd})", threshold.instance(ports, sweep), ".tran 0.5n 1u",
                      ".control", "run", "let half = v(vdd)[0] / 2",
                      f"meas tran crossing find v(sweep) when v({output})=half",
                      f"let start = v({output})[0]", f"let end = v({output})[length(v({output})) - 1]",
                      "echo @ramp", "print crossing start end", "quit", ".endc", ".end", ""])
    printed = blocks(simulate(tmp_path / "ramp", "ramp", ramp), "ramp")["ramp"]
    assert printed["start"] > 1.1 and printed["end"] < 0.1
    assert abs(printed["crossing"] - held) < 0.002


# OUTPUT LIMIT
def test_nor3_at_its_written_limit_reaches_the_largest_input_transition(tmp_path):
    """A transient of NOR3_X1 at the corner and on the arc that set its max_capacitance, with that load."""
    from cistack import logic, schematic
    from cistack.cells import CELLS
    from cistack.characterise.liberty import BOUND, output_limit, read_curves

    name = "NOR3_X1"
    libraries = {found: read(f"lib/cistack_{found}.lib") for found in ("typ_1p20V_25C", "slow_1p08V_125C")}
    curves = [curve for found, library in libraries.items() for curve in read_curves(liberty.cell(library, name), found)]
    limit = output_limit(curves)
    assert limit.reached and limit.corner == "slow_1p08V_125C", limit
    output, edge, _, pin = limit.arc.split()[:4]
    load = float(attribute(liberty.pin(liberty.cell(libraries[limit.corner], name), output), "max_capacitance"))

    conditions = corner(limit.corner)
    vdd = conditions.vdd
    function = logic.Expression(CELLS[name].functions[output])
    inputs = schematic.read(f"cells/{name}.spice").pins("INPUT")
    (side, sense), = logic.side_states(function, inputs, pin)
    rises = edge == "rise"
    falls_in = rises == (sense == "negative_unate")
    start, end = (vdd, 0) if falls_in else (0, vdd)
    ramp = BOUND * 1e-9 / 0.6
    netlist = Path(f"build/extracted/{name}.spice")
    (ports,) = re.findall(rf"(?im)^\.subckt\s+{name}\s+(.*)$", netlist.read_text())
    low, high = (0.2, 0.8) if rises else (0.8, 0.2)
    direction = "rise" if rises else "fall"
    lines = [f"* {name} {limit.arc} at {limit.corner}, {load} pF", *models(conditions), f".include {netlist.resolve()}",
             f"xcell {ports.lower()} {name}", f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
             f"v{pin.lower()} {pin.lower()} 0 pwl(0 {start:g} 1n {start:g} {1e-9 + ramp:.6g} {end:g})",
             *(f"v{other.lower()} {other.lower()} 0 {vdd * level:g}" for other, level in side.items()),
             f"cload {output.lower()} 0 {load}p", ".tran 5p 25n", ".control", "run",
             f"meas tran first when v({output.lower()})={low * vdd:g} {direction}=1",
             f"meas tran second when v({output.lower()})={high * vdd:g} {direction}=1",
             "let transition = second - first", "echo @limit", "print transition", "quit", ".endc", ".end", ""]
    printed = blocks(simulate(tmp_path, "limit", "\n".join(lines)), "limit")["limit"]
    assert abs(printed["transition"] / (BOUND * 1e-9) - 1) <= 0.05, f"{printed['transition'] * 1e9:.4f} ns at {load} pF"


# WHERE THE CHARGE GOES
def energy_points(name, slew=SLEW_NS, work="build/test_hand_checks"):
    """{input edge: datasheet point with its split} of every arc of one of our cells at the typical corner."""
    from cistack.datasheet import collect, measure

    subject = collect.ours(name)
    return {job.name: measure.point(job) for job in measure.arcs(subject, corner("typ_1p20V_25C"), f"{work}/{name}", slew=slew)}


def test_inverter_output_node_charge_matches_junctions_overlaps_and_wiring():
    """INV_X1's output node part on both edges, against the plates of the extracted netlist and the PSP card."""
    _, _, conditions = library()
    vdd = conditions.vdd
    _, devices, wiring = extracted()
    found = capacitors(devices, wiring, corner_factors(conditions.process), vdd)
    points = energy_points(CELL)

    # A rising output fills every plate on Y whose far side is not VDD; a falling one fills those on VDD's side
    rising = plate_charge([c for c in found if "vdd" not in c[:2]], {"y": vdd, "a": -vdd}, {"y"})
    falling = -plate_charge([c for c in found if "vdd" in c[:2]], {"y": -vdd, "a": vdd}, {"y"})
    for arc, estimate in (("A.fall", rising), ("A.rise", falling)):
        measured = points[arc].split.output
        assert abs(measured / estimate - 1) <= 0.15, f"{arc}: output node {measured * 1e15:.4f} fC, hand {estimate * 1e15:.4f} fC"
    assert points["A.fall"].split.load == pytest.approx(LOAD_PF * 1e-12 * vdd, rel=1e-4)


def test_inverter_gate_coupling_matches_the_plates_and_channel_at_vdd():
    """VDD's side of the input's plates, and the source's half of the PMOS channel as it turns on."""
    _, _, conditions = library()
    vdd = conditions.vdd
    _, devices, wiring = extracted()
    factors = corner_factors(conditions.process)
    found = capacitors(devices, wiring, factors, vdd)
    plates = plate_charge([c for c in found if "vdd" in c[:2] and "y" not in c[:2]], {"a": -vdd}, {"vdd"})
    (pmos,) = [device for device in devices if device.model == "sg13_lv_pmos"]
    estimate = plates + channel(pmos, factors) * (vdd - THRESHOLD) / 2
    measured = energy_points(CELL)["A.fall"].split.coupling
    assert abs(measured / estimate - 1) <= 0.15, f"gate coupling {measured * 1e15:.4f} fC, hand {estimate * 1e15:.4f} fC"


def test_nand3_inner_nodes_match_their_plates_and_channels():
    """NAND3_X1 with C falling: n1 and n2 rise with Y to about VDD less a body-raised threshold."""
    netlist = Path("build/extracted/NAND3_X1.spice")
    _, _, conditions = library()
    vdd = conditions.vdd
    _, devices, wiring = extracted(netlist, "NAND3_X1")
    factors = corner_factors(conditions.process)
    rise = vdd - RAISED_THRESHOLD
    plates = plate_charge([c for c in capacitors(devices, wiring, factors, vdd) if "vdd" not in c[:2]],
                          {"y": vdd, "c": -vdd, "n1": rise, "n2": rise}, {"n1", "n2"})
    # The channels of A and B give up half their charge at each inner end as it rises, and C's whole channel
    # empties, half of it into n2
    channels = sum(channel(device, factors) / 2 * ((vdd - THRESHOLD) if device.gate == "c" else rise)
                   for device in devices if device.model == "sg13_lv_nmos" for end in (device.drain, device.source) if end in ("n1", "n2"))
    estimate = plates + channels
    measured = energy_points("NAND3_X1")["C.fall.A1.B1"].split.internal
    assert abs(measured / estimate - 1) <= 0.2, f"inner nodes {measured * 1e15:.4f} fC, hand {estimate * 1e15:.4f} fC"


def test_inverter_leakage_part_matches_our_liberty():
    """The held state after A falls, where the input's source at 0 V adds nothing to Liberty's leakage power."""
    top, cell, conditions = library()
    watt = unit(attribute(top, "leakage_power_unit"), "W")
    held = {attribute(group, "when").replace(" ", ""): float(attribute(group, "value")) * watt for group in cell.get_groups("leakage_power")}
    expected = held["!A"] / conditions.vdd * 10e-6
    measured = energy_points(CELL)["A.fall"].split.leakage
    assert abs(measured / expected - 1) <= 0.02, f"leakage part {measured * 1e15:.4f} fC, Liberty {expected * 1e15:.4f} fC"


def test_inverter_short_circuit_matches_the_growth_of_the_supply_charge(tmp_path):
    """With a slow ramp on A the falling output's supply charge grows by the current through both devices; the
    plain characteriser's runs, with no probe, give that growth."""
    from cistack.characterise import arc

    conditions = corner("typ_1p20V_25C")
    ports = tuple(open(NETLIST).read().split(".subckt INV_X1 ", 1)[1].splitlines()[0].split())
    slow = SLEWS[-1]
    energies = {}
    for slew in (SLEWS[0], slow):
        job = arc.Arc(CELL, conditions, "A", "Y", 1, 0, (), ports, str(NETLIST), str(tmp_path / str(slew)), (LOAD_PF,), (slew,))
        table = arc.Table(loads=job.loads)
        arc.stage(job, arc.first_column(job), table, "plain")
        energies[slew] = table.energy[0][0]
    grown = (energies[slow] - energies[SLEWS[0]]) / conditions.vdd
    measured = energy_points(CELL, slew=slow, work="build/test_hand_checks/slow")["A.rise"].split.short
    assert abs(measured / grown - 1) <= 0.15, f"short-circuit {measured * 1e15:.4f} fC, growth of the supply charge {grown * 1e15:.4f} fC"


# LOW-LEAKAGE BENCH
def test_leakage_bench_matches_the_off_currents(tmp_path):
    """A plain inverter, both devices 0.30/0.13 um, at tt, 1.2 V, 125 C, against the plan's table of off currents."""
    from cistack import lowleak, schematic
    from cistack.characterise import Corner

    cell = tmp_path / "INV_HAND.spice"
    cell.write_text("* INV_HAND: inverter at the width of the table of off currents\n"
                    ".subckt INV_HAND Y A VDD VSS\n*.PININFO Y:O A:I VDD:B VSS:B\n"
                    "XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1\n"
                    "XP0 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1\n.ends INV_HAND\n")
    source = schematic.read(cell)
    conditions = Corner("hand", "tt", 1.2, 125)
    deck = lowleak.deck([("inv_hand", "INV_HAND", source.ports, source.pins("INPUT"))], [f".include {cell}", *models(conditions)])
    mean, worst, states = lowleak.read(simulate(tmp_path / "run", "leakage", deck), {"inv_hand": 2}, "hand")["inv_hand"]

    # The hand figure is VDD times the off drain current of the one device that is off: the NMOS with A low
    # (378 pA) and the PMOS with A high (754 pA), both at W = 0.30 um, VDS = 1.2 V, tt, 125 C. It leaves out
    # the gate leakage of the device that is on. Single-device operating points at this corner put that at
    # 5.7 pA (PMOS) and 8.9 pA (NMOS), 1.5 % and 1.2 % of the off currents, so 3 % holds it and the table's
    # rounding.
    off = {0: 378e-12, 1: 754e-12}
    hand = {level: current * conditions.vdd for level, current in off.items()}
    assert len(states) == 2
    for level, watts in hand.items():
        assert abs(states[level] / watts - 1) <= 0.03, f"A={level}: bench {states[level] * 1e12:.1f} pW, hand {watts * 1e12:.1f} pW"
    figure = (hand[0] + hand[1]) / 2
    assert abs(mean / figure - 1) <= 0.03, f"mean: bench {mean * 1e12:.1f} pW, hand {figure * 1e12:.1f} pW"
    assert abs(worst / hand[1] - 1) <= 0.03, f"worst: bench {worst * 1e12:.1f} pW, hand {hand[1] * 1e12:.1f} pW"
