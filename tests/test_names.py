from pathlib import Path

import pytest

from cistack import mos, schematic, sweep
from cistack.cells import GENERATORS

SWEEP = "tests/cases/device_sweep.toml"


def every_request():
    """The sweep, the ties that it places, and every device that a cell generator draws."""
    requests = sweep.read(SWEEP)
    requests += [sweep.tie_of(request) for request in requests if isinstance(request, mos.Mos)]
    for name, generator in sorted(GENERATORS.items()):
        requests += generator(schematic.read(Path("cells") / f"{name}.spice")).devices
    return requests


def test_names_are_unique():
    seen = {}
    for request in every_request():
        first = seen.setdefault(request.name, request)
        assert first == request, f"{first} and {request} share the name {request.name}"
    assert len(seen) > 70


def test_each_name_gives_back_its_parameters():
    for request in every_request():
        assert mos.parse(request.name) == request


def test_sweep_holds_a_stack_beside_the_plain_device():
    names = {request.name for request in sweep.read(SWEEP)}
    assert {"nmos_w300_l130_nf3", "nmos_w300_l130_nf3_c1001", "nmos_w300_l130_nf3_c1001_g380",
            "nmos_w1000_l130_nf1_lx500_ly400", "ptap_w1000_h300"} <= names


@pytest.mark.parametrize("name", ["nmos_w300_l130", "nmos_w300_l130_nf3_c", "nmos_w300_l130_nf1_lx500", "xtap_w300_h300",
                                  "nmos_w0.3_l130_nf1", "nmos_w300_l130_nf1_ly400_lx500", "",
                                  "nmos_w300_l130_nf2_c111", "nmos_w0300_l130_nf1", "ptap_w1000_h0300",
                                  "nmos_w300_l130_nf3_c1001_g180", "nmos_w300_l130_nf3_g380_c1001"])
def test_garbled_name_is_refused(name):
    with pytest.raises(mos.DeviceError, match="is not a variant name"):
        mos.parse(name)
