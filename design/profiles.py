"""Designs the generator's flat and exclusion-band profiles against the model, and writes
rtl/modgen_profiles.svh.

Each profile is a table of K second differences of the code position, one a segment of
the 50 kHz period, which the generator integrates twice (see modgen.sv). We optimise the
table in continuous numbers against the model of every corner in design/corners.json, at
ranges from 4.0 to 6.0 ns, under the 10 ps bound on one period's change, and then round
it to the generator's integers. The gradients are written out by hand, so a profile takes
seconds rather than the hour that numerical differences would.
"""

import argparse
import json
import multiprocessing
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

# one thread a process, so designs running side by side give the same numbers as alone
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.optimize import minimize  # noqa: E402
from scipy.signal import lfilter  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from porspread import model, modgen, profiles  # noqa: E402

CORNERS = ROOT / "design" / "corners.json"
INCLUDE = ROOT / "rtl" / "modgen_profiles.svh"

SEGMENTS = 50
CYCLES = model.MODULATION_CYCLES
LENGTH = CYCLES // SEGMENTS
FRACTION = 2 ** modgen.FRACTION
STEP_BITS = 16
# steps are multiples of 2^-16 code per cycle squared
STEP_QUANTUM = 16
OMEGA = 2 * np.pi * model.HARMONIC / model.PERIOD
LINE_SPACING = 1 / (CYCLES * model.PERIOD)

# design ranges, and the range and filter lag at which the period bound is held
RANGES = (4.0e-9, 4.5e-9, 5.0e-9, 5.5e-9, 6.0e-9)
BOUND_RANGE = 5.0e-9
BOUND_TAU = 138e-9
BOUND = 10e-12

# Margins that the continuous design keeps, because rounding the table and the code's
# own steps take some of them back.
BOUND_DESIGN = 8.8e-12
REDUCTION_DESIGN = 5.4
REDUCTION_FLOOR = 5.0

# the resolution filter's reading, for the reduction at 4.0 ns
READ_LINES = np.arange(-40, 41)
READ_CENTRES = np.arange(-1.2e6, 1.2e6 + 1, 5e3)
READ_WEIGHTS = model.rbw_response(READ_CENTRES[:, None] - READ_LINES[None, :] * LINE_SPACING)

BETAS = (0.5, 2.0, 8.0, 16.0)
BAND_NORM = 4
ITERATIONS = 500

# the seeded start that `--search` found best for each profile pin
CHOSEN = {1: 1, 2: 4, 3: 2, 4: 4}


@dataclass
class Law:
    """One corner's law at one range: DAC current by code, the delay by current, filter."""

    current: np.ndarray
    charge: float
    departure: np.ndarray
    keep: float

    @classmethod
    def from_corner(cls, corner, delay_range, tau=None):
        scaled = corner.with_range(delay_range)
        return cls(scaled.current, scaled.charge, scaled.departure,
                   float(np.exp(-model.PERIOD / (tau or corner.tau))))

    def delays(self, position):
        """Delay of every cycle (s, less D0) and its derivative by the position."""
        code = np.clip(position - 0.5, 0, model.CODES - 1)
        index = np.minimum(code.astype(int), model.CODES - 2)
        slope = np.diff(self.current)[index]
        current = self.current[index] + (code - index) * slope
        slope = np.where((position - 0.5 <= 0) | (position - 0.5 >= model.CODES - 1), 0.0, slope)

        # the filter runs over three periods, so the last has settled into the profile
        tiled = np.tile(current, 3)
        smoothed = lfilter([1 - self.keep], [1, -self.keep], tiled, zi=[self.keep * tiled[0]])[0][-CYCLES:]
        rising = self.current[::-1]
        departure = np.interp(smoothed, rising, self.departure[::-1])
        departure_slope = np.interp(smoothed, 0.5 * (rising[1:] + rising[:-1]),
                                    np.diff(self.departure[::-1]) / np.diff(rising))
        delay = self.charge / smoothed + departure
        by_current = -self.charge / smoothed ** 2 + departure_slope

        def back(gradient):
            """Gradient by the position from a gradient by the delay."""
            by_smoothed = np.concatenate([np.zeros(2 * CYCLES), gradient * by_current])
            by_tiled = lfilter([1 - self.keep], [1, -self.keep], by_smoothed[::-1])[::-1]
            return by_tiled.reshape(3, CYCLES).sum(axis=0) * slope

        return delay, back


def position_matrix(segments=SEGMENTS):
    """Positions of the period's cycles (codes) as a linear map of the K steps, and a basis
    of the steps whose slope and position return to zero at the vertex.

    Cycle n ends with position p[n]; the last cycle is the vertex, where the generator
    loads zero.
    """
    segment = np.repeat(np.arange(segments), CYCLES // segments)[:CYCLES - 1]
    steps = np.zeros((CYCLES - 1, segments))
    steps[np.arange(CYCLES - 1), segment] = 1
    slope_before = np.vstack([np.zeros(segments), np.cumsum(steps, axis=0)[:-1]])
    positions = np.vstack([np.cumsum(slope_before, axis=0), np.zeros(segments)])
    final_slope = np.cumsum(steps, axis=0)[-1]
    _, _, basis = np.linalg.svd(np.vstack([final_slope, positions[-2]]))
    return positions, basis[2:].T


POSITIONS, CLOSED = position_matrix()


def lines(delay):
    """Line amplitudes of the 5th harmonic from one period's delays, index k at k * 50 kHz."""
    rotation = np.exp(-1j * OMEGA * delay)
    return rotation, np.fft.fft(rotation) / CYCLES


def power_gradient(rotation, amplitudes, indices, weights):
    """Gradient by the delay of sum(weights * |c_k|^2) over line indices k."""
    n = np.arange(CYCLES)
    twiddle = np.exp(-2j * np.pi * np.outer(indices, n) / CYCLES)
    parts = np.conj(amplitudes[indices])[:, None] * (-1j * rotation[None, :]) * twiddle
    return OMEGA * 2 / CYCLES * np.real(weights @ parts)


def band_indices(band):
    low, high = profiles.BANDS[band]
    return np.arange(int(np.ceil(low / LINE_SPACING - 1e-6)), int(np.floor(high / LINE_SPACING + 1e-6)) + 1)


class Design:
    """Cost and gradient of a profile's K steps against every corner's law."""

    def __init__(self, corners, band, beta=1.0):
        self.band = band
        self.beta = beta
        self.laws = [Law.from_corner(corner, delay_range) for corner in corners for delay_range in RANGES]
        self.reading = [Law.from_corner(corner, 4.0e-9) for corner in corners]
        self.bounded = [Law.from_corner(corner, BOUND_RANGE, BOUND_TAU) for corner in corners]

    def cost(self, steps):
        position = POSITIONS @ steps
        total = 0.0
        by_position = np.zeros(CYCLES)

        # notch: softened largest band share over corners and ranges
        if self.band:
            indices = band_indices(self.band)
            shares, grads = [], []
            for law in self.laws:
                delay, back = law.delays(position)
                rotation, amplitudes = lines(delay)
                power = np.abs(amplitudes) ** 2
                top = int(np.argmax(power))
                # the band's lines by a q-norm, which leans towards the largest of them
                band_power = power[indices % CYCLES] / power[top]
                inside = np.sum(band_power ** BAND_NORM)
                shares.append(10 / BAND_NORM * np.log10(inside))
                weights_k = band_power ** (BAND_NORM - 1) / inside / power[top]
                gradient = (power_gradient(rotation, amplitudes, indices % CYCLES, weights_k)
                            - power_gradient(rotation, amplitudes, np.array([top]), np.ones(1)) / power[top])
                grads.append(back(10 / np.log(10) * gradient))
            shares = np.array(shares)
            weights = np.exp(self.beta * (shares - shares.max()))
            total += shares.max() + np.log(weights.sum()) / self.beta
            by_position += (weights / weights.sum()) @ np.array(grads)

        # reduction at 4.0 ns: flat profile maximises it, the others keep a floor
        for law in self.reading:
            delay, back = law.delays(position)
            rotation, amplitudes = lines(delay)
            power = np.abs(amplitudes[READ_LINES % CYCLES]) ** 2
            readings = READ_WEIGHTS @ power
            centre = int(np.argmax(readings))
            reduction = -10 * np.log10(readings[centre])
            slope = -10 / np.log(10) / readings[centre] * power_gradient(
                rotation, amplitudes, READ_LINES % CYCLES, READ_WEIGHTS[centre])
            if self.band is None:
                total -= reduction / len(self.reading)
                by_position -= back(slope) / len(self.reading)
            elif reduction < REDUCTION_DESIGN:
                total += 10 * (REDUCTION_DESIGN - reduction) ** 2
                by_position += back(-20 * (REDUCTION_DESIGN - reduction) * slope)

        # period bound at 5.0 ns with the smallest filter lag
        for law in self.bounded:
            delay, back = law.delays(position)
            change = np.diff(np.append(delay, delay[0]))
            excess = np.maximum(np.abs(change) - BOUND_DESIGN, 0) / 1e-12
            total += 10 * np.sum(excess ** 2)
            by_change = 20 * excess * np.sign(change) / 1e-12
            by_delay = np.roll(by_change, 1) - by_change
            by_position += back(by_delay)

        # codes inside 0 to 255
        low = np.minimum(position[:-1] - 0.6, 0)
        high = np.maximum(position - 255.4, 0)
        total += 1e-2 * (np.sum(low ** 2) + np.sum(high ** 2))
        by_position[:-1] += 2e-2 * low
        by_position += 2e-2 * high

        return total, CLOSED.T @ (POSITIONS.T @ by_position)


def triangle_steps():
    """The triangle as a table, each segment's step the mean of the triangle's over its
    cycles, the start of every design."""
    quarter = CYCLES // 4
    sign = np.concatenate([np.ones(quarter), -np.ones(2 * quarter), np.ones(quarter)])
    return modgen.STEP_BASE / FRACTION * sign.reshape(SEGMENTS, -1).mean(axis=1)


def optimise(corners, band, start, iterations=ITERATIONS):
    """Continuous steps (codes a cycle squared) from one start.

    Start 0 is the triangle and start n the triangle with noise seeded by n. The softened
    worst case sharpens over BETAS, from an average towards the largest band share.
    """
    scale = modgen.STEP_BASE / FRACTION
    x = np.linalg.lstsq(CLOSED, triangle_steps(), rcond=None)[0] / scale
    if start:
        x = x + np.random.default_rng(start).normal(0, 0.3, x.shape)
    for beta in BETAS:
        design = Design(corners, band, beta)
        result = minimize(lambda y: scaled(design, y, scale), x, jac=True, method="L-BFGS-B",
                          options={"maxiter": iterations})
        x = result.x
    return CLOSED @ x * scale


def scaled(design, x, scale):
    total, gradient = design.cost(CLOSED @ x * scale)
    return total, gradient * scale


def integer_steps(steps):
    """The generator's integer table, in multiples of STEP_QUANTUM, which must fit its
    signed STEP_BITS.

    Each step is rounded so that the running sum of the table follows the continuous one,
    which keeps the slope within half a quantum of the design's and the position within
    about 0.02 code over the period. The table's low bits are then always zero, and
    synthesis drops them.
    """
    target = np.cumsum(np.asarray(steps) * FRACTION / STEP_QUANTUM)
    table = np.diff(np.round(target), prepend=0.0).astype(int) * STEP_QUANTUM
    if np.max(np.abs(table)) >= 2 ** (STEP_BITS - 1):
        raise ValueError(f"a step of {np.max(np.abs(table))} does not fit {STEP_BITS} signed bits")
    return [int(value) for value in table]


def include_text(tables, source):
    """The generated SystemVerilog include with one table for each profile pin 1 to 4."""
    lines = [f"// Generated by design/profiles.py from {source}; `make profiles` rewrites it. Do not edit.",
             "",
             f"localparam int PROFILE_SEGMENTS = {SEGMENTS};",
             f"localparam int PROFILE_STEP_BITS = {STEP_BITS};",
             "",
             "// Second difference of the position at the 50 kHz rate, in 2^-20 code per cycle squared,",
             "// for profiles 1 to 4 and each of the period's segments",
             "function automatic logic signed [PROFILE_STEP_BITS-1:0] profile_step(input logic [2:0] profile,",
             "                                                                   input logic [7:0] segment);",
             "    case ({profile, segment})"]
    for pin in sorted(tables):
        for segment, value in enumerate(tables[pin]):
            sign = "-" if value < 0 else ""
            lines.append(f"        {{3'd{pin}, 8'd{segment}}}: profile_step = {sign}{STEP_BITS}'sd{abs(value)};")
    lines += ["        default: profile_step = '0;", "    endcase", "endfunction", ""]
    return "\n".join(lines)


def read_corners(path=CORNERS):
    """The model's corners that the profiles are designed against, and the file's source."""
    record = json.loads(Path(path).read_text())
    corners = {name: model.Corner.from_record(values) for name, values in record["corners"].items()}
    if set(corners) != {"tt", "slow", "fast"}:
        raise ValueError(f"{path} must hold the tt, slow and fast corners")
    return corners, record["source"]


# figures of a profile on the generator's integers, through the model as benches use it
NAMES = {1: "flat", 2: "A", 3: "B", 4: "C"}
CHECK_RANGES = np.arange(4.0e-9, 6.01e-9, 0.25e-9)


def figures(corners, pin, steps):
    """Reduction at 4.0 ns, notch at the own range and from 4.0 to 6.0 ns, and the period
    bound, of one integer table at each corner."""
    tables = {pin: steps}
    band = NAMES[pin] if pin > 1 else None
    found = {}
    for name, corner in corners.items():
        row = {"reduction_db": model.reduction_db(*model.profile_edges(
            corner.with_range(model.EMI_RANGE), profile=pin, steps=tables))}
        if band:
            for label, delay_range in [("own", corner.delay_range)] + [
                    (f"{value * 1e9:.2f}", value) for value in CHECK_RANGES]:
                rising, falling = model.profile_edges(corner.with_range(delay_range), profile=pin, steps=tables)
                row[f"notch_{label}_db"] = profiles.notch_db(*model.harmonic_lines(rising, falling), band)
        bounded = replace(corner.with_range(BOUND_RANGE), tau=BOUND_TAU)
        row["period_ps"] = 1e12 * model.largest_period_change(
            model.profile_delays(bounded, profile=pin, steps=tables))
        found[name] = row
    return found


def score(pin, found):
    """What a design is chosen by: the worst notch of a band, the worst reduction of the flat
    profile, and minus infinity where the period bound or the reduction floor is broken."""
    rows = found.values()
    if max(row["period_ps"] for row in rows) > BOUND * 1e12:
        return -np.inf
    if min(row["reduction_db"] for row in rows) < REDUCTION_FLOOR:
        return -np.inf
    if pin == 1:
        return min(row["reduction_db"] for row in rows)
    return min(value for row in rows for key, value in row.items() if key.startswith("notch_"))


def design_one(arguments):
    corners, pin, start = arguments
    band = NAMES[pin] if pin > 1 else None
    steps = integer_steps(optimise(list(corners.values()), band, start))
    found = figures(corners, pin, steps)
    return pin, start, steps, found, score(pin, found)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default=str(CORNERS))
    parser.add_argument("--out", default=str(INCLUDE))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--search", type=int, default=0,
                        help="try starts 0 to N-1 for every profile and print their scores, "
                             "to choose the starts in CHOSEN")
    arguments = parser.parse_args()

    corners, source = read_corners(arguments.corners)
    if arguments.search:
        work = [(corners, pin, start) for pin in NAMES for start in range(arguments.search)]
    else:
        work = [(corners, pin, CHOSEN[pin]) for pin in NAMES]
    if arguments.jobs > 1:
        with multiprocessing.get_context("spawn").Pool(arguments.jobs) as pool:
            results = pool.map(design_one, work)
    else:
        results = [design_one(item) for item in work]

    for pin, start, steps, found, value in sorted(results, key=lambda item: item[:2]):
        print(f"{NAMES[pin]} start {start}: score {value:.2f}")
        for name, row in found.items():
            print(f"    {name:>4} " + " ".join(f"{key} {number:.2f}" for key, number in row.items()))
    if arguments.search:
        return

    tables = {pin: steps for pin, _, steps, _, _ in results}
    Path(arguments.out).write_text(include_text(tables, source))
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
