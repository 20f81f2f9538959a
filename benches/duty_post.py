"""duty bench, after the run: duty cycle and edge delays at clk_out."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import edges, spice  # noqa: E402

FIRST = 2   # edges before this one still carry the start from the operating point


def main():
    folder = Path(spice.signoff_setting("dir"))
    vdd = float(spice.signoff_setting("vdd"))
    table = spice.read_table(folder / "duty.txt", ["time", "v(clk_in)", "v(clk_out)", "v(tree)"])
    in_rise, in_fall = edges.crossings(table["time"], table["v(clk_in)"], vdd / 2)
    out_rise, out_fall = edges.crossings(table["time"], table["v(clk_out)"], vdd / 2)
    tree_rise, tree_fall = edges.crossings(table["time"], table["v(tree)"], vdd / 2)

    rise_delay = edges.paired_delays(in_rise, out_rise)[FIRST:]
    fall_delay = edges.paired_delays(in_fall, out_fall)[FIRST:]
    if rise_delay.size < 3 or fall_delay.size < 3:
        raise edges.WaveformError("fewer than three settled cycles at clk_out")
    start = out_rise[FIRST]
    duty = edges.duty_cycle(out_rise[FIRST:], out_fall[out_fall > start])
    tree = edges.duty_cycle(tree_rise[tree_rise > start], tree_fall[tree_fall > tree_rise[tree_rise > start][0]])

    print(f"duty_pct = {duty:.3f}")
    print(f"tree_duty_pct = {tree:.3f}")
    print(f"rise_delay_ns = {np.mean(rise_delay) * 1e9:.4f}")
    print(f"fall_delay_ns = {np.mean(fall_delay) * 1e9:.4f}")
    print(f"skew_ps = {abs(np.mean(rise_delay) - np.mean(fall_delay)) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, edges.WaveformError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
