import re
import subprocess
from pathlib import Path

import pytest

from cistack.characterise import corner, flop, models, spiceinit
from cistack.characterise.flop import STOP_WIDTH, Flop, FlopError

TYPICAL = corner("typ_1p20V_25C")
PORTS = ("Q", "CLK", "D", "VDD", "VSS")
SCHEMATIC = Path("cells/DFF_X1.spice")


def job(tmp_path, kind, level, netlist=SCHEMATIC, loads=(0.001, 0.01)):
    return Flop("DFF_X1", TYPICAL, kind, level, "CLK", "D", "Q", PORTS, str(netlist), str(tmp_path / f"{kind}.{level}"), loads)


# BISECTION RESULTS
GOOD = {"settled": 160e-12, "ok_passing": 1.0, "ok_failing": 0.0, "hi": 64.8e-12, "lo": 64.1e-12}


def test_bound_is_the_passing_end():
    assert flop.bound(Flop("DFF_X1", TYPICAL, "setup", 1, "CLK", "D", "Q", PORTS, "", ""), GOOD, "here") == GOOD["hi"]


@pytest.mark.parametrize("change, words", [
    ({"hi": None}, "printed no result"),
    ({"settled": None}, "never captured"),
    ({"settled": -3e-12}, "never captured"),
    ({"ok_passing": 0.0}, "fails at the bracket's passing end"),
    ({"ok_failing": 1.0}, "holds at the bracket's failing end"),
    ({"lo": 62.0e-12}, "stopped 2.8e-12 s wide"),
])
def test_bound_refuses_a_broken_search(change, words):
    values = {name: value for name, value in (GOOD | change).items() if value is not None}
    with pytest.raises(FlopError, match=words):
        flop.bound(Flop("DFF_X1", TYPICAL, "setup", 1, "CLK", "D", "Q", PORTS, "", ""), values, "here")


def test_pulse_width_that_holds_at_the_full_swing_end_is_that_end():
    values = GOOD | {"ok_failing": 1.0, "lo": 860.6e-12}
    assert flop.bound(Flop("DFF_X1", TYPICAL, "high", 1, "CLK", "D", "Q", PORTS, "", ""), values, "here") == 860.6e-12


# EDGES
@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_results_keep_their_edges_in_either_order(reverse):
    def result(kind, level, value):
        return Flop("DFF_X1", TYPICAL, kind, level, "CLK", "D", "Q", PORTS, "", ""), {(0, 0): value}

    results = [result("setup", 1, 65e-12), result("setup", 0, 68e-12), result("hold", 0, -28e-12), result("hold", 1, -35e-12),
               result("high", 1, 81e-12), result("high", 0, 74e-12), result("low", 1, 114e-12), result("low", 0, 125e-12)]
    results = results[::-1] if reverse else results
    assert flop.by_edge(results, "setup") == {"rise": {(0, 0): 65e-12}, "fall": {(0, 0): 68e-12}}
    assert flop.by_edge(results, "hold") == {"rise": {(0, 0): -28e-12}, "fall": {(0, 0): -35e-12}}
    assert flop.by_edge(results, "high") == {"rise": {(0, 0): 81e-12}}
    assert flop.by_edge(results, "low") == {"fall": {(0, 0): 125e-12}}


def test_one_edge_missing_fails():
    only = [(Flop("DFF_X1", TYPICAL, "setup", 1, "CLK", "D", "Q", PORTS, "", ""), {(0, 0): 65e-12})]
    with pytest.raises(FlopError, match="not both edges"):
        flop.by_edge(only, "setup")


# BENCHES ON THE SCHEMATIC
def test_capture_fails_one_step_past_the_setup_bound(tmp_path):
    setup = job(tmp_path, "setup", 1)
    found = flop.run(setup, "search", flop.constraint_deck(setup, [(0, 0)]))
    bound = flop.bound(setup, found["0.0"], "setup")
    assert 0 < bound < 200e-12
    assert flop.capture(setup, 0, 0, bound)
    assert not flop.capture(setup, 0, 0, bound - STOP_WIDTH)


def test_capture_fails_one_step_past_the_hold_bound(tmp_path):
    hold = job(tmp_path, "hold", 0)
    found = flop.run(hold, "search", flop.constraint_deck(hold, [(0, 0)]))
    bound = flop.bound(hold, found["0.0"], "hold")
    assert -100e-12 < bound < 100e-12
    assert flop.capture(hold, 0, 0, bound)
    assert not flop.capture(hold, 0, 0, bound - STOP_WIDTH)


def test_bench_that_never_captures_fails(tmp_path):
    stuck = job(tmp_path, "setup", 1, netlist=Path("tests/cases/dff_stuck.spice"))
    with pytest.raises(FlopError, match="never captured"):
        flop.capture(stuck, 0, 0, 0.5e-9)
    found = flop.run(stuck, "search", flop.constraint_deck(stuck, [(0, 0)]))
    with pytest.raises(FlopError, match="never captured"):
        flop.bound(stuck, found.get("0.0", {}), "stuck")


# CLOCK TO Q AGAINST A PLAIN DECK
def plain_clock_to_q(folder, level):
    """Q's 50 % crossing after the second of two clock edges 2 ns apart, D moved between them; 10 fF on Q."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    vdd = TYPICAL.vdd
    edge = 0.0186e-9 / 0.6
    low, high = (0, vdd) if level else (vdd, 0)
    deck = ["* DFF_X1 clock to Q, plain", *models(TYPICAL), f".include {SCHEMATIC.resolve()}",
            "xdut q clk d vdd vss DFF_X1", f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "cq q 0 10f",
            f"vclk clk 0 pwl(0 0 0.5n 0 {0.5e-9 + edge:.6g} {vdd} 1n {vdd} {1e-9 + edge:.6g} 0 2.5n 0 {2.5e-9 + edge:.6g} {vdd})",
            f"vd d 0 pwl(0 {low} 1.5n {low} {1.5e-9 + edge:.6g} {high})",
            ".option method=gear reltol=1e-4", f".tran 1p 4n 0 {edge / 5:.4g}", ".control", "run",
            f"meas tran t when v(q)={vdd / 2} {'rise' if level else 'fall'}=1 td=2.5n", "print t", "quit", ".endc", ".end"]
    (folder / "plain.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.search(r"^t = (\S+)", done.stdout, re.M)
    assert found, done.stdout[-2000:]
    return float(found.group(1)) - (2.5e-9 + edge / 2)


@pytest.mark.parametrize("level", [1, 0])
def test_clock_to_q_matches_a_plain_transient(tmp_path, level):
    launch = job(tmp_path, "launch", level)
    table = flop.launch(launch)
    plain = plain_clock_to_q(tmp_path / "plain", level)
    assert abs(table.delay[0][1] / plain - 1) <= 0.02, f"characteriser {table.delay[0][1] * 1e12:.1f} ps, plain deck {plain * 1e12:.1f} ps"


# LIBERTY GROUP
def flop_data():
    from cistack.characterise import liberty
    from cistack.characterise.arc import Table
    from cistack.characterise.liberty import FlopData, Limit

    table = Table()
    for name in ("delay", "transition", "energy"):
        setattr(table, name, [[1e-10] * 7 for _ in range(7)])
    grid = {(data, clock): 5e-11 for data in range(4) for clock in range(4)}
    widths = {(0, clock): 1e-10 for clock in range(4)}
    data = FlopData("DFF_X1", 36.288, "CLK", "D", "Q", "D", launch={"rise": table, "fall": table}, setup={"rise": grid, "fall": grid},
                    hold={"rise": grid, "fall": grid}, width={"rise": widths, "fall": widths},
                    clock_power={"rise": [1e-15] * 7, "fall": [2e-15] * 7}, data_power={"rise": [1e-15] * 7, "fall": [1e-15] * 7},
                    inputs={"CLK": (1.2e-15, 1.3e-15), "D": (1.2e-15, 1.2e-15)},
                    leakage=[({"CLK": 0, "D": 0, "Q": 0}, 1.4e-10)], limit=Limit(0.15, "slow_1p08V_125C", "Q rise from CLK", True))
    return liberty, data


def test_flop_group_holds_every_group():
    liberty, data = flop_data()
    text = liberty.flop_group(data)
    for line in ("ff (IQ,IQN) {", 'clocked_on : "CLK";', 'next_state : "D";', "timing_type : rising_edge;", "timing_type : setup_rising;",
                 "timing_type : hold_rising;", "timing_type : min_pulse_width;", "clock : true;", "nextstate_type : data;",
                 'when : "!CLK&!D&!Q";', "max_capacitance : 0.15;"):
        assert line in text


@pytest.mark.parametrize("part", ["launch", "hold", "width", "clock_power"])
def test_flop_group_without_an_edge_fails(part):
    liberty, data = flop_data()
    getattr(data, part).pop("fall")
    with pytest.raises(Exception, match="not both edges|no pulse width"):
        liberty.flop_group(data)


# LEAKAGE, PIN POWER AND LIMITS FROM THEIR PRINTED RESULTS
def printed(monkeypatch, found):
    monkeypatch.setattr(flop, "run", lambda job, stem, text: found)


def test_leakage_reads_every_state(monkeypatch, tmp_path):
    found = {str(number): {"power": 1e-10 * (number + 1), "held": TYPICAL.vdd * state["Q"]}
             for number, state in enumerate(flop.states(job(tmp_path, "leakage", 0)))}
    printed(monkeypatch, found)
    result = flop.leakage(job(tmp_path, "leakage", 0))
    assert len(result) == 8 and result[5][1] == pytest.approx(6e-10)
    assert result[5][0] == {"CLK": 1, "D": 0, "Q": 1}


@pytest.mark.parametrize("change, words", [("power", "gave no power"), ("held", "gave no power"), ("flipped", "Q stands at")])
def test_leakage_with_a_missing_state_or_a_lost_value_fails(monkeypatch, tmp_path, change, words):
    found = {str(number): {"power": 1e-10, "held": TYPICAL.vdd * state["Q"]}
             for number, state in enumerate(flop.states(job(tmp_path, "leakage", 0)))}
    if change == "flipped":
        found["3"]["held"] = TYPICAL.vdd - found["3"]["held"]
    else:
        del found["3"][change]
    printed(monkeypatch, found)
    with pytest.raises(FlopError, match=words):
        flop.leakage(job(tmp_path, "leakage", 0))


def test_passive_edge_without_its_charge_fails(monkeypatch, tmp_path):
    found = {f"{slew}.{edge}": {"qvdd": -1e-15, "qpin": -1e-15, "ibefore": -1e-11, "iafter": -1e-11}
             for slew in range(7) for edge in ("rise", "fall")}
    del found["4.fall"]["qvdd"]
    printed(monkeypatch, found)
    with pytest.raises(FlopError, match="no charge of the fall at slew 0.6408 ns"):
        flop.passive(job(tmp_path, "clock", 0))


@pytest.mark.parametrize("reverse", [False, True])
def test_least_output_limit_over_the_corners_is_kept_in_either_order(reverse):
    from cistack.characterise import cell
    from cistack.characterise.liberty import Limit

    _, slow = flop_data()
    _, typical = flop_data()
    slow.limit = Limit(0.153, "slow_1p08V_125C", "Q rise from CLK", True)
    typical.limit = Limit(0.3, "typ_1p20V_25C", "no arc reaches the bound", False)
    corners = [typical, slow][::-1] if reverse else [typical, slow]
    cell.share_limits(corners)
    assert typical.limit.load == slow.limit.load == 0.153
