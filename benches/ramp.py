"""ramp bench: trimmed core with the generator, one rising half at 500 kHz on a fixed step, then held at the top."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import edges, macro, spice  # noqa: E402

RATE = 3                 # quarter period of 50 cycles
HALF_PERIOD = 100
PERIOD_NS = macro.PERIOD * 1e9
RELEASE_NS = 25.0

# The whole deck runs on a fixed largest step, start values included. Single edges are
# compared at 0.1 ps, and an adaptive step moves them by picoseconds wherever a
# breakpoint or a change of step falls while an edge is in the line.
FIXED_STEP = "50p"

# settle at code 0, then the held stretch, each of its edges out of the line before ramp rises
SETTLE_NS = 900.0
HELD_EDGES = 9
HELD_END_NS = SETTLE_NS + HELD_EDGES * PERIOD_NS
RAISE_NS = HELD_END_NS + 5.0
DROP_NS = RAISE_NS + HALF_PERIOD * PERIOD_NS

# At 500 kHz the bias lags the top vertex by about 15 % of the swing and settles with a
# tail of about 300 ns, so the top is read after 1.5 us.
HOLD_NS = 1500.0
TOP_NS = DROP_NS + HOLD_NS
TOP_EDGES = 8
STOP_NS = TOP_NS + TOP_EDGES * PERIOD_NS + 15.0

REVERSAL_TOLERANCE = 0.1e-12


def code_at_end(table, vdd):
    return sum(int(table[f"v(code{k})"][-1] > vdd / 2) << k for k in range(8))


def launched(inputs, count, start_ns, stop_ns):
    """Mask of the first `count` input edges launched between two times."""
    times = inputs[:count]
    return (times >= start_ns * 1e-9) & (times < stop_ns * 1e-9)


def largest_drop(delays):
    return float(max(0.0, -np.min(np.diff(delays))))


def ramp_run(folder, word, vdd, max_step=FIXED_STEP):
    """Figures of one ramp run at a trim word: swing, reversals and the held stretches."""
    start = macro.running_start(folder, word, 0, max_step=max_step)
    saves = [f"v(code{k})" for k in range(8)]
    deck = macro.ramp_deck(word, STOP_NS, RATE, 0, RELEASE_NS, [RAISE_NS, DROP_NS], saves,
                           start=start, max_step=max_step)
    spice.run(deck, "ramp", folder)
    table = spice.read_table(Path(folder) / "edges.txt", ["time"] + saves)
    found = macro.read_edges(folder, vdd)
    rises, falls = found["clk_in"]
    rising = edges.paired_delays(rises, found["clk_out"][0])
    falling = edges.paired_delays(falls, found["clk_out"][1])

    held = rising[launched(rises, rising.size, SETTLE_NS, HELD_END_NS)]
    top = rising[launched(rises, rising.size, TOP_NS, TOP_NS + TOP_EDGES * PERIOD_NS)]
    before_top = rising[launched(rises, rising.size, TOP_NS - TOP_EDGES * PERIOD_NS, TOP_NS)]
    if held.size != HELD_EDGES or top.size != TOP_EDGES or before_top.size != TOP_EDGES:
        raise spice.SimulationError("too few edges in the held stretches")

    # edges launched while the code rises, each polarity against itself
    rising_half = rising[launched(rises, rising.size, RAISE_NS, DROP_NS)]
    falling_half = falling[launched(falls, falling.size, RAISE_NS, DROP_NS)]
    reversals = (edges.reversals(rising_half, REVERSAL_TOLERANCE)
                 + edges.reversals(falling_half, REVERSAL_TOLERANCE))

    return {
        "top_code": code_at_end(table, vdd),
        "swing_ns": float(np.mean(top) - np.mean(held)) * 1e9,
        "reversals": reversals,
        "largest_drop_ps": max(largest_drop(rising_half), largest_drop(falling_half)) * 1e12,
        "repeat_ps": float(np.ptp(held)) * 1e12,
        "top_repeat_ps": float(np.ptp(top)) * 1e12,
        "top_settling_ps": float(np.mean(top) - np.mean(before_top)) * 1e12,
        "rising_ps": rising * 1e12,
        "falling_ps": falling * 1e12,
    }


def main():
    folder = spice.signoff_setting("dir")
    vdd = float(spice.signoff_setting("vdd"))
    word, ranges = macro.trim_search(folder)
    figures = ramp_run(folder, word, vdd)
    swing = figures["swing_ns"]

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"word = {word}")
    print(f"top_code = {figures['top_code']}")
    print(f"swing_ns = {swing:.4f}")
    print(f"trim_range_ns = {ranges[word]:.4f}")
    print(f"trim_error_pct = {abs(100 * (swing - ranges[word]) / ranges[word]):.3f}")
    print(f"reversals = {figures['reversals']}")
    for name in ("largest_drop_ps", "repeat_ps", "top_repeat_ps", "top_settling_ps"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "ramp bench")
