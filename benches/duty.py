"""duty bench: duty cycle and rising against falling delay at clk_out, code held.

With --pmos-scale the bench scales the line's PMOS starving current by $SIGNOFF_SCALE. It
does so in its own copy of the netlist, by scaling the width of the NMOS device that feeds
the PMOS bias diode, so the product netlist carries no switch for it.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import edges, macro, spice  # noqa: E402

TRIM_WORD = 8
# The run has to reach the rising edge that closes the last averaged period, and the
# tree's edge after it. At slow, code 255, with the PMOS current scaled by 0.9, the delay
# is 14.7 ns and that tree edge comes at 45.9 ns, so 5 cycles hold delays up to about 18.5 ns.
CYCLES = 5
SKIPPED = 2          # output edges read before this one are not averaged
# From the third edge on, one period reads within 0.25 ps of skew and 0.002 % of duty of
# the mean of five periods, so we read one.
AVERAGED = 1
# On the 100 ps step the skew of one corner and code moved by up to 20 ps between runs
# that differed only in the bias network; a 20 ps largest step keeps it to a few ps.
MAX_STEP = "20p"
# the copy device as the schematic names it, or as the merged extraction does (x1/n is
# x1_n), where drain and source may come in either order
PDIODE = r"(?:xbias_)?pdiode"
COPY_DEVICE = re.compile(rf"^(X\S+ (?:{PDIODE} iout \S+|\S+ iout {PDIODE}) \S+ sg13_lv_nmos w=)([0-9.]+)u",
                         re.M | re.I)


def scaled_netlist(folder, scale):
    """A copy of the bench's netlist with the PMOS bias copy device's width scaled."""
    text = Path(spice.signoff_setting("netlist")).read_text()
    found = COPY_DEVICE.findall(text)
    if len(found) != 1:
        raise spice.SimulationError(f"the netlist holds {len(found)} PMOS bias copy devices, not one")
    text = COPY_DEVICE.sub(lambda match: f"{match.group(1)}{float(match.group(2)) * scale:.4f}u", text)
    path = Path(folder) / "cells_scaled.spice"
    path.write_text(text)
    return path


def deck(code, cycles, start=None, netlist=None, guess=None, keep_point=False):
    """The core at a held code, writing clk_in, clk_out, the tree input and the filtered gates."""
    text = macro.held_deck(TRIM_WORD, code, cycles, start=start, max_step=MAX_STEP, guess=guess,
                           keep_point=keep_point)
    if netlist is not None:
        original = f".include {spice.signoff_setting('netlist')}\n"
        if original not in text:
            raise spice.SimulationError("the held deck does not include the bench's netlist")
        text = text.replace(original, f".include {netlist}\n")
    return text.replace("v(clk_out) ", "v(clk_out) v(tree) ")


def settled_start(folder, code, netlist):
    """Filter start values and an operating-point guess from a two-cycle run of this
    bench's own deck."""
    # Keep the two cycles. Start values from a 1.7-cycle run moved the skew at fast, code
    # 255 by 0.5 ps, because kick_start averages the gates up to the end of the run.
    spice.run(deck(code, 2, netlist=netlist, keep_point=True), "kick", folder)
    return macro.kick_start(folder), macro.operating_point(folder)


def within(falling, rising):
    """Falling edges between the first and the last rising edge."""
    return falling[(falling > rising[0]) & (falling < rising[-1])]


def measure(table, vdd):
    """Duty, tree duty and delays over the averaged periods of a duty run's table."""
    in_rise, in_fall = edges.crossings(table["time"], table["v(clk_in)"], vdd / 2)
    out_rise, out_fall = edges.crossings(table["time"], table["v(clk_out)"], vdd / 2)
    edges.check_edges(out_rise, out_fall)
    if out_rise.size < SKIPPED + AVERAGED + 1:
        raise edges.WaveformError(f"the run ends before rising edge {SKIPPED + AVERAGED + 1} at clk_out")

    rise_delay = edges.paired_delays(in_rise, out_rise)[SKIPPED:SKIPPED + AVERAGED]
    fall_delay = edges.paired_delays(in_fall, out_fall)[SKIPPED:SKIPPED + AVERAGED]
    if fall_delay.size < AVERAGED:
        raise edges.WaveformError(f"fewer than {AVERAGED} settled falling edges at clk_out")

    # whole periods from the first averaged rising edge
    rises = out_rise[SKIPPED:SKIPPED + AVERAGED + 1]
    duty = edges.duty_cycle(rises, within(out_fall, rises))
    tree_rise, tree_fall = edges.crossings(table["time"], table["v(tree)"], vdd / 2)
    tree_rises = tree_rise[tree_rise > rises[0]][:AVERAGED + 1]
    if tree_rises.size < AVERAGED + 1:
        raise edges.WaveformError(f"the run ends before {AVERAGED + 1} settled rising edges at the tree")
    tree = edges.duty_cycle(tree_rises, within(tree_fall, tree_rises))

    skew = np.mean(rise_delay) - np.mean(fall_delay)
    return {"duty_pct": duty, "tree_duty_pct": tree, "rise_delay_ns": np.mean(rise_delay) * 1e9,
            "fall_delay_ns": np.mean(fall_delay) * 1e9, "skew_ps": abs(skew) * 1e12,
            "rise_minus_fall_ps": skew * 1e12}


def main():
    folder = spice.signoff_setting("dir")
    code = spice.signoff_code()
    vdd = float(spice.signoff_setting("vdd"))
    netlist = None
    if "--pmos-scale" in sys.argv[1:]:
        scale = float(spice.signoff_setting("scale"))
        if not 0.5 <= scale <= 1.5:
            raise ValueError(f"PMOS scale {scale} is outside 0.5 to 1.5")
        netlist = scaled_netlist(folder, scale)

    start, guess = settled_start(folder, code, netlist)
    spice.run(deck(code, CYCLES, start, netlist, guess), "duty", folder)
    table = spice.read_table(Path(folder) / "edges.txt", ["time", "v(clk_in)", "v(clk_out)", "v(tree)"])
    figures = measure(table, vdd)

    print(f"duty_pct = {figures['duty_pct']:.3f}")
    print(f"tree_duty_pct = {figures['tree_duty_pct']:.3f}")
    print(f"rise_delay_ns = {figures['rise_delay_ns']:.4f}")
    print(f"fall_delay_ns = {figures['fall_delay_ns']:.4f}")
    print(f"skew_ps = {figures['skew_ps']:.2f}")
    print(f"rise_minus_fall_ps = {figures['rise_minus_fall_ps']:.2f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "duty bench")
