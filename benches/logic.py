"""logic bench: the generator against its reference model, and its reset test, under Icarus."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "modgen.sv"

# top module: its source and the figures it prints, each with its type
TESTBENCHES = {
    "modgen_tb": (ROOT / "tests" / "rtl" / "modgen_tb.sv",
                  {"failures": int, "profile_period_ps": float, "walk_period_ps": float}),
    "modgen_reset": (ROOT / "tests" / "rtl" / "modgen_reset.sv",
                     {"unknown_outputs": int, "reset_mismatches": int}),
}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
INTEGER = re.compile(r"\d+")
DECIMAL = re.compile(r"\d+(\.\d+)?")


def read_figures(text, names, top):
    """Figures printed as `name = value` by the testbench `top`.

    The run must have printed '<top> finished'. Every figure must appear exactly once with a
    value of its type, and any other line that looks like a figure is an error, so a figure
    that was renamed or printed half-way does not pass unnoticed.
    """
    lines = [line.strip() for line in text.splitlines()]
    if f"{top} finished" not in lines:
        raise spice.SimulationError(f"{top} did not reach its end")
    values = {}
    for line in lines:
        match = FIGURE.match(line)
        if match is None:
            continue
        name, value = match.groups()
        if name not in names:
            raise spice.SimulationError(f"{top} printed an unknown figure: {line!r}")
        if name in values:
            raise spice.SimulationError(f"{top} printed {name} twice")
        pattern = INTEGER if names[name] is int else DECIMAL
        if not pattern.fullmatch(value):
            raise spice.SimulationError(f"{top}: can't read {line!r}")
        values[name] = names[name](value)
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"{top} did not print {', '.join(missing)}")
    return values


def build(top, source, folder):
    """Compile the generator with one testbench; any error or unsupported construct fails."""
    image = folder / f"{top}.vvp"
    log = folder / f"{top}_compile.log"
    image.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-I", str(DESIGN.parent), "-o", str(image), "-s", top,
                             str(DESIGN), str(source)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or re.search(r"\bsorry\b", text, re.I) or not image.is_file():
        raise spice.SimulationError(f"{top}: iverilog failed; see {log}")
    return image


def simulate(top, image, folder):
    log = folder / f"{top}.log"
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise spice.SimulationError(f"{top}: vvp exited with {result.returncode}; see {log}")
    return text


def main():
    folder = Path(spice.signoff_setting("dir"))
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for top, (source, names) in TESTBENCHES.items():
        image = build(top, source, folder)
        figures.update(read_figures(simulate(top, image, folder), names, top))

    # a wrong code in reset is a failure of the generator as much as a wrong profile
    print(f"failures = {figures['failures'] + figures['reset_mismatches']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"reset_mismatches = {figures['reset_mismatches']}")
    print(f"profile_period_ps = {figures['profile_period_ps']:.3f}")
    print(f"walk_period_ps = {figures['walk_period_ps']:.3f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "logic bench", also=(OSError,))
