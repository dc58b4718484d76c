from dataclasses import dataclass, field
from pathlib import Path

from cistack.characterise import LOADS, SLEW_SPAN, SLEWS, CharacteriseError, models, spice

LEAD = 10e-12             # input held before its ramp
SETTLED = 0.01            # share of VDD left to go at the stop time
ROUNDS = 4                # reruns of the points that missed, after the planned runs
STEPS_PER_EDGE = 5        # maximum step is this share of the faster edge
FIRST_GUESS_OHMS = 100    # low drive resistance, so the first column's steps are short enough
SLOW_OHMS = 40e3          # high drive resistance, so the first column's stop time is long enough
OPTIONS = ".option method=gear reltol=1e-4"


@dataclass(frozen=True)
class Arc:
    """One input edge of one pin in one side state: the job for one process, which runs its whole table."""
    cell: str
    corner: object
    pin: str
    output: str
    edge: int                # 1: the input rises
    rises: int               # 1: the output rises
    side: tuple              # ((input, level), ...)
    ports: tuple
    netlist: str
    folder: str
    loads: tuple = LOADS     # pF, scaled with the cell's drive
    slews: tuple = SLEWS     # ns

    @property
    def name(self):
        state = "".join(f".{pin}{level}" for pin, level in self.side)
        return f"{self.pin}.{'rise' if self.edge else 'fall'}{state}"


@dataclass
class Plan:
    slew: int
    load: int
    step: float
    stop: float


@dataclass
class Table:
    """Seconds, seconds, joules and coulombs, indexed [slew][load]."""
    delay: list = field(default_factory=lambda: empty())
    transition: list = field(default_factory=lambda: empty())
    energy: list = field(default_factory=lambda: empty())
    charge: list = field(default_factory=lambda: empty())
    loads: tuple = LOADS
    points: int = 0
    runs: int = 0


def empty():
    return [[None] * len(LOADS) for _ in SLEWS]


def ramp(slew_index, slews=SLEWS):
    return slews[slew_index] * 1e-9 / SLEW_SPAN


def node(port):
    return port.lower()


def deck(arc, plans, circuit=None, before=(), after=()):
    """The arc's bench and one run a plan; circuit replaces the included netlist, and before and after go round each tran."""
    vdd = arc.corner.vdd
    out, pin = node(arc.output), node(arc.pin)
    start, end = (0, vdd) if arc.edge else (vdd, 0)
    placed = circuit or [f".include {Path(arc.netlist).resolve()}", f"xdut {' '.join(node(port) for port in arc.ports)} {arc.cell}"]
    lines = [f"* {arc.cell} {arc.name} to {arc.output} at {arc.corner.name}", *models(arc.corner), *placed,
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"v{pin} {pin} 0 pwl(0 {start:g} {LEAD:g} {start:g} {LEAD + ramp(0, arc.slews):g} {end:g})"]
    lines += [f"v{node(name)} {node(name)} 0 {vdd * level:g}" for name, level in arc.side]
    lines += [f"cload {out} 0 {arc.loads[0]}p", OPTIONS, ".control"]

    direction = "rise" if arc.rises else "fall"
    first, second = (0.2, 0.8) if arc.rises else (0.8, 0.2)
    for plan in plans:
        stop, last = plan.stop, plan.stop - plan.step / 2
        lines += [
            f"alter @v{pin}[pwl] = [ 0 {start:g} {LEAD:g} {start:g} {LEAD + ramp(plan.slew, arc.slews):.6g} {end:g} ]",
            f"alter cload = {arc.loads[plan.load] * 1e-12:g}",
            *before,
            f"tran {plan.step:.4g} {stop:.6g} 0 {plan.step:.4g}",
            f"meas tran out50 when v({out})={0.5 * vdd:.6g} {direction}=1",
            f"meas tran outa when v({out})={first * vdd:.6g} {direction}=1",
            f"meas tran outb when v({out})={second * vdd:.6g} {direction}=1",
            f"meas tran qvdd integ i(vvdd) from=0 to={stop:.6g}",
            f"meas tran qpin integ i(v{pin}) from=0 to={stop:.6g}",
            f"meas tran ibefore find i(vvdd) at={LEAD / 2:g}",
            f"meas tran iafter find i(vvdd) at={last:.6g}",
            f"meas tran vbefore find v({out}) at={LEAD / 2:g}",
            f"meas tran vafter find v({out}) at={last:.6g}",
            f"echo @{plan.slew}.{plan.load}",
            *(f"print {name}" for name in ("out50", "outa", "outb", "qvdd", "qpin", "ibefore", "iafter", "vbefore", "vafter")),
            *after,
            "destroy all",
        ]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def judge(arc, plan, values):
    """(delay, transition, energy, charge) of one point, or the plan to run it again."""
    vdd, load = arc.corner.vdd, arc.loads[plan.load] * 1e-12
    names = ("out50", "outa", "outb", "qvdd", "qpin", "ibefore", "iafter", "vbefore", "vafter")
    target = vdd if arc.rises else 0.0
    longer = Plan(plan.slew, plan.load, plan.step, LEAD + 2 * (plan.stop - LEAD))
    if any(name not in values for name in names) or abs(values["vafter"] - target) > SETTLED * vdd:
        return None, longer
    transition = abs(values["outb"] - values["outa"])
    faster = min(arc.slews[plan.slew] * 1e-9, transition)
    if plan.step > faster / STEPS_PER_EDGE * 1.001:
        return None, Plan(plan.slew, plan.load, faster / STEPS_PER_EDGE, plan.stop)

    middle = values["out50"]
    supplied = -values["qvdd"]
    leaked = -(values["ibefore"] * middle + values["iafter"] * (plan.stop - middle))
    energy = vdd * (supplied - leaked)
    if arc.rises:
        energy -= load * vdd * (values["vafter"] - values["vbefore"])
    delay = middle - (LEAD + ramp(plan.slew, arc.slews) / 2)
    return (delay, transition, energy, -values["qpin"]), None


def first_column(arc):
    """Slew index 0 at every load, with short steps and long stop times, to measure the cell's own edges."""
    plans = []
    for load in range(len(arc.loads)):
        farads = arc.loads[load] * 1e-12
        guess = 1e-12 + farads * FIRST_GUESS_OHMS
        step = min(arc.slews[0] * 1e-9, guess) / STEPS_PER_EDGE
        plans.append(Plan(0, load, step, LEAD + ramp(0, arc.slews) + 1e-9 + farads * SLOW_OHMS))
    return plans


def other_columns(table):
    """The other slews, with steps and stop times from the first column's output edges."""
    plans = []
    for slew in range(1, len(SLEWS)):
        for load in range(len(table.loads)):
            edge = table.transition[0][load]
            step = min(SLEWS[slew] * 1e-9, edge) / STEPS_PER_EDGE
            plans.append(Plan(slew, load, step, LEAD + ramp(slew) + 8 * edge + 50e-12))
    return plans


def simulate(arc, plans, table, stem, bench=deck, verdict=judge):
    """Run the plans in one ngspice process; return those to run again. bench writes the deck and verdict reads each point."""
    text = spice.run(arc.folder, stem, bench(arc, plans))
    table.runs += 1
    found = spice.blocks(text, Path(arc.folder) / f"{stem}.log")
    again = []
    for plan in plans:
        result, retry = verdict(arc, plan, found.get(f"{plan.slew}.{plan.load}", {}))
        if retry:
            again.append(retry)
            continue
        table.points += 1
        for name, value in zip(("delay", "transition", "energy", "charge"), result):
            getattr(table, name)[plan.slew][plan.load] = value
    return again, text


def stage(arc, plans, table, name, bench=deck, verdict=judge):
    for attempt in range(ROUNDS + 1):
        plans, text = simulate(arc, plans, table, f"{name}{attempt}", bench, verdict)
        if not plans:
            return
    missed = ", ".join(f"slew {arc.slews[plan.slew]} ns load {arc.loads[plan.load]} pF" for plan in plans[:3])
    said = "; ".join(spice.errors(text)[:2])
    raise CharacteriseError(f"{arc.folder}: {arc.cell} {arc.name} still missed after {ROUNDS} reruns at {missed}"
                            + (f" ({said})" if said else ""))


def characterise(arc):
    table = Table(loads=arc.loads)
    stage(arc, first_column(arc), table, "first")
    stage(arc, other_columns(table), table, "rest")
    return table
