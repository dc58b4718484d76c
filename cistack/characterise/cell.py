import re
import time
from dataclasses import replace
from pathlib import Path

from cistack import logic
from cistack import schematic as schematics
from cistack.cells import CELLS
from cistack.characterise import CharacteriseError, arc, flop, leakage, liberty, loads
from cistack.characterise.liberty import CellData, Output, Timing


def ports_of(netlist, name):
    try:
        text = Path(netlist).read_text()
    except OSError:
        raise CharacteriseError(f"{netlist}: missing; run 'signoff extract signoff/cistack.toml {name}' first") from None
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not match:
        raise CharacteriseError(f"{netlist}: no .subckt {name}")
    return tuple(match.group(1).split())


def area_of(lef, name):
    try:
        match = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text())
    except OSError:
        raise CharacteriseError(f"{lef}: missing; the cell's LEF gives its area") from None
    if not match:
        raise CharacteriseError(f"{lef}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


def pins(name):
    """(ports, inputs, outputs) in the schematic's order."""
    source = schematics.read(Path("cells") / f"{name}.spice")
    return tuple(source.ports), tuple(source.pins("INPUT")), tuple(source.pins("OUTPUT"))


def jobs(name, corner, netlists, work):
    """The arcs and the leakage job of one cell at one corner, in a fixed order."""
    table = CELLS[name]
    schematic_ports, inputs, outputs = pins(name)
    netlist = Path(netlists) / f"{name}.spice"
    ports = ports_of(netlist, name)
    if sorted(ports) != sorted(schematic_ports):
        raise CharacteriseError(f"{netlist}: ports {' '.join(ports)} differ from the schematic's {' '.join(schematic_ports)}")
    if sorted(outputs) != sorted(table.functions):
        raise CharacteriseError(f"{name}: the schematic's outputs {' '.join(outputs)} are not the cell table's {' '.join(table.functions)}")
    folder = Path(work) / corner.name / name
    index = loads(table.drive)
    if table.sequential:
        return flop.jobs(name, corner, table.clock, table.next_state, outputs[0], ports, netlist, folder, index)
    found = []
    for output in outputs:
        function = logic.Expression(table.functions[output])
        for pin in (pin for pin in inputs if pin in function.names):
            for side, _ in logic.side_states(function, list(inputs), pin):
                for edge in (1, 0):
                    rises = function.value(side | {pin: edge})
                    job = arc.Arc(name, corner, pin, output, edge, rises, tuple(side.items()), ports, str(netlist), "", index)
                    found.append(replace(job, folder=str(folder / f"{output}.{job.name}")))
    if outputs:
        found.append(leakage.Leakage(name, corner, inputs, tuple((output, table.functions[output]) for output in outputs),
                                     ports, str(netlist), str(folder / "leakage")))
    return found


def run(job):
    started = time.monotonic()
    try:
        if isinstance(job, flop.Flop):
            result = flop.characterise(job)
        else:
            result = arc.characterise(job) if isinstance(job, arc.Arc) else leakage.characterise(job)
    except CharacteriseError as error:
        return job, None, str(error), time.monotonic() - started
    return job, result, None, time.monotonic() - started


def assemble(name, inputs, functions, corner, results, area):
    """The Liberty data of one cell at one corner from its finished jobs."""
    if CELLS[name].sequential:
        return flop.assemble(CELLS[name], name, corner, results, area)
    data = CellData(name, area)
    arcs = [(job, result) for job, result in results if isinstance(job, arc.Arc)]
    inputs = list(inputs)
    for output, text in functions.items():
        function, entry = logic.Expression(text), Output(output, text)
        for pin in (pin for pin in inputs if pin in function.names):
            sides = logic.side_states(function, inputs, pin)
            states = []
            for side, sense in sides:
                timing = Timing(pin, sense, side if len(sides) > 1 else None)
                for job, result in arcs:
                    if job.output == output and job.pin == pin and dict(job.side) == side:
                        setattr(timing, "rise" if job.rises else "fall", result)
                if timing.rise is None or timing.fall is None:
                    raise CharacteriseError(f"{name}: no {'rise' if timing.rise is None else 'fall'} of {output} from {pin}"
                                            f" when {logic.when(side)}")
                states.append(timing)
            if len(states) > 1:
                states.append(liberty.default_timing(states))
            entry.timings += states
        if entry.timings:
            entry.limit = liberty.output_limit(liberty.curves(entry, corner.name))
        data.outputs.append(entry)

    for pin in inputs:
        charges = {edge: [abs(result.charge[0][0]) for job, result in arcs if job.pin == pin and job.edge == edge] for edge in (1, 0)}
        if not all(charges.values()):
            raise CharacteriseError(f"{name}: no run of {pin} gives its capacitance")
        data.inputs[pin] = tuple(sum(found) / len(found) / corner.vdd for found in charges.values())
    for job, result in results:
        if isinstance(job, leakage.Leakage):
            data.leakage = result
    return data


def share_limits(corners):
    """Each output's least limit over the corners, written into every corner's data; corners are CellData of one cell."""
    if corners and isinstance(corners[0], liberty.FlopData):
        least = min((data.limit for data in corners), key=lambda limit: limit.load)
        for data in corners:
            data.limit = least
        return corners
    names = {output.name for data in corners for output in data.outputs if output.limit}
    for name in sorted(names):
        outputs = [output for data in corners for output in data.outputs if output.name == name]
        if any(output.limit is None for output in outputs):
            raise CharacteriseError(f"{corners[0].name} {name}: a corner has no limit for this output")
        least = min((output.limit for output in outputs), key=lambda limit: limit.load)
        for output in outputs:
            output.limit = least
    return corners
