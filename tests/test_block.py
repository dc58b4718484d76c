import json

import pytest

from cistack import block

REPORT = "build/block/logs/ihp-sg13g2/cistack_ctrl/base/6_report.json"


def test_small_block_by_hand(cases):
    found = block.figures(cases / "block_small.def")
    assert found.counts == {"INV_X1": 2, "TAP": 1, "NOR2_X2": 1, "FILL_X4": 1}
    # Two INV_X1 (3 sites), one NOR2_X2 (6) and one TAP (2) of 0.48 x 5.04 um; the filler is left out
    assert found.cell_area == pytest.approx((2 * 3 + 6 + 2) * 0.48 * 5.04)
    assert found.core_area == pytest.approx(2 * 20 * 0.48 * 5.04)
    assert found.utilisation == pytest.approx(14 / 40)


def test_routed_block_figures_equal_the_flow_report():
    found = block.figures(block.FINAL_DEF)
    report = json.loads(open(REPORT).read())
    assert found.cell_area == pytest.approx(report["finish__design__instance__area"], abs=0.01)
    assert found.core_area == pytest.approx(report["finish__design__core__area"], abs=0.01)
    assert found.utilisation == pytest.approx(report["finish__design__instance__utilization"], abs=1e-4)
    assert sum(found.counts.values()) == report["finish__design__instance__count"] + report["finish__design__instance__count__class:fill_cell"]


@pytest.mark.parametrize("case, words", [
    ("block_count_mismatch.def", "declares 6 instances, but 5 are listed"),
    ("block_foreign_cell.def", "sg13g2_nor2_2 is not a cell of the table"),
    ("block_no_rows.def", "no ROW"),
    ("block_garbled_row.def", "can't read the row"),
    ("block_unclosed.def", "no complete COMPONENTS section"),
    ("block_missing.def", "missing; run 'make block' first"),
])
def test_garbled_or_missing_def_fails(cases, case, words):
    with pytest.raises(block.BlockError, match=words):
        block.figures(cases / case)
