from pathlib import Path

import pytest

from cistack import kit, lowleak, logic, schematic, threshold
from cistack.lowleak import Candidate, LeakageError

WINDOW = threshold.window("INV_X1_LL")
LABELS = {"inv_x1": 2, "inv_x1_ll": 2}


# CHOICE OF CANDIDATE
def ordered(results, reverse):
    return dict(reversed(results.items())) if reverse else results


@pytest.mark.parametrize("reverse", [False, True])
def test_least_mean_is_kept_in_either_order(reverse):
    results = {Candidate(False, 130, 300): ((0.58, 0.60), 5e-11), Candidate(True, 400, 300): ((0.59, 0.61), 3e-11),
               Candidate(True, 800, 340): ((0.60, 0.62), 4e-11)}
    assert lowleak.kept(ordered(results, reverse), WINDOW) == Candidate(True, 400, 300)


# The DC bench interpolates between sweep points, so a threshold is not held to the 10 mV step; 0.1 mV is the
# step in which the study's table prints it.
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("outside", [(0.5699, 0.60), (0.60, 0.6301)])
def test_candidate_just_past_the_window_is_dropped_though_it_leaks_least(reverse, outside):
    results = {Candidate(False, 130, 300): ((0.58, 0.60), 5e-11), Candidate(True, 800, 300): (outside, 1e-11)}
    assert lowleak.kept(ordered(results, reverse), WINDOW) == Candidate(False, 130, 300)


@pytest.mark.parametrize("reverse", [False, True])
def test_candidate_on_the_window_edges_is_kept(reverse):
    results = {Candidate(False, 130, 300): ((0.58, 0.60), 5e-11), Candidate(True, 800, 300): ((0.57, 0.63), 1e-11)}
    assert lowleak.kept(ordered(results, reverse), WINDOW) == Candidate(True, 800, 300)


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_means_keep_the_first_candidate_in_order(reverse):
    results = {Candidate(True, 400, 300): ((0.59, 0.61), 3e-11), Candidate(False, 400, 320): ((0.59, 0.61), 3e-11)}
    assert lowleak.kept(ordered(results, reverse), WINDOW) == Candidate(False, 400, 320)


def test_no_candidate_in_the_window_fails():
    results = {Candidate(False, 130, 300): ((0.5699, 0.60), 5e-11), Candidate(True, 800, 300): ((0.60, 0.6301), 1e-11)}
    with pytest.raises(LeakageError, match="no candidate holds every threshold"):
        lowleak.kept(results, WINDOW)


# READING
@pytest.fixture
def printed(cases):
    return (cases / "lowleak_inv_x1.txt").read_text()


def without(text, key):
    lines = [line for line in text.splitlines() if not line.startswith(f"{key} = ")]
    assert len(lines) == len(text.splitlines()) - 1
    return "\n".join(lines) + "\n"


def replaced(text, key, value):
    return "\n".join(f"{key} = {value}" if line.startswith(f"{key} = ") else line for line in text.splitlines()) + "\n"


def test_leakage_is_read(printed):
    found = lowleak.read(printed, LABELS, "run")
    assert found == {"inv_x1": (1.04566e-10, 1.6986e-10, [3.92725e-11, 1.6986e-10]),
                     "inv_x1_ll": (3.68171e-11, 5.69072e-11, [1.67269e-11, 5.69072e-11])}


@pytest.mark.parametrize("key, words", [
    ("mean_inv_x1_ll", "no mean_inv_x1_ll"),
    ("worst_inv_x1", "no worst_inv_x1"),
    ("state_inv_x1_0", "no state_inv_x1_0"),
    ("state_inv_x1_ll_1", "no state_inv_x1_ll_1"),
])
def test_missing_line_fails(printed, key, words):
    with pytest.raises(LeakageError, match=words):
        lowleak.read(without(printed, key), LABELS, "run")


@pytest.mark.parametrize("key, value, words", [
    ("mean_inv_x1", "1.0x566E-10", "is not a number"),
    ("state_inv_x1_ll_0", "nan", "not a leakage"),
    ("worst_inv_x1_ll", "inf", "not a leakage"),
    ("state_inv_x1_1", "-1.6986E-10", "not a leakage"),
    ("mean_inv_x1_ll", "0", "not a leakage"),
    ("state_inv_x1_ll_1", "0.00000e+00", "not a leakage"),
])
def test_garbled_or_impossible_value_fails(printed, key, value, words):
    with pytest.raises(LeakageError, match=f"{key}.*{words}|{words}.*{key}"):
        lowleak.read(replaced(printed, key, value), LABELS, "run")


def test_empty_output_fails():
    with pytest.raises(LeakageError, match="no mean_inv_x1"):
        lowleak.read("", LABELS, "run")


# CANDIDATE SCHEMATICS
@pytest.mark.parametrize("name, names", [
    ("INV_X1", ["N0"]), ("NOR3_X1", ["N0", "N1", "N2"]), ("AOI21_X1", ["N2"]), ("NAND3_X1", []),
])
def test_lone_nmos(name, names):
    assert [device.name for device in lowleak.lone(schematic.read(f"cells/{name}.spice"))] == names


def test_only_a_cell_with_a_lone_nmos_has_split_candidates():
    assert {c.split for c in lowleak.candidates(schematic.read("cells/INV_X1.spice"), (130,), (300,))} == {False, True}
    assert {c.split for c in lowleak.candidates(schematic.read("cells/NAND3_X1.spice"), (130,), (300,))} == {False}


def test_length_off_the_grid_fails():
    with pytest.raises(LeakageError, match="not on the 5 nm grid"):
        lowleak.candidates(schematic.read("cells/INV_X1.spice"), (130, 802), (300,))


@pytest.mark.parametrize("name", ["INV_X1", "NOR3_X1", "AOI21_X1", "NAND3_X1"])
@pytest.mark.parametrize("split", [False, True])
def test_candidate_schematic_reads_back(tmp_path, name, split):
    source = schematic.read(f"cells/{name}.spice")
    parted = {device.name: device for device in lowleak.lone(source)} if split else {}
    path = tmp_path / f"{name}.spice"
    path.write_text(lowleak.text(source, Candidate(split, 600, 420)))
    found = schematic.read(path)

    assert len(found.devices) == len(source.devices) + len(parted)
    assert {(device.w, device.l) for device in found.of_kind("pmos")} == {(420, 600)}
    assert {(device.w, device.l) for device in found.of_kind("nmos")} == {(device.w, device.l) for device in source.of_kind("nmos")}
    for original in source.of_kind("nmos"):
        if original.name not in parted:
            kept = found.device(original.name)
            assert (kept.drain, kept.gate, kept.source) == (original.drain, original.gate, original.source)
    for device_name, original in parted.items():
        inner = f"s{device_name.lower()}"
        top, bottom = found.device(device_name), found.device(f"{device_name}B")
        assert top.gate == bottom.gate == original.gate
        outer = original.drain if original.source == "VSS" else original.source
        assert (top.drain, top.source, bottom.drain, bottom.source) == (outer, inner, inner, "VSS")


@pytest.mark.parametrize("case", [
    "lowleak_split_node_taken.spice",
    "lowleak_split_node_taken_upper.spice",
])
def test_split_node_that_is_already_a_net_fails(cases, case):
    source = schematic.read(cases / case)
    assert lowleak.text(source, Candidate(False, 600, 420))
    with pytest.raises(schematic.SchematicError, match="the split node sn1 is already a net"):
        lowleak.text(source, Candidate(True, 600, 420))


def test_committed_variants_are_candidates_of_the_grid():
    for name in lowleak.variants():
        variant = schematic.read(f"cells/{name}.spice")
        base = schematic.read(f"cells/{lowleak.standard(name)}.spice")
        (size,) = {(device.l, device.w) for device in variant.of_kind("pmos")}
        assert size[0] in lowleak.LENGTHS and size[1] in lowleak.WIDTHS, name
        candidate = Candidate(len(variant.devices) > len(base.devices), *size)
        assert lowleak.schematic_of(name, candidate) == Path(f"cells/{name}.spice").read_text(), name


# BENCH
def test_every_input_state_of_each_variant_and_its_standard_cell_is_benched():
    text = lowleak.bench(lowleak.variants())
    lines = text.splitlines()
    for name in lowleak.variants():
        for cell in (lowleak.standard(name), name):
            label = lowleak.label(cell)
            count = 2 ** len(schematic.read(f"cells/{cell}.spice").pins("INPUT"))
            assert len([line for line in lines if line.startswith(f"x{label}_") and line.endswith(f" {cell}")]) == count, cell
            for index in range(count):
                assert f"vvdd_{label}_{index} vdd_{label}_{index} 0 {{vdd}}" in lines
                assert f'echo "state_{label}_{index} = $&state_{label}_{index}"' in lines
            assert f'echo "mean_{label} = $&mean_{label}"' in lines and f'echo "worst_{label} = $&worst_{label}"' in lines
        ratio = f"ratio_{name.lower()}"
        assert f"let {ratio} = mean_{lowleak.label(lowleak.standard(name))} / mean_{lowleak.label(name)}" in lines
        assert f'echo "{name} = $&{ratio}"' in lines


def test_each_state_sits_on_its_own_supply():
    text = lowleak.bench(["AOI21_X1_LL"])
    supplies = [line.split()[0] for line in text.splitlines() if line.startswith("vvdd_")]
    assert len(supplies) == len(set(supplies)) == 16
    assert ("xaoi21_x1_ll_5 o_aoi21_x1_ll_5_y vdd_aoi21_x1_ll_5 0 vdd_aoi21_x1_ll_5 vdd_aoi21_x1_ll_5 0 AOI21_X1_LL"
            in text.splitlines())
    assert logic.states(["A1", "A2", "B"])[5] == {"A1": 1, "A2": 0, "B": 1}


def test_committed_bench_is_the_generated_one():
    assert lowleak.DECK.read_text() == lowleak.bench(lowleak.variants())


@pytest.mark.parametrize("name", ["INV_X1", "INV_X1_ll", "INV_X9_LL", "INV_X1_LL_LL"])
def test_name_that_is_not_a_variant_of_a_table_cell_fails(name):
    with pytest.raises(LeakageError, match=f"{name} is not a low-leakage variant"):
        lowleak.standard(name)
    with pytest.raises(LeakageError):
        lowleak.bench([name])


def test_variant_names_its_standard_cell():
    assert [lowleak.standard(name) for name in lowleak.variants()] == ["INV_X1", "NAND3_X1", "NOR3_X1", "AOI21_X1"]


@pytest.mark.parametrize("case", ["limits_garbled.toml", "limits_absent.toml"])
def test_unreadable_configuration_fails(cases, case):
    with pytest.raises(LeakageError, match="no library cells"):
        lowleak.variants(cases / case)


# STUDY
def test_study_on_a_small_grid(tmp_path):
    kit.require(*kit.SIMULATION)
    found = lowleak.study("INV_X1_LL", tmp_path, lengths=(130, 800), widths=(300,), cores=2)
    assert list(found) == [Candidate(False, 130, 300), Candidate(False, 800, 300), Candidate(True, 130, 300), Candidate(True, 800, 300)]
    for candidate, (values, (mean, worst, states)) in found.items():
        assert [sweep.pin for sweep in values] == ["A"], candidate
        assert all(0.3 < value < 0.9 for value in values.values()), candidate
        assert len(states) == 2 and worst == max(states), candidate
        assert mean == pytest.approx(sum(states) / 2, rel=1e-5), candidate
        folder = f"{'s' if candidate.split else 'k'}{candidate.length}"
        assert (tmp_path / "INV_X1_LL" / folder / "leakage.log").is_file(), candidate

    # The split cuts the leakage with A low, and the longer PMOS with A high
    def state(candidate, index):
        return found[candidate][1][2][index]
    assert state(Candidate(True, 130, 300), 0) < state(Candidate(False, 130, 300), 0) / 2
    assert state(Candidate(False, 800, 300), 1) < state(Candidate(False, 130, 300), 1) / 1.5

    results = {c: (threshold.extremes(values.values()), leakage[0]) for c, (values, leakage) in found.items()}
    assert lowleak.kept(results, WINDOW) == Candidate(True, 800, 300)
