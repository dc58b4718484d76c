import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from cistack import logic
from cistack.characterise import CharacteriseError, arc, leakage, models, spice
from cistack.characterise.arc import node
from cistack.datasheet import charge
from cistack.threshold import ThresholdError, terminals

SLEW_NS = 0.0186          # the specify point: input transition
LOAD_PF = 0.010           # and output load
STEP = 0.01               # V, the DC sweep step of the threshold bench
TIE_LOADS_UA = (0.0, 1.0, 10.0)


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Subject:
    """One extracted cell to measure: ours or the kit's."""
    name: str
    ports: tuple
    inputs: tuple
    functions: tuple         # ((output, Liberty function), ...)
    netlist: str

    @property
    def outputs(self):
        return tuple(output for output, _ in self.functions)


@dataclass(frozen=True)
class Sweep:
    pin: str
    side: tuple              # ((input, level), ...)
    output: str

    @property
    def label(self):
        return f"{self.pin}, {logic.when(dict(self.side))}" if self.side else self.pin


# SIDE STATES
def renamed(sweep, pins):
    """The same sweep on a cell whose pins are named otherwise; pins maps ours to theirs."""
    return Sweep(pins[sweep.pin], tuple((pins[pin], level) for pin, level in sweep.side), pins[sweep.output])


def sweeps(subject):
    """Every pin in every side state that lets it switch an output."""
    found = []
    for output, text in subject.functions:
        function = logic.Expression(text)
        for pin in (pin for pin in subject.inputs if pin in function.names):
            for side, _ in logic.side_states(function, list(subject.inputs), pin):
                found.append(Sweep(pin, tuple(side.items()), output))
    return found


def switching(subject, sweep):
    """Refuse a side state under which the pin leaves the output where it is."""
    function = logic.Expression(dict(subject.functions)[sweep.output])
    side = dict(sweep.side)
    if function.value(side | {sweep.pin: 0}) == function.value(side | {sweep.pin: 1}):
        raise DatasheetError(f"{subject.name}: {sweep.pin} does not switch {sweep.output} when {logic.when(side)}")
    return sweep


# TRANSFER CURVES
def transfer_deck(subject, found, corner):
    lines = [f"* {subject.name} transfer curves at {corner.name}", *models(corner), f".include {Path(subject.netlist).resolve()}",
             f"vvdd vdd 0 {corner.vdd:g}", "vsweep sweep 0 0"]
    for number, sweep in enumerate(found):
        try:
            nodes = terminals(subject.ports, sweep.pin, sweep.side, sweep.output, f"out{number}", subject.name)
        except ThresholdError as error:
            raise DatasheetError(str(error)) from None
        lines.append(f"x{number} {' '.join(nodes)} {subject.name}")
    vectors = " ".join(f"v(out{number})" for number in range(len(found)))
    lines += [f".dc vsweep 0 {corner.vdd:g} {STEP}", ".control", "run", f"wrdata transfer.txt {vectors}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_curves(path, count, vdd):
    """[(inputs, outputs)] for each of count sweeps from ngspice's wrdata table: a scale and a value column each."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise DatasheetError(f"{path}: no transfer curves written") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise DatasheetError(f"{path}: line {number} is not a row of numbers") from None
        if len(values) != 2 * count or not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}: line {number} holds {len(values)} values, not {2 * count}")
        rows.append(values)
    expected = round(vdd / STEP) + 1
    if len(rows) != expected:
        raise DatasheetError(f"{path}: {len(rows)} sweep points, not {expected}")
    return [([row[2 * number] for row in rows], [row[2 * number + 1] for row in rows]) for number in range(count)]


def threshold(inputs, outputs, vdd):
    """The input voltage at which the output first crosses VDD/2, interpolated between two sweep points."""
    half = vdd / 2
    for at in range(1, len(inputs)):
        low, high = outputs[at - 1] - half, outputs[at] - half
        if low == 0:
            return inputs[at - 1]
        if low * high < 0 or high == 0:
            return inputs[at - 1] + (inputs[at] - inputs[at - 1]) * low / (low - high)
    raise DatasheetError(f"the output never crosses {half:g} V")


def transfer(subject, corner, work):
    """{sweep: (threshold V, inputs, outputs)} from one DC run."""
    found = [switching(subject, sweep) for sweep in sweeps(subject)]
    folder = Path(work) / corner.name / subject.name / "transfer"
    (folder / "transfer.txt").unlink(missing_ok=True)
    spice.run(folder, "transfer", transfer_deck(subject, found, corner))
    curves = read_curves(folder / "transfer.txt", len(found), corner.vdd)
    result = {}
    for sweep, (inputs, outputs) in zip(found, curves):
        try:
            result[sweep] = (threshold(inputs, outputs, corner.vdd), inputs, outputs)
        except DatasheetError as error:
            raise DatasheetError(f"{subject.name} {sweep.label} at {corner.name}: {error}") from None
    return result


def extremes(values):
    """(lowest, highest) of {label: threshold}, each as (label, volts); of equal values the first is kept."""
    items = list(values.items())
    if not items:
        raise DatasheetError("no thresholds to judge")
    lowest, highest = items[0], items[0]
    for item in items[1:]:
        if item[1] < lowest[1]:
            lowest = item
        if item[1] > highest[1]:
            highest = item
    return lowest, highest


# ONE TIMING POINT
@dataclass(frozen=True)
class Point:
    delay: float             # s
    transition: float        # s
    energy: float            # J, leakage and the load's charge taken out
    charge: float            # C drawn from the input pin's source
    split: object = None     # charge.Split of the same run


def arcs(subject, corner, work, slew=SLEW_NS, load=LOAD_PF):
    """Both input edges of every sweep, each an arc of the characteriser at one table point."""
    found = []
    for sweep in sweeps(subject):
        function = logic.Expression(dict(subject.functions)[sweep.output])
        for edge in (1, 0):
            rises = function.value(dict(sweep.side) | {sweep.pin: edge})
            job = arc.Arc(subject.name, corner, sweep.pin, sweep.output, edge, rises, sweep.side, subject.ports,
                          str(subject.netlist), "", (load,), (slew,))
            found.append(replace(job, folder=str(Path(work) / corner.name / subject.name / f"{sweep.output}.{job.name}")))
    return found


def point(job):
    """The one table point of an arc, from the run that splits its supply charge."""
    values, split = charge.run(job)
    if any(value is None or not math.isfinite(value) for value in values):
        raise CharacteriseError(f"{job.folder}: {job.cell} {job.name} gave no complete point")
    return Point(*values, split)


def leakage_job(subject, corner, work):
    return leakage.Leakage(subject.name, corner, subject.inputs, subject.functions, subject.ports, str(subject.netlist),
                           str(Path(work) / corner.name / subject.name / "leakage"))


# TIE AND RAILS
def levels_deck(subject, corner):
    """Each output of a cell without inputs, loaded by a current towards the other rail."""
    lines = [f"* {subject.name} output levels at {corner.name}", *models(corner), f".include {Path(subject.netlist).resolve()}",
             f"xdut {' '.join(node(port) for port in subject.ports)} {subject.name}", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for output, function in subject.functions:
        # A high output sources the load current, a low one sinks it
        sink = logic.Expression(function).value({}) == 1
        ends = f"{node(output)} vss" if sink else f"vdd {node(output)}"
        lines.append(f"iload_{node(output)} {ends} 0")
    # A loaded cross-coupled pair has a second operating point with both devices off, so each op starts from the wanted levels
    lines.append(".nodeset " + " ".join(f"v({node(output)})={corner.vdd * logic.Expression(function).value({}):g}"
                                        for output, function in subject.functions))
    lines.append(".control")
    for number, microamps in enumerate(TIE_LOADS_UA):
        lines += [f"alter iload_{node(output)} = {microamps * 1e-6:g}" for output, _ in subject.functions]
        lines += ["op", f"echo @{number}", *(f"print v({node(output)})" for output, _ in subject.functions)]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def levels(subject, corner, work):
    """{(output, microamps): volts}"""
    folder = Path(work) / corner.name / subject.name / "levels"
    return read_levels(spice.run(folder, "levels", levels_deck(subject, corner)), subject.outputs, folder / "levels.log")


def read_levels(text, outputs, where):
    printed, current = {}, None
    for line in text.splitlines():
        if mark := re.match(r"^@(\d+)\s*$", line):
            current = printed.setdefault(int(mark.group(1)), {})
        elif current is not None and (value := re.match(r"^v\((\w+)\)\s*=\s*(\S+)\s*$", line)):
            try:
                current[value.group(1)] = float(value.group(2))
            except ValueError:
                raise DatasheetError(f"{where}: '{line.strip()}' is not a number") from None
    result = {}
    for number, microamps in enumerate(TIE_LOADS_UA):
        for output in outputs:
            volts = printed.get(number, {}).get(node(output))
            if volts is None or not math.isfinite(volts):
                raise DatasheetError(f"{where}: no level of {output} at {microamps:g} uA")
            result[output, microamps] = volts
    return result


def rail_current(subject, corner, work):
    """DC current from VDD to VSS through a cell with rails only, in A."""
    folder = Path(work) / corner.name / subject.name / "rails"
    deck = [f"* {subject.name} rail current at {corner.name}", *models(corner), f".include {Path(subject.netlist).resolve()}",
            f"xdut {' '.join(node(port) for port in subject.ports)} {subject.name}", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0",
            ".control", "op", "echo @rails", "let supply = -i(vvdd)", "print supply", "quit", ".endc", ".end", ""]
    found = spice.blocks(spice.run(folder, "rails", "\n".join(deck)), folder / "rails.log")
    if "supply" not in found.get("rails", {}):
        raise DatasheetError(f"{folder}/rails.log: no supply current printed")
    return found["rails"]["supply"]
