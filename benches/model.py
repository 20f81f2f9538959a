"""model bench: the model's parameters from block runs at the corner, its agreement with the
core's held delays, and the EMI reduction it predicts."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import bias_filter, dac, macro, model, spice  # noqa: E402

# The law and its departure pass through the held delays at the fit codes, and the compare
# codes sit half-way between two of them, where a spline strays furthest.
FIT_CODES = (0, 16, 32, 64, 80, 112, 128, 144, 176, 192, 224, 240, 255)
COMPARE_CODES = (48, 96, 160, 208)
TRIMMED_RANGE = 5.0e-9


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
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "model bench")
