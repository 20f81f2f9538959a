"""trim bench: production trim at 1.2 V and 27 C, then the range at the run's supply and temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import macro, spice  # noqa: E402


def main():
    folder = spice.signoff_setting("dir")
    word, ranges = macro.trim_search(folder)
    vdd = float(spice.signoff_setting("vdd"))
    temp = float(spice.signoff_setting("temp"))
    if (vdd, temp) == (1.2, 27.0):
        held = ranges[word]
    else:
        held = macro.delay_range(folder, word, vdd, temp) * 1e9

    print(f"word = {word}")
    print(f"range_w8_ns = {ranges[8]:.4f}")
    print(f"range_ns = {held:.4f}")
    print(f"residue_pct = {100 * (ranges[word] - 5.0) / 5.0:.3f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "trim bench")
