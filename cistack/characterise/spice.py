import os
import re
import subprocess
from pathlib import Path

from cistack.characterise import CharacteriseError, spiceinit

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|no such command|singular matrix", re.I | re.M)
MARK = re.compile(r"^@(\S+)\s*$")
VALUE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")
RUN_LIMIT = 1800          # seconds before a stuck ngspice counts as a failed run


def run(folder, stem, deck):
    """Run one deck in its own folder on one thread; return ngspice's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{stem}.sp").write_text(deck)
    log = folder / f"{stem}.log"
    try:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_LIMIT, env=os.environ | {"HOME": str(folder), "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{folder / stem}.sp: ngspice did not finish") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        said = "; ".join(errors(done.stdout + done.stderr)[:2])
        raise CharacteriseError(f"{log}: ngspice stopped with status {done.returncode}" + (f" ({said})" if said else ""))
    return done.stdout + done.stderr


def blocks(text, where):
    """{mark: {name: value}} from the '@mark' lines and the 'name = value' lines printed after each."""
    found, current = {}, None
    for line in text.splitlines():
        if mark := MARK.match(line):
            current = found.setdefault(mark.group(1), {})
        elif current is not None and (value := VALUE.match(line)):
            try:
                current[value.group(1)] = float(value.group(2))
            except ValueError:
                raise CharacteriseError(f"{where}: '{line.strip()}' is not a number") from None
    return found


def errors(text):
    return [line.strip() for line in text.splitlines() if ERRORS.search(line)]
