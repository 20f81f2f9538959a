"""supply bench: average supply current of the macro in ramp mode, analog core and generator.

The core runs 30 cycles at 500 kHz. With PORSPREAD_SUPPLY=long in the environment it runs
the long 200-cycle check at 50 kHz instead (make supply-long). The generator's logic is
costed from the flow's netlist after clock-tree synthesis over one period at 50 kHz.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import spice, trim, macro  # noqa: E402
from porspread.flow import FlowError  # noqa: E402
from porspread.logic_power import logic_current  # noqa: E402

# rate word, cycles averaged
RUNS = {"short": (3, 30), "long": (0, 200)}
RELEASE_NS = 25.0
RAMP_NS = 15.0            # ramp is high before reset ends, so the profile starts at once
SETTLE_NS = 100.0


def window_mean(time, values, start, stop):
    """Time average of a waveform between two instants, interpolated at both ends."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise spice.SimulationError(f"the run ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def main():
    length = os.environ.get("PORSPREAD_SUPPLY", "short")
    if length not in RUNS:
        raise ValueError(f"PORSPREAD_SUPPLY={length} is neither short nor long")
    rate, cycles = RUNS[length]
    folder = spice.signoff_setting("dir")
    period_ns = macro.PERIOD * 1e9
    stop = SETTLE_NS + cycles * period_ns
    saves = ["i(vvdd)", "i(vcore_vddd)"]
    deck = macro.ramp_deck(trim.START_WORD, stop, rate, 0, RELEASE_NS, [RAMP_NS], saves)
    spice.run(deck, f"supply_{length}", folder)
    table = spice.read_table(Path(folder) / "edges.txt", ["time"] + saves)

    vdd_current = -window_mean(table["time"], table["i(vvdd)"], SETTLE_NS * 1e-9, stop * 1e-9)
    vddd_current = window_mean(table["time"], table["i(vcore_vddd)"], SETTLE_NS * 1e-9, stop * 1e-9)
    analog = vdd_current + vddd_current

    # the generator, at the corner's library and logic supply
    vddd = float(spice.signoff_setting("vddd"))
    logic, groups = logic_current(Path(folder) / "logic", spice.signoff_setting("corner"), vddd)

    print(f"rate = {rate}")
    print(f"cycles = {cycles}")
    print(f"core_vdd_ma = {vdd_current * 1e3:.4f}")
    print(f"core_vddd_ma = {vddd_current * 1e3:.4f}")
    print(f"analog_ma = {analog * 1e3:.4f}")
    print(f"logic_ma = {logic * 1e3:.4f}")
    for name in ("Sequential", "Combinational", "Clock"):
        print(f"logic_{name.lower()}_uw = {groups[name] * 1e6:.2f}")
    print(f"idd_ma = {(analog + logic) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "supply bench", also=(FlowError, OSError))
