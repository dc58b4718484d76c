from dataclasses import dataclass, replace
from pathlib import Path

from cistack.characterise import CONSTRAINT_SLEWS, SLEWS, CharacteriseError, arc, models, spice
from cistack.characterise.arc import OPTIONS, SETTLED, SLOW_OHMS, STEPS_PER_EDGE, Table, node, ramp

PUSHOUT = 1.1             # a capture counts while its clock-to-Q stays within this share of the settled value
STOP_WIDTH = 1e-12        # the bisection ends when its bracket is this narrow
CONSTRAINT_LOAD = 0.001   # pF on Q while a constraint is searched
GUESS = 0.1e-9            # half the first bracket, around the bound of the point before
SETTLED_RUN = 1e-9        # more time after the bracket's passing end, where the settled clock-to-Q is measured
MARGIN = 0.5e-9           # data settled this long before or after the clock edge at the ends of a bracket

# Before every measured edge, a clock pulse with fast edges stores the opposite of the value to capture
LEAD = 10e-12
FAST = ramp(0)
SETTLE = 0.3e-9


class FlopError(CharacteriseError):
    pass


@dataclass(frozen=True)
class Flop:
    """One run of a rising-edge flip-flop at one corner; level is the value captured, where the bench has one."""
    cell: str
    corner: object
    kind: str                # launch, setup, hold, high, low, clock, data or leakage
    level: int
    clock: str
    data: str
    output: str
    ports: tuple
    netlist: str
    folder: str
    loads: tuple = ()
    slews: tuple = SLEWS

    @property
    def name(self):
        return f"{self.kind}.{self.level}"


@dataclass
class Point:
    slew: int
    load: int
    step: float
    settle: float            # the storing pulse's high time
    stop: float              # after the measured edge begins


KINDS = (("launch", (1, 0)), ("setup", (1, 0)), ("hold", (0, 1)), ("high", (1, 0)), ("low", (1, 0)), ("clock", (0, 1)),
         ("data", (0,)), ("leakage", (0,)))
QUIET = 1e-3              # s that a leakage state is held, so that the stack nodes between off devices settle
WINDOW = 0.5e-9           # after a pin's ramp, within which a passive edge's charge is taken


def jobs(cell, corner, clock, data, output, ports, netlist, folder, loads):
    """Every run of one flip-flop at one corner, in a fixed order."""
    base = Flop(cell, corner, "", 0, clock, data, output, tuple(ports), str(netlist), "", tuple(loads))
    found = []
    for kind, levels in KINDS:
        for level in levels:
            job = replace(base, kind=kind, level=level)
            found.append(replace(job, folder=str(Path(folder) / job.name)))
    return found


# WAVEFORMS
def pwl(points):
    return " ".join(f"{time if isinstance(time, str) else format(time, '.6g')} {volts:.6g}" for time, volts in points)


def storing(value, vdd, settle=SETTLE):
    """Clock and data points that leave value stored, the clock low and D at value; and the time when they are done."""
    low = LEAD + 2 * FAST + settle
    clock = [(0, 0), (LEAD, 0), (LEAD + FAST, vdd), (LEAD + FAST + settle, vdd), (low, 0)]
    return clock, [(0, vdd * value)], low + SETTLE


def head(job, title, clock, data):
    vdd = job.corner.vdd
    return [f"* {job.cell} {title} at {job.corner.name}", *models(job.corner), f".include {Path(job.netlist).resolve()}",
            f"xdut {' '.join(node(port) for port in job.ports)} {job.cell}", f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
            f"v{node(job.clock)} {node(job.clock)} 0 pwl({pwl(clock)})", f"v{node(job.data)} {node(job.data)} 0 pwl({pwl(data)})"]


def alter(pin, points):
    return f"alter @v{node(pin)}[pwl] = [ {pwl(points)} ]"


def run(job, stem, text):
    return spice.blocks(spice.run(job.folder, stem, text), Path(job.folder) / f"{stem}.log")


# CLOCK TO Q
LAUNCH_VALUES = ("out50", "outa", "outb", "qvdd", "ibefore", "iafter", "vbefore", "vafter")


def launch_waves(job, point):
    """Clock and data of one launch point, and the time at which the measured clock edge begins."""
    vdd, value = job.corner.vdd, job.level
    clock, data, free = storing(1 - value, vdd, point.settle)
    data += [(free, vdd * (1 - value)), (free + FAST, vdd * value)]
    begin = free + FAST + SETTLE
    clock += [(begin, 0), (begin + ramp(point.slew), vdd)]
    return clock, data, begin


def launch_deck(job, points):
    """Q goes to job.level on the measured rising edge, after a pulse that stored the other value."""
    vdd, out = job.corner.vdd, node(job.output)
    direction = "rise" if job.level else "fall"
    first, second = (0.2, 0.8) if job.level else (0.8, 0.2)
    clock, data, _ = launch_waves(job, points[0])
    lines = head(job, f"clock to {job.output} {direction}", clock, data)
    lines += [f"cload {out} 0 {job.loads[0]}p", OPTIONS, ".control"]
    for point in points:
        clock, data, begin = launch_waves(job, point)
        end = begin + point.stop
        lines += [alter(job.clock, clock), alter(job.data, data), f"alter cload = {job.loads[point.load] * 1e-12:g}",
                  f"tran {point.step:.4g} {end:.6g} 0 {point.step:.4g}",
                  f"meas tran out50 when v({out})={0.5 * vdd:.6g} {direction}=1 td={begin:.6g}",
                  f"meas tran outa when v({out})={first * vdd:.6g} {direction}=1 td={begin:.6g}",
                  f"meas tran outb when v({out})={second * vdd:.6g} {direction}=1 td={begin:.6g}",
                  f"meas tran qvdd integ i(vvdd) from={begin:.6g} to={end:.6g}",
                  f"meas tran ibefore find i(vvdd) at={begin - 5e-12:.6g}",
                  f"meas tran iafter find i(vvdd) at={end - point.step / 2:.6g}",
                  f"meas tran vbefore find v({out}) at={begin - 5e-12:.6g}",
                  f"meas tran vafter find v({out}) at={end - point.step / 2:.6g}",
                  f"echo @{point.slew}.{point.load}", *(f"print {name}" for name in LAUNCH_VALUES), "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def launch_judge(job, point, values):
    """(delay, transition, energy) of one launch point, or the point to run again."""
    vdd, load = job.corner.vdd, job.loads[point.load] * 1e-12
    target = vdd * job.level
    if any(name not in values for name in LAUNCH_VALUES):
        return None, replace(point, stop=2 * point.stop)
    if abs(values["vbefore"] - (vdd - target)) > SETTLED * vdd:
        return None, replace(point, settle=2 * point.settle)
    if abs(values["vafter"] - target) > SETTLED * vdd:
        return None, replace(point, stop=2 * point.stop)
    transition = abs(values["outb"] - values["outa"])
    faster = min(SLEWS[point.slew] * 1e-9, transition)
    if point.step > faster / STEPS_PER_EDGE * 1.001:
        return None, replace(point, step=faster / STEPS_PER_EDGE)

    _, _, begin = launch_waves(job, point)
    middle = values["out50"] - begin
    leaked = -(values["ibefore"] * middle + values["iafter"] * (point.stop - middle))
    energy = vdd * (-values["qvdd"] - leaked)
    if job.level:
        energy -= load * vdd * (values["vafter"] - values["vbefore"])
    return (middle - ramp(point.slew) / 2, transition, energy), None


def launch_first(job):
    points = []
    for load in range(len(job.loads)):
        farads = job.loads[load] * 1e-12
        wait = 1e-9 + farads * SLOW_OHMS
        points.append(Point(0, load, min(SLEWS[0] * 1e-9, 1e-12 + farads * 100) / STEPS_PER_EDGE, wait, ramp(0) + wait))
    return points


def launch_rest(job, table):
    points = []
    for slew in range(1, len(SLEWS)):
        for load in range(len(job.loads)):
            output = table.transition[0][load]
            points.append(Point(slew, load, min(SLEWS[slew] * 1e-9, output) / STEPS_PER_EDGE, 8 * output + SETTLE,
                                ramp(slew) + 8 * output + 50e-12))
    return points


def launch(job):
    """Both columns' stages of the combinational tables, on the launch bench; a point's verdict gives no charge."""
    table = Table(loads=job.loads)
    arc.stage(job, launch_first(job), table, "first", launch_deck, launch_judge)
    arc.stage(job, launch_rest(job, table), table, "rest", launch_deck, launch_judge)
    return table


# CONSTRAINTS
# Each point is a bisection inside one ngspice process. A trial passes when Q has crossed VDD/2 towards the
# captured value by PUSHOUT times the settled clock-to-Q after the clock's 50 % point, and ends within
# SETTLED of that value. The settled value comes from the bracket's passing end. Every trial places its
# first edge just after the storing pulse, so that the trials near the bound stay short.
@dataclass(frozen=True)
class Search:
    """One bisection: waves whose named times the control lines work out from x, and the bracket in x."""
    clock: list
    data: list
    times: list              # control lines that set every named time, edge and end from x
    passing: float
    failing: float
    step: float
    begin: float             # Q is watched for its crossing from here


def later(name, first, second):
    """Control lines that set name to the later of two expressions."""
    return [f"let {name} = {first}", f"if ({second}) > {name}", f"let {name} = {second}", "end"]


def constraint_search(job, data_slew, clock_slew):
    """The Search of one point of a setup, hold or pulse-width table."""
    vdd, value = job.corner.vdd, job.level
    old, new = vdd * (1 - value), vdd * value
    data_ramp, clock_ramp = ramp(data_slew, CONSTRAINT_SLEWS), ramp(clock_slew, CONSTRAINT_SLEWS)
    clock, data, free = storing(1 - value, vdd)
    step = min(data_ramp, clock_ramp, FAST) / STEPS_PER_EDGE
    reach = data_ramp / 2 + clock_ramp / 2 + MARGIN
    half_data, half_clock = f"{data_ramp / 2:.6g}", f"{clock_ramp / 2:.6g}"
    clock_edge = [("$&ca", 0), ("$&cb", vdd)]
    settle = f"{MARGIN:.6g}"
    if job.kind in ("setup", "hold"):
        # Setup: D reaches its 50 % point x before the clock's. Hold: D holds the value from early in the low
        # phase and leaves it x after the clock's 50 % point.
        ahead, towards = ("-", "+") if job.kind == "setup" else ("+", "-")
        start = f"{free:.6g}"
        moves = [("$&ta", old), ("$&tb", new)]
        if job.kind == "hold":
            data += [(free, old), (free + FAST, new)]
            start = f"{free + FAST + SETTLE:.6g}"
            moves = [("$&ta", new), ("$&tb", old)]
        times = [*later("edge", f"{start} + {half_clock}", f"{start} {towards} x + {half_data}"),
                 f"let ta = edge {ahead} x - {half_data}", f"let tb = edge {ahead} x + {half_data}",
                 *later("end", f"edge + {half_clock}", "tb"), f"let end = end + {settle}"]
        return Search(clock + clock_edge, data + moves, _clock_lines(times, half_clock), reach, -reach, step, free)
    if job.kind == "high":
        # a high pulse x wide between its 50 % points, D at the value since early in the low phase
        data += [(free, old), (free + FAST, new)]
        start = free + FAST + SETTLE
        clock += [(start, 0), (start + clock_ramp, vdd), ("$&ta", vdd), ("$&tb", 0)]
        times = [f"let edge = {start + clock_ramp / 2:.6g}", f"let ta = {start:.6g} + x", f"let tb = {start + clock_ramp:.6g} + x",
                 f"let end = tb + {settle}"]
        return Search(clock, data, times, clock_ramp + 1e-9, clock_ramp + STOP_WIDTH, step, free)
    if job.kind == "low":
        # the clock rises and stays high, D moves to the value, then a low pulse x wide
        clock = [(0, 0), (LEAD, 0), (LEAD + FAST, vdd)]
        data = [(0, old), (LEAD + FAST + SETTLE, old), (LEAD + 2 * FAST + SETTLE, new)]
        start = LEAD + 2 * FAST + 2 * SETTLE
        clock += [(start, vdd), (start + clock_ramp, 0), ("$&ta", 0), ("$&tb", vdd)]
        times = [f"let ta = {start:.6g} + x", f"let tb = {start + clock_ramp:.6g} + x", f"let edge = ta + {half_clock}",
                 f"let end = tb + {settle}"]
        return Search(clock, data, times, clock_ramp + 1e-9, clock_ramp + STOP_WIDTH, step, start)
    raise FlopError(f"{job.kind} is no constraint")


def _clock_lines(times, half_clock):
    return times + [f"let ca = edge - {half_clock}", f"let cb = edge + {half_clock}"]


def placeholder(points):
    """The same number of points at made-up rising times, for the netlist's source; every trial alters it."""
    return [(index * 1e-12, volts) for index, (_, volts) in enumerate(points)]


def trial(job, search, at, label):
    """Control lines that run the waves with x = at and set ok_<label> to 1 where the capture holds."""
    vdd, out = job.corner.vdd, node(job.output)
    towards = ">" if job.level else "<"
    final = (1 - SETTLED) * vdd if job.level else SETTLED * vdd
    # Q must reach its rail within 1 %, so a slow corner's capture is given twice its settled clock-to-Q
    return [f"let x = {at}", *search.times, *later("end", "end", "edge + 2 * settled"), alter(job.clock, search.clock), alter(job.data, search.data),
            f"tran {search.step:.4g} $&end 0 {search.step:.4g}", f"let check = edge + settled * {PUSHOUT}",
            f"meas tran qcheck find v({out}) at=$&check", f"let last = end - {search.step / 2:.4g}",
            f"meas tran qend find v({out}) at=$&last", f"let ok_{label} = 0",
            f"if (qcheck {towards} {0.5 * vdd:.6g}) & (qend {towards} {final:.6g})", f"let ok_{label} = 1", "end", "destroy all"]


NAMES = ("guess", "row_guess", *(f"settled_{slew}" for slew in range(len(CONSTRAINT_SLEWS))), "x", "ta", "tb", "ca", "cb", "edge", "end", "last", "check", "settled", "ok_passing", "ok_failing", "ok_middle",
         "hi", "lo", "middle")


def constraint_deck(job, grid):
    """One bisection a point of grid, each printing its ends, the checks of the bracket and the settled clock-to-Q."""
    vdd, out = job.corner.vdd, node(job.output)
    direction = "rise" if job.level else "fall"
    first = constraint_search(job, *grid[0])
    lines = head(job, f"{job.kind} capturing {job.level}", placeholder(first.clock), placeholder(first.data))
    # Vectors made before the first run live on in the constant plot, across 'destroy all'
    lines += [f"cload {out} 0 {CONSTRAINT_LOAD}p", OPTIONS, ".control", *(f"let {name} = 0" for name in NAMES)]
    measured = set()
    for data_slew, clock_slew in grid:
        search = constraint_search(job, data_slew, clock_slew)
        # The settled clock-to-Q depends on the clock's transition alone, so each is measured once a table
        if clock_slew in measured:
            lines += [f"let settled = settled_{clock_slew}"]
        else:
            measured.add(clock_slew)
            lines += [f"let x = {search.passing:.6g}", *search.times, f"let end = end + {SETTLED_RUN:g}", alter(job.clock, search.clock),
                      alter(job.data, search.data),
                      f"tran {search.step:.4g} $&end 0 {search.step:.4g}",
                      f"meas tran qcross when v({out})={0.5 * vdd:.6g} {direction}=1 td={search.begin:.6g}",
                      f"let settled_{clock_slew} = qcross - edge", f"let settled = settled_{clock_slew}", "destroy all"]
        if clock_slew == 0:
            lines += ["let guess = row_guess"]
        # The bracket starts around the last point's bound and widens to its full reach where that misses
        lines += [*later("hi", f"guess + {GUESS:g}", f"{search.failing:.6g} + {2 * GUESS:g}"), f"let lo = hi - {2 * GUESS:g}",
                  *trial(job, search, "hi", "passing"), *trial(job, search, "lo", "failing"),
                  "if (ok_passing < 0.5) | (ok_failing > 0.5) | (hi > " + f"{search.passing:.6g})",
                  f"let hi = {search.passing:.6g}", f"let lo = {search.failing:.6g}",
                  *trial(job, search, "hi", "passing"), *trial(job, search, "lo", "failing"), "end",
                  f"while (hi - lo > {STOP_WIDTH:g}) & (ok_failing < 0.5) & (ok_passing > 0.5)", "let middle = (hi + lo) / 2",
                  *trial(job, search, "middle", "middle"), "if ok_middle > 0.5", "let hi = middle", "else", "let lo = middle", "end", "end",
                  f"echo @{data_slew}.{clock_slew}", *(f"print {name}" for name in ("settled", "ok_passing", "ok_failing", "hi", "lo")),
                  "let settled = 0", "let guess = hi", *(["let row_guess = hi"] if clock_slew == 0 else [])]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def grid_of(kind):
    if kind in ("setup", "hold"):
        return [(data, clock) for data in range(len(CONSTRAINT_SLEWS)) for clock in range(len(CONSTRAINT_SLEWS))]
    return [(0, clock) for clock in range(len(CONSTRAINT_SLEWS))]


def bound(job, values, where):
    """The constraint of one point from its printed search."""
    if any(name not in values for name in ("ok_passing", "ok_failing", "hi", "lo")):
        raise FlopError(f"{where}: the search printed no result")
    if values.get("settled", 0) <= 0:
        raise FlopError(f"{where}: the settled capture gave no clock-to-Q, so the cell never captured {job.level}")
    if values["ok_passing"] < 0.5:
        raise FlopError(f"{where}: the capture fails at the bracket's passing end")
    if values["ok_failing"] > 0.5:
        if job.kind in ("high", "low"):
            return values["lo"]
        raise FlopError(f"{where}: the capture holds at the bracket's failing end")
    if values["hi"] - values["lo"] > STOP_WIDTH * 1.001:
        raise FlopError(f"{where}: the bisection stopped {values['hi'] - values['lo']:.3g} s wide")
    return values["hi"]


def constraint(job):
    """{(data slew index, clock slew index): seconds} of one table."""
    grid = grid_of(job.kind)
    found = run(job, "search", constraint_deck(job, grid))
    return {(data, clock): bound(job, found.get(f"{data}.{clock}", {}), f"{job.folder}/search.log point {data}.{clock}")
            for data, clock in grid}


def capture(job, data_slew, clock_slew, at):
    """Whether the cell captures with the searched time at 'at' (seconds), by the search's own trial."""
    vdd, out = job.corner.vdd, node(job.output)
    direction = "rise" if job.level else "fall"
    search = constraint_search(job, data_slew, clock_slew)
    lines = head(job, f"{job.kind} capturing {job.level} once", placeholder(search.clock), placeholder(search.data))
    lines += [f"cload {out} 0 {CONSTRAINT_LOAD}p", OPTIONS, ".control", *(f"let {name} = 0" for name in NAMES),
              f"let x = {search.passing:.6g}", *search.times, f"let end = end + {SETTLED_RUN:g}", alter(job.clock, search.clock),
              alter(job.data, search.data),
              f"tran {search.step:.4g} $&end 0 {search.step:.4g}",
              f"meas tran qcross when v({out})={0.5 * vdd:.6g} {direction}=1 td={search.begin:.6g}",
              "let settled = qcross - edge", "destroy all", *trial(job, search, f"{at:.6g}", "middle"),
              "echo @once", "print settled", "print ok_middle"]
    found = run(job, "once", "\n".join(lines + ["quit", ".endc", ".end", ""])).get("once", {})
    if found.get("settled", 0) <= 0 or "ok_middle" not in found:
        raise FlopError(f"{job.folder}/once.log: the settled capture gave no clock-to-Q, so the cell never captured {job.level}")
    return found["ok_middle"] > 0.5


# LIBERTY EDGES
# A launch and a constraint take the edge of what moves: Q's edge for a launch, D's for setup and hold, and
# the clock's first edge for a pulse width (rise for a high pulse).
def edge_of(job):
    if job.kind in ("launch", "setup"):
        return "rise" if job.level else "fall"
    if job.kind == "hold":
        return "fall" if job.level else "rise"
    if job.kind in ("high", "low"):
        return "rise" if job.kind == "high" else "fall"
    raise FlopError(f"{job.kind} has no edge")


def by_edge(results, kind):
    """{edge: result} of one kind; a pulse width keeps the longer of its two captured values at each point."""
    found = {}
    for job, result in results:
        if job.kind != kind:
            continue
        edge = edge_of(job)
        if kind in ("high", "low") and edge in found:
            result = {point: max(found[edge][point], value) for point, value in result.items()}
        elif edge in found:
            raise FlopError(f"two {kind} results for the {edge} edge")
        found[edge] = result
    if sorted(found) != ["fall", "rise"] and kind not in ("high", "low"):
        raise FlopError(f"{kind}: results for {' and '.join(sorted(found)) or 'no edge'}, not both edges")
    return found


# PASSIVE EDGES
# The clock with D still (D equal to the stored value, so Q stays) and D with the clock low (the master
# follows D, Q stays): each edge's energy over its window, less leakage, and the pin's charge.
PASSIVE_VALUES = ("qvdd", "qpin", "ibefore", "iafter")


def passive_waves(job, slew):
    """Waves of one passive point and the two windows (start, end) of the pin's rise and fall."""
    vdd = job.corner.vdd
    clock, data, free = storing(job.level, vdd)
    edge = ramp(slew)
    rise = (free, free + edge + WINDOW)
    fall = (rise[1], rise[1] + edge + WINDOW)
    moving = clock if job.kind == "clock" else data
    level = moving[-1][1]
    moving += [(rise[0], level), (rise[0] + edge, vdd), (fall[0], vdd), (fall[0] + edge, 0)]
    return clock, data, rise, fall


def passive_deck(job):
    pin = job.clock if job.kind == "clock" else job.data
    clock, data, _, _ = passive_waves(job, 0)
    lines = head(job, f"{pin} alone, {job.level} stored", placeholder(clock), placeholder(data))
    lines += [f"cload {node(job.output)} 0 {CONSTRAINT_LOAD}p", OPTIONS, ".control"]
    for slew in range(len(SLEWS)):
        clock, data, rise, fall = passive_waves(job, slew)
        step = min(ramp(slew), FAST) / STEPS_PER_EDGE
        lines += [alter(job.clock, clock), alter(job.data, data), f"tran {step:.4g} {fall[1]:.6g} 0 {step:.4g}"]
        for edge, (start, end) in (("rise", rise), ("fall", fall)):
            lines += [f"meas tran qvdd integ i(vvdd) from={start:.6g} to={end:.6g}",
                      f"meas tran qpin integ i(v{node(pin)}) from={start:.6g} to={end:.6g}",
                      f"meas tran ibefore find i(vvdd) at={start - 5e-12:.6g}",
                      f"meas tran iafter find i(vvdd) at={end - step:.6g}",
                      f"echo @{slew}.{edge}", *(f"print {name}" for name in PASSIVE_VALUES)]
        lines.append("destroy all")
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def passive(job):
    """{edge: ([joules a slew], coulombs of the pin at the fastest slew)}."""
    found = run(job, "passive", passive_deck(job))
    vdd = job.corner.vdd
    result = {}
    for edge in ("rise", "fall"):
        energies = []
        for slew in range(len(SLEWS)):
            values = found.get(f"{slew}.{edge}", {})
            if any(name not in values for name in PASSIVE_VALUES):
                raise FlopError(f"{job.folder}/passive.log: no charge of the {edge} at slew {SLEWS[slew]} ns")
            _, _, rise, fall = passive_waves(job, slew)
            start, end = rise if edge == "rise" else fall
            split = ramp(slew) / 2
            leaked = -(values["ibefore"] * split + values["iafter"] * (end - start - split))
            energies.append(vdd * (-values["qvdd"] - leaked))
        result[edge] = (energies, abs(found[f"0.{edge}"]["qpin"]))
    return result


# LEAKAGE
def leakage_waves(job, clock_level, data_level, stored):
    vdd = job.corner.vdd
    clock, data, free = storing(stored, vdd)
    clock += [(free, 0), (free + FAST, vdd * clock_level)]
    data += [(free + FAST + SETTLE, vdd * stored), (free + 2 * FAST + SETTLE, vdd * data_level)]
    return clock, data


def states(job):
    return [{job.clock: clock, job.data: data, job.output: stored} for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]


def leakage_deck(job):
    vdd, out = job.corner.vdd, node(job.output)
    clock, data = leakage_waves(job, 0, 0, 0)
    lines = head(job, "leakage", placeholder(clock), placeholder(data)) + [OPTIONS, ".control"]
    for number, state in enumerate(states(job)):
        clock, data = leakage_waves(job, state[job.clock], state[job.data], state[job.output])
        lines += [alter(job.clock, clock), alter(job.data, data), f"tran 10p {QUIET:g} 0 {QUIET / 50:g}",
                  *(f"meas tran {name} find {what} at={QUIET * 0.999:g}" for name, what in (
                      ("ivdd", "i(vvdd)"), ("iclock", f"i(v{node(job.clock)})"), ("idata", f"i(v{node(job.data)})"))),
                  f"let power = -({vdd:g} * ivdd + {vdd * state[job.clock]:g} * iclock + {vdd * state[job.data]:g} * idata)",
                  f"meas tran held find v({out}) at={QUIET * 0.999:g}", f"echo @{number}", "print power", "print held", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def leakage(job):
    """[(state, watts)] with Q as the stored value, in counting order of CLK, D and Q."""
    found = run(job, "leakage", leakage_deck(job))
    vdd, result = job.corner.vdd, []
    for number, state in enumerate(states(job)):
        values = found.get(str(number), {})
        if "power" not in values or "held" not in values:
            raise FlopError(f"{job.folder}/leakage.log: state {number} gave no power")
        if abs(values["held"] - vdd * state[job.output]) > 0.1 * vdd:
            raise FlopError(f"{job.folder}/leakage.log: Q stands at {values['held']:.3g} V, not {vdd * state[job.output]:g} V, in state {number}")
        result.append((state, values["power"]))
    return result


def characterise(job):
    if job.kind == "launch":
        return launch(job)
    if job.kind in ("clock", "data"):
        return passive(job)
    if job.kind == "leakage":
        return leakage(job)
    return constraint(job)


# ASSEMBLY
def assemble(table, name, corner, results, area):
    """The Liberty data of one flip-flop at one corner from its finished jobs; table is its row of the cell table."""
    from cistack.characterise import liberty

    output = next(iter(table.functions))
    data = liberty.FlopData(name, area, table.clock, table.next_state, output, table.next_state)
    for kind, found in (("setup", data.setup), ("hold", data.hold), ("high", data.width), ("low", data.width)):
        found.update(by_edge(results, kind))
    for job, result in results:
        if job.kind == "launch":
            data.launch[edge_of(job)] = result
        elif job.kind == "leakage":
            data.leakage = result
    if sorted(data.launch) != ["fall", "rise"]:
        raise FlopError(f"{name}: clock to {output} for {' and '.join(sorted(data.launch)) or 'no edge'}, not both edges")

    # The clock's energy and charge are the mean over both stored values
    passives = {kind: [result for job, result in results if job.kind == kind] for kind in ("clock", "data")}
    if not all(passives.values()):
        raise FlopError(f"{name}: no run of the clock or of D alone")
    for kind, pin, target in (("clock", table.clock, data.clock_power), ("data", table.next_state, data.data_power)):
        runs = passives[kind]
        for edge in ("rise", "fall"):
            target[edge] = [sum(found[edge][0][slew] for found in runs) / len(runs) for slew in range(len(SLEWS))]
        data.inputs[pin] = tuple(sum(found[edge][1] for found in runs) / len(runs) / corner.vdd for edge in ("rise", "fall"))

    curves = []
    for edge, found in data.launch.items():
        curves.append((corner.name, liberty.arc_label(output, edge, table.clock), found.loads,
                       [float(liberty.number(value * 1e9)) for value in found.transition[-1]]))
    data.limit = liberty.output_limit(curves)
    return data


# STUDY
def main(argv=None):
    import argparse
    import sys
    import time

    from cistack import kit
    from cistack.characterise import corner, loads

    parser = argparse.ArgumentParser(prog="cistack.characterise.flop", description="a flip-flop's benches on one netlist, one table a line")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", default="DFF_X1")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--kinds", default=",".join(kind for kind, _ in KINDS))
    parser.add_argument("--work", default="build/flop", type=Path)
    parser.add_argument("--table", action="store_true", help="print every point of each table")
    options = parser.parse_args(argv)
    try:
        kit.require(*kit.SIMULATION)
        conditions = corner(options.corner)
        ports = tuple(Path(options.netlist).read_text().split(f".subckt {options.cell} ", 1)[1].splitlines()[0].split())
        for job in jobs(options.cell, conditions, "CLK", "D", "Q", ports, options.netlist, options.work / conditions.name, loads(1)):
            if job.kind not in options.kinds.split(","):
                continue
            started = time.monotonic()
            if job.kind in ("clock", "data", "leakage"):
                continue
            if job.kind == "launch":
                table = launch(job)
                first = f"{table.delay[0][0] * 1e12:.1f} ps at 18.6 ps and 1 fF"
                points = {(slew, load): table.delay[slew][load] for slew in range(len(SLEWS)) for load in range(len(job.loads))}
            else:
                points = constraint(job)
                first = f"{points[0, 0] * 1e12:.1f} ps at 18.6 ps"
            print(f"{job.name}: {first}, {time.monotonic() - started:.1f} s")
            if options.table:
                print("  " + " ".join(f"{at[0]}.{at[1]}={value * 1e12:.2f}" for at, value in points.items()))
    except (kit.KitError, CharacteriseError, OSError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
