"""Running ngspice from command benches and reading what it wrote."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# "Reducing trtol" means that ngspice dropped the deck's own time-step tolerance because of
# an XSPICE device; the run would no longer be comparable with the others (see macro.py).
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|no convergence|"
                     r"doAnalyses: .*failed|simulation\(s\) aborted|measure .* failed|"
                     r"reducing trtol to 1", re.I | re.M)
SINGULAR_WARNING = re.compile(r"^Warning: singular matrix:.*$", re.M)
# start and end of a gmin or source stepping; group 1 is set on a start
STEPPING = re.compile(r"^Note: (?:(Starting) (?:dynamic gmin|source) stepping|"
                      r"(?:Dynamic gmin|Source) stepping completed)$", re.M)


def failure(text):
    """The first line of an ngspice log that shows a failed run, or None.

    A 'singular matrix' warning met inside or just ahead of a gmin or source stepping that
    ngspice then reports as completed is part of finding the operating point, not a
    failure: the stepping went round the singular point. Met anywhere else, it fails.
    """
    position = 0
    while True:
        match = FAILURE.search(text, position)
        if match is None:
            return None
        start = text.rfind("\n", 0, match.start()) + 1
        end = text.find("\n", match.end())
        line = text[start:end if end >= 0 else len(text)]
        if SINGULAR_WARNING.fullmatch(line.strip()) and _inside_completed_stepping(text, match.start()):
            position = match.end()
            continue
        return match.group(0).strip()


def _inside_completed_stepping(text, at):
    """True when the warning at `at` belongs to a gmin or source stepping that completed.

    That is either inside one (the last stepping note before it is a start and the next one
    a completion) or just ahead of one, where the plain Newton solve that failed hands over
    to the stepping (the next line that is not blank starts it, and the note after that
    completes it).
    """
    before = list(STEPPING.finditer(text, 0, at))
    after = STEPPING.search(text, at)
    if after is None:
        return False
    if after.group(1) is None:
        return bool(before) and before[-1].group(1) is not None
    line_end = text.find("\n", at)
    if line_end < 0 or text[line_end:after.start()].strip():
        return False
    following = STEPPING.search(text, after.end())
    return following is not None and following.group(1) is None


class SimulationError(RuntimeError):
    """An ngspice run that failed or left something out."""


def signoff_setting(name):
    """A SIGNOFF_* setting of the command bench; a missing one is an error."""
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value is None or value == "":
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
    return value


def whole_code(text, bits=8):
    """A DAC code handed over as text, such as '255' or '255.0'; anything else is an error."""
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise ValueError(f"code {text!r} is not a number") from error
    if not value.is_integer() or not 0 <= value < 2**bits:
        raise ValueError(f"code {text!r} is not a whole code from 0 to {2**bits - 1}")
    return int(value)


def signoff_code(name="code"):
    """The bench's code as signoff passes it (signoff prints whole numbers as '255.0')."""
    return whole_code(signoff_setting(name))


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
    found = failure(text)
    if found:
        raise SimulationError(f"{name}: ngspice reported '{found}'; see {log}")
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


def first_point(path):
    """Every variable of an ASCII rawfile at its first point, as a dict of name to value.

    ngspice writes a transient's operating point as the first point, so this gives a
    later deck of the same circuit its starting guess. A missing file, a header that
    does not match its values or a complex rawfile raises SimulationError.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    names = []
    count = None
    with path.open() as raw:
        for line in raw:
            if line.startswith("Flags:") and "complex" in line:
                raise SimulationError(f"{path} holds complex values")
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            if line.startswith("Variables:"):
                break
        else:
            raise SimulationError(f"{path} has no variable list")
        if count is None:
            raise SimulationError(f"{path} does not give its number of variables")
        for _ in range(count):
            fields = raw.readline().split()
            if len(fields) < 3:
                raise SimulationError(f"{path}: the variable list ends early")
            names.append(fields[1])
        if raw.readline().strip() != "Values:":
            raise SimulationError(f"{path}: no values follow the variable list")
        values = []
        for index in range(count):
            fields = raw.readline().split()
            if len(fields) != (2 if index == 0 else 1):
                raise SimulationError(f"{path}: the first point is incomplete")
            try:
                values.append(float(fields[-1]))
            except ValueError as error:
                raise SimulationError(f"{path}: {error}") from error
    return dict(zip(names, values))


def measured(log, name):
    """Value of a '.meas' or 'print' result `name = value` in an ngspice log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        raise SimulationError(f"the log has no value for {name}")
    return float(found[-1])


def bench_main(main, name, also=()):
    """Run a bench's main(): exit with its status, or print why it failed and exit 1.

    A waveform or edge list that can't be measured raises ValueError (edges.WaveformError
    is one), so it fails the bench as a failed run does.
    """
    try:
        sys.exit(main())
    except (SimulationError, ValueError, *also) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
