import math
import re
from pathlib import Path

import pytest

from cistack.cells import CELLS
from cistack.datasheet import charge
from cistack.datasheet.charge import ChargeError, Split, largest, read, read_vectors, split, stages

VDD = 1.2
LOAD = 10e-15
TIME = [0.0, 1e-9, 2e-9]


# NETLISTS
def test_inverter_is_placed_flat_behind_probes(cases):
    circuit = read(cases / "charge_inverter.spice", "INV")
    assert [device.nets for device in circuit.devices] == [("y", "a", "vdd", "vdd"), ("y", "a", "vss", "vss")]
    assert [capacitor.nets for capacitor in circuit.capacitors] == [("a", "vdd"), ("vss", "y")]
    lines = circuit.lines()
    assert "vprobe_xd0_d y t_xd0_d 0" in lines
    assert any(line.startswith("xd1 t_xd1_d t_xd1_g t_xd1_s t_xd1_b sg13_lv_nmos ad=0.102p") for line in lines)
    assert "@n.xd0.nsg13_lv_pmos[ids]" in circuit.vectors()


def test_inner_nets_get_names_of_their_own(cases):
    circuit = read(cases / "charge_buffer.spice", "BUF")
    assert circuit.nets() == ["a", "n_n", "x"]
    found = stages(circuit)
    assert found["n_n"] != found["x"]


@pytest.mark.parametrize("case, words", [
    ("charge_across_rails.spice", "joins the two rails"),
    ("charge_thick_oxide.spice", "no channel current is known for model 'sg13_hv_nmos'"),
    ("charge_unclosed.spice", ".subckt INV is never closed"),
    ("charge_resistor.spice", "can't read 'R0"),
    ("charge_no_value.spice", "needs two nets and a value"),
    ("missing.spice", "can't be read"),
])
def test_netlists_that_cannot_be_split_are_refused(cases, case, words):
    name = {"charge_across_rails.spice": "BAD", "charge_thick_oxide.spice": "HV"}.get(case, "INV")
    with pytest.raises(ChargeError, match=re.escape(words)):
        stages(read(cases / case, name))


# VECTORS
def write_vectors(path, names, rows):
    path.write_text("\n".join([" ".join(["time", *names]), *(" ".join(f"{value:.12e}" for value in row) for row in rows)]) + "\n")


def test_vectors_are_read_by_name(tmp_path):
    path = tmp_path / "vectors.txt"
    write_vectors(path, ["v(y)", "i(vvdd)"], [[0, 0, -1e-6], [1e-9, 0.6, -2e-6]])
    assert read_vectors(path, ["v(y)", "i(vvdd)"])["i(vvdd)"] == [-1e-6, -2e-6]


@pytest.mark.parametrize("damage, words", [
    ("missing", "no vectors written"),
    ("header", "the header is not"),
    ("word", "line 3 is not a row of numbers"),
    ("short", "line 3 holds 2 values, not 3"),
    ("nan", "line 2 holds 3 values"),
    ("backward", "does not run forward"),
    ("one point", "does not run forward"),
])
def test_missing_or_garbled_vectors_fail(tmp_path, damage, words):
    path = tmp_path / "vectors.txt"
    names = ["v(y)", "i(vvdd)"]
    rows = [[0, 0, -1e-6], [1e-9, 0.6, -2e-6]]
    if damage == "header":
        write_vectors(path, ["v(y)", "i(vvss)"], rows)
    elif damage == "word":
        write_vectors(path, names, rows)
        path.write_text(path.read_text().replace("6.000000000000e-01", "6.0e-01x"))
    elif damage == "short":
        write_vectors(path, names, [rows[0], rows[1][:2]])
    elif damage == "nan":
        write_vectors(path, names, [[0, math.nan, 0], rows[1]])
    elif damage == "backward":
        write_vectors(path, names, [rows[1], rows[0]])
    elif damage == "one point":
        write_vectors(path, names, rows[:1])
    with pytest.raises(ChargeError, match=re.escape(words)):
        read_vectors(path, names)


# SPLIT
def inverter_run(cases, wire=2e-15, through=0.0, end=VDD, pulled=None):
    """A rising output: the PMOS brings the load's and the wire's charge from VDD, and the NMOS passes `through` to VSS.

    end is the output's last level, and pulled, where given, the charge that the PMOS brings in place of the rest.
    """
    circuit = read(cases / "charge_inverter.spice", "INV")
    load = LOAD * end
    drawn = load + wire + through if pulled is None else pulled
    pulse = 2 * drawn / (TIME[-1] - TIME[0])       # a triangle holding that charge
    flat = [0.0, 0.0, 0.0]
    vectors = {"time": TIME, "v(a)": [VDD, 0.0, 0.0], "v(y)": [0.0, end / 2, end]}
    for device in circuit.devices:
        pmos = device.kind < 0
        ids, sdint, cjd, cjs = device.channel()
        current = pulse if pmos else 2 * through / (TIME[-1] - TIME[0])
        vectors[ids] = [0.0, current, 0.0]
        vectors[sdint], vectors[cjd], vectors[cjs] = [1.0] * 3, flat, flat
        # The PMOS channel runs from its source (VDD) to its drain (Y), against the written d to s sense
        channel = [-value for value in vectors[ids]] if pmos else vectors[ids]
        vectors[device.probe("d")], vectors[device.probe("s")] = channel, [-value for value in channel]
        vectors[device.probe("g")], vectors[device.probe("b")] = flat, flat
    wire_current = 2 * wire / (TIME[-1] - TIME[0])
    vectors["@cwire0[i]"], vectors["@cwire1[i]"] = flat, [0.0, -wire_current, 0.0]
    values = {"out50": 1e-9, "outa": 0.5e-9, "outb": 1.5e-9, "qvdd": -drawn, "qpin": 0.0,
              "ibefore": 0.0, "iafter": 0.0, "vbefore": 0.0, "vafter": end}
    return circuit, vectors, values


def test_load_part_is_c_times_vdd_exactly(cases):
    circuit, vectors, values = inverter_run(cases)
    found = split(circuit, vectors, values, "Y", ("A",), 1, LOAD, VDD, 0.0)
    assert found.load == LOAD * VDD
    assert found.output == pytest.approx(2e-15, rel=1e-9)
    assert found.internal == 0 and found.coupling == 0 and found.short == 0
    assert found.total == pytest.approx(LOAD * VDD + 2e-15, rel=1e-12)
    assert found.closure() == pytest.approx(0.0, abs=1e-9)


def test_current_through_both_networks_is_short_circuit(cases):
    circuit, vectors, values = inverter_run(cases, through=0.3e-15)
    found = split(circuit, vectors, values, "Y", ("A",), 1, LOAD, VDD, 0.0)
    assert found.short == pytest.approx(0.3e-15, rel=1e-9)
    assert found.closes()


@pytest.mark.parametrize("share, counted", [(0.06, True), (0.04, False)])
def test_a_node_counts_as_charged_from_vdd_once_it_rises_past_the_limit(cases, share, counted):
    circuit, vectors, values = inverter_run(cases, end=share * VDD)
    found = split(circuit, vectors, values, "Y", ("A",), 1, LOAD, VDD, 0.0)
    assert charge.RISE == 0.05
    assert (found.output + found.load > 0) is counted


def test_node_charge_beyond_what_vdd_let_in_is_bounded_and_judged(cases):
    circuit, vectors, values = inverter_run(cases, pulled=LOAD * VDD)
    found = split(circuit, vectors, values, "Y", ("A",), 1, LOAD, VDD, 0.0)
    assert found.bounded == pytest.approx(2e-15, rel=1e-9)
    assert found.load + found.output == pytest.approx(LOAD * VDD, rel=1e-9)
    assert found.closure() == pytest.approx(2e-15 / (LOAD * VDD), rel=1e-6)


@pytest.mark.parametrize("coulombs, text", [(0.00099e-15, "0"), (-0.00099e-15, "0"), (0.00101e-15, "0.00101"), (12e-15, "12.0")])
def test_charges_under_the_smallest_are_given_as_zero(coulombs, text):
    from cistack.datasheet.energy import SMALLEST, fc

    assert SMALLEST == 0.001
    assert fc(coulombs) == text


def test_falling_output_costs_vdd_no_load(cases):
    circuit, vectors, values = inverter_run(cases)
    found = split(circuit, vectors, values, "Y", ("A",), 0, LOAD, VDD, 0.0)
    assert found.load == 0.0


def test_leakage_part_is_the_held_current_over_the_interval(cases):
    circuit, vectors, values = inverter_run(cases)
    found = split(circuit, vectors, values, "Y", ("A",), 1, LOAD, VDD, 20e-12)
    assert found.leakage == pytest.approx(20e-12 * 10e-6)
    assert charge.INTERVAL == pytest.approx(charge.CYCLE / charge.ACTIVITY) == pytest.approx(10e-6)


@pytest.mark.parametrize("drop, words", [
    ("vafter", "no measured vafter"),
    ("@n.xd1.nsg13_lv_nmos[ids]", "no vector @n.xd1.nsg13_lv_nmos[ids]"),
    ("v(y)", "no vector v(y)"),
])
def test_split_without_a_measured_value_or_vector_fails(cases, drop, words):
    circuit, vectors, values = inverter_run(cases)
    values.pop(drop, None)
    vectors.pop(drop, None)
    with pytest.raises(ChargeError, match=re.escape(words)):
        split(circuit, vectors, values, "Y", ("A",), 1, LOAD, VDD, 0.0)


def test_split_of_an_output_the_netlist_lacks_fails(cases):
    circuit, vectors, values = inverter_run(cases)
    with pytest.raises(ChargeError, match="Z is not a driven net"):
        split(circuit, vectors, values, "Z", ("A",), 1, LOAD, VDD, 0.0)


# CLOSURE AND THE LARGEST PART
def parts(total, output, **others):
    fields = {"load": 0.0, "internal": 0.0, "short": 0.0, "coupling": 0.0, "leakage": 5.0, "pin": 0.0} | others
    return Split(output=output, total=total, **fields)


@pytest.mark.parametrize("output, closes", [(103.1, False), (102.9, True), (96.9, False), (97.1, True)])
def test_closure_limit_in_both_senses(output, closes):
    assert parts(100.0, output).closes() is closes


def test_closure_of_a_negative_total_is_a_share_of_its_size():
    assert parts(-1.0, -0.96).closure() == pytest.approx(0.04)


def test_closure_counts_what_the_bound_left_out():
    assert parts(100.0, 99.0, bounded=5.0).closure() == pytest.approx(0.04)


def test_closure_of_a_zero_total_fails():
    with pytest.raises(ChargeError, match="total of zero"):
        parts(0.0, 1.0).closure()


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_part_whichever_order(reverse):
    found = {"load": 0.0, "output": 1.18, "internal": 0.22, "short": 0.01, "coupling": -0.3, "leakage": 1.19}
    items = list(found.items())
    assert largest(dict(items[::-1] if reverse else items)) == "leakage"


def test_largest_of_equal_parts_is_the_first():
    assert largest({"output": 1.0, "internal": 1.0}) == "output"
    assert largest({"internal": 1.0, "output": 1.0}) == "internal"


@pytest.mark.parametrize("found, words", [({}, "no parts"), ({"output": math.nan}, "not a charge"), ({"output": None}, "not a charge")])
def test_largest_of_no_or_garbled_parts_fails(found, words):
    with pytest.raises(ChargeError, match=words):
        largest(found)


# THE COMMITTED TABLE
def list_tables(path):
    """[(header, rows)] of every list-table in an rst file, cells as written."""
    tables, rows, row = [], None, None
    for line in Path(path).read_text().splitlines():
        if line.startswith(".. list-table::"):
            rows = []
            tables.append(rows)
        elif rows is not None and line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif rows is not None and line.startswith("     - "):
            row.append(line[7:])
        elif rows is not None and line.startswith("     -"):
            row.append("")
        elif rows is not None and line and not line.startswith("   "):
            rows = None
    return [(table[0], table[1:]) for table in tables if table]


def energy_rows():
    """{(cell, pin, output edge, side state): own energy text} of doc/energy.rst, the kit's under our pin and state."""
    found = {}
    for header, rows in list_tables("doc/energy.rst"):
        if header[:4] != ["Pin", "Output", "Side state", "Cell"]:
            continue
        columns = {name: place for place, name in enumerate(header)}
        lead = None
        for row in rows:
            if row[0]:
                lead = (row[0], row[1], row[2])
            found[(row[columns["Cell"]], *lead)] = row[columns["Own energy (fJ)"]]
    return found


def test_table_and_datasheets_give_the_same_energy():
    table = energy_rows()
    assert table, "doc/energy.rst holds no rows"
    compared = 0
    for sheet in sorted(Path("doc/datasheets").glob("*.rst")):
        for header, rows in list_tables(sheet):
            if header[:3] != ["Pin", "Output", "Side state"] or "Energy (fJ)" not in header:
                continue
            energy = header.index("Energy (fJ)")
            for row in rows:
                assert table[(sheet.stem, *row[:3])] == row[energy], f"{sheet.stem} {row[:3]}"
                if header[energy + 1] == "Kit":
                    assert table[(CELLS[sheet.stem].kit, *row[:3])] == row[energy + 1], f"{sheet.stem} {row[:3]}, the kit's"
                compared += 1
    assert compared == sum(1 for key in table if key[0] in CELLS)


def test_rows_that_miss_closure_stand_in_pending():
    text = Path("doc/energy.rst").read_text()
    marked = set(re.findall(r"``(energy:closure:[^`]+)``", text))
    pending = {line.split()[0] for line in Path("signoff/pending").read_text().splitlines() if line.startswith("energy:closure:")}
    assert marked == pending


def test_a_measure_cut_short_by_the_window_is_rerun_and_other_errors_stop():
    # ngspice's words when an output edge has not crossed its level by the stop time
    assert charge.SHORT_WINDOW.search("Error: measure  outb  when(WHEN) : out of interval")
    assert charge.SHORT_WINDOW.search("Error: measure  out50  when(WHEN) : out of interval")
    assert not charge.SHORT_WINDOW.search("Error: measure  qvdd  integ(INTEG) : out of interval")
    assert not charge.SHORT_WINDOW.search("Error: no such vector out50")
