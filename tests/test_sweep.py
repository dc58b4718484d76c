import os
import re

import klayout.db as kdb
import pytest

from cistack import mos, sweep, tech
from cistack.characterise import spice


@pytest.mark.parametrize("case, words", [
    ("sweep_garbled.toml", "not a parameter list"),
    ("sweep_no_width.toml", "mos 1: no w"),
    ("sweep_unknown_parameter.toml", "mos 1: unknown parameter fingers"),
    ("sweep_refused.toml", "mos 2: width 295 is below the minimum 300"),
    ("sweep_repeat.toml", "mos 2: repeats mos 1 (nmos_w300_l130_nf2)"),
    ("sweep_empty.toml", "no request"),
    ("sweep_unknown_list.toml", "unknown list res"),
    ("sweep_text_width.toml", "mos 1: width '0.3u' is not a whole number of nm"),
    ("absent.toml", "can't be read"),
])
def test_bad_parameter_list_fails(cases, case, words):
    with pytest.raises(sweep.SweepError) as error:
        sweep.read(cases / case)
    assert case in str(error.value) and words in str(error.value)


def test_the_sweep_builds_and_fails_on_a_bad_list(cases, tmp_path):
    assert sweep.main(["--list", str(cases / "sweep_small.toml"), "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cistack_devices.gds", "cistack_devices.spice", "drive.sp"]
    assert sweep.main(["--list", str(cases / "sweep_refused.toml"), "--out", str(tmp_path / "bad")]) == 1
    assert not (tmp_path / "bad").exists()


def test_one_top_cell_holds_every_variant_beside_its_tie(cases):
    requests = sweep.read(cases / "sweep_small.toml")
    layout = sweep.layout(requests)
    top = layout.cell(sweep.TOP)
    assert [cell.name for cell in layout.top_cells()] == [sweep.TOP]
    placed = {}
    for instance in top.each_inst():
        placed[instance.cell.name] = placed.get(instance.cell.name, 0) + 1
    assert placed == {"nmos_w1000_l130_nf2": 1, "pmos_w1000_l130_nf1": 1, "nmos_w300_l130_nf3_c1001": 1,
                      "ptap_w480_h1000": 1, "ntap_w480_h1000": 1, "ntap_w300_h1000": 1, "ptap_w300_h1000": 1,
                      "ptap_w480_h300": 1}
    labels = {shape.text.string for shape in top.each_shape(layout.layer(*tech.text_layer("Metal1.pin"))) if shape.is_text()}
    assert labels == set(sweep.ports(requests))


def test_two_requests_on_one_name_are_refused(monkeypatch):
    monkeypatch.setattr(mos.Mos, "name", property(lambda self: "nmos_w300_l130_nf1"))
    with pytest.raises(sweep.SweepError, match="share the name nmos_w300_l130_nf1"):
        sweep.layout([mos.Mos("nmos", 300, 130), mos.Mos("nmos", 300, 135)])


def test_schematic_is_written_from_the_list(cases):
    text = sweep.schematic(sweep.read(cases / "sweep_small.toml"), "sweep_small.toml")
    cards = re.sub(r"\n\+ ", " ", text).splitlines()
    header = next(line for line in cards if line.startswith(".subckt"))
    assert header.split()[2:] == ["nmos_w1000_l130_nf2_D", "nmos_w1000_l130_nf2_G", "nmos_w1000_l130_nf2_S",
                                  "pmos_w1000_l130_nf1_D", "pmos_w1000_l130_nf1_G", "pmos_w1000_l130_nf1_S", "pmos_w1000_l130_nf1_B",
                                  "nmos_w300_l130_nf3_c1001_D", "nmos_w300_l130_nf3_c1001_G", "nmos_w300_l130_nf3_c1001_S",
                                  "ntap_w300_h1000", "sub"]
    devices = [line.split() for line in cards if line.startswith("X")]
    assert len(devices) == 2 + 1 + 3
    stack = [words[1:5] for words in devices if words[0].startswith("Xnmos_w300_l130_nf3_c1001")]
    prefix = "nmos_w300_l130_nf3_c1001_"
    assert stack == [[prefix + "n1", prefix + "G", prefix + "S", "sub"], [prefix + "n2", prefix + "G", prefix + "n1", "sub"],
                     [prefix + "D", prefix + "G", prefix + "n2", "sub"]]
    assert all(words[6:] == ["w=1000n", "l=130n", "ng=1"] for words in devices if "w1000" in words[0])


# DRIVE BENCH against a hand calculation
def simulate(deck, folder):
    text = spice.run(folder, "bench", deck)
    return [float(value) for value in re.findall(r"(?m)^ratio = (\S+)", text)]


def deck(requests, dut):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    bench = sweep.bench(requests, "sweep_small.toml")
    return "\n".join(["* drive bench, checked by hand", f".lib {kit}/cornerMOSlv.lib mos_tt", ".param vdd=1.2", dut, bench])


def test_bench_gives_one_on_the_schematic_and_half_for_a_lost_finger(cases, tmp_path):
    requests = sweep.read(cases / "sweep_small.toml")
    schematic = sweep.schematic(requests, "sweep_small.toml")
    assert simulate(deck(requests, schematic), tmp_path) == pytest.approx([1, 1, 1], abs=1e-9)

    # Two equal fingers in parallel carry twice the current of one, so a lost finger reads 0.5
    lost = "\n".join(line for line in schematic.splitlines() if not line.startswith("Xnmos_w1000_l130_nf2_1 "))
    assert simulate(deck(requests, lost), tmp_path) == pytest.approx([0.5, 1, 1], abs=1e-6)


def test_gate_pad_is_the_least_that_holds_a_contact_and_m1_d(cases):
    # One poly contact needs Cnt.a + 2 Cnt.d = 0.30 um, and 0.30 um square is exactly M1.d
    cells = sweep.Cells()
    for request in sweep.read(cases / "sweep_small.toml"):
        if isinstance(request, mos.Mos):
            pins = dict(sweep.tile(request, cells).pins)
            left, bottom, right, top = pins[sweep.port(request, "G")]
            assert (right - left, top - bottom) == (300, 300), request.name
