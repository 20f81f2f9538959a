"""Running ngspice from command benches and reading what it wrote."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|no convergence|"
                     r"doAnalyses: .*failed|simulation\(s\) aborted|measure .* failed", re.I | re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left something out."""


def signoff_setting(name):
    """A SIGNOFF_* setting of the command bench; a missing one is an error."""
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value is None or value == "":
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
    return value


def run(deck_text, name, folder):
    """Write a deck into `folder`, run ngspice on it, and return its log.

    Any error line, a non-zero exit or a missing 'run done' marker raises SimulationError,
    so the bench exits non-zero instead of printing a figure from a broken run.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    match = FAILURE.search(text)
    if match:
        raise SimulationError(f"{name}: ngspice reported '{match.group(0).strip()}'; see {log}")
    if "run done" not in text:
        raise SimulationError(f"{name}: the deck did not reach its end; see {log}")
    return text


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of name to array; a missing file, a missing column or a short table raises
    SimulationError.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    header = [h.lower() for h in lines[0].split()]
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error
    if data.shape[1] != len(header):
        raise SimulationError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    table = {}
    for name in names:
        if name.lower() not in header:
            raise SimulationError(f"{path} has no column {name}")
        table[name] = data[:, header.index(name.lower())]
    return table


def measured(log, name):
    """Value of a '.meas' or 'print' result `name = value` in an ngspice log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        raise SimulationError(f"the log has no value for {name}")
    return float(found[-1])
