"""ngspice runs for the command benches, which write their own decks."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

KIT_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error\b|.*\baborted\b|.*timestep too small|.*no such vector)", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


class OutputError(RuntimeError):
    """A file that a run wrote and that is missing, empty or not what was asked for."""


def prepare(folder):
    """Write the .spiceinit that loads the kit's compiled models, one thread."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in KIT_MODELS:
        if not (models / name).is_file():
            raise SimulationError(f"{models / name}: kit model missing")
        lines.append(f"osdi {models / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name):
    """Run one deck in batch mode in folder and return its log.

    The deck and its log stay in the folder as NAME.sp and NAME.log.
    """
    folder = Path(folder)
    if not (folder / ".spiceinit").is_file():
        prepare(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if FAILURE.match(line):
            raise SimulationError(f"{name}: {line.strip()}")
    return log


def read_table(path, count):
    """The rows of a wrdata file of count vectors, each an (x, value) column pair."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: no such file")
    if not path.read_text().strip():
        raise OutputError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise OutputError(f"{path}: {problem}")
    if data.shape[0] < 2 or data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise OutputError(f"{path}: expected {2 * count} finite columns, got shape {data.shape}")
    return data
