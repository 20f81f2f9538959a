"""model bench: the model's parameters from block runs at the corner, its agreement with the
core's held delays, and the EMI reduction it predicts."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import bias_filter, dac, macro, model, profiles, spice  # noqa: E402

# The law and its departure pass through the held delays at the fit codes, and the compare
# codes sit half-way between two of them, where a spline strays furthest.
FIT_CODES = (0, 16, 32, 64, 80, 112, 128, 144, 176, 192, 224, 240, 255)
COMPARE_CODES = (48, 96, 160, 208)
TRIMMED_RANGE = 5.0e-9
# the band rows' ranges besides the corner's own: the ends of what the held row allows
BAND_RANGES = (4.0e-9, 6.0e-9)


def main():
    folder = spice.signoff_setting("dir")
    vdd = float(spice.signoff_setting("vdd"))
    temp = float(spice.signoff_setting("temp"))

    # the die's own trim word, then the blocks at the corner's supply and temperature
    word, _ = macro.trim_search(folder)
    current, _ = dac.transfer(spice.run(dac.deck(word, with_headroom=False), "dac", folder))
    taus = bias_filter.time_constants(folder, word)
    held = macro.held_delays(folder, word, FIT_CODES + COMPARE_CODES, vdd, temp, fixed=True)

    # the model's one time constant is the two gates' mean at mid code
    mid = float(np.mean([taus[(gate, 128)] for gate in bias_filter.GATES]))
    corner = model.fit(current, FIT_CODES, [held[code] for code in FIT_CODES], mid, departure=True)
    corner = corner.with_lag(current[list(bias_filter.CODES)],
                             [np.mean([taus[(gate, code)] for gate in bias_filter.GATES])
                              for code in bias_filter.CODES])
    error = model.agreement_pct(corner, COMPARE_CODES, [held[code] for code in COMPARE_CODES])
    fit_error = model.agreement_pct(corner, FIT_CODES, [held[code] for code in FIT_CODES])
    law = model.fit(current, FIT_CODES, [held[code] for code in FIT_CODES], mid)
    law_error = model.agreement_pct(law, COMPARE_CODES, [held[code] for code in COMPARE_CODES])
    departure = 100 * np.ptp(corner.departure) / corner.delay_range

    # spectrum at the smallest allowed range, and at the corner's own for information
    worst = corner.with_range(model.EMI_RANGE)
    rising, falling = model.profile_edges(worst)
    reduction = model.reduction_db(rising, falling)
    peak = model.peak_detector_db(rising, falling)
    own = model.reduction_db(*model.profile_edges(corner))
    period_change = model.largest_period_change(model.profile_delays(corner.with_range(TRIMMED_RANGE)))

    # every profile at 4.0 ns, and each band's notch at the corner's own range and at 4.0 and 6.0 ns
    reductions = {name: model.reduction_db(*model.profile_edges(worst, profile=pin))
                  for name, pin in profiles.PINS.items()}
    notches = {}
    for band, pin in profiles.BAND_PINS.items():
        for label, delay_range in (("own", corner.delay_range),) + tuple(
                (f"{value * 1e9:.0f}ns", value) for value in BAND_RANGES):
            rising, falling = model.profile_edges(corner.with_range(delay_range), profile=pin)
            notches[(band, label)] = profiles.notch_db(*model.harmonic_lines(rising, falling), band)
    periods = {name: model.largest_period_change(model.profile_delays(corner.with_range(TRIMMED_RANGE), profile=pin))
               for name, pin in profiles.PINS.items()}

    record = {"word": word, "vdd": vdd, "temp": temp, **corner.record(),
              "tau_gates": {f"{gate}_c{code}": tau for (gate, code), tau in taus.items()},
              "held": {str(code): delay for code, delay in held.items()}}
    (Path(folder) / "model.json").write_text(json.dumps(record, indent=1))

    print(f"word = {word}")
    print(f"iout_code0_ua = {current[0] * 1e6:.3f}")
    print(f"iout_code255_ua = {current[-1] * 1e6:.3f}")
    for (gate, code), tau in taus.items():
        print(f"tau_{gate}_c{code}_ns = {tau * 1e9:.1f}")
    print(f"tau_smallest_ns = {min(taus.values()) * 1e9:.1f}")
    print(f"fixed_delay_ns = {corner.fixed_delay * 1e9:.4f}")
    print(f"range_ns = {corner.delay_range * 1e9:.4f}")
    for code in FIT_CODES + COMPARE_CODES:
        print(f"held_c{code}_ns = {held[code] * 1e9:.4f}  model {float(corner.delay(code)) * 1e9:.4f}")
    print(f"fit_error_pct = {fit_error:.3f}")
    print(f"delay_error_pct = {error:.3f}")
    print(f"law_error_pct = {law_error:.3f}")
    print(f"departure_pct = {departure:.3f}")
    print(f"reduction_db = {reduction:.3f}")
    print(f"peak_detector_db = {peak:.3f}")
    print(f"reduction_own_range_db = {own:.3f}")
    print(f"profile_period_ps = {period_change * 1e12:.3f}")
    for name, value in reductions.items():
        print(f"reduction_{name}_db = {value:.3f}")
    for (band, label), value in notches.items():
        print(f"notch_{band}_{label}_db = {value:.2f}")
    for name, value in periods.items():
        print(f"period_{name}_ps = {value * 1e12:.3f}")
    print(f"profile_reduction_db = {min(reductions.values()):.3f}")
    print(f"flat_reduction_db = {reductions['flat']:.3f}")
    print(f"band_notch_db = {min(notches.values()):.2f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "model bench")
