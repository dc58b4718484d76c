import math
import re
from dataclasses import dataclass
from pathlib import Path

from cistack import schematic as schematics
from cistack.characterise import CharacteriseError, spice
from cistack.characterise import arc as arcs
from cistack.characterise.arc import node

# Each transition is followed by ten 1 us clock cycles in its new state, an output activity of 0.1
CYCLE = 1e-6
ACTIVITY = 0.1
INTERVAL = CYCLE / ACTIVITY

# PSP reports ids positive from its inner drain, which sdint gives; the PMOS sign is the model's ctype
KINDS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
RAILS = ("vdd", "vss")
TERMINALS = ("d", "g", "s", "b")
PARTS = ("load", "output", "internal", "short", "coupling", "leakage")
CLOSURE = 0.03            # share of the total that the dynamic parts may miss
RISE = 0.05               # share of VDD by which a node must rise to count as charged from VDD
SHORT_WINDOW = re.compile(r"error: measure\s+(out50|outa|outb)\s+when\(WHEN\) : out of interval", re.I)
MEASURED = ("out50", "outa", "outb", "qvdd", "qpin", "ibefore", "iafter", "vbefore", "vafter")


class ChargeError(CharacteriseError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple              # drain, gate, source, bulk, as testbench nodes
    parameters: str

    @property
    def kind(self):
        return KINDS[self.model]

    def channel(self):
        """Vectors of PSP's channel current, of the end it runs from, and of the drain and source junction capacitance."""
        inner = f"@n.{self.name}.n{self.model}"
        return f"{inner}[ids]", f"{inner}[sdint]", f"{inner}[cjd]", f"{inner}[cjs]"

    def probe(self, terminal):
        return f"i(vprobe_{self.name}_{terminal})"


@dataclass(frozen=True)
class Capacitor:
    name: str
    nets: tuple
    value: str

    def current(self):
        return f"@{self.name}[i]"


@dataclass(frozen=True)
class Circuit:
    """An extracted cell laid out flat in the testbench, every device terminal behind a probe of 0 V."""
    cell: str
    ports: tuple
    devices: tuple
    capacitors: tuple

    def lines(self):
        found = []
        for device in self.devices:
            inner = [f"t_{device.name}_{terminal}" for terminal in TERMINALS]
            found += [f"vprobe_{device.name}_{terminal} {net} {end} 0" for terminal, net, end in zip(TERMINALS, device.nets, inner)]
            found.append(f"{device.name} {' '.join(inner)} {device.model} {device.parameters}")
        found += [f"{capacitor.name} {' '.join(capacitor.nets)} {capacitor.value}" for capacitor in self.capacitors]
        return found

    def nets(self):
        return sorted({net for device in self.devices for net in device.nets} - set(RAILS))

    def vectors(self):
        names = [f"v({net})" for net in self.nets()]
        for device in self.devices:
            names += [device.probe(terminal) for terminal in TERMINALS] + list(device.channel())
        return names + [capacitor.current() for capacitor in self.capacitors]


# NETLIST
def read(path, cell):
    """The devices and wiring capacitors of a flat extracted netlist, with the testbench's node names."""
    ports, elements = schematics.flat_elements(path, cell, ChargeError)
    devices, capacitors = [], []
    for where, words, line in elements:
        head = words[0].lower()
        if head[0] == "x":
            devices.append(_device(words, ports, len(devices), where))
        elif head[0] == "c":
            if len(words) != 4:
                raise ChargeError(f"{where}: a capacitor needs two nets and a value")
            capacitors.append(Capacitor(f"cwire{len(capacitors)}", (_net(words[1], ports), _net(words[2], ports)), words[3]))
        else:
            raise ChargeError(f"{where}: can't read '{line}'")
    if not devices:
        raise ChargeError(f"{path}: {cell} has no devices")
    return Circuit(cell, ports, tuple(devices), tuple(capacitors))


def _net(name, ports):
    if name in ports:
        return node(name)
    return "n_" + re.sub(r"[^a-z0-9_]", "_", name.lower())


def _device(words, ports, number, where):
    nets = [word for word in words[1:] if "=" not in word]
    if len(nets) != 5:
        raise ChargeError(f"{where}: {words[0]} needs drain, gate, source, bulk and a model")
    model = nets[4]
    if model not in KINDS:
        raise ChargeError(f"{where}: no channel current is known for model '{model}'")
    parameters = " ".join(word for word in words[1:] if "=" in word)
    return Device(f"xd{number}", model, tuple(_net(net, ports) for net in nets[:4]), parameters)


# VECTORS
def read_vectors(path, names):
    """{name: [values]} from ngspice's wrdata table with one time column and a header of vector names."""
    try:
        rows = Path(path).read_text().splitlines()
    except OSError:
        raise ChargeError(f"{path}: no vectors written") from None
    wanted = ["time", *names]
    if not rows or rows[0].split() != wanted:
        raise ChargeError(f"{path}: the header is not the {len(wanted)} vectors asked for")
    columns = [[] for _ in wanted]
    for number, row in enumerate(rows[1:], 2):
        try:
            values = [float(word) for word in row.split()]
        except ValueError:
            raise ChargeError(f"{path}: line {number} is not a row of numbers") from None
        if len(values) != len(wanted) or not all(math.isfinite(value) for value in values):
            raise ChargeError(f"{path}: line {number} holds {len(values)} values, not {len(wanted)}")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if len(time) < 2 or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ChargeError(f"{path}: the time column does not run forward over two points or more")
    return dict(zip(wanted, columns))


def integral(time, values):
    return sum((values[at] + values[at + 1]) * (time[at + 1] - time[at]) for at in range(len(time) - 1)) / 2


def swept(values, voltage):
    """The charge of a capacitance that varies along the run, the sum of C dV."""
    return sum((values[at] + values[at + 1]) * (voltage[at + 1] - voltage[at]) for at in range(len(voltage) - 1)) / 2


# SPLIT
@dataclass(frozen=True)
class Split:
    """Charge drawn from VDD over one output edge, in C, by where it goes."""
    load: float              # the load's C·ΔV, on a rising output only
    output: float            # the output node's own capacitance
    internal: float          # the nodes inside the stacks and between stages
    short: float             # from VDD to VSS through both networks at once
    coupling: float          # exchanged with the gates through the capacitance at VDD, and pushed back through the channels
    leakage: float           # over the interval held in the new state
    total: float             # drawn over the edge, the leakage over the run's window taken out
    pin: float               # drawn from the input's source
    bounded: float = 0.0     # rising nodes' charge beyond what VDD let into their stage, left out of the node parts

    def parts(self):
        return {name: getattr(self, name) for name in PARTS}

    def dynamic(self):
        return sum(value for name, value in self.parts().items() if name != "leakage")

    def closure(self):
        """How far the parts, with the nodes' charge beyond VDD's inflow put back, miss the total, as a share of it."""
        if self.total == 0:
            raise ChargeError("a total of zero can't be split")
        return (self.dynamic() + self.bounded - self.total) / abs(self.total)

    def closes(self):
        return abs(self.closure()) <= CLOSURE


def largest(parts):
    """The name of the largest part; of equal ones the first."""
    if not parts:
        raise ChargeError("no parts to compare")
    found = None
    for name, value in parts.items():
        if value is None or not math.isfinite(value):
            raise ChargeError(f"part {name} is {value}, not a charge")
        if found is None or value > parts[found]:
            found = name
    return found


def stages(circuit):
    """{net: stage} for the nets that the channels join, rails apart."""
    parent = {net: net for net in circuit.nets()}

    def root(net):
        while parent[net] != net:
            net = parent[net]
        return net

    for device in circuit.devices:
        drain, _, source, _ = device.nets
        if drain in RAILS and source in RAILS:
            raise ChargeError(f"{circuit.cell}: {device.name} joins the two rails")
        if drain not in RAILS and source not in RAILS:
            parent[root(drain)] = root(source)
    return {net: root(net) for net in parent}


def added(total, values, sign=1):
    return [earlier + sign * value for earlier, value in zip(total, values)]


def split(circuit, vectors, values, output, inputs, rises, load, vdd, held):
    """The Split of one run from its vectors, the characteriser's measured values and the held supply current."""
    absent = [name for name in ("time", *circuit.vectors()) if name not in vectors]
    if absent:
        raise ChargeError(f"{circuit.cell}: no vector {absent[0]}")
    time = vectors["time"]
    zero = [0.0] * len(time)
    voltage = {net: vectors[f"v({net})"] for net in circuit.nets()}
    voltage["vdd"], voltage["vss"] = [vdd] * len(time), zero
    missing = [name for name in MEASURED if name not in values]
    if missing:
        raise ChargeError(f"{circuit.cell}: no measured {' '.join(missing)}")
    held_nets = set(RAILS) | {node(pin) for pin in inputs}
    out = node(output)
    if out not in voltage or out in held_nets:
        raise ChargeError(f"{circuit.cell}: {output} is not a driven net of the netlist")
    stage_of = stages(circuit)

    # CHARGE AT EACH NODE
    stored = {net: 0.0 for net in voltage if net not in held_nets}   # charge on the node's own capacitance
    tied = dict.fromkeys(stored, 0.0)       # of it, on capacitance whose far side is VDD
    lifted = dict.fromkeys(stored, 0.0)     # let in from VSS through a channel, which VDD never paid
    at_vdd = 0.0                            # displacement at VDD's own terminals
    pulled, pushed = {}, {}                 # channel current from VDD and into VSS, by stage
    for device in circuit.devices:
        ids, sdint, cjd, cjs = (vectors[name] for name in device.channel())
        channel = [device.kind * direction * current for direction, current in zip(sdint, ids)]
        drain, _, source, bulk = device.nets
        stage = stage_of[drain if drain not in RAILS else source]
        for terminal, net in zip(TERMINALS, device.nets):
            share = {"d": 1, "s": -1}.get(terminal, 0)
            displaced = integral(time, added(vectors[device.probe(terminal)], channel, -share))
            if net in stored:
                stored[net] += displaced
            elif net == "vdd":
                at_vdd += displaced
        for net, capacitance in ((drain, cjd), (source, cjs)):
            if bulk == "vdd" and net in tied:
                tied[net] += swept(capacitance, [v - b for v, b in zip(voltage[net], voltage[bulk])])
        for net, other, sign in ((drain, source, 1), (source, drain, -1)):
            if net == "vss" and other in lifted:
                lifted[other] += integral(time, [max(sign * flow, 0.0) for flow in channel])
            if net in RAILS:
                flows, along = (pulled, sign) if net == "vdd" else (pushed, -sign)
                flows[stage] = added(flows.get(stage, zero), channel, along)
    for capacitor in circuit.capacitors:
        moved = integral(time, vectors[capacitor.current()])
        for near, far, sign in ((capacitor.nets[0], capacitor.nets[1], 1), (capacitor.nets[1], capacitor.nets[0], -1)):
            if near in stored:
                stored[near] += sign * moved
                if far == "vdd":
                    tied[near] += sign * moved
            elif near == "vdd":
                at_vdd += sign * moved
    swing = values["vafter"] - values["vbefore"]
    stored[out] += load * swing

    # WHERE VDD'S CHANNEL CURRENT GOES
    # Charge that a node takes through the channels is VDD's where the node rose or ends high. A node that ends low
    # takes charge from VSS or from a falling neighbour (a pull-down node coupled to a falling output, say).
    # What VSS let in goes first to the nodes that end low, then comes off the inner nodes, because it reaches the
    # output through them. Within each stage the rising nodes keep no more than VDD let in, and the excess is kept
    # apart so that closure judges it.
    fed = {net for net in stored if voltage[net][-1] > vdd / 2 or voltage[net][-1] - voltage[net][0] > RISE * vdd}
    short = back = bounded = 0.0
    taken = {out: 0.0, "inner": 0.0}
    for stage in sorted(set(stage_of.values())):
        members = [net for net in stored if stage_of.get(net) == stage]
        current, sunk = pulled.get(stage, zero), pushed.get(stage, zero)
        through = integral(time, [min(max(a, 0.0), max(b, 0.0)) for a, b in zip(current, sunk)])
        short += through
        back += integral(time, [min(a, 0.0) for a in current])
        budget = integral(time, [max(a, 0.0) for a in current]) - through
        inner = sum(max(stored[net], 0.0) for net in members if net != out and net in fed)
        outer = sum(max(stored[net], 0.0) for net in members if net == out and net in fed)
        held_low = sum(max(stored[net], 0.0) for net in members if net not in fed)
        let_in = max(sum(lifted[net] for net in members) - held_low, 0.0)
        inner, let_in = max(inner - let_in, 0.0), max(let_in - inner, 0.0)
        outer = max(outer - let_in, 0.0)
        if inner + outer > budget:
            bounded += inner + outer - max(budget, 0.0)
            scale = max(budget, 0.0) / (inner + outer)
            inner, outer = inner * scale, outer * scale
        taken["inner"] += inner
        taken[out] += outer
    loaded = load * swing if rises else 0.0

    # The supply current at the end of the window can still carry a slow tail of the edge, so the held state's
    # own current stands for the leakage after the output's crossing
    middle = values["out50"]
    leaked = -values["ibefore"] * middle + held * (time[-1] - middle)
    inner_tied = sum(charge for net, charge in tied.items() if net != out)
    return Split(load=loaded, output=taken[out] - tied[out] - loaded, internal=taken["inner"] - inner_tied, short=short,
                 coupling=at_vdd + sum(tied.values()) + back, leakage=held * INTERVAL,
                 total=-values["qvdd"] - leaked, pin=-values["qpin"], bounded=bounded)


# RUN
def deck(job, circuit, plan, vectors):
    names = [f"v({node(job.output)})", "i(vvdd)", f"i(v{node(job.pin)})", *circuit.vectors()]
    level = job.corner.vdd if job.edge else 0
    after = [f"wrdata {vectors} {' '.join(names)}", f"alter @v{node(job.pin)}[pwl] = [ 0 {level:g} 1 {level:g} ]", "op",
             "echo @held", "let held = -i(vvdd)", "print held"]
    before = ["set wr_singlescale", "set wr_vecnames", f"save {' '.join(names)}"]
    return arcs.deck(job, [plan], circuit.lines(), before, after), names


def run(job):
    """(delay, transition, energy, charge) of the arc's one table point and the Split of the same run."""
    circuit = read(job.netlist, job.cell)
    plans = arcs.first_column(job)
    if len(plans) != 1:
        raise ChargeError(f"{job.cell} {job.name}: one load, not {len(plans)}")
    plan = plans[0]
    folder = Path(job.folder)
    for attempt in range(arcs.ROUNDS + 1):
        stem = f"charge{attempt}"
        path = folder / f"{stem}.txt"
        path.unlink(missing_ok=True)
        text, names = deck(job, circuit, plan, path.name)
        log = spice.run(folder, stem, text)
        # A measure that the window cut short leaves its value out, and judge plans a longer run for it
        if said := [line for line in spice.errors(log) if not SHORT_WINDOW.search(line)]:
            raise ChargeError(f"{folder / stem}.log: {said[0]}")
        found = spice.blocks(log, folder / f"{stem}.log")
        values = found.get(f"{plan.slew}.{plan.load}", {})
        result, retry = arcs.judge(job, plan, values)
        if retry:
            plan = retry
            continue
        if "held" not in found.get("held", {}):
            raise ChargeError(f"{folder / stem}.log: no held supply current printed")
        vectors = read_vectors(path, names)
        inputs = (job.pin, *(pin for pin, _ in job.side))
        parts = split(circuit, vectors, values, job.output, inputs, job.rises, job.loads[plan.load] * 1e-12, job.corner.vdd,
                      found["held"]["held"])
        delay, transition, _, drawn = result
        return (delay, transition, job.corner.vdd * (parts.total - parts.load), drawn), parts
    raise ChargeError(f"{folder}: {job.cell} {job.name} still missed after {arcs.ROUNDS} reruns")
