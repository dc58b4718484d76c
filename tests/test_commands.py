import importlib
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cistack import block, build, kit, lef, placement, sweep, tech, verilog
from cistack.characterise import __main__ as characterise
from cistack.datasheet import printed

ROOT = Path(__file__).resolve().parent.parent
ABSENT = "/nonexistent"
CORNER = "typ_1p20V_25C"


# COMMANDS WITHOUT THE KIT
# Each runs as a new user would start it, with arguments that work when the kit is there.
NEEDS_KIT = {
    "build": ["cistack.build", "--out", "{out}", "INV_X1"],
    "lef": ["cistack.lef", "--gds", "build/gds", "--out", "{out}", "INV_X1"],
    "sweep": ["cistack.sweep", "--list", "tests/cases/device_sweep.toml", "--out", "{out}"],
    "threshold size": ["cistack.threshold", "--size", "INV_X1", "--work", "{out}"],
    "threshold extracted": ["cistack.threshold", "--extracted", "INV_X1", "--work", "{out}"],
    "characterise": ["cistack.characterise", "INV_X1", "--work", "{out}", "--out", "{out}", "--cores", "1"],
    "placement": ["cistack.placement", "NAND3_X1", "--out", "{out}"],
    "fingers": ["cistack.fingers", "INV_X4", "--work", "{out}"],
    "datasheet": ["cistack.datasheet", "INV_X1", "--work", "{out}", "--out", "{out}", "--cores", "1"],
}
KIT_FREE = {
    "lef site": ["cistack.lef", "--site", "--out", "{out}"],
    "verilog": ["cistack.verilog", "INV_X1", "--out", "{out}"],
    "block": ["cistack.block", "tests/cases/block_small.def", "--lef", "lef"],
    "contacts": ["cistack.contacts", "INV_X1"],
    "sizes": ["cistack.sizes", "INV_X1"],
    "printed": ["cistack.datasheet.printed", "doc/datasheets/INV_X1.rst", "--out", "{out}"],
    "cells": ["cistack.cells", "--logic"],
}


def start(arguments, out):
    command = [sys.executable, "-m", *(word.format(out=out) for word in arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PDK_ROOT": ABSENT})


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # Two at a time, because each run is mostly the interpreter's start
    cases = NEEDS_KIT | KIT_FREE
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = {name: pool.submit(start, arguments, tmp_path_factory.mktemp(name.replace(" ", "_")))
                for name, arguments in cases.items()}
        return {name: future.result() for name, future in done.items()}


@pytest.mark.parametrize("name", list(NEEDS_KIT))
def test_missing_kit_gives_one_line(runs, name):
    done = runs[name]
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("error: ") and f"{ABSENT}/ihp-sg13g2" in lines[0]


@pytest.mark.parametrize("name", list(NEEDS_KIT))
def test_missing_kit_is_named_before_any_file(runs, name):
    assert runs[name].stderr == f"error: the kit is not at {ABSENT}/ihp-sg13g2 (PDK_ROOT)\n"


@pytest.mark.parametrize("name", list(KIT_FREE))
def test_command_without_kit_still_runs(runs, name):
    done = runs[name]
    assert "Traceback" not in done.stderr
    assert done.returncode == 0, done.stderr


# KIT LOOKUP
def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.require()


def test_kit_folder_missing_names_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=re.escape(f"the kit is not at {tmp_path}/ihp-sg13g2 (PDK_ROOT)")):
        kit.require()


def test_kit_folder_that_is_a_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").write_text("")
    with pytest.raises(kit.KitError, match="the kit is not at"):
        kit.require()


def partial_kit(root, parts):
    for part in parts:
        path = root / "ihp-sg13g2" / part
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")


@pytest.mark.parametrize("parts, missing", [
    ((kit.RULE_TABLE,), kit.LAYER_MAP),
    ((kit.LAYER_MAP,), kit.RULE_TABLE),
    ((kit.MODELS,), kit.OSDI),
])
def test_kit_without_one_file_names_it(tmp_path, monkeypatch, parts, missing):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    partial_kit(tmp_path, parts)
    with pytest.raises(kit.KitError, match=re.escape(f"the kit at {tmp_path}/ihp-sg13g2 has no {missing}")):
        kit.require(*parts, missing)


def test_whole_kit_passes(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    partial_kit(tmp_path, kit.LAYOUT + kit.SIMULATION)
    assert kit.require(*kit.LAYOUT, *kit.SIMULATION) == tmp_path / "ihp-sg13g2"


def test_rule_misses_are_kit_errors():
    assert issubclass(tech.MissingRule, kit.KitError)


@pytest.fixture
def fresh_rules():
    tech.kit_rules.cache_clear()
    tech.outline_layer.cache_clear()
    yield
    tech.kit_rules.cache_clear()
    tech.outline_layer.cache_clear()


@pytest.mark.parametrize("garbled, words", [
    (kit.RULE_TABLE, "error: the kit's DRC rule table"),
    (kit.LAYER_MAP, "error: layer prBoundary.boundary (DIEAREA) is not in the kit's layer map"),
])
def test_garbled_kit_file_gives_one_line(tmp_path, monkeypatch, capsys, cases, fresh_rules, garbled, words):
    real = kit.require()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    partial_kit(tmp_path, kit.LAYOUT)
    for part in kit.LAYOUT:
        (tmp_path / "ihp-sg13g2" / part).write_text((real / part).read_text())
    (tmp_path / "ihp-sg13g2" / garbled).write_text((cases / "rules_garbled.json").read_text())

    # TAP reads pSD.d1, which only the kit's table holds
    assert build.main(["--out", str(tmp_path / "gds"), "TAP"]) == 1
    error = capsys.readouterr().err
    assert error.startswith(words) and error.count("\n") == 1


def test_kit_without_layer_map_gives_one_line(tmp_path, monkeypatch, capsys, fresh_rules):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    partial_kit(tmp_path, (kit.RULE_TABLE,))
    assert placement.main(["--out", str(tmp_path / "placement"), "NAND3_X1"]) == 1
    assert capsys.readouterr().err == f"error: the kit at {tmp_path}/ihp-sg13g2 has no {kit.LAYER_MAP}\n"


@pytest.mark.parametrize("name", list(NEEDS_KIT))
def test_unset_pdk_root_gives_one_line(tmp_path, monkeypatch, capsys, name):
    monkeypatch.delenv("PDK_ROOT")
    module, *arguments = NEEDS_KIT[name]
    command = importlib.import_module(module)
    if not hasattr(command, "main"):
        command = importlib.import_module(f"{module}.__main__")
    assert command.main([word.format(out=tmp_path) for word in arguments]) == 1
    assert capsys.readouterr().err == "error: PDK_ROOT is not set, so the kit can't be found\n"


# MISSING INPUTS
@pytest.mark.parametrize("command, arguments, missing", [
    (build.main, ["--out", "{out}", "NOPE_X1"], "cells/NOPE_X1.spice"),
    (lef.main, ["--gds", "{out}/none", "--out", "{out}", "INV_X1"], "{out}/none/INV_X1.gds"),
    (sweep.main, ["--list", "{out}/none.toml", "--out", "{out}"], "{out}/none.toml"),
    (verilog.main, ["--liberty", "{out}/none.lib", "--out", "{out}", "INV_X1"], "{out}/none.lib"),
    (block.main, ["{out}/none.def"], "{out}/none.def"),
    (printed.main, ["{out}/none.rst", "--out", "{out}"], "{out}/none.rst"),
    (characterise.main, ["INV_X1", "--merge", CORNER, "--out", "{out}"], f"{{out}}/{CORNER}/INV_X1.lib"),
    (characterise.main, ["INV_X1", "--netlists", "{out}/none", "--work", "{out}", "--out", "{out}", "--cores", "1"],
     "{out}/none/INV_X1.spice"),
])
def test_missing_input_gives_one_line(tmp_path, capsys, command, arguments, missing):
    assert command([word.format(out=tmp_path) for word in arguments]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and error.count("\n") == 1
    assert missing.format(out=tmp_path) in error
