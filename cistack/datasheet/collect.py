import multiprocessing
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from cistack import block, kit, logic
from cistack import schematic as schematics
from cistack.cells import CELLS
from cistack.characterise import CharacteriseError, corners, leakage
from cistack.characterise import liberty
from cistack.characterise.cell import ports_of
from cistack.datasheet import measure
from cistack.datasheet.measure import DatasheetError, Subject, Sweep

NETLISTS = "build/extracted"
RAILS = ("VDD", "VSS")
# The figures follow these sources; a page names the last commit that changed any of them
SOURCES = ("cells", "cistack", "lib", "signoff/kit.toml", "signoff/cistack.limits.toml")


def commit():
    try:
        last = subprocess.run(["git", "log", "-1", "--format=%H", "--", *SOURCES], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git can't name the commit of the sources ({error})") from None
    if not last:
        raise DatasheetError("git finds no commit of the sources")
    return last[:12] + (" with uncommitted changes" if changed else "")


def kit_liberty(corner_name):
    return kit.root() / kit.STDCELL_LIBERTY / f"sg13g2_stdcell_{corner_name}.lib"


def kit_lef():
    return kit.root() / kit.STDCELL_LEF


# SUBJECTS
def ours(name, netlists=NETLISTS):
    netlist = Path(netlists) / f"{name}.spice"
    source = schematics.read(Path("cells") / f"{name}.spice")
    return Subject(name, ports_of(netlist, name), tuple(source.pins("INPUT")), tuple(CELLS[name].functions.items()), str(netlist))


def theirs(name, library, netlists=NETLISTS):
    """The kit cell's subject: ports from its extracted netlist, directions and functions from the kit's Liberty."""
    netlist = Path(netlists) / f"{name}.spice"
    ports = ports_of(netlist, name)
    found = {pin: (direction, function) for pin, direction, function, _ in liberty.pins(liberty.cell(library, name))}
    missing = [port for port in ports if port not in RAILS and port not in found]
    if missing:
        raise DatasheetError(f"{name}: the kit's Liberty has no pin {' '.join(missing)}")
    inputs = tuple(port for port in ports if port not in RAILS and found[port][0] == "input")
    outputs = tuple((port, found[port][1]) for port in ports if port not in RAILS and found[port][0] == "output")
    if any(function is None for _, function in outputs):
        raise DatasheetError(f"{name}: an output of the kit's Liberty has no function")
    return Subject(name, ports, inputs, outputs, str(netlist))


def subjects(names):
    """Our subjects and the kit's, and for each of ours its kit cell and pin pairing; flip-flops take no part."""
    mine = [ours(name) for name in names if not CELLS[name].sequential]
    kits = sorted({CELLS[subject.name].kit or CELLS[subject.name].context for subject in mine
                   if CELLS[subject.name].kit or CELLS[subject.name].context})
    library = liberty.read(kit_liberty(corners()[0].name)) if kits else None
    found = {name: theirs(name, library) for name in kits}
    pairs = {subject.name: (CELLS[subject.name].kit, pairing(subject, found[CELLS[subject.name].kit]))
             for subject in mine if CELLS[subject.name].kit}
    return mine, list(found.values()), pairs


def pairing(mine, other):
    """{our pin: the kit's pin}, inputs and outputs in port order, refused unless the functions agree in every state."""
    if len(mine.inputs) != len(other.inputs) or len(mine.outputs) != len(other.outputs):
        raise DatasheetError(f"{mine.name} and {other.name} have different pin counts")
    pins = dict(zip(mine.inputs + mine.outputs, other.inputs + other.outputs))
    theirs_by_output = dict(other.functions)
    for output, text in mine.functions:
        function, counterpart = logic.Expression(text), logic.Expression(theirs_by_output[pins[output]])
        for state in logic.states(mine.inputs):
            if function.value(state) != counterpart.value({pins[pin]: level for pin, level in state.items()}):
                raise DatasheetError(f"{mine.name} and {other.name} differ in {output} when {logic.when(state)}")
    return pins


# RUNS
@dataclass
class Figures:
    """Everything measured on one subject at one corner."""
    transfer: dict = field(default_factory=dict)     # sweep: (threshold, inputs, outputs)
    points: dict = field(default_factory=dict)       # (sweep, input edge): measure.Point
    leakage: list = field(default_factory=list)      # [(state, watts)]
    levels: dict = field(default_factory=dict)       # (output, uA): volts
    rails: float = None                              # A


def job_list(subjects, work):
    """(subject, corner, kind, argument) for every run, in a fixed order."""
    found = []
    for corner in corners():
        for subject in subjects:
            if subject.inputs:
                found.append((subject.name, corner, "transfer", subject))
                found += [(subject.name, corner, "point", job) for job in measure.arcs(subject, corner, work)]
                found.append((subject.name, corner, "leakage", measure.leakage_job(subject, corner, work)))
            elif subject.functions:
                found.append((subject.name, corner, "levels", subject))
            else:
                found.append((subject.name, corner, "rails", subject))
    return found


def run(entry, work):
    name, corner, kind, argument = entry
    try:
        if kind == "transfer":
            return measure.transfer(argument, corner, work), None
        if kind == "point":
            return measure.point(argument), None
        if kind == "leakage":
            return leakage.characterise(argument), None
        if kind == "levels":
            return measure.levels(argument, corner, work), None
        return measure.rail_current(argument, corner, work), None
    except (DatasheetError, CharacteriseError) as error:
        return None, f"{name} {kind} at {corner.name}: {error}"


def _run(packed):
    return run(*packed)


def collect(subjects, work, cores):
    """{(subject name, corner name): Figures}"""
    entries = job_list(subjects, work)
    with multiprocessing.get_context("fork").Pool(cores) as pool:
        done = pool.map(_run, [(entry, work) for entry in entries], chunksize=1)
    failed = [error for _, error in done if error]
    if failed:
        raise DatasheetError("\n".join(failed))
    found = {}
    for (name, corner, kind, argument), (result, _) in zip(entries, done):
        figures = found.setdefault((name, corner.name), Figures())
        if kind == "transfer":
            figures.transfer = result
        elif kind == "point":
            sweep = Sweep(argument.pin, argument.side, argument.output)
            figures.points[sweep, argument.edge] = result
        elif kind == "leakage":
            figures.leakage = result
        elif kind == "levels":
            figures.levels = result
        else:
            figures.rails = result
    return found


# SIZES
def lef_size(path, macro):
    """(width, height) in um of one MACRO of a LEF file."""
    try:
        found = block.read_lef([path])
    except block.BlockError as error:
        raise DatasheetError(str(error)) from None
    if macro not in found:
        raise DatasheetError(f"{path}: no MACRO {macro}")
    return found[macro].width, found[macro].height
