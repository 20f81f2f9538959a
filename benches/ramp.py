"""ramp bench: trimmed core with the generator, one rising half at 200 kHz, then held at the top."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import edges, macro, spice  # noqa: E402

RATE = 2                 # quarter period of 125 cycles
HALF_PERIOD = 250
RELEASE_NS = 25.0
RAISE_NS = 85.0          # mid-cycle, so the first profile step comes on the next clock
DROP_NS = RAISE_NS + HALF_PERIOD * 10.0
HOLD_NS = 600.0          # three filter time constants at the slowest corner
STOP_NS = DROP_NS + HOLD_NS + 135.0
HELD_EDGES = slice(2, 9)   # rising edges before the raise, all at code 0
REVERSAL_TOLERANCE = 0.1e-12


def code_at_end(table, vdd):
    return sum(int(table[f"v(code{k})"][-1] > vdd / 2) << k for k in range(8))


def main():
    folder = spice.signoff_setting("dir")
    word, ranges = macro.trim_search(folder)
    vdd = float(spice.signoff_setting("vdd"))

    saves = [f"v(code{k})" for k in range(8)]
    deck = macro.ramp_deck(word, STOP_NS, RATE, 0, RELEASE_NS, [RAISE_NS, DROP_NS], saves)
    spice.run(deck, "ramp", folder)
    table = spice.read_table(Path(folder) / "edges.txt", ["time"] + saves)
    found = macro.read_edges(folder, vdd)
    inputs = found["clk_in"][0]
    rising = edges.paired_delays(inputs, found["clk_out"][0])
    falling = edges.paired_delays(found["clk_in"][1], found["clk_out"][1])

    held = rising[HELD_EDGES]
    top_inputs = inputs[: rising.size] > (DROP_NS + HOLD_NS) * 1e-9
    if held.size < 7 or np.count_nonzero(top_inputs) < 5:
        raise spice.SimulationError("too few edges in the held stretches")
    top = rising[top_inputs]
    swing = float(np.mean(top) - np.mean(held))

    # edges launched while the code rises, each polarity against itself
    rising_window = (inputs[: rising.size] > RAISE_NS * 1e-9) & (inputs[: rising.size] < DROP_NS * 1e-9)
    falls = found["clk_in"][1][: falling.size]
    falling_window = (falls > RAISE_NS * 1e-9) & (falls < DROP_NS * 1e-9)
    reversals = (edges.reversals(rising[rising_window], REVERSAL_TOLERANCE)
                 + edges.reversals(falling[falling_window], REVERSAL_TOLERANCE))

    print(f"word = {word}")
    print(f"top_code = {code_at_end(table, vdd)}")
    print(f"swing_ns = {swing * 1e9:.4f}")
    print(f"trim_range_ns = {ranges[word]:.4f}")
    print(f"trim_error_pct = {abs(100 * (swing * 1e9 - ranges[word]) / ranges[word]):.3f}")
    print(f"reversals = {reversals}")
    print(f"repeat_ps = {(held.max() - held.min()) * 1e12:.4f}")
    print(f"top_repeat_ps = {(top.max() - top.min()) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"ramp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
