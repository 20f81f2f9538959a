"""supply bench: average supply current of the macro in ramp mode at 50 kHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import spice, trim, macro  # noqa: E402

CYCLES = 200
RELEASE_NS = 25.0
RAMP_NS = 15.0            # ramp is high before reset ends, so the profile starts at once
SETTLE_NS = 100.0


def main():
    folder = spice.signoff_setting("dir")
    stop = CYCLES * 10.0 + SETTLE_NS
    saves = ["i(vvdd)", "i(vcore_vddd)"]
    deck = macro.ramp_deck(trim.START_WORD, stop, 0, 0, RELEASE_NS, [RAMP_NS], saves)
    spice.run(deck, "supply", folder)
    table = spice.read_table(Path(folder) / "edges.txt", ["time"] + saves)

    time = table["time"]
    window = time >= SETTLE_NS * 1e-9
    span = time[window][-1] - time[window][0]
    if span < (CYCLES - 1) * 10e-9:
        raise spice.SimulationError("the run is shorter than the averaging window")
    analog = -np.trapezoid(table["i(vvdd)"][window], time[window]) / span
    logic = np.trapezoid(table["i(vcore_vddd)"][window], time[window]) / span

    print(f"analog_ma = {analog * 1e3:.4f}")
    print(f"core_vddd_ma = {logic * 1e3:.4f}")
    print(f"idd_ma = {(analog + logic) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
