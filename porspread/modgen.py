"""Cycle-by-cycle twin of rtl/modgen.sv for the model."""

import re
from pathlib import Path

FRACTION = 20
STEP_BASE = 1070
WALK_CYCLES = 7
QUARTER = {0: 500, 1: 250, 2: 100, 3: 50}
TABLE_PROFILES = (1, 2, 3, 4)
PROFILES_INCLUDE = Path(__file__).resolve().parents[1] / "rtl" / "modgen_profiles.svh"

SEGMENTS_LINE = re.compile(r"^\s*localparam int PROFILE_SEGMENTS = (\d+);\s*$")
BITS_LINE = re.compile(r"^\s*localparam int PROFILE_STEP_BITS = (\d+);\s*$")
CASE_LINE = re.compile(r"^\s*case \(\{profile, segment\}\)\s*$")
END_LINE = re.compile(r"^\s*endcase\s*$")
DEFAULT_LINE = re.compile(r"^\s*default: profile_step = '0;\s*$")
TABLE_LINE = re.compile(r"^\s*\{3'd(\d+), 8'd(\d+)\}: profile_step = (-?)(\d+)'sd(\d+);\s*$")


def read_steps(path=PROFILES_INCLUDE):
    """Steps of profiles 1 to 4 from the generator's include, as {profile: [K steps]}.

    The include is read strictly: each parameter once, and between `case` and `endcase`
    only table lines and the default. A missing profile or segment, a repeated one, a step
    that does not fit its width, or a segment count that does not divide 200 raises
    ValueError.
    """
    lines = Path(path).read_text().splitlines()
    segments = None
    bits = None
    entries = {}
    in_case = False
    cases = 0
    default = False

    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        match = SEGMENTS_LINE.match(line)
        if match:
            if segments is not None:
                raise ValueError(f"{where}: PROFILE_SEGMENTS is given twice")
            segments = int(match.group(1))
            continue
        match = BITS_LINE.match(line)
        if match:
            if bits is not None:
                raise ValueError(f"{where}: PROFILE_STEP_BITS is given twice")
            bits = int(match.group(1))
            continue
        if CASE_LINE.match(line):
            if in_case or cases:
                raise ValueError(f"{where}: a second case block")
            in_case = True
            cases += 1
            continue
        if END_LINE.match(line):
            if not in_case:
                raise ValueError(f"{where}: endcase outside the case block")
            in_case = False
            continue
        if not in_case:
            if "profile_step =" in line or line.lstrip().startswith("{"):
                raise ValueError(f"{where}: a table line outside the case block: {line.strip()!r}")
            continue

        if DEFAULT_LINE.match(line):
            if default:
                raise ValueError(f"{where}: a second default")
            default = True
            continue
        match = TABLE_LINE.match(line)
        if match is None:
            raise ValueError(f"{where}: can't read {line.strip()!r}")
        profile, segment, sign, width, magnitude = match.groups()
        key = (int(profile), int(segment))
        if key in entries:
            raise ValueError(f"{where}: profile {key[0]}, segment {key[1]} is given twice")
        entries[key] = (-1 if sign else 1) * int(magnitude), int(width), where

    if cases != 1 or in_case:
        raise ValueError(f"{path}: no complete case block")
    if not default:
        raise ValueError(f"{path}: the case block has no default")
    if segments is None or bits is None:
        raise ValueError(f"{path}: PROFILE_SEGMENTS or PROFILE_STEP_BITS is missing")
    if segments < 1 or 200 % segments:
        raise ValueError(f"{path}: PROFILE_SEGMENTS = {segments} does not divide 200")
    if not 2 <= bits <= 24:
        raise ValueError(f"{path}: PROFILE_STEP_BITS = {bits} is out of range")

    limit = 2 ** (bits - 1) - 1
    for (profile, segment), (value, width, where) in entries.items():
        if profile not in TABLE_PROFILES:
            raise ValueError(f"{where}: profile {profile} has no table")
        if segment >= segments:
            raise ValueError(f"{where}: segment {segment} is past the last of {segments}")
        if width != bits:
            raise ValueError(f"{where}: a {width}-bit step where the table's are {bits} bits")
        if abs(value) > limit:
            raise ValueError(f"{where}: step {value} does not fit {bits} bits")

    steps = {}
    for profile in TABLE_PROFILES:
        missing = [segment for segment in range(segments) if (profile, segment) not in entries]
        if missing:
            raise ValueError(f"{path}: profile {profile} has no step for segments {missing}")
        steps[profile] = [entries[(profile, segment)][0] for segment in range(segments)]
    return steps


def table_of(profile, steps):
    """The step list of a table profile, checked, with steps=None read from the include."""
    if steps is None:
        steps = read_steps()
    if profile not in steps:
        raise ValueError(f"no steps for profile {profile}")
    table = [int(value) for value in steps[profile]]
    if not table or 200 % len(table):
        raise ValueError(f"profile {profile} has {len(table)} segments, which does not divide 200")
    return table


def codes(rate, cycles, hold_code=0, profile=0, steps=None):
    """Codes after reset is released with ramp high, one a clock cycle.

    The first code is the one the generator shows on the first clock edge after its
    two-stage reset synchroniser lets it run. ramp's own synchroniser is cleared with the
    reset and fills on the same edges, so ramp held high through reset takes no extra cycle.
    profile is the pin's value in reset and held since; profiles 1 to 4 play `steps`
    ({profile: [K steps at 50 kHz]}), by default the tables of rtl/modgen_profiles.svh,
    and any other value plays the triangle.
    """
    quarter_length = QUARTER[rate]
    scale = (500 // quarter_length) ** 2
    table = table_of(profile, steps) if profile in TABLE_PROFILES else None
    segment_length = 4 * quarter_length // len(table) if table else 0

    code = hold_code
    settled = hold_code == 0
    walk_count = 0
    slope = 0
    position = 0
    phase = 0
    quarter = 0
    segment_cycle = 0
    segment = 0
    top = 256 << FRACTION

    sequence = []
    for _ in range(cycles):
        if not settled:
            if walk_count == WALK_CYCLES - 1:
                walk_count = 0
                code -= 1
                settled = code == 0
            else:
                walk_count += 1
        elif quarter == 3 and phase >= quarter_length - 1:
            # lower vertex, loaded rather than summed
            position = slope = phase = quarter = segment_cycle = segment = 0
            code = 0
        else:
            position += slope
            if table:
                slope += scale * table[segment]
            else:
                slope += STEP_BASE * scale * (1 if quarter in (0, 3) else -1)
            if phase >= quarter_length - 1:
                phase = 0
                quarter = (quarter + 1) % 4
            else:
                phase += 1
            if segment_cycle >= segment_length - 1:
                segment_cycle = 0
                segment += 1
            else:
                segment_cycle += 1
            code = 0 if position < 0 else 255 if position >= top else position >> FRACTION
        sequence.append(code)
    return sequence
