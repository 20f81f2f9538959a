"""ramp bench: trimmed core with the generator, one rising half at 500 kHz on a fixed step, then held at the top;
at the trim's conditions also one period of band B against the model."""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import edges, macro, spice  # noqa: E402
from benches import profile  # noqa: E402

RATE = 3                 # quarter period of 50 cycles
HALF_PERIOD = 100
PERIOD_NS = macro.PERIOD * 1e9
RELEASE_NS = 25.0

# Every deck after the trim search runs on one fixed 100 ps step with truncation-error
# control off, and every cycle carries the breakpoints of a code change (macro.ramp_deck
# with fixed set), so held cycles and cycles in which the code changes take the same time
# points. Single edges are compared at 0.1 ps. With the error control on, held edges moved
# by up to 0.44 ps and edges at the first code changes by up to 5.8 ps. A 50 ps step read
# the range 0.8 % short and cost a third more; 100 ps agrees with a 12.5 ps step within
# 0.1 %.
FIXED_STEP = "100p"

# Settle at code 0, then the held stretch, each of its edges out of the line before ramp
# rises. From the refined start values the delay still creeps by 0.1 to 0.6 ps with the
# filter's time constant; after 60 cycles the stretch repeats within 0.007 ps at fast, the
# slowest to settle.
SETTLE_NS = 600.0
HELD_EDGES = 9
HELD_END_NS = SETTLE_NS + HELD_EDGES * PERIOD_NS
RAISE_NS = HELD_END_NS + 5.0
DROP_NS = RAISE_NS + HALF_PERIOD * PERIOD_NS
# ramp passes the generator's two-flop synchroniser, so the code follows it two cycles late
SYNC_NS = 2 * PERIOD_NS

# At 500 kHz the bias lags the top vertex by about 15 % of the swing and settles with a
# tail of about 300 ns. After 1.1 us the top reads 1.3 ps short at tt and 2.7 ps at slow
# against a reading after 1.5 us.
HOLD_NS = 1100.0
TOP_NS = DROP_NS + SYNC_NS + HOLD_NS
TOP_EDGES = 8
STOP_NS = TOP_NS + TOP_EDGES * PERIOD_NS + 15.0

# The swing is compared with the range at the trim word on the bench's own step, because
# the step moves the range itself by up to 0.8 %. The held stretch at code 0 gives D(0); a
# second run gives D(255) from a stretch held exactly as long from reset. The trim reads
# its range at 1.2 V and 27 C, so the comparison runs only there.
TRIM_VDD = 1.2
TRIM_TEMP = 27.0

REVERSAL_TOLERANCE = 0.1e-12
CODE_SAVES = [f"v(code{k})" for k in range(8)]


def code_at_end(table, vdd):
    return sum(int(table[f"v(code{k})"][-1] > vdd / 2) << k for k in range(8))


def launched(inputs, count, start_ns, stop_ns):
    """Mask of the first `count` input edges launched between two times."""
    times = inputs[:count]
    return (times >= start_ns * 1e-9) & (times < stop_ns * 1e-9)


def largest_drop(delays):
    return float(max(0.0, -np.min(np.diff(delays))))


def cycle_points(times, cycle):
    """Time points of one clock cycle, from its start, in units of 0.01 ps."""
    start = cycle * macro.PERIOD
    inside = times[(times >= start) & (times < start + macro.PERIOD)]
    return set(np.round((inside - start) / 1e-14).astype(np.int64).tolist())


def moved_cycles(times, reference, first, last):
    """Cycles from `first` to `last` whose time points differ from those of `reference`."""
    expected = cycle_points(times, reference)
    return sum(cycle_points(times, cycle) != expected for cycle in range(first, last + 1))


def generator_run(folder, name, word, hold_code, stop_ns, ramp_edges_ns, vdd):
    """One generator deck on the fixed step from refined start values, in folder/NAME.

    Returns the table of the code pins and the clock edges; the waveform is kept as
    edges_NAME.txt there.
    """
    run_folder = Path(folder) / name
    run_folder.mkdir(exist_ok=True)
    start = macro.running_start(run_folder, word, hold_code, max_step=FIXED_STEP, fixed=True)
    deck = macro.ramp_deck(word, stop_ns, RATE, hold_code, RELEASE_NS, ramp_edges_ns, CODE_SAVES,
                           start=start, max_step=FIXED_STEP, fixed=True)
    spice.run(deck, name, run_folder)
    table = spice.read_table(run_folder / "edges.txt", ["time"] + CODE_SAVES)
    found = macro.read_edges(run_folder, vdd)
    os.replace(run_folder / "edges.txt", run_folder / f"edges_{name}.txt")
    return table, found


def held_stretch(folder, word, code, vdd):
    """Rising delays of the stretch held at `code` from reset, settled as in the ramp run.

    The generator's outputs come up only after time zero, so the run starts from an
    operating point at code 0 and settles at `code` from there. Started with the code
    pins at 255 in the operating point instead, the stretch read 0.37 % above the ramp's
    swing at tt (see doc/design_notes.rst), so both are read after the same settling.
    """
    table, found = generator_run(folder, f"held_c{code}", word, code, HELD_END_NS + 15.0, [], vdd)
    if code_at_end(table, vdd) != code:
        raise spice.SimulationError(f"the held run ended at code {code_at_end(table, vdd)}, not {code}")
    rises = found["clk_in"][0]
    rising = edges.paired_delays(rises, found["clk_out"][0])
    held = rising[launched(rises, rising.size, SETTLE_NS, HELD_END_NS)]
    if held.size != HELD_EDGES:
        raise spice.SimulationError(f"{held.size} edges in the stretch held at code {code}")
    return held


def ramp_run(folder, word, vdd):
    """Figures of one ramp run at a trim word: swing, reversals and the held stretches."""
    table, found = generator_run(folder, "ramp", word, 0, STOP_NS, [RAISE_NS, DROP_NS], vdd)
    rises, falls = found["clk_in"]
    rising = edges.paired_delays(rises, found["clk_out"][0])
    falling = edges.paired_delays(falls, found["clk_out"][1])

    held = rising[launched(rises, rising.size, SETTLE_NS, HELD_END_NS)]
    top = rising[launched(rises, rising.size, TOP_NS, TOP_NS + TOP_EDGES * PERIOD_NS)]
    before_top = rising[launched(rises, rising.size, TOP_NS - TOP_EDGES * PERIOD_NS, TOP_NS)]
    if held.size != HELD_EDGES or top.size != TOP_EDGES or before_top.size != TOP_EDGES:
        raise spice.SimulationError("too few edges in the held stretches")

    # edges launched while the code rises, each polarity against itself
    rising_half = rising[launched(rises, rising.size, RAISE_NS + SYNC_NS, DROP_NS + SYNC_NS)]
    falling_half = falling[launched(falls, falling.size, RAISE_NS + SYNC_NS, DROP_NS + SYNC_NS)]
    reversals = (edges.reversals(rising_half, REVERSAL_TOLERANCE)
                 + edges.reversals(falling_half, REVERSAL_TOLERANCE))

    # whole cycles of the rising half against the last held cycle, short of the one in
    # which the ramp pin itself falls and posts its breakpoints
    cycles = (int(np.ceil((RAISE_NS + SYNC_NS) / PERIOD_NS)), int(DROP_NS // PERIOD_NS) - 1)
    moved = moved_cycles(table["time"], int(HELD_END_NS // PERIOD_NS) - 1, *cycles)

    return {
        "top_code": code_at_end(table, vdd),
        "held_ns": float(np.mean(held)) * 1e9,
        "top_ns": float(np.mean(top)) * 1e9,
        "reversals": reversals,
        "largest_drop_ps": max(largest_drop(rising_half), largest_drop(falling_half)) * 1e12,
        "repeat_ps": float(np.ptp(held)) * 1e12,
        "top_repeat_ps": float(np.ptp(top)) * 1e12,
        "top_settling_ps": float(np.mean(top) - np.mean(before_top)) * 1e12,
        "moved_grid_cycles": moved,
    }


def main():
    folder = spice.signoff_setting("dir")
    vdd = float(spice.signoff_setting("vdd"))
    temp = float(spice.signoff_setting("temp"))
    word, ranges = macro.trim_search(folder, TRIM_VDD, TRIM_TEMP)

    # The stretch at 255 and, at the trim's conditions, one period of band B against the
    # model (the profile bench's short mode) are independent of the ramp run, so they run
    # beside it.
    at_trim = (vdd, temp) == (TRIM_VDD, TRIM_TEMP)
    with ThreadPoolExecutor(max_workers=3) as pool:
        ramp = pool.submit(ramp_run, folder, word, vdd)
        top = pool.submit(held_stretch, folder, word, 255, vdd) if at_trim else None
        band = pool.submit(profile.transistor_figures, folder, word, vdd, temp) if at_trim else None
        figures = ramp.result()
        top_held = top.result() if at_trim else None
        _, played = band.result() if at_trim else (None, None)
    swing = figures["top_ns"] - figures["held_ns"]

    print(f"word = {word}")
    print(f"top_code = {figures['top_code']}")
    print(f"swing_ns = {swing:.4f}")
    print(f"trim_search_range_ns = {ranges[word]:.4f}")
    if at_trim:
        held_range = float(np.mean(top_held)) * 1e9 - figures["held_ns"]
        print(f"trim_range_ns = {held_range:.4f}")
        print(f"trim_error_pct = {abs(100 * (swing - held_range) / held_range):.3f}")
        print(f"top_held_repeat_ps = {float(np.ptp(top_held)) * 1e12:.4f}")
        print(f"profile_error_pct = {played['error_pct']:.3f}")
        print(f"profile_worst_cycle = {played['worst_cycle']}")
        print(f"profile_mean_error_pct = {played['mean_error_pct']:.3f}")
    print(f"reversals = {figures['reversals']}")
    for name in ("largest_drop_ps", "repeat_ps", "top_repeat_ps", "top_settling_ps"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"moved_grid_cycles = {figures['moved_grid_cycles']}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "ramp bench")
