import shutil
from pathlib import Path

import pytest

from cistack import logic
from cistack import schematic as schematics
from cistack.cells import CELLS, Cell
from cistack.characterise import corners
from cistack.datasheet import collect, figures, flop, pages, printed
from cistack.datasheet.collect import Figures
from cistack.datasheet.measure import DatasheetError, Point, Subject, sweeps

PDF = Path("build/pdf")
SITE = 0.48
AOI22 = CELLS["AOI22_X1"]


def listed_miss(name):
    """The pending row of a datasheet that prints on more than one page."""
    for line in Path("signoff/pending").read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key == f"datasheet:{name}" and "pages, not one" in reason:
            return reason.strip()
    return None


# EVERY RENDERED DATASHEET
@pytest.mark.parametrize("name", list(CELLS))
def test_every_datasheet_prints_on_one_page(name, request):
    if miss := listed_miss(name):
        request.applymarker(pytest.mark.xfail(strict=True, reason=f"listed miss: {miss}"))
    assert printed.page_count(PDF / f"{name}.pdf") == 1


# THE LARGEST CELL
def made_up_figures(subject, scale):
    """Figures of the right count for every corner: each sweep, both edges of each, every input state."""
    found = {}
    inputs = [index * 0.01 for index in range(121)]
    for corner in corners():
        figures = Figures()
        for number, sweep in enumerate(sweeps(subject)):
            state = number % 3
            figures.transfer[sweep] = (0.59 + 0.002 * number, inputs, [corner.vdd - volts for volts in inputs])
            for edge in (1, 0):
                # Rise and fall put their fastest and slowest side states apart, so every state of a pin shows
                delay = (150 + 20 * ((state + edge) % 3)) * 1e-12 * scale
                energy = (0.2 if edge else 3.0) * 1e-15 * scale
                figures.points[sweep, edge] = Point(delay, 1.2 * delay, energy, 1.8e-15 * scale)
        figures.leakage = [(state, (30 + 7 * index) * 1e-12 * scale) for index, state in enumerate(logic.states(subject.inputs))]
        found[subject.name, corner.name] = figures
    return found


def aoi22_page(folder):
    source = schematics.read(Path("tests/cases/aoi22_page.spice"))
    inputs = tuple(source.pins("INPUT"))
    ours = Subject("AOI22_X1", tuple(source.ports), inputs, tuple(AOI22.functions.items()), "unused")
    theirs = Subject("sg13g2_a22oi_1", ours.ports, inputs, ours.functions, "unused")
    figures = made_up_figures(ours, 1.0) | made_up_figures(theirs, 2.1)
    sizes = {"AOI22_X1": (3.36, 5.04), "sg13g2_a22oi_1": (2.88, 3.78)}
    page = pages.Page("AOI22_X1", figures, corners(), "000000000000", sizes, "sg13g2_a22oi_1", {pin: pin for pin in ours.ports}, AOI22)
    (folder / "AOI22_X1.rst").write_text(page.printed_page(SITE, inputs))
    shutil.copy("doc/datasheets/AOI21_X1_layout.svg", folder / "AOI22_X1_layout.svg")
    return page


def test_largest_cell_prints_on_one_page(tmp_path):
    page = aoi22_page(tmp_path)
    typical = corners()[0]
    # Four pins, two output edges, and the fastest and slowest side state of each
    assert len(page.extreme_points(typical)) == 16
    assert len({sweep for _, _, _, (sweep, _) in page.extreme_points(typical)}) == 12
    assert printed.page_count(printed.render(tmp_path / "AOI22_X1.rst", tmp_path / "AOI22_X1.pdf")) == 1


# THE FLIP-FLOP
def test_flip_flop_page_prints_on_one_page(tmp_path):
    found = flop.figures(["DFF_X1"], "lib")
    sizes = {"DFF_X1": collect.lef_size(Path("lef/DFF_X1.lef"), "DFF_X1"),
             "sg13g2_dfrbpq_1": collect.lef_size(collect.kit_lef(), "sg13g2_dfrbpq_1")}
    page = flop.FlopPage("DFF_X1", *found["DFF_X1"], "000000000000 with uncommitted changes", sizes)
    (tmp_path / "DFF_X1.rst").write_text(page.printed_page(SITE))
    (tmp_path / "DFF_X1_layout.svg").write_text(figures.layout(Path("build/gds/DFF_X1.gds"), "DFF_X1"))
    assert printed.page_count(printed.render(tmp_path / "DFF_X1.rst", tmp_path / "DFF_X1.pdf")) == 1


# RENDERING AND COUNTING
def test_long_page_counts_two(tmp_path):
    rst = tmp_path / "long.rst"
    rst.write_text("Long\n====\n\n" + "\n\n".join(f"Paragraph {number}." for number in range(200)) + "\n")
    assert printed.page_count(printed.render(rst, tmp_path / "long.pdf")) >= 2


def test_missing_or_garbled_pdf_fails(tmp_path):
    with pytest.raises(DatasheetError, match="can't read"):
        printed.page_count(tmp_path / "none.pdf")
    garbled = tmp_path / "garbled.pdf"
    garbled.write_text("%PDF-1.4\nnot a page\n")
    with pytest.raises(DatasheetError, match="can't read"):
        printed.page_count(garbled)


def test_page_with_a_missing_figure_fails(tmp_path):
    rst = tmp_path / "page.rst"
    rst.write_text("Page\n====\n\n.. image:: none.svg\n")
    with pytest.raises(DatasheetError, match="rst2pdf failed"):
        printed.render(rst, tmp_path / "page.pdf")
    assert not (tmp_path / "page.pdf").exists()


def test_missing_page_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        printed.render(tmp_path / "none.rst", tmp_path / "none.pdf")


def test_sphinx_role_fails_in_print(tmp_path):
    rst = tmp_path / "page.rst"
    rst.write_text("Page\n====\n\nSee :doc:`other`.\n")
    with pytest.raises(DatasheetError, match="rst2pdf failed"):
        printed.render(rst, tmp_path / "page.pdf")


# PAGE FIGURES
def test_energy_per_cycle_is_the_sum_of_both_edges(tmp_path):
    page = aoi22_page(tmp_path)
    typical = corners()[0]
    sweep = next(iter(page.mine(typical).transfer))
    assert page.cycle("AOI22_X1", typical, sweep) == pytest.approx(3.2e-15)
    assert page.cycle("sg13g2_a22oi_1", typical, sweep) == pytest.approx(3.2e-15 * 2.1)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_leakage_state_in_either_order(reverse):
    states = [({"A": 0}, 30e-12), ({"A": 1}, 55e-12)]
    assert pages.worst_state(states[::-1] if reverse else states) == ({"A": 1}, 55e-12)


def test_equal_leakage_keeps_the_first_and_none_fails():
    assert pages.worst_state([({"A": 0}, 30e-12), ({"A": 1}, 30e-12)])[0] == {"A": 0}
    with pytest.raises(DatasheetError, match="no leakage states"):
        pages.worst_state([])


@pytest.mark.parametrize("reverse", [False, True])
def test_fastest_and_slowest_state_in_either_order(tmp_path, reverse):
    page = aoi22_page(tmp_path)
    typical = corners()[0]
    points = page.mine(typical).points
    if reverse:
        page.mine(typical).points = dict(reversed(list(points.items())))
    shown = {(pin, edge, label): sweep for pin, edge, label, (sweep, _) in page.extreme_points(typical)}
    delays = {sweep: point.delay for (sweep, edge), point in points.items() if sweep.pin == "A1" and edge == 1}
    assert points[shown["A1", "fall", "fastest"], 1].delay == min(delays.values())
    assert points[shown["A1", "fall", "slowest"], 1].delay == max(delays.values())


def test_threshold_span():
    assert pages.span([0.59301, 0.59299]) == "0.5930"
    assert pages.span([0.5979, 0.5930, 0.5931]) == "0.5930 to 0.5979"


# A KIT CELL FOR CONTEXT
O21AI = Cell(None, "", {"Y": "!((A1|A2)&B1)"})


def context_page(reverse):
    """OAI211_X1's page with an OAI21 beside it for context, pin B1's three side states apart and in either order."""
    source = schematics.read(Path("cells/OAI211_X1.spice"))
    ours = Subject("OAI211_X1", tuple(source.ports), tuple(source.pins("INPUT")), tuple(CELLS["OAI211_X1"].functions.items()), "unused")
    near = Subject("nokit_o21ai_1", ("Y", "A1", "A2", "B1", "VDD", "VSS"), ("A1", "A2", "B1"), tuple(O21AI.functions.items()), "unused")
    figures = made_up_figures(ours, 1.0) | made_up_figures(near, 1.0)
    typical = corners()[0]
    context = figures[near.name, typical.name]
    states = [sweep for sweep in context.transfer if sweep.pin == "B1"]
    for number, sweep in enumerate(states):
        for edge in (1, 0):
            context.points[sweep, edge] = Point((60 + 30 * number + edge) * 1e-12, 1e-10, (2 + 3 * number) * 1e-15, 1e-15)
    if reverse:
        context.points = dict(reversed(context.points.items()))
    sizes = {"OAI211_X1": (2.88, 5.04), near.name: (2.40, 3.78)}
    page = pages.Page("OAI211_X1", figures, corners(), "000000000000", sizes)
    page.context = pages.Page(near.name, figures, corners(), "000000000000", sizes, cell=O21AI)
    page.context.input_order = list(near.inputs)
    return page, source


@pytest.mark.parametrize("reverse", [False, True])
def test_context_row_gives_the_slowest_delay_and_the_costliest_cycle(reverse):
    page, source = context_page(reverse)
    text = page.printed_page(SITE, tuple(source.pins("INPUT")))
    assert "nokit_o21ai_1 for context" in text and "Ratio" not in text.split("for context")[1]
    row = text.split("   * - B1\n")[1].split("\n")[:5]
    # B1 rising makes Y fall, and its third state is the slowest on both edges and the costliest (16 fJ a cycle)
    assert [line.strip("- ").strip() for line in row[2:5]] == ["120", "121", "16.0"]


# LOW-LEAKAGE VARIANT
def variant_page(scale, standard_scale):
    inputs = ("A1", "A2", "B")
    cell = CELLS["AOI21_X1_LL"]
    subjects = [Subject(name, ("Y", *inputs, "VDD", "VSS"), inputs, tuple(cell.functions.items()), "unused")
                for name in ("AOI21_X1_LL", "AOI21_X1", "sg13g2_a21oi_1")]
    figures = made_up_figures(subjects[0], scale) | made_up_figures(subjects[1], standard_scale) | made_up_figures(subjects[2], 2.1)
    sizes = {"AOI21_X1_LL": (2.88, 5.04), "AOI21_X1": (2.40, 5.04), "sg13g2_a21oi_1": (2.40, 3.78)}
    page = pages.Page("AOI21_X1_LL", figures, corners(), "000000000000", sizes, "sg13g2_a21oi_1", {pin: pin for pin in subjects[0].ports})
    page.standard = "AOI21_X1"
    return page, page.printed_page(SITE, inputs)


def rows_of(text, first):
    """The cells of every list-table row of a page that begins with first."""
    rows, row = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:])
    return [row for row in rows if row[0] == first]


@pytest.mark.parametrize("scale, standard_scale", [(0.5, 1.0), (1.0, 0.5)])
def test_variant_page_gives_its_ratios_over_the_standard_cell(scale, standard_scale):
    _, text = variant_page(scale, standard_scale)
    assert "Beside AOI21_X1" in text and "\nLeakage\n" not in text
    # Every input state at both corners: ours, the standard cell's, the ratio and the kit's
    mean, = rows_of(text, "mean")
    assert mean[3] == mean[7] == f"{scale / standard_scale:.2f}"
    assert len(rows_of(text, "A1&A2&B")) == 1 and len(mean) == 1 + 2 * 4
    pin, = rows_of(text, "B")[-1:]
    assert pin[3] == pin[6] == pin[9] == f"{scale / standard_scale:.2f}"


def test_variant_page_without_the_standard_cells_figures_fails():
    page, _ = variant_page(0.5, 1.0)
    page.figures = {key: value for key, value in page.figures.items() if key[0] != "AOI21_X1"}
    with pytest.raises(KeyError):
        page.printed_page(SITE, ("A1", "A2", "B"))
