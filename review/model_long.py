"""Long spectrum: twenty modulation periods at each corner's model parameters."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import model  # noqa: E402

PERIODS = 20
RANGES = (model.EMI_RANGE, 5.0e-9, 6.0e-9)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", type=Path, help="model.json of the model bench, one a corner")
    arguments = parser.parse_args()

    print("| corner | range (ns) | reduction (dB) | peak detector (dB) | largest period change (ps) |")
    print("|---|---|---|---|---|")
    for path in arguments.records:
        corner = model.Corner.from_record(json.loads(path.read_text()))
        name = path.parent.name
        for delay_range in (corner.delay_range,) + RANGES:
            scaled = corner.with_range(delay_range)
            delays = model.profile_delays(scaled, periods=PERIODS)
            rising, falling = model.edge_times(delays, scaled.jitter, seed=7)
            print(f"| {name} | {delay_range * 1e9:.3f} | {model.reduction_db(rising, falling):.3f} "
                  f"| {model.peak_detector_db(rising, falling):.3f} "
                  f"| {model.largest_period_change(delays) * 1e12:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
