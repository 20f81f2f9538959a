"""One unary DAC element against its twin, for the spread of a single instance."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import macro, spice  # noqa: E402

# drains held where iout sits at tt, code 128
DRAIN_V = 0.41


def deck():
    return f"""porspread DAC element pair
.include {spice.signoff_setting('header')}
.include {spice.signoff_setting('netlist')}
Vvdd vdd 0 {{vdd}}
Iref iref 0 10u
{macro.bit_sources('trim', 8, 4, '{vdd}')}
xmirror iref trim0 trim1 trim2 trim3 vbp vbc vdd 0 ref_mirror
xfirst vbp vbc 0 vdd first 0 vdd dac_cell units=16
xsecond vbp vbc 0 vdd second 0 vdd dac_cell units=16
Vfirst first 0 {DRAIN_V}
Vsecond second 0 {DRAIN_V}
.control
set num_threads=1
op
let first = i(vfirst)
let second = i(vsecond)
print first second
echo run done
.endc
.end
"""


def main():
    folder = spice.signoff_setting("dir")
    log = spice.run(deck(), "element", folder)
    first = spice.measured(log, "first")
    second = spice.measured(log, "second")
    mean = 0.5 * (first + second)
    print(f"current_ua = {first * 1e6:.4f}")
    print(f"pair_error_pct = {100 * (first - second) / mean:.4f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "element bench")
