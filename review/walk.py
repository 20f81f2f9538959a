"""The walk from a held code of 255 to code 0 after reset with ramp high, near code 255."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import macro, spice  # noqa: E402

WORD = 8
STEP_PS = 100.0
RAMP_NS = 15.0
RELEASE_NS = 900.0       # settles at code 255 under reset first
WALK_CYCLES = 100
STOP_NS = RELEASE_NS + WALK_CYCLES * 10.0 + 15.0
SPREAD_PCT = 0.1


def main():
    folder = spice.signoff_setting("dir")
    vdd = float(spice.signoff_setting("vdd"))
    # the ramp bench's stepping; with error control on, held periods moved by 6.7 ps.
    # The clock, the release and the ramp edge fall on the grid of any step set.
    step = macro.step_setting(STEP_PS, (macro.PERIOD * 1e12, RAMP_NS * 1e3, RELEASE_NS * 1e3))
    start = macro.running_start(folder, WORD, 255, max_step=step, fixed=True)
    saves = [f"v(code{k})" for k in range(8)]
    deck = macro.ramp_deck(WORD, STOP_NS, 0, 255, RELEASE_NS, [RAMP_NS], saves,
                           start=start, max_step=step, fixed=True)
    spice.run(deck, "walk", folder)
    table = spice.read_table(Path(folder) / "edges.txt", ["time"] + saves)
    found = macro.read_edges(folder, vdd)
    rises = found["clk_out"][0]

    before = rises[(rises > RELEASE_NS * 1e-9 - 200e-9) & (rises < RELEASE_NS * 1e-9)]
    during = rises[rises > RELEASE_NS * 1e-9]
    if before.size < 10 or during.size < WALK_CYCLES - 20:
        raise spice.SimulationError("too few output edges around the walk")
    held_periods = np.diff(before) / macro.PERIOD - 1
    walk_periods = np.diff(during) / macro.PERIOD - 1
    code = sum(int(table[f"v(code{k})"][-1] > vdd / 2) << k for k in range(8))

    print(f"end_code = {code}")
    print(f"held_period_error_pct = {100 * np.max(np.abs(held_periods)):.4f}")
    print(f"walk_period_error_pct = {100 * np.max(np.abs(walk_periods)):.4f}")
    print(f"walk_mean_period_error_pct = {100 * np.mean(walk_periods):.4f}")
    print(f"walk_within_spread = {int(np.max(np.abs(walk_periods)) * 100 <= SPREAD_PCT)}")
    print(f"step_ps = {float(step[:-1]):g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "walk bench")
