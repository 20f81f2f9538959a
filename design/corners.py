"""Collects the model bench's records of tt, slow and fast into design/corners.json, the
corners that design/profiles.py designs against."""

import argparse
import json
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KEYS = ("word", "vdd", "temp", "current", "fixed_delay", "charge", "tau", "jitter", "departure")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="the model bench's folder, holding tt/, slow/ and fast/model.json")
    parser.add_argument("source", help="the run that made the records, in words")
    parser.add_argument("--out", default=str(ROOT / "design" / "corners.json"))
    arguments = parser.parse_args()

    corners = {}
    for name in ("tt", "slow", "fast"):
        record = json.loads((Path(arguments.runs) / name / "model.json").read_text())
        missing = [key for key in KEYS if key not in record]
        if missing:
            raise SystemExit(f"{name}/model.json lacks {', '.join(missing)}")
        corners[name] = {key: record[key] for key in KEYS}
    generated = {"generated": "by design/corners.py from the model bench's records; do not edit",
                 "source": arguments.source, "corners": corners}
    Path(arguments.out).write_text(json.dumps(generated, indent=1) + "\n")


if __name__ == "__main__":
    main()
