import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

import pytest

from cistack import contacts, sizes

ROOT = Path(__file__).resolve().parent.parent
PYTHON = ROOT / ".venv" / "bin" / "python"
CELL = "INV_X1"
BUFFER = "BUF_X4"                # wide enough that its mutants pass signoff drc and lvs
TIMEOUT = 120                   # s, for each command


@lru_cache(maxsize=None)
def project_files():
    """Committed files and new ones not yet committed, as the working tree holds them, without build/."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, check=True).stdout.decode()
    return [name for name in listed.split("\0") if name and not name.startswith("build/")]


def copy_project(target):
    for name in project_files():
        source = ROOT / name
        # A file deleted in the working tree but still in the index is left out
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    return target


def run(folder, *command):
    try:
        return subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(map(str, command))} took more than {TIMEOUT} s")


def checked(folder, cell=CELL):
    """Build and extract the cell in the copy; what each check reports, and what the extraction said."""
    build = run(folder, PYTHON, "-m", "cistack.build", "--out", "build/gds", cell)
    assert build.returncode == 0, build.stdout + build.stderr
    extract = run(folder, "signoff", "extract", "-j", "1", "signoff/cistack.toml", cell)
    reports = {}
    try:
        reports["contacts"] = contacts.findings(folder / "build" / "gds" / f"{cell}.gds", cell)
    except contacts.ContactError as error:
        reports["contacts"] = [str(error)]
    try:
        reports["sizes"] = sizes.differences(folder / "cells" / f"{cell}.spice", folder / "build" / "extracted" / f"{cell}.spice")
    except sizes.SizeError as error:
        reports["sizes"] = [str(error)]
    return reports, extract


@pytest.mark.parametrize("cell", [CELL, BUFFER])
def test_unpatched_copy_passes_both_checks(tmp_path, cell):
    reports, extract = checked(copy_project(tmp_path), cell)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    assert reports == {"contacts": [], "sizes": []}


# On INV_X1 signoff extract refuses every mutant, so only the buffer's must be extracted for its report to count
@pytest.mark.parametrize("cell, fault, check", [(CELL, "nmos_drain_contact", "contacts"),
                                                (CELL, "pmos_drain_contact", "contacts"),
                                                (CELL, "pmos_active_narrow", "sizes"),
                                                (BUFFER, "buf4_nmos_drain_contact", "contacts"),
                                                (BUFFER, "buf4_pmos_drain_contact", "contacts"),
                                                (BUFFER, "buf4_pmos_active_narrow", "sizes")])
def test_planted_bug_is_reported(tmp_path, cell, fault, check):
    folder = copy_project(tmp_path)
    applied = run(folder, "patch", "-p1", "--batch", "-i", ROOT / "tests" / "faults" / f"{fault}.patch")
    assert applied.returncode == 0, applied.stdout + applied.stderr
    reports, extract = checked(folder, cell)
    said = f"checks: {reports}; signoff extract: {extract.stdout}{extract.stderr}"
    if cell == BUFFER:
        assert extract.returncode == 0, said
    assert reports[check], said
