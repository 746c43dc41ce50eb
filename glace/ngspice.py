"""Batch ngspice runs in folders of their own, with the kit's .spiceinit."""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# log lines that void a run: ngspice exits with 0 after most of them
FAULTS = re.compile(
    r"error|failed|unknown model|could not find|couldn't|not found|no such file"
    r"|singular matrix|timestep too small|aborted|cannot|can't",
    re.IGNORECASE,
)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(Exception):
    pass


def kit_folder():
    """The kit's ngspice folder, from PDK_ROOT and PDK, which must name SG13G2."""
    kit = os.environ.get("PDK", "")
    if kit != KIT:
        raise SimulationError(f"PDK is '{kit}', but the models are those of {KIT}; export PDK={KIT}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / kit / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise SimulationError(f"no .spiceinit in {folder}")
    return folder


def values(text):
    """{name: value} of every 'name = number' line, the last one winning."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def faults(text):
    return [line.strip() for line in text.splitlines() if FAULTS.search(line)]


def run(deck, folder, names, spiceinit=None):
    """Run deck (text) in folder and return the values of names, which it must print.

    The run fails on a missing name, on any error line in the log and on a non-zero exit.
    """
    folder = Path(folder)
    kit = kit_folder()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    source = Path(spiceinit) if spiceinit else kit / ".spiceinit"
    if not source.is_file():
        raise SimulationError(f"no .spiceinit at {source}")
    shutil.copyfile(source, folder / ".spiceinit")
    deck_path = folder / "deck.sp"
    deck_path.write_text(deck)

    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"],
        cwd=folder,
        capture_output=True,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    bad = faults(log)
    if result.returncode != 0 or bad:
        first = bad[0] if bad else f"exit code {result.returncode}"
        raise SimulationError(f"{deck_path}: {first}")
    found = values(log)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"{deck_path}: printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
