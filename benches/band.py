"""band bench: each exclusion band's notch through the model with the DAC's transfer as the
corner's mismatch sample gives it.

The line's reciprocal law is scaled to each range, and the sample's own filter time constant
comes from the bias filter's AC runs. The line's departure from the law is not simulated
here, because held delays of the whole core at many codes for every sample would cost
about 15 CPU minutes each; the band_notch row carries it at each corner.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import bias_filter, dac, model, profiles, spice  # noqa: E402

# the plan's mid trim word, and the ends and middle of the ranges that the held row allows
WORD = 8
RANGES = (4.0e-9, 5.0e-9, 6.0e-9)


def main():
    folder = spice.signoff_setting("dir")
    current, _ = dac.transfer(spice.run(dac.deck(WORD, with_headroom=False), "dac", folder))
    taus = bias_filter.time_constants(folder, WORD)
    tau = float(np.mean([taus[(gate, 128)] for gate in bias_filter.GATES]))

    # D0 plays no part in the spectrum, and Q is set by the range
    corner = model.Corner(model.checked_current(current), 0.0, 1.0, tau)
    notches = {}
    for band, pin in profiles.BAND_PINS.items():
        for delay_range in RANGES:
            rising, falling = model.profile_edges(corner.with_range(delay_range), profile=pin)
            notches[(band, delay_range)] = profiles.notch_db(*model.harmonic_lines(rising, falling), band)

    print(f"tau_ns = {tau * 1e9:.1f}")
    for (band, delay_range), value in notches.items():
        print(f"notch_{band}_{delay_range * 1e9:.0f}ns_db = {value:.2f}")
    print(f"notch_db = {min(notches.values()):.2f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "band bench")
