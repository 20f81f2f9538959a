"""Codes stepped at the 50 kHz slope through the code buffers and the DAC's own drivers.

Each window starts held at its first code, settles from filter start values, then steps
the code cycle by cycle as the generator would at 50 kHz, and counts delays of either
polarity that fall by more than 0.1 ps.
"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import edges, macro, spice  # noqa: E402

WORD = 8
STEP_PS = 50.0
WINDOWS = ((15, 17), (63, 65), (126, 130))
QUARTER = 500
SETTLE_NS = 900.0
AFTER_CYCLES = 12
# code pins change 1.5 ns after each input edge, on the time grid, with 80 ps edges
CHANGE_NS = 1.5
EDGE_NS = 0.08
TOLERANCE = 0.1e-12


def profile(first, last):
    """Codes of the 50 kHz profile, cycle by cycle, from `first` until it passes `last`."""
    codes = []
    for cycle in range(QUARTER + 1):
        code = min(255, int(255 * (cycle / QUARTER) ** 2))
        if code >= first:
            codes.append(code)
        if code > last:
            break
    return codes[:-1]


def code_sources(codes, level):
    lines = []
    for bit in range(8):
        points = [f"0 {level if (codes[0] >> bit) & 1 else 0}"]
        for index in range(1, len(codes)):
            if (codes[index] >> bit) & 1 == (codes[index - 1] >> bit) & 1:
                continue
            at = SETTLE_NS + (index - 1) * 10.0 + CHANGE_NS
            old = level if (codes[index - 1] >> bit) & 1 else 0
            new = level if (codes[index] >> bit) & 1 else 0
            points.append(f"{at:.2f}n {old} {at + EDGE_NS:.2f}n {new}")
        lines.append(f"Vq{bit} q_code{bit} 0 pwl({' '.join(points)})")
        lines.append(f"xcodebuf{bit} code{bit} q_code{bit} vddd 0 sg13g2_buf_1")
    return "\n".join(lines)


def change_times(codes):
    """Times in ns at which the code pins start to move."""
    return [SETTLE_NS + (index - 1) * 10.0 + CHANGE_NS
            for index in range(1, len(codes)) if codes[index] != codes[index - 1]]


def change_steps(launched, delays, changes_ns, count=2):
    """Delay steps of the first `count` edges whose output follows each code change.

    The first of them is usually still in the line when the code pins move, which is
    where the dips at code changes were seen.
    """
    outputs = launched + delays
    steps = []
    for change_ns in changes_ns:
        first = int(np.searchsorted(outputs, change_ns * 1e-9))
        if not 0 < first <= delays.size - count:
            raise edges.WaveformError(f"too few output edges around the change at {change_ns} ns")
        steps.extend(float(delays[k] - delays[k - 1]) for k in range(first, first + count))
    return steps


def deck(codes, stop_ns, start, step):
    initial = "\n".join(f".ic v({node})={value:.6f}" for node, value in start.items())
    return f"""porspread core with codes stepped at the 50 kHz slope
{macro.header()}
{macro.bit_sources('trim', WORD, 4, '{vddd}')}
{code_sources(codes, '{vddd}')}
{macro.core_instance()}
{initial}
{macro.TRANSIENT}
.save v(clk_in) v(clk_out)
.tran {step} {stop_ns}n 0 {step}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata edges.txt v(clk_in) v(clk_out)
echo run done
.endc
.end
"""


def figures(found, codes):
    """Reversals, the largest fall and the smallest step at a code change, over both polarities."""
    counts = []
    drops = []
    rises = []
    for index in (0, 1):
        inputs = found["clk_in"][index]
        delays = edges.paired_delays(inputs, found["clk_out"][index])
        launched = inputs[: delays.size]
        inside = delays[launched > (SETTLE_NS - 30.0) * 1e-9]
        counts.append(edges.reversals(inside, TOLERANCE))
        drops.append(max(0.0, -float(np.min(np.diff(inside)))))
        rises.extend(change_steps(launched, delays, change_times(codes)))
    return {
        "first_code": codes[0],
        "last_code": codes[-1],
        "code_steps": sum(1 for a, b in zip(codes, codes[1:]) if b != a),
        "reversals": sum(counts),
        "largest_drop_ps": max(drops) * 1e12,
        "smallest_rise_after_change_ps": min(rises) * 1e12,
    }


def main():
    folder = spice.signoff_setting("dir")
    vdd = float(spice.signoff_setting("vdd"))
    window = int(float(spice.signoff_setting("window")))
    # code changes and the clock period fall on the grid
    step = macro.step_setting(STEP_PS, (CHANGE_NS * 1e3, macro.PERIOD * 1e12))
    first, last = WINDOWS[window]
    codes = profile(first, last)
    stop_ns = SETTLE_NS + (len(codes) + AFTER_CYCLES) * 10.0
    start = macro.running_start(folder, WORD, codes[0], max_step=step)
    spice.run(deck(codes, stop_ns, start, step), f"steps_{first}", folder)
    found = macro.read_edges(folder, vdd)
    for name, value in figures(found, codes).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"step_ps = {float(step[:-1]):g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "steps bench")
