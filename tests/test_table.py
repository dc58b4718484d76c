import pytest

from cistack import threshold
from cistack.cells import CELLS, LOGIC, TableError, configured

CONFIG = "signoff/cistack.toml"


def config_copy(tmp_path, names):
    text = open(CONFIG).read()
    listed = "cells = [" + ", ".join(f'"{name}"' for name in CELLS) + "]"
    assert listed in text
    path = tmp_path / "cistack.toml"
    path.write_text(text.replace(listed, "cells = [" + ", ".join(f'"{name}"' for name in names) + "]"))
    return path


def test_signoff_lists_exactly_the_table():
    assert configured(CONFIG) == list(CELLS)


def test_cell_only_in_the_table_fails(tmp_path):
    path = config_copy(tmp_path, [name for name in CELLS if name != "FILL_X4"])
    with pytest.raises(TableError, match="FILL_X4 in the cell table but not in"):
        configured(path)


def test_cell_only_in_the_configuration_fails(tmp_path):
    path = config_copy(tmp_path, list(CELLS) + ["NAND9_X1"])
    with pytest.raises(TableError, match="NAND9_X1 in .* but not in the cell table"):
        configured(path)


def test_cell_listed_twice_fails(tmp_path):
    path = config_copy(tmp_path, list(CELLS) + ["INV_X1"])
    with pytest.raises(TableError, match="INV_X1 more than once"):
        configured(path)


@pytest.mark.parametrize("text", ["", "[library\ncells = 1", "[library]\ncells = 3\n"])
def test_missing_or_garbled_configuration_fails(tmp_path, text):
    path = tmp_path / "cistack.toml"
    path.write_text(text)
    with pytest.raises(TableError, match="no library cells"):
        configured(path)
    with pytest.raises(TableError, match="no library cells"):
        configured(tmp_path / "none.toml")


def test_logic_cells_are_the_cells_with_a_function():
    assert LOGIC == [name for name, cell in CELLS.items() if cell.functions]
    assert "TIE" in LOGIC and "TAP" not in LOGIC


# THRESHOLD ROWS
def test_every_combinational_cell_has_a_threshold_row():
    assert threshold.unjudged() == []


def test_cell_without_its_row_is_named(cases):
    missing = threshold.unjudged(cases / "limits_one_threshold_row.toml")
    assert "NAND3_X1" in missing and "BUF_X4" in missing and "INV_X1" not in missing
    assert "TIE" not in missing and "TAP" not in missing


def test_row_on_another_figure_is_named(tmp_path):
    text = open("signoff/cistack.limits.toml").read().replace('figure = "threshold.NOR2_X2"', 'figure = "threshold.NOR3_X1"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    assert threshold.unjudged(path) == ["NOR2_X2"]


def test_unreadable_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = 1")
    with pytest.raises(threshold.ThresholdError, match="can't be read"):
        threshold.unjudged(path)
