import pytest

from cistack import sizes
from cistack.cells import CELLS

SIZED = [name for name, cell in CELLS.items() if not cell.physical or cell.welltap]


def differences(cases, extracted):
    return sizes.differences(cases / "sizes_schematic.spice", cases / f"sizes_{extracted}.spice")


# HAND CASES
@pytest.mark.parametrize("extracted", ["equal", "equal_renamed"])
def test_fingers_and_parallel_devices_merge_to_equal_sizes(cases, extracted):
    assert differences(cases, extracted) == []


@pytest.mark.parametrize("extracted, change", [("narrow", "w 450 nm in the schematic, 445 nm in the layout"),
                                               ("one_nm", "w 450 nm in the schematic, 449 nm in the layout"),
                                               ("longer", "l 130 nm in the schematic, 135 nm in the layout")])
def test_a_changed_size_is_reported(cases, extracted, change):
    assert differences(cases, extracted) == [f"sg13_lv_pmos with gate A and bulk VDD between VDD and Y: {change}"]


def test_a_missing_device_is_reported(cases):
    assert differences(cases, "missing") == [
        "sg13_lv_pmos with gate A and bulk VDD between VDD and Y: w 450 nm l 130 nm is in the schematic, not in the layout"]


def test_an_extra_device_is_reported(cases):
    assert differences(cases, "extra") == [
        "sg13_lv_nmos with gate A and bulk VSS between VSS and Y: w 300 nm l 130 nm is in the layout, not in the schematic"]


@pytest.mark.parametrize("extracted, message", [("garbled_width", "'0.4x5u' is not a number"),
                                                ("fine_width", "0.4495u is not a whole number of nm"),
                                                ("unclosed", ".subckt SIZES is never closed"),
                                                ("absent", "can't be read")])
def test_an_unreadable_netlist_fails(cases, extracted, message):
    with pytest.raises(sizes.SizeError, match=message.replace(".", "\\.").replace("(", "\\(")):
        differences(cases, extracted)


def test_a_missing_schematic_fails(cases, tmp_path):
    with pytest.raises(sizes.SizeError, match="can't be read"):
        sizes.differences(tmp_path / "SIZES.spice", cases / "sizes_equal.spice")


def chain(path, name, inner, prefix):
    """A stack of NMOS from Y to VSS through the given number of inner nets."""
    nets = ["Y"] + [f"{prefix}{index}" for index in range(inner)] + ["VSS"]
    lines = [f"* {name}", f".subckt {name} Y A VDD VSS", "*.PININFO Y:O A:I VDD:B VSS:B"]
    lines += [f"X{index} {upper} A {lower} VSS sg13_lv_nmos w=0.30u l=0.13u"
              for index, (upper, lower) in enumerate(zip(nets, nets[1:]))]
    path.write_text("\n".join(lines + [f".ends {name}", ""]))
    return path


def test_inner_nets_are_paired_up_to_the_limit(tmp_path):
    count = sizes.MOST_INNER_NETS
    assert sizes.differences(chain(tmp_path / "s.spice", "STACK", count, "n"),
                             chain(tmp_path / "e.spice", "STACK", count, "net_")) == []


def test_one_inner_net_past_the_limit_fails(tmp_path):
    count = sizes.MOST_INNER_NETS + 1
    with pytest.raises(sizes.SizeError, match=f"{count} inner nets without a schematic name, more than the {count - 1}"):
        sizes.differences(chain(tmp_path / "s.spice", "STACK", count, "n"), chain(tmp_path / "e.spice", "STACK", count, "net_"))


def test_inner_nets_that_keep_their_names_pair_past_the_limit(tmp_path):
    count = 2 * sizes.MOST_INNER_NETS
    assert sizes.differences(chain(tmp_path / "s.spice", "STACK", count, "n"), chain(tmp_path / "e.spice", "STACK", count, "n")) == []


def test_a_size_difference_between_named_nets_is_found(tmp_path):
    count = 2 * sizes.MOST_INNER_NETS
    extracted = chain(tmp_path / "e.spice", "STACK", count, "n")
    extracted.write_text(extracted.read_text().replace("X3 n2 A n3 VSS sg13_lv_nmos w=0.30u", "X3 n2 A n3 VSS sg13_lv_nmos w=0.35u"))
    assert sizes.differences(chain(tmp_path / "s.spice", "STACK", count, "n"), extracted) != []


# PROJECT
@pytest.mark.parametrize("name", SIZED)
def test_every_device_of_the_cell_is_drawn_at_its_exact_size(name):
    assert sizes.differences(f"cells/{name}.spice", f"build/extracted/{name}.spice") == []
