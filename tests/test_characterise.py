import pytest

from cistack.characterise import LOADS, SLEWS, CharacteriseError, arc, cell, corner, corners, leakage, library_corners, liberty, spice
from cistack.characterise.arc import LEAD, SETTLED, Arc, Plan, Table

TYPICAL = corner("typ_1p20V_25C")
AOI21 = {"Y": "!((A1&A2)|B)"}
INVERTER = ("Y", "A", "VDD", "VSS")


def flat(delay, transition=100e-12, energy=1e-15, charge=2e-15):
    table = Table()
    for slew in range(len(SLEWS)):
        for load in range(len(LOADS)):
            table.delay[slew][load] = delay
            table.transition[slew][load] = transition
            table.energy[slew][load] = energy
            table.charge[slew][load] = charge
    return table


def inverter_arc(edge, folder="unused", netlist="build/extracted/INV_X1.spice"):
    return Arc("INV_X1", TYPICAL, "A", "Y", edge, 1 - edge, (), INVERTER, netlist, str(folder))


# SIDE STATES
@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_state_is_kept_in_either_order(reverse):
    slow, fast = flat(40e-12, transition=90e-12), flat(30e-12, transition=70e-12)
    slow.delay[6][6], fast.delay[6][6] = 100e-12, 120e-12
    candidates = [({"A1": 0, "A2": 1}, slow), ({"A1": 0, "A2": 0}, fast)]
    chosen = liberty.slowest(candidates[::-1] if reverse else candidates)
    assert chosen.delay[0][0] == 40e-12 and chosen.transition[0][0] == 90e-12
    assert chosen.delay[6][6] == 120e-12 and chosen.transition[6][6] == 70e-12


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_delays_go_to_the_first_state(reverse):
    later, first = flat(40e-12, transition=90e-12), flat(40e-12, transition=70e-12)
    candidates = [({"A1": 1, "A2": 0}, later), ({"A1": 0, "A2": 0}, first)]
    assert liberty.slowest(candidates[::-1] if reverse else candidates).transition[3][3] == 70e-12


def test_state_without_a_delay_fails():
    broken = flat(40e-12)
    broken.delay[2][5] = None
    with pytest.raises(CharacteriseError, match="no delay at slew 0.174 ns, load 0.18 pF"):
        liberty.slowest([({"A1": 0}, flat(30e-12)), ({"A1": 1}, broken)])


def aoi21_results(order):
    """Pin B of AOI21 in its three side states, 00 the fastest, with arcs for A1 and A2 besides."""
    delays = {(0, 0): 30e-12, (0, 1): 41e-12, (1, 0): 40e-12}
    results = []
    for side, delay in delays.items():
        for edge in (1, 0):
            job = Arc("AOI21_X1", TYPICAL, "B", "Y", edge, 1 - edge, (("A1", side[0]), ("A2", side[1])), (), "", "")
            results.append((job, flat(delay + edge * 1e-12)))
    for pin, other in (("A1", "A2"), ("A2", "A1")):
        for edge in (1, 0):
            job = Arc("AOI21_X1", TYPICAL, pin, "Y", edge, 1 - edge, ((other, 1), ("B", 0)), (), "", "")
            results.append((job, flat(50e-12)))
    return results[::-1] if order else results


@pytest.mark.parametrize("order", [False, True])
def test_every_state_reaches_the_liberty_with_the_slowest_as_default(order):
    data = cell.assemble("AOI21_X1", ["A1", "A2", "B"], AOI21, TYPICAL, aoi21_results(order), 10.0)
    timings = [timing for timing in data.outputs[0].timings if timing.pin == "B"]
    assert [timing.side for timing in timings] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}, None]
    assert [timing.rise.delay[0][0] for timing in timings] == pytest.approx([30e-12, 41e-12, 40e-12, 41e-12])
    assert [timing.fall.delay[0][0] for timing in timings] == pytest.approx([31e-12, 42e-12, 41e-12, 42e-12])
    text = liberty.cell_group(data)
    assert text.count('related_pin : "B"') == 8
    assert 'when : "!A1&!A2";' in text and 'sdf_cond : "A1 == 1\'b0 && A2 == 1\'b0";' in text
    assert text.count('related_pin : "A1"') == 2 and 'when : "A2&!B"' not in text


OAI211 = {"Y": "!((A1|A2)&B&C)"}


def oai211_results(order):
    """Pin C of OAI211 in its three side states, both parallel NMOS on the fastest, with the other pins besides."""
    delays = {(0, 1): 52e-12, (1, 0): 50e-12, (1, 1): 35e-12}
    results = []
    for side, delay in delays.items():
        for edge in (1, 0):
            job = Arc("OAI211_X1", TYPICAL, "C", "Y", edge, 1 - edge, (("A1", side[0]), ("A2", side[1]), ("B", 1)), (), "", "")
            results.append((job, flat(delay + edge * 1e-12)))
    for pin, sides in (("A1", [(("A2", 0), ("B", 1), ("C", 1))]), ("A2", [(("A1", 0), ("B", 1), ("C", 1))]),
                       ("B", [(("A1", 0), ("A2", 1), ("C", 1)), (("A1", 1), ("A2", 0), ("C", 1)), (("A1", 1), ("A2", 1), ("C", 1))])):
        for side in sides:
            for edge in (1, 0):
                results.append((Arc("OAI211_X1", TYPICAL, pin, "Y", edge, 1 - edge, side, (), "", ""), flat(60e-12)))
    return results[::-1] if order else results


@pytest.mark.parametrize("order", [False, True])
def test_oai211_fastest_and_slowest_states_reach_the_liberty(order):
    data = cell.assemble("OAI211_X1", ["A1", "A2", "B", "C"], OAI211, TYPICAL, oai211_results(order), 10.0)
    timings = [timing for timing in data.outputs[0].timings if timing.pin == "C"]
    assert [timing.side for timing in timings] == [{"A1": 0, "A2": 1, "B": 1}, {"A1": 1, "A2": 0, "B": 1}, {"A1": 1, "A2": 1, "B": 1}, None]
    assert [timing.rise.delay[0][0] for timing in timings] == pytest.approx([52e-12, 50e-12, 35e-12, 52e-12])
    text = liberty.cell_group(data)
    assert 'when : "A1&A2&B";' in text and 'sdf_cond : "A1 == 1\'b1 && A2 == 1\'b1 && B == 1\'b1";' in text
    assert text.count('related_pin : "A1"') == 2 and text.count('related_pin : "C"') == 8


def test_assembly_without_an_edge_fails():
    results = [pair for pair in aoi21_results(False) if not (pair[0].pin == "B" and pair[0].edge == 0 and pair[0].side[1][1] == 1)]
    with pytest.raises(CharacteriseError, match="no rise of Y from B when !A1&A2"):
        cell.assemble("AOI21_X1", ["A1", "A2", "B"], AOI21, TYPICAL, results, 10.0)


def test_mixed_senses_make_a_non_unate_default():
    states = [liberty.Timing("A", "positive_unate", {"B": 0}, flat(1e-11), flat(1e-11)),
              liberty.Timing("A", "negative_unate", {"B": 1}, flat(2e-11), flat(2e-11))]
    assert liberty.default_timing(states).sense == "non_unate"


# ONE TABLE POINT
PLAN = Plan(0, 1, 1e-12, 2e-9)


def values(**changes):
    """A falling output: crossings at 80 %, 50 % and 20 %, settled at 0 V."""
    found = {"out50": 50e-12, "outa": 45e-12, "outb": 55e-12, "qvdd": -4e-15, "qpin": -3e-15,
             "ibefore": -1e-10, "iafter": -2e-10, "vbefore": 1.2, "vafter": 0.0}
    return found | changes


def test_point_gives_delay_transition_energy_and_charge():
    (delay, transition, energy, charge), retry = arc.judge(inverter_arc(1), PLAN, values())
    assert retry is None
    assert delay == pytest.approx(50e-12 - LEAD - SLEWS[0] * 1e-9 / 0.6 / 2)
    assert transition == pytest.approx(10e-12)
    leaked = 1e-10 * 50e-12 + 2e-10 * (PLAN.stop - 50e-12)
    assert energy == pytest.approx(1.2 * (4e-15 - leaked))
    assert charge == pytest.approx(3e-15)


def test_load_charge_comes_off_the_rising_output_only():
    (_, _, falling_energy, _), _ = arc.judge(inverter_arc(1), PLAN, values())
    (_, _, rising_energy, _), _ = arc.judge(inverter_arc(0), PLAN, values(vbefore=0.0, vafter=1.2))
    assert falling_energy - rising_energy == pytest.approx(LOADS[1] * 1e-12 * 1.2 * 1.2)


@pytest.mark.parametrize("missing", ["out50", "outb", "qvdd", "qpin", "iafter", "vafter"])
def test_missing_value_runs_the_point_again_longer(missing):
    found = values()
    del found[missing]
    result, retry = arc.judge(inverter_arc(1), PLAN, found)
    assert result is None and retry.stop == pytest.approx(LEAD + 2 * (PLAN.stop - LEAD))


def test_unsettled_output_runs_again_just_past_the_limit():
    limit = SETTLED * 1.2
    assert arc.judge(inverter_arc(1), PLAN, values(vafter=0.99 * limit))[1] is None
    result, retry = arc.judge(inverter_arc(1), PLAN, values(vafter=1.01 * limit))
    assert result is None and retry.stop > PLAN.stop


def test_step_longer_than_a_fifth_of_the_faster_edge_runs_again():
    edge = 10e-12
    assert arc.judge(inverter_arc(1), Plan(0, 1, 0.999 * edge / 5, 2e-9), values())[1] is None
    result, retry = arc.judge(inverter_arc(1), Plan(0, 1, 1.01 * edge / 5, 2e-9), values())
    assert result is None and retry.step == pytest.approx(edge / 5)


def test_garbled_value_fails():
    with pytest.raises(CharacteriseError, match="'qvdd = 1.2e-1x' is not a number"):
        spice.blocks("@0.1\nout50 = 1e-11\nqvdd = 1.2e-1x\n", "run.log")


# NGSPICE RUNS THAT FAIL
def test_points_that_never_finish_fail_after_their_reruns(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(spice, "run", lambda folder, stem, deck: runs.append(stem) or "@0.0\nout50 = 1e-11\n")
    with pytest.raises(CharacteriseError, match=r"INV_X1 A.rise still missed after 4 reruns at slew 0.0186 ns load 0.001 pF"):
        arc.characterise(inverter_arc(1, tmp_path))
    assert runs == [f"first{attempt}" for attempt in range(arc.ROUNDS + 1)]


def test_netlist_without_the_cell_fails(tmp_path, cases):
    with pytest.raises(CharacteriseError, match=r"ngspice stopped with status 1 \(Error: unknown subckt"):
        arc.characterise(inverter_arc(1, tmp_path, str(cases / "inv_extracted_other_name.spice")))


def test_output_that_is_not_held_fails_the_leakage(tmp_path, cases):
    job = leakage.Leakage("INV_X1", TYPICAL, ("A",), (("Y", "!A"),), INVERTER, str(cases / "inv_extracted_no_pmos.spice"), str(tmp_path))
    with pytest.raises(CharacteriseError, match=r"in state !A Y stands at"):
        leakage.characterise(job)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="ngspice is not installed"):
        spice.run(tmp_path, "deck", "* nothing\n.end\n")


def test_missing_netlist_names_signoff_extract(tmp_path):
    with pytest.raises(CharacteriseError, match="signoff extract signoff/cistack.toml INV_X1"):
        cell.ports_of(tmp_path / "INV_X1.spice", "INV_X1")


# REVIEW CASE: HOLD TIMING ACROSS SIDE STATES
def test_aoi21_pin_b_is_faster_with_both_parallel_pmos_on(tmp_path, cases):
    """B falls and Y rises: with A1 A2 = 00 both parallel PMOS feed the pull-up, so that state is the fastest."""
    ports = ("Y", "A1", "A2", "B", "VDD", "VSS")
    results = []
    for side in ((0, 0), (0, 1), (1, 0)):
        job = Arc("AOI21_X1", TYPICAL, "B", "Y", 0, 1, (("A1", side[0]), ("A2", side[1])), ports,
                  str(cases / "aoi21_schematic.spice"), str(tmp_path / f"{side[0]}{side[1]}"))
        table = Table()
        again, _ = arc.simulate(job, [Plan(0, 1, 0.5e-12, 3e-9)], table, "point")
        assert not again, f"state {side} did not settle"
        results.append(table.delay[0][1])
    fastest, *others = results
    assert all(fastest < 0.9 * other for other in others), f"delays {results}"


# LIBRARY CORNERS
def test_configuration_adds_the_fast_corner_after_the_specifications():
    found = library_corners()
    assert [entry.name for entry in found] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    fast = found[-1]
    assert (fast.process, fast.vdd, fast.temp, fast.res, fast.cap) == ("ff", 1.32, -40.0, "bcs", "bcs")
    assert [entry.name for entry in corners()] == ["typ_1p20V_25C", "slow_1p08V_125C"]


@pytest.mark.parametrize("text, words", [
    ('[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n', "given twice"),
    ('[[corner]]\nname = "fast"\nprocess = "ff"\ntemp = -40\n', "can't be read"),
    ('[[corner]\nname = "fast"\n', "can't be read"),
])
def test_unreadable_or_repeated_added_corner_fails(tmp_path, text, words):
    config = tmp_path / "config.toml"
    config.write_text(text)
    with pytest.raises(CharacteriseError, match=words):
        library_corners(config=config)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="can't be read"):
        library_corners(config=tmp_path / "none.toml")
