"""Start-up with iref stepped on while the clock runs (held code 128, word 8).

The whole macro runs 1 us with no reference current and 0.6 us after it arrives, and every
output-stage node is checked for time spent near mid-rail. The slow settling of the DAC
gate filter then runs on the bias blocks alone, where no clock moves, and the delay that
iout gives is read through the reciprocal law.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import edges, macro, spice  # noqa: E402

IREF_ON_NS = 1000.0
STOP_NS = 1600.0
BIAS_STOP_US = 600.0
CODE = 128
MID_LOW, MID_HIGH = 0.3, 0.7
MID_LIMIT_NS = 10.0
SPREAD = 1e-3
NODES = ["xcore.xoutput.latch_p", "xcore.xoutput.latch_n", "xcore.xoutput.drive1",
         "xcore.xoutput.drive2", "clk_out"]


def whole_deck():
    saves = " ".join(f"v({node})" for node in NODES)
    return f"""porspread start-up with iref stepped on
{macro.header()}
{macro.bit_sources('trim', 8, 4, '{vddd}')}
{macro.bit_sources('code', CODE, 8, '{vddd}')}
{macro.core_instance()}
* The fixture draws 10 uA from iref; this source returns it until the step, so the pin
* sees no current before {IREF_ON_NS:.0f} ns.
Iwithheld iref 0 pwl(0 -10u {IREF_ON_NS}n -10u {IREF_ON_NS + 10}n 0)
{macro.TRANSIENT}
.save v(clk_in) {saves}
.tran {macro.MAX_STEP} {STOP_NS}n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata startup.txt v(clk_in) {saves}
echo run done
.endc
.end
"""


def bias_deck():
    return f"""porspread bias settling after iref
.include {spice.signoff_setting('header')}
.include {spice.signoff_setting('netlist')}
Vvdd vdd 0 {{vdd}}
Iref iref 0 pwl(0 0 1u 0 1.01u 10u)
{macro.bit_sources('trim', 8, 4, '{vdd}')}
{macro.bit_sources('code', CODE, 8, '{vdd}')}
xmirror iref trim0 trim1 trim2 trim3 vbp vbc vdd 0 ref_mirror
xdac code0 code1 code2 code3 code4 code5 code6 code7 vbp vbc iout_dac idump vdd 0 dac
Viout iout_dac iout 0
xline 0 vdd iout idump dp dn vdd 0 delay_line
.options method=gear reltol=1e-4
.tran 100n {BIAS_STOP_US}u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata bias.txt i(viout)
echo run done
.endc
.end
"""


def longest_mid_rail(time, voltage, vdd):
    """Longest stretch in seconds that a node spends between 30 % and 70 % of vdd."""
    inside = (voltage > MID_LOW * vdd) & (voltage < MID_HIGH * vdd)
    longest, start = 0.0, None
    for k in range(time.size):
        if inside[k] and start is None:
            start = time[k]
        elif not inside[k] and start is not None:
            longest = max(longest, time[k] - start)
            start = None
    if start is not None:
        longest = max(longest, time[-1] - start)
    return longest


def main():
    folder = Path(spice.signoff_setting("dir"))
    vdd = float(spice.signoff_setting("vdd"))

    spice.run(whole_deck(), "startup", folder)
    columns = ["v(clk_in)"] + [f"v({node})" for node in NODES]
    table = spice.read_table(folder / "startup.txt", ["time"] + columns)
    time = table["time"]
    worst = {node: longest_mid_rail(time, table[f"v({node})"], vdd) for node in NODES}
    rising, falling = edges.crossings(time, table["v(clk_out)"], vdd / 2)
    before = IREF_ON_NS * 1e-9
    early = rising[rising < before].size + falling[falling < before].size
    late_rising = rising[rising >= before]
    periods = np.diff(late_rising)
    settled = np.nonzero(np.abs(periods / macro.PERIOD - 1) <= SPREAD)[0]

    spice.run(bias_deck(), "bias", folder)
    bias = spice.read_table(folder / "bias.txt", ["time", "i(viout)"])
    current = bias["i(viout)"]
    final = current[-1]
    # the line's delay goes as 1/I, so a current error e moves a delay of about 8 ns by 8 ns * e
    error = np.abs(current / final - 1)
    after = bias["time"] > 1.01e-6
    settle = {}
    for share in (0.5, 0.1, 0.01):
        outside = np.nonzero(after & (error > share))[0]
        settle[share] = bias["time"][outside[-1]] - 1e-6 if outside.size else 0.0
    late = bias["time"] > bias["time"][-1] - 50e-6
    drift = (current[late][-1] - current[late][0]) / final

    for node, value in worst.items():
        print(f"mid_rail_{node.split('.')[-1]}_ns = {value * 1e9:.2f}")
    print(f"mid_rail_ns = {max(worst.values()) * 1e9:.2f}")
    print(f"edges_before_iref = {early}")
    print(f"rising_edges_after_iref = {late_rising.size}")
    print(f"periods_in_spread = {settled.size}")
    if settled.size:
        print(f"first_period_in_spread_ns = {(late_rising[settled[0] + 1] - before) * 1e9:.1f}")
    print(f"iout_final_ua = {final * 1e6:.3f}")
    print(f"iout_settle_50pct_us = {settle[0.5] * 1e6:.1f}")
    print(f"iout_settle_10pct_us = {settle[0.1] * 1e6:.1f}")
    print(f"iout_settle_1pct_us = {settle[0.01] * 1e6:.1f}")
    print(f"iout_drift_last_50us_pct = {100 * drift:.4f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "startup bench")
