from dataclasses import dataclass
from pathlib import Path

from cistack import logic
from cistack.characterise import CharacteriseError, models, spice
from cistack.characterise.arc import node

HELD = 0.1                # share of VDD that a held output may stand from its rail


@dataclass(frozen=True)
class Leakage:
    """Every input state of one cell at one corner, each an operating point of one ngspice process."""
    cell: str
    corner: object
    inputs: tuple
    functions: tuple         # ((output, Liberty function), ...)
    ports: tuple
    netlist: str
    folder: str


def deck(job):
    vdd = job.corner.vdd
    lines = [f"* {job.cell} leakage at {job.corner.name}", *models(job.corner), f".include {Path(job.netlist).resolve()}",
             f"xdut {' '.join(node(port) for port in job.ports)} {job.cell}", f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{node(pin)} {node(pin)} 0 0" for pin in job.inputs]
    lines += [".control"]
    for number, state in enumerate(logic.states(job.inputs)):
        sources = [("vdd", vdd)] + [(node(pin), vdd * level) for pin, level in state.items()]
        lines += [f"alter v{node(pin)} = {vdd * level:g}" for pin, level in state.items()]
        lines += ["op", f"let power = -({' + '.join(f'{volts:g} * i(v{name})' for name, volts in sources)})",
                  *(f"let out_{node(output)} = v({node(output)})" for output, _ in job.functions), f"echo @{number}", "print power",
                  *(f"print out_{node(output)}" for output, _ in job.functions), "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def characterise(job):
    """[(state, watts)] in counting order."""
    text = spice.run(job.folder, "leakage", deck(job))
    if said := spice.errors(text):
        raise CharacteriseError(f"{job.folder}/leakage.log: {said[0]}")
    found = spice.blocks(text, Path(job.folder) / "leakage.log")
    results = []
    for number, state in enumerate(logic.states(job.inputs)):
        values = found.get(str(number), {})
        if "power" not in values:
            raise CharacteriseError(f"{job.folder}/leakage.log: state {logic.when(state)} gave no power")
        for output, function in job.functions:
            wanted = logic.Expression(function).value(state) * job.corner.vdd
            volts = values.get(f"out_{node(output)}")
            if volts is None or abs(volts - wanted) > HELD * job.corner.vdd:
                raise CharacteriseError(f"{job.folder}/leakage.log: in state {logic.when(state)} {output} stands at {volts} V, not {wanted:g} V")
        results.append((state, values["power"]))
    return results
