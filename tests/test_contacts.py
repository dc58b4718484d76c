import klayout.db as kdb
import pytest

from cistack import contacts, tech
from cistack.cells import CELLS
from cistack.tech import rule

SIZE, SPACE = rule("Cnt.a"), rule("Cnt.b")
PITCH = SIZE + SPACE
WIDTH = 400                     # of every hand-drawn active or poly
X = (WIDTH - SIZE) // 2         # left edge of its contacts


def write(path, shapes, name="CASE"):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*tech.layer(layer))).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


def stack(bottom, count, pitch=PITCH, x=X):
    return [("Cont", (x, bottom + n * pitch, x + SIZE, bottom + n * pitch + SIZE)) for n in range(count)]


def length(count, low, high):
    """The least length along a column that holds the count with these end margins."""
    return low + high + count * SIZE + (count - 1) * SPACE


def findings(tmp_path, shapes):
    return contacts.findings(write(tmp_path / "CASE.gds", shapes), "CASE")


def mirrored(shapes, height):
    return [(layer, (left, height - top, right, height - bottom)) for layer, (left, bottom, right, top) in shapes]


# ACTIVE COLUMNS
def test_column_at_the_allowed_count_passes(tmp_path):
    height = length(3, rule("Cnt.c"), rule("Cnt.c"))
    assert findings(tmp_path, [("Activ", (0, 0, WIDTH, height))] + stack(rule("Cnt.c"), 3)) == []


def test_one_nm_shorter_allows_one_contact_fewer(tmp_path):
    height = length(3, rule("Cnt.c"), rule("Cnt.c")) - 1
    active = ("Activ", (0, 0, WIDTH, height))
    assert findings(tmp_path, [active] + stack(rule("Cnt.c"), 2)) == []
    assert findings(tmp_path, [active] + stack(rule("Cnt.c"), 3)) == [
        f"Activ column at x {X}..{X + SIZE} nm, y 0..{height} nm holds 3 contacts where the rules allow 2"]


def test_one_contact_fewer_fails(tmp_path):
    height = length(3, rule("Cnt.c"), rule("Cnt.c"))
    assert findings(tmp_path, [("Activ", (0, 0, WIDTH, height))] + stack(rule("Cnt.c"), 2)) == [
        f"Activ column at x {X}..{X + SIZE} nm, y 0..{height} nm holds 2 contacts where the rules allow 3"]


def test_one_contact_more_fails(tmp_path):
    height = length(3, rule("Cnt.c"), rule("Cnt.c"))
    crowded = stack(rule("Cnt.c"), 4, pitch=SIZE + SPACE // 4)
    assert findings(tmp_path, [("Activ", (0, 0, WIDTH, height))] + crowded) == [
        f"Activ column at x {X}..{X + SIZE} nm, y 0..{height} nm holds 4 contacts where the rules allow 3"]


def test_only_the_short_column_of_two_is_reported(tmp_path):
    height = length(2, rule("Cnt.c"), rule("Cnt.c"))
    shapes = [("Activ", (0, 0, 2 * WIDTH, height))] + stack(rule("Cnt.c"), 2) + stack(rule("Cnt.c"), 1, x=WIDTH + X)
    assert findings(tmp_path, shapes) == [
        f"Activ column at x {WIDTH + X}..{WIDTH + X + SIZE} nm, y 0..{height} nm holds 1 contact where the rules allow 2"]


@pytest.mark.parametrize("flip", [False, True], ids=["gate_above", "gate_below"])
def test_active_column_keeps_cnt_f_from_a_gate_across_it(tmp_path, flip):
    # One contact fits with Cnt.f at the gate end, where Cnt.c at both ends would fit two
    lower = length(2, rule("Cnt.c"), rule("Cnt.c"))
    assert lower < length(2, rule("Cnt.c"), rule("Cnt.f"))
    gate_top = lower + rule("Gat.a")
    upper = length(1, rule("Cnt.f"), rule("Cnt.c"))
    height = gate_top + upper
    shapes = [("Activ", (0, 0, WIDTH, height)), ("GatPoly", (-rule("Gat.c"), lower, WIDTH + rule("Gat.c"), gate_top))]
    shapes += stack(gate_top + rule("Cnt.f"), 1)
    one, two = stack(rule("Cnt.c"), 1), stack(rule("Cnt.c"), 2)
    if flip:
        shapes, one, two = (mirrored(group, height) for group in (shapes, one, two))
    assert findings(tmp_path, shapes + one) == []
    assert len(findings(tmp_path, shapes + two)) == 1


def test_end_diffusion_without_a_contact_fails(tmp_path):
    height = length(1, rule("Cnt.c"), rule("Cnt.c"))
    gate = rule("Gat.a")
    shapes = [("Activ", (0, 0, 2 * WIDTH + gate, height)), ("GatPoly", (WIDTH, -rule("Gat.c"), WIDTH + gate, height + rule("Gat.c")))]
    assert findings(tmp_path, shapes + stack(rule("Cnt.c"), 1)) == [
        f"Activ column at x {WIDTH + gate}..{2 * WIDTH + gate} nm, y 0..{height} nm holds 0 contacts where the rules allow 1"]


def test_inner_diffusion_of_a_stack_needs_no_contact(tmp_path):
    height = length(1, rule("Cnt.c"), rule("Cnt.c"))
    gate = rule("Gat.a")
    shapes = [("Activ", (0, 0, 3 * WIDTH + 2 * gate, height))]
    shapes += [("GatPoly", (left, -rule("Gat.c"), left + gate, height + rule("Gat.c"))) for left in (WIDTH, 2 * WIDTH + gate)]
    shapes += stack(rule("Cnt.c"), 1) + stack(rule("Cnt.c"), 1, x=2 * (WIDTH + gate) + X)
    assert findings(tmp_path, shapes) == []


def test_tie_without_a_contact_fails(tmp_path):
    assert len(findings(tmp_path, [("Activ", (0, 0, WIDTH, WIDTH))])) == 1


# POLY COLUMNS
def test_poly_pad_with_one_contact_passes(tmp_path):
    pad = length(1, rule("Cnt.d"), rule("Cnt.d"))
    shapes = [("GatPoly", (0, 0, pad, pad)), ("Cont", (rule("Cnt.d"), rule("Cnt.d"), rule("Cnt.d") + SIZE, rule("Cnt.d") + SIZE))]
    assert findings(tmp_path, shapes) == []


def test_poly_column_takes_cnt_d(tmp_path, monkeypatch):
    # Cnt.c and Cnt.d are equal in the kit, so Cnt.d is raised here to tell them apart
    real = contacts.rule
    monkeypatch.setattr(contacts, "rule", lambda name: real("Cnt.d") + 30 if name == "Cnt.d" else real(name))
    height = length(2, real("Cnt.d"), real("Cnt.d"))
    shapes = [("GatPoly", (0, 0, WIDTH, height))]
    assert findings(tmp_path, shapes + stack(real("Cnt.d") + 30, 1)) == []
    assert len(findings(tmp_path, shapes + stack(real("Cnt.d"), 2))) == 1


@pytest.mark.parametrize("flip", [False, True], ids=["active_above", "active_below"])
def test_poly_column_keeps_cnt_e_from_the_active_it_runs_into(tmp_path, flip):
    field = length(2, rule("Cnt.d"), rule("Cnt.d"))
    assert field < length(2, rule("Cnt.d"), rule("Cnt.e"))
    height = field + 2 * WIDTH
    shapes = [("GatPoly", (0, 0, WIDTH, height)), ("Activ", (-WIDTH, field, 2 * WIDTH, field + WIDTH))]
    shapes += stack(field + X, 1, x=X - WIDTH) + stack(field + X, 1, x=X + WIDTH)
    one, two = stack(rule("Cnt.d"), 1), stack(rule("Cnt.d"), 2)
    if flip:
        shapes, one, two = (mirrored(group, height) for group in (shapes, one, two))
    assert findings(tmp_path, shapes + one) == []
    assert len(findings(tmp_path, shapes + two)) == 1


# STRAY CONTACTS
def test_a_contact_that_is_not_cnt_a_square_fails(tmp_path):
    shapes = [("Activ", (0, 0, WIDTH, WIDTH)), ("Cont", (X, X, X + SIZE, X + SIZE + 5))]
    assert findings(tmp_path, shapes) == [f"contact at ({X}, {X}) nm is not a {SIZE} nm square (Cnt.a)"]


def test_a_contact_off_active_and_poly_fails(tmp_path):
    shapes = [("Activ", (0, 0, WIDTH, WIDTH))] + stack(X, 1) + stack(X, 1, x=3 * WIDTH)
    assert findings(tmp_path, shapes) == [f"contact at ({3 * WIDTH}, {X}) nm lies neither wholly on diffusion nor wholly on poly off the active"]


# UNREADABLE INPUT
def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(contacts.ContactError, match="no such GDS file"):
        contacts.findings(tmp_path / "CASE.gds", "CASE")


def test_a_missing_cell_fails(tmp_path):
    path = write(tmp_path / "CASE.gds", [("Activ", (0, 0, WIDTH, WIDTH))], name="OTHER")
    with pytest.raises(contacts.ContactError, match="no cell CASE"):
        contacts.findings(path, "CASE")


def test_a_garbled_gds_fails(tmp_path):
    path = write(tmp_path / "CASE.gds", [("Activ", (0, 0, WIDTH, WIDTH))] + stack(X, 1))
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(contacts.ContactError, match="can't be read as GDS"):
        contacts.findings(path, "CASE")


# PROJECT
@pytest.mark.parametrize("name", list(CELLS))
def test_every_contact_column_of_the_cell_holds_its_allowed_count(name):
    path = f"build/gds/{name}.gds"
    assert contacts.findings(path, name) == []
    columns, _ = contacts.survey(path, name)
    assert columns or CELLS[name].lef_class == "CORE SPACER"
