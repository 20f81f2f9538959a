#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's flat netlist into one transistor with m copies."""

import argparse
import re
import sys
from collections import defaultdict

MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
JUNCTION = ("ad", "as", "pd", "ps")
SUMMED = {"m", *JUNCTION}

# The kit's subcircuit replaces both areas by its own estimate when as is zero, so a
# zero source area is written as this instead to keep the extracted drain side.
LEAST_AREA = 1e-24

# Fingers are written as m copies of one finger, not as ng. The kit's low-voltage models
# divide the outer gate fringe (cfrw) by ng, so an ng device carries far less overlap
# capacitance than the separate fingers it replaces and reads about 3 % fast on the line.


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SUFFIX[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def spice(number, suffix):
    return f"{number / SUFFIX[suffix]:.6g}{suffix}"


class Device:
    def __init__(self, words, number):
        if len(words) < 6 or any("=" in word for word in words[:6]):
            raise NetlistError(f"line {number}: a transistor needs four nets and a model: {' '.join(words)}")
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk = words[1:5]
        self.model = words[5]
        self.params = {}
        for word in words[6:]:
            key, equals, text = word.partition("=")
            if not equals or not key or not text:
                raise NetlistError(f"line {number}: cannot read {word!r} in {self.name}")
            self.params[key.lower()] = text
        missing = [key for key in ("w", "l", *JUNCTION) if key not in self.params]
        if missing:
            raise NetlistError(f"line {number}: {self.name} has no {', '.join(missing)}")
        try:
            self.width = value(self.params["w"])
            self.copies = value(self.params.get("m", "1"))
            self.junction = {key: value(self.params[key]) * self.copies for key in JUNCTION}
        except ValueError as error:
            raise NetlistError(f"line {number}: {self.name}: {error}") from None
        if self.copies != round(self.copies) or self.copies < 1:
            raise NetlistError(f"line {number}: {self.name} has m={self.params['m']}")
        self.copies = round(self.copies)

    def dummy(self):
        return self.drain == self.gate == self.source == self.bulk

    def key(self):
        fixed = tuple(sorted((k, v) for k, v in self.params.items() if k not in SUMMED | {"w"}))
        width = round(self.width * 1e9, 3)
        return (frozenset((self.drain, self.source)), self.gate, self.bulk, self.model.lower(), width, fixed)


class Merged:
    def __init__(self, first):
        self.first = first
        self.copies = 0
        self.junction = dict.fromkeys(JUNCTION, 0.0)

    def add(self, device):
        self.copies += device.copies
        flipped = device.drain != self.first.drain
        for side, other in (("ad", "as"), ("pd", "ps")):
            own_drain, own_source = device.junction[side], device.junction[other]
            if flipped:
                own_drain, own_source = own_source, own_drain
            self.junction[side] += own_drain
            self.junction[other] += own_source

    def line(self):
        first = self.first
        each = {key: total / self.copies for key, total in self.junction.items()}
        each["as"] = each["as"] or LEAST_AREA
        params = [f"{k}={v}" for k, v in first.params.items() if k not in SUMMED]
        params += [f"m={self.copies}", f"ad={spice(each['ad'], 'p')}", f"as={spice(each['as'], 'p')}",
                   f"pd={spice(each['pd'], 'u')}", f"ps={spice(each['ps'], 'u')}"]
        nets = f"{first.drain} {first.gate} {first.source} {first.bulk}"
        return f"{first.name} {nets} {first.model} {' '.join(params)}"


def logical_lines(text):
    """Lines with their continuations joined, each with its first line number and raw text."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1][1] += " " + raw[1:]
            lines[-1][2].append(raw)
        else:
            lines.append([number, raw, [raw]])
    return lines


def transistor(words):
    return len(words) > 5 and words[0][0] in "Xx" and MOS_MODEL.match(words[5]) is not None


def merge(text):
    """Return the merged netlist and counts of fingers read, devices written and dummies dropped."""
    out, groups = [], {}
    counts = {"fingers": 0, "devices": 0, "dummies": 0}
    for number, joined, raw in logical_lines(text):
        words = joined.split()
        looks_like_device = words and words[0][0] in "Xx" and any(MOS_MODEL.match(w) for w in words)
        if looks_like_device and not transistor(words):
            raise NetlistError(f"line {number}: transistor out of order: {joined}")
        if not looks_like_device:
            if words and words[0].lower() in (".subckt", ".ends"):
                groups = {}
            out.extend(raw)
            continue
        device = Device(words, number)
        counts["fingers"] += 1
        if device.dummy():
            counts["dummies"] += 1
            continue
        key = device.key()
        if key not in groups:
            groups[key] = Merged(device)
            out.append(groups[key])
            counts["devices"] += 1
        groups[key].add(device)
    text = "\n".join(item.line() if isinstance(item, Merged) else item for item in out) + "\n"
    return text, counts


def totals(text):
    """Junction area and perimeter on every net, and gate width by gate, model and length."""
    sums = defaultdict(float)
    for number, joined, _ in logical_lines(text):
        words = joined.split()
        if not (words and transistor(words)):
            continue
        device = Device(words, number)
        if device.dummy():
            continue
        area = device.junction
        if area["as"] <= LEAST_AREA * device.copies:
            area = dict(area, **{"as": 0.0})
        sums[("area", device.drain)] += area["ad"]
        sums[("area", device.source)] += area["as"]
        sums[("perimeter", device.drain)] += area["pd"]
        sums[("perimeter", device.source)] += area["ps"]
        sums[("width", device.gate, device.model.lower(), device.params["l"])] += device.width * device.copies
    return sums


def check(source, merged, tolerance=1e-5):
    before, after = totals(source), totals(merged)
    for key in sorted(set(before) | set(after), key=str):
        old, new = before.get(key, 0.0), after.get(key, 0.0)
        if abs(new - old) > tolerance * max(abs(old), abs(new)):
            raise NetlistError(f"{' '.join(key)}: {old:.6g} before the merge, {new:.6g} after")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="Magic's flat netlist")
    parser.add_argument("target", help="netlist to write")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            source = handle.read()
        merged, counts = merge(source)
        check(source, merged)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(args.target, "w") as handle:
        handle.write(merged)
    print(f"{counts['fingers']} fingers into {counts['devices']} devices, "
          f"{counts['dummies']} dummies dropped")


if __name__ == "__main__":
    main()
