import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from cistack import kit
from cistack.cells import CELLS, LOGIC

RESULTS = "build/block/results/ihp-sg13g2/cistack_ctrl/base"
FINAL_DEF = f"{RESULTS}/6_final.def"
SYNTHESISED = f"{RESULTS}/1_2_yosys.v"
FINAL_NETLIST = f"{RESULTS}/6_final.v"
OURS_TYPICAL = "build/block/figures_typ_1p20V_25C.rpt"
OURS_SLOW = "build/block/figures_slow_1p08V_125C.rpt"
KIT_TYPICAL = "build/block-kit/figures_typ_1p20V_25C.rpt"
COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)")
ROW = re.compile(r"^ROW\s+\S+\s+(\S+)\s+-?\d+\s+-?\d+\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+\d+\s+\d+\s*;")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# Roles by LEF class; a CORE cell is logic unless it is a port buffer
ROLES = {"CORE": "logic", "CORE WELLTAP": "tap", "CORE SPACER": "fill"}


class BlockError(ValueError):
    pass


# LEF
@dataclass(frozen=True)
class Macro:
    width: float              # um
    height: float             # um
    lef_class: str

    @property
    def area(self):
        return self.width * self.height


def read_lef(paths):
    """{macro: Macro} from the MACRO sections of LEF files, our one-cell files and the kit's library alike."""
    macros = {}
    for path in paths:
        try:
            lines = Path(path).read_text().splitlines()
        except OSError:
            raise BlockError(f"{path}: missing") from None
        name, found, definitions = None, {}, False
        for number, line in enumerate(lines, start=1):
            words = line.split()
            if not words:
                continue
            if definitions:
                definitions = words != ["END", "PROPERTYDEFINITIONS"]
            elif words == ["PROPERTYDEFINITIONS"]:
                definitions = True
            elif name is None:
                if words[0] == "MACRO":
                    if len(words) != 2:
                        raise BlockError(f"{path}:{number}: can't read the MACRO line '{line.strip()}'")
                    if words[1] in macros:
                        raise BlockError(f"{path}:{number}: MACRO {words[1]} is defined twice")
                    name, found = words[1], {}
            elif words == ["END", name]:
                if "size" not in found or "class" not in found:
                    missing = " and ".join(key.upper() for key in ("class", "size") if key not in found)
                    raise BlockError(f"{path}: MACRO {name} has no {missing}")
                macros[name] = Macro(*found["size"], found["class"])
                name = None
            elif words[0] == "CLASS" and "class" not in found and "pin" not in found:
                if words[-1] != ";" or len(words) < 3:
                    raise BlockError(f"{path}:{number}: can't read the CLASS of {name} '{line.strip()}'")
                found["class"] = " ".join(words[1:-1])
            elif words[0] == "SIZE":
                match = re.fullmatch(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", line.strip())
                if not match:
                    raise BlockError(f"{path}:{number}: can't read the SIZE of {name} '{line.strip()}'")
                found["size"] = (float(match.group(1)), float(match.group(2)))
            elif words[0] == "PIN":
                found["pin"] = True
        if name is not None or definitions:
            raise BlockError(f"{path}: {f'MACRO {name}' if name else 'PROPERTYDEFINITIONS'} has no END")
    return macros


def our_lef(lef_folder="lef"):
    paths = sorted(Path(lef_folder).glob("*.lef"))
    if not paths:
        raise BlockError(f"{lef_folder}: no LEF")
    return read_lef(paths)


def kit_lef():
    return read_lef([kit.require(kit.STDCELL_LEF) / kit.STDCELL_LEF])


def sizes(lef_folder):
    """{cell: (width, height) in um} from the LEF of each cell of the table."""
    macros = our_lef(lef_folder)
    missing = [name for name in CELLS if name not in macros]
    if missing:
        raise BlockError(f"{lef_folder}: no LEF MACRO for {' '.join(missing)}")
    return {name: (macros[name].width, macros[name].height) for name in CELLS}


# FINAL DEF
@dataclass
class Figures:
    counts: Counter           # instances of each cell
    cell_area: float          # um2, fillers left out
    core_area: float          # um2, the rows' sites

    @property
    def utilisation(self):
        return self.cell_area / self.core_area


def read_def(path):
    """(instances of each master, [(site, sites across, rows)]) of a placed DEF."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise BlockError(f"{path}: missing; run 'make block' first") from None
    counts, rows, inside, declared = Counter(), [], False, None
    for number, line in enumerate(lines, start=1):
        if line.startswith("COMPONENTS "):
            inside, declared = True, int(line.split()[1])
        elif line.startswith("END COMPONENTS"):
            inside = False
        elif inside and line.strip().startswith("-"):
            match = COMPONENT.match(line)
            if not match:
                raise BlockError(f"{path}:{number}: can't read the component '{line.strip()}'")
            counts[match.group(2)] += 1
        elif line.startswith("ROW "):
            match = ROW.match(line)
            if not match:
                raise BlockError(f"{path}:{number}: can't read the row '{line.strip()}'")
            rows.append((match.group(1), int(match.group(2)), int(match.group(3))))
    if declared is None or inside:
        raise BlockError(f"{path}: no complete COMPONENTS section")
    if sum(counts.values()) != declared:
        raise BlockError(f"{path}: COMPONENTS declares {declared} instances, but {sum(counts.values())} are listed")
    if not rows:
        raise BlockError(f"{path}: no ROW")
    return counts, rows


def figures(def_path, lef_folder="lef", site=("cistack_12t", 0.48, 5.04)):
    counts, rows = read_def(def_path)
    known = sizes(lef_folder)
    unknown = sorted(set(counts) - set(known))
    if unknown:
        raise BlockError(f"{def_path}: {' '.join(unknown)} is not a cell of the table")
    name, width, height = site
    others = sorted({row_site for row_site, _, _ in rows} - {name})
    if others:
        raise BlockError(f"{def_path}: rows of site {' '.join(others)}, not {name}")
    fillers = {cell for cell, entry in CELLS.items() if entry.lef_class == "CORE SPACER"}
    cell_area = sum(count * known[cell][0] * known[cell][1] for cell, count in counts.items() if cell not in fillers)
    core_area = sum(across * high * width * height for _, across, high in rows)
    return Figures(counts, cell_area, core_area)


# NETLISTS
# Yosys's netlist after synthesis and OpenROAD's final one, both flat, with the RTL's hierarchy in the names
IDLE_PART = "idle."           # ctrl_idle's instance in cistack_ctrl
LOW_LEAKAGE = "_LL"
IDLE_FLOP = "DFF_X1"          # the idle part's register
DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1", "assign", "parameter",
                "localparam", "defparam"}
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d*'[sS]?[bodhBODH][0-9a-fA-FxXzZ_?]+|\d+|\S")
REMARK = re.compile(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", re.S)


def read_netlist(path):
    """[(instance, master)] of every cell instance of a flat structural Verilog netlist."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise BlockError(f"{path}: missing; run 'make block' first") from None

    # Comments and attributes are blanked, keeping their line breaks for the line numbers
    text = REMARK.sub(lambda match: re.sub(r"[^\n]", " ", match.group()), text)
    tokens = [(match.group(), text.count("\n", 0, match.start()) + 1) for match in TOKEN.finditer(text)]
    position = 0

    def take():
        nonlocal position
        if position == len(tokens):
            raise BlockError(f"{path}: ends inside a module")
        position += 1
        return tokens[position - 1]

    def fail(token, line):
        raise BlockError(f"{path}:{line}: can't read '{token}'")

    def balanced():
        depth = 1
        while depth:
            token, _ = take()
            depth += {"(": 1, ")": -1}.get(token, 0)

    def until_semicolon():
        while take()[0] != ";":
            pass

    def identifier(token, line):
        if not re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*", token):
            fail(token, line)
        return token.removeprefix("\\")

    modules, instances = [], []
    while position < len(tokens):
        token, line = take()
        if token != "module":
            fail(token, line)
        modules.append(identifier(*take()))
        until_semicolon()
        while (token := take())[0] != "endmodule":
            word, line = token
            if word in DECLARATIONS:
                until_semicolon()
                continue
            master = identifier(word, line)
            name, line = take()
            if name == "#":
                if take()[0] != "(":
                    fail(name, line)
                balanced()
                name, line = take()
            name = identifier(name, line)
            if (opening := take())[0] != "(":
                fail(*opening)
            balanced()
            if (closing := take())[0] != ";":
                fail(*closing)
            instances.append((name, master))
    if not modules:
        raise BlockError(f"{path}: no module")
    if len(modules) > 1:
        raise BlockError(f"{path}: {len(modules)} modules ({' '.join(modules)}), not one flat netlist")
    if not instances:
        raise BlockError(f"{path}: no cell instance")
    return instances


def netlist_faults(instances, cells=None):
    """Why a netlist of the block would fail signoff's routed check: a row cell with no instance, or a low-leakage
    instance or a DFF_X1 outside the idle part. The row cells are those with a logic function, TIE included because
    Yosys maps the constants onto it. TAP and the fillers are placed later by the flow."""
    masters = {master for _, master in instances}
    missing = [name for name in (LOGIC if cells is None else cells) if name not in masters]
    outside = [(name, master) for name, master in instances if not name.startswith(IDLE_PART)]
    stray = sorted(f"{name} ({master})" for name, master in outside if master.endswith(LOW_LEAKAGE))
    flops = sorted(name for name, master in outside if master == IDLE_FLOP)
    faults = []
    if missing:
        faults.append(f"no instance of {' '.join(missing)}")
    if stray:
        faults.append(f"{LOW_LEAKAGE} cells outside the idle part ({IDLE_PART}*): {', '.join(stray)}")
    if flops:
        faults.append(f"{IDLE_FLOP} outside the idle part ({IDLE_PART}*): {', '.join(flops)}")
    return faults


def check_netlist(path, cells=None):
    instances = read_netlist(path)
    if faults := netlist_faults(instances, cells):
        raise BlockError(f"{path}: {'; '.join(faults)}")
    return instances


# FIGURE REPORT OF block/figures.tcl
@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    buffer: bool              # a buffer in the Liberty of the corner
    ports: tuple              # top-level ports on its nets
    internal: float           # W
    switching: float          # W
    leakage: float            # W


@dataclass(frozen=True)
class WorstPath:
    start: str
    end: str
    arrival: float            # ns, the input delay included
    required: float           # ns
    slack: float              # ns


@dataclass
class Report:
    path: str
    run: dict                 # commit, command and wall_time of the flow run
    liberty: str
    activity: float           # transitions a clock period, on every input
    period: float             # ns
    rows: list                # (site, sites, site width, site height)
    instances: list
    worst: WorstPath
    violations: dict          # max_slew and max_capacitance: count


INSTANCE = re.compile(rf"instance (\S+) (\S+) (buffer|-) (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER})")
PATH = re.compile(rf"path (\S+) (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER})")
RUN = re.compile(r"run (commit|command|wall_time) (.+)")
ROW_LINE = re.compile(rf"row \S+ (\S+) (\d+) ({NUMBER}) ({NUMBER})")
ACTIVITY = re.compile(rf"activity ({NUMBER}) period ({NUMBER})")
VIOLATIONS = re.compile(r"violations max_slew (\d+) max_capacitance (\d+)")


def read_report(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise BlockError(f"{path}: missing; run 'make block' or 'make block-kit' first") from None
    run, rows, instances, single = {}, [], [], {}
    ended = False

    def once(found, key, value, number):
        if key in found:
            raise BlockError(f"{path}:{number}: a second '{key}' line")
        found[key] = value

    for number, line in enumerate(lines, start=1):
        if ended:
            raise BlockError(f"{path}:{number}: text after 'end'")
        if line.startswith("#") or not line.strip():
            continue
        if line == "end":
            ended = True
        elif match := INSTANCE.fullmatch(line):
            name, master, buffer, ports, *power = match.groups()
            instances.append(Instance(name, master, buffer == "buffer", () if ports == "-" else tuple(ports.split(",")),
                                      *map(float, power)))
        elif match := ROW_LINE.fullmatch(line):
            rows.append((match.group(1), int(match.group(2)), float(match.group(3)), float(match.group(4))))
        elif match := RUN.fullmatch(line):
            once(run, match.group(1), match.group(2), number)
        elif line.startswith("liberty ") and len(line.split()) == 2:
            once(single, "liberty", line.split()[1], number)
        elif match := ACTIVITY.fullmatch(line):
            once(single, "activity", (float(match.group(1)), float(match.group(2))), number)
        elif match := PATH.fullmatch(line):
            start, end, *times = match.groups()
            once(single, "path", WorstPath(start, end, *map(float, times)), number)
        elif match := VIOLATIONS.fullmatch(line):
            once(single, "violations", {"max_slew": int(match.group(1)), "max_capacitance": int(match.group(2))}, number)
        else:
            raise BlockError(f"{path}:{number}: can't read '{line}'")
    missing = [key for key in ("liberty", "activity", "path", "violations") if key not in single]
    missing += [f"run {key}" for key in ("commit", "command", "wall_time") if key not in run]
    missing += ["row"] * (not rows) + ["instance"] * (not instances) + ["end"] * (not ended)
    if missing:
        raise BlockError(f"{path}: no {', '.join(missing)}; remake it")
    activity, period = single["activity"]
    if period <= 0:
        raise BlockError(f"{path}: the clock period is {period} ns")
    return Report(str(path), run, single["liberty"], activity, period, rows, instances, single["path"], single["violations"])


# ROLES AND GROUPS
@dataclass
class Group:
    counts: Counter = field(default_factory=Counter)
    area: float = 0.0         # um2
    internal: float = 0.0     # W
    switching: float = 0.0    # W
    leakage: float = 0.0      # W

    @property
    def power(self):
        return self.internal + self.switching + self.leakage

    def add(self, instance, macro):
        self.counts[instance.master] += 1
        self.area += macro.area
        self.internal += instance.internal
        self.switching += instance.switching
        self.leakage += instance.leakage


@dataclass
class Run:
    report: Report
    groups: dict              # logic, port buffers, taps, fill: Group
    core_area: float          # um2, the rows' sites
    macros: dict              # the LEF that sized it

    @property
    def cell_area(self):
        return sum(group.area for role, group in self.groups.items() if role != "fill")

    @property
    def utilisation(self):
        return self.cell_area / self.core_area

    @property
    def power(self):
        return sum(group.power for group in self.groups.values())


def role(instance, macro):
    """A port buffer is a buffer with a top-level port on one of its nets, as ORFS's buffer_ports places it."""
    try:
        kind = ROLES[macro.lef_class]
    except KeyError:
        raise BlockError(f"{instance.name}: {instance.master} has LEF CLASS {macro.lef_class}, which has no role") from None
    if kind == "logic" and instance.buffer and instance.ports:
        return "port buffers"
    return {"tap": "taps"}.get(kind, kind)


def run_figures(report, macros):
    groups = {name: Group() for name in ("logic", "port buffers", "taps", "fill")}
    for instance in report.instances:
        if instance.master not in macros:
            raise BlockError(f"{report.path}: {instance.master} of {instance.name} is in no LEF read")
        macro = macros[instance.master]
        groups[role(instance, macro)].add(instance, macro)
    core_area = sum(sites * width * height for _, sites, width, height in report.rows)
    return Run(report, groups, core_area, macros)


def comparable(ours, ours_slow, theirs):
    """Refuses reports that do not belong together."""
    for other in (ours_slow, theirs):
        if (other.activity, other.period) != (ours.activity, ours.period):
            raise BlockError(f"{other.path}: activity {other.activity} over {other.period} ns, but {ours.path} has "
                             f"{ours.activity} over {ours.period} ns")
    if ours_slow.run != ours.run:
        raise BlockError(f"{ours_slow.path} and {ours.path} come from different runs")
    for report, name in ((ours, "cistack_typ_1p20V_25C.lib"), (ours_slow, "cistack_slow_1p08V_125C.lib"),
                         (theirs, "sg13g2_stdcell_typ_1p20V_25C.lib")):
        if Path(report.liberty).name != name:
            raise BlockError(f"{report.path}: read {report.liberty}, not {name}")


# COMPARISON TABLE
def ratio(ours, theirs):
    if ours is None or theirs is None:
        return "–"
    if theirs == 0:
        return "–" if ours == 0 else "kit has none"
    return f"{ours / theirs:.2f}"


def row(label, ours, theirs, unit="", digits=2, scale=1.0):
    def text(value):
        if value is None:
            return "not run"
        return f"{value * scale:.{digits}f}" if isinstance(value, float) else str(value)
    return [f"{label}{f' ({unit})' if unit else ''}", text(ours), text(theirs), ratio(ours, theirs)]


def simple_table(header, rows):
    widths = [max(len(line[column]) for line in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in rows]
    return lines + [rule]


def table(ours, ours_slow, theirs):
    """reStructuredText lines of both runs side by side."""
    comparable(ours.report, ours_slow.report, theirs.report)
    mine, kits = ours.groups, theirs.groups
    count = lambda group: sum(group.counts.values())
    micro, nano = 1e6, 1e9
    rows = [
        row("Logic cells", count(mine["logic"]), count(kits["logic"])),
        row("Logic cell area", mine["logic"].area, kits["logic"].area, "um²", 1),
        row("Port buffers", count(mine["port buffers"]), count(kits["port buffers"])),
        row("Port buffer area", mine["port buffers"].area, kits["port buffers"].area, "um²", 1),
        row("Taps", count(mine["taps"]), count(kits["taps"])),
        row("Tap area", mine["taps"].area, kits["taps"].area, "um²", 1),
        row("Fill cells", count(mine["fill"]), count(kits["fill"])),
        row("Fill area", mine["fill"].area, kits["fill"].area, "um²", 1),
        row("Core area", ours.core_area, theirs.core_area, "um²", 1),
        row("Utilisation, fill left out", ours.utilisation, theirs.utilisation, "%", 1, 100),
        row("Worst path arrival, tt", ours.report.worst.arrival, theirs.report.worst.arrival, "ns", 3),
        row("Worst slack, tt", ours.report.worst.slack, theirs.report.worst.slack, "ns", 3),
        row("Worst slack, ss", ours_slow.report.worst.slack, None, "ns", 3),
        row("Power, logic, tt", mine["logic"].power, kits["logic"].power, "uW", 2, micro),
        row("Leakage, logic, tt", mine["logic"].leakage, kits["logic"].leakage, "nW", 2, nano),
        row("Power, port buffers, tt", mine["port buffers"].power, kits["port buffers"].power, "uW", 2, micro),
        row("Leakage, port buffers, tt", mine["port buffers"].leakage, kits["port buffers"].leakage, "nW", 2, nano),
        row("Power, taps, tt", mine["taps"].power, kits["taps"].power, "uW", 3, micro),
        row("Power, fill, tt", mine["fill"].power, kits["fill"].power, "uW", 3, micro),
        row("Power, total, tt", ours.power, theirs.power, "uW", 2, micro),
        row("Slew and capacitance violations, tt",
            sum(ours.report.violations.values()), sum(theirs.report.violations.values())),
    ]
    header = ["Figure", "Ours", "Kit", "Ours/kit"]
    lines = [".. Printed by python -m cistack.block --table (make block-table); remake it, never edit it.", ""]
    lines += simple_table(header, rows)

    # LOGIC CELLS BY TYPE
    def by_type(run):
        counts = run.groups["logic"].counts
        return sorted(((cell, str(number), f"{number * run.macros[cell].area:.1f}") for cell, number in counts.items()),
                      key=lambda entry: (-float(entry[2]), entry[0]))
    ours_types, kit_types = by_type(ours), by_type(theirs)
    blank = ("", "", "")
    paired = [[*mine_entry, *kit_entry] for mine_entry, kit_entry in
              zip(ours_types + [blank] * (len(kit_types) - len(ours_types)),
                  kit_types + [blank] * (len(ours_types) - len(kit_types)))]
    lines += ["", *simple_table(["Our cell", "Count", "Area (um²)", "Kit cell", "Count", "Area (um²)"], paired)]

    # RUNS
    lines += [""]
    for label, run in (("Ours", ours), ("Kit", theirs)):
        lines.append(f"- {label}: ``{run.report.run['command']}`` on commit {run.report.run['commit']}, "
                     f"flow wall time {run.report.run['wall_time']}, figures at activity {run.report.activity} "
                     f"a {run.report.period:g} ns period")
    return lines


def compare(ours_path=OURS_TYPICAL, slow_path=OURS_SLOW, kit_path=KIT_TYPICAL, lef_folder="lef"):
    mine, theirs = our_lef(lef_folder), kit_lef()
    runs = [run_figures(read_report(path), macros) for path, macros in ((ours_path, mine), (slow_path, mine), (kit_path, theirs))]
    return table(*runs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cistack.block")
    parser.add_argument("def_file", nargs="?", default=FINAL_DEF)
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--table", action="store_true", help="print our run beside the kit's from the figure reports")
    parser.add_argument("--ours", default=OURS_TYPICAL)
    parser.add_argument("--ours-slow", default=OURS_SLOW)
    parser.add_argument("--kit", default=KIT_TYPICAL)
    parser.add_argument("--netlist", help="fail unless the netlist holds every row cell, and _LL cells and DFF_X1 only in the idle part")
    options = parser.parse_args(argv)
    try:
        if options.table:
            print("\n".join(compare(options.ours, options.ours_slow, options.kit, options.lef)))
            return 0
        if options.netlist:
            instances = check_netlist(options.netlist)
            low_leakage = sum(master.endswith(LOW_LEAKAGE) for _, master in instances)
            flops = sum(master == IDLE_FLOP for _, master in instances)
            print(f"{options.netlist}: {len(instances)} instances, every one of the {len(LOGIC)} row cells with "
                  f"logic, {low_leakage} {LOW_LEAKAGE} and {flops} {IDLE_FLOP} instances, all in the idle part")
            return 0
        found = figures(options.def_file, options.lef)
    except (BlockError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for cell, count in sorted(found.counts.items(), key=lambda item: (-item[1], item[0])):
        print(f"{cell:10s} {count:5d}")
    print(f"cell area {found.cell_area:.2f} um2 (fillers left out), core {found.core_area:.2f} um2, "
          f"utilisation {100 * found.utilisation:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
