"""Model of the macro: delay against code, the edges it makes and their spectrum.

The line's delay follows the reciprocal law D(c) = D0 + Q / I(c), where I(c) is the DAC's
output current at code c as the DAC bench's superposition gives it, so the DAC's own
nonlinearity is in the model. The transistors leave that law by about 1 % of the range, and
the model carries what held delays at more codes measure of that departure, as a function
of the current. The bias filter smooths the current with one time constant before the line
sees it. Each output edge is its input edge plus the filtered delay and a seeded Gaussian
jitter.
"""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import lfilter

from porspread import modgen
from porspread.edges import WaveformError

PERIOD = 10e-9
HARMONIC = 5
RBW_HZ = 100e3
MODULATION_CYCLES = 2000
CODES = 256
# the smallest full-code range that the held row allows, where the EMI figure is taken
EMI_RANGE = 4.0e-9

# Each edge gets the jitter bench's largest estimate, 3.0045 ps at fast, 85 C, 1.32 V and
# full code (extracted line, CI run of commit e469f25). Benches share no results, so it is
# written here. At the 5th harmonic it moves the reduction by less than 0.01 dB.
EDGE_JITTER = 3.0045e-12


@dataclass(frozen=True)
class Corner:
    """Parameters of one corner: DAC current (A) at every code, reciprocal law, the
    transistors' departure from it (s, at every code), filter and jitter."""

    current: np.ndarray
    fixed_delay: float
    charge: float
    tau: float
    jitter: float = EDGE_JITTER
    departure: np.ndarray = field(default_factory=lambda: np.zeros(CODES))
    # time constant (s) against the DAC current (A), rows of (current, tau); empty for one tau
    lag: np.ndarray = field(default_factory=lambda: np.zeros((0, 2)))

    def delay(self, code):
        """Held delay at a code, in seconds."""
        code = np.asarray(code)
        return self.fixed_delay + self.charge / self.current[code] + self.departure[code]

    def delay_at_current(self, current):
        """Delay with the DAC's output at `current`, between codes as well."""
        current = np.asarray(current, dtype=float)
        # np.interp wants rising currents, and the current falls with the code
        departure = np.interp(current, self.current[::-1], self.departure[::-1])
        return self.fixed_delay + self.charge / current + departure

    @property
    def delay_range(self):
        return float(self.delay(CODES - 1) - self.delay(0))

    def with_range(self, delay_range):
        """The same corner with the code-dependent delay scaled to another full-code range."""
        scale = delay_range / self.delay_range
        return replace(self, charge=self.charge * scale, departure=self.departure * scale)

    def with_current(self, current):
        """The same line behind another DAC transfer, its departure kept at each code."""
        return replace(self, current=checked_current(current))

    def record(self):
        """The parameters as plain numbers, for a bench's JSON record."""
        return {"current": self.current.tolist(), "fixed_delay": self.fixed_delay,
                "charge": self.charge, "tau": self.tau, "jitter": self.jitter,
                "departure": self.departure.tolist(), "lag": self.lag.tolist()}

    @classmethod
    def from_record(cls, record):
        """A corner from a record written by `record`, extra keys ignored."""
        departure = np.array(record.get("departure", np.zeros(CODES)), dtype=float)
        lag = np.array(record.get("lag", np.zeros((0, 2))), dtype=float).reshape(-1, 2)
        return cls(checked_current(record["current"]), record["fixed_delay"], record["charge"],
                   record["tau"], record["jitter"], departure, lag)

    def with_lag(self, currents, taus):
        """The same corner with a time constant that follows the current, from AC runs at a
        few currents."""
        order = np.argsort(currents)
        return replace(self, lag=np.column_stack([np.asarray(currents, float)[order],
                                                  np.asarray(taus, float)[order]]))


def checked_current(current):
    """The DAC current as an array, which must be positive and falling at each of 256 codes."""
    current = np.asarray(current, dtype=float)
    if current.shape != (CODES,) or np.any(current <= 0):
        raise ValueError("the DAC current must be positive at each of the 256 codes")
    if np.any(np.diff(current) >= 0):
        raise ValueError("the DAC current must fall with every code")
    return current


def fit(current, codes, delays, tau, jitter=EDGE_JITTER, departure=False):
    """Least-squares D0 and Q of the reciprocal law through held delays at some codes.

    With `departure`, what the law leaves at those codes is carried too, by a cubic spline
    in the code through the residuals, so the model passes through every held delay. The
    codes must then include 0 and 255.
    """
    current = checked_current(current)
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 2 or codes.size != delays.size:
        raise ValueError("the fit needs a delay at two codes or more")
    columns = np.column_stack([np.ones(codes.size), 1 / current[codes]])
    (fixed_delay, charge), *_ = np.linalg.lstsq(columns, delays, rcond=None)
    corner = Corner(current, float(fixed_delay), float(charge), tau, jitter)
    if not departure:
        return corner
    order = np.argsort(codes)
    if codes.size < 4 or codes[order[0]] != 0 or codes[order[-1]] != CODES - 1:
        raise ValueError("the departure needs held delays at four codes or more, 0 and 255 among them")
    if np.any(np.diff(codes[order]) == 0):
        raise ValueError("a code is held twice")
    residual = delays - corner.delay(codes)
    spline = CubicSpline(codes[order], residual[order])
    return replace(corner, departure=spline(np.arange(CODES)))


def agreement_pct(corner, codes, delays):
    """Largest model error at held codes as a share of the model's range, in per cent."""
    error = corner.delay(np.asarray(codes)) - np.asarray(delays, dtype=float)
    return float(100 * np.max(np.abs(error)) / corner.delay_range)


def filtered_delays(corner, code_sequence):
    """Delay of each cycle after the bias filter, which starts settled at the first code.

    The filter acts on the gate voltage, so on the current, and the line turns the smoothed
    current into delay. With a lag table the time constant follows the smoothed current,
    because the diode's own resistance is part of the filter and falls as the current rises.
    """
    target = corner.current[np.asarray(code_sequence)]
    if len(corner.lag) == 0:
        keep = np.exp(-PERIOD / corner.tau)
        smoothed, _ = lfilter([1 - keep], [1, -keep], target, zi=[keep * target[0]])
        return corner.delay_at_current(smoothed)

    currents, taus = corner.lag[:, 0], corner.lag[:, 1]
    smoothed = np.empty_like(target)
    level = target[0]
    for index, value in enumerate(target):
        keep = np.exp(-PERIOD / np.interp(level, currents, taus))
        level = keep * level + (1 - keep) * value
        smoothed[index] = level
    return corner.delay_at_current(smoothed)


def edge_times(delays, jitter=0.0, seed=1):
    """Rising and falling output edges of a 50 % clock delayed by `delays`, one a cycle."""
    delays = np.asarray(delays, dtype=float)
    start = np.arange(delays.size) * PERIOD
    noise = np.random.default_rng(seed).normal(0.0, jitter, (2, delays.size))
    return start + delays + noise[0], start + PERIOD / 2 + delays + noise[1]


def profile_delays(corner, rate=0, periods=2, profile=0, steps=None):
    """Filtered delays over whole modulation periods of the generator's profile at `rate`.

    One period is run first and dropped, so the filter has settled into the profile.
    `steps` replaces the generator's tables (see modgen.codes).
    """
    cycles = 4 * modgen.QUARTER[rate]
    sequence = modgen.codes(rate, (periods + 1) * cycles, profile=profile, steps=steps)
    return filtered_delays(corner, sequence)[cycles:]


def profile_edges(corner, rate=0, periods=2, seed=1, profile=0, steps=None):
    """Edges of the profile's delays, with the corner's jitter."""
    return edge_times(profile_delays(corner, rate, periods, profile, steps), corner.jitter, seed)


def largest_period_change(delays):
    """Largest change of one output period from the input's, in seconds."""
    return float(np.max(np.abs(np.diff(delays))))


def check_edges(rising, falling, cycles=MODULATION_CYCLES):
    """Raise WaveformError unless the edges are one rising and one falling a cycle, in order,
    over a whole number of modulation periods."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.ndim != 1 or rising.size == 0 or rising.shape != falling.shape:
        raise WaveformError("rising and falling edge lists differ in length or are empty")
    if not (np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
        raise WaveformError("an edge time is not a number")
    if rising.size % cycles:
        raise WaveformError(f"{rising.size} cycles is not a whole number of {cycles}-cycle periods")
    if np.any(falling <= rising) or np.any(rising[1:] <= falling[:-1]):
        raise WaveformError("edges do not alternate rising, falling")

    # a lost or extra edge moves every later delay by a whole period
    delays = rising - np.arange(rising.size) * PERIOD
    if np.any(np.abs(np.diff(delays)) > PERIOD / 4):
        raise WaveformError("an edge is missing or out of place: the delay jumps by a period")


def harmonic_lines(rising, falling, harmonic=HARMONIC, cycles=MODULATION_CYCLES):
    """Spectral lines around the harmonic: offsets from it (Hz) and complex amplitudes
    relative to the same harmonic of an ideal unmodulated 50 % clock.

    At harmonic h of the clock, each edge's contribution turns by 2 pi h t / T. Taken once a
    cycle this is a baseband sequence, and its FFT gives the lines within 50 MHz of the
    harmonic. A rising and a falling edge half a period apart add in phase at an odd
    harmonic, so the ideal clock's sequence is 1 every cycle. The sequence leaves out the
    turn of 2 pi f t that a line's own offset f adds over the edge's delay, at most 0.03 rad
    within 1 MHz of the harmonic for the line's swing.
    """
    check_edges(rising, falling, cycles)
    count = np.arange(len(rising))
    omega = 2 * np.pi * harmonic / PERIOD
    sign = -1.0 if harmonic % 2 else 1.0
    baseband = 0.5 * (np.exp(-1j * omega * (rising - count * PERIOD))
                      + sign * np.exp(-1j * omega * (falling - count * PERIOD)))
    amplitudes = np.fft.fftshift(np.fft.fft(baseband)) / len(rising)
    offsets = np.fft.fftshift(np.fft.fftfreq(len(rising), PERIOD))
    return offsets, amplitudes


def rbw_response(offset, rbw=RBW_HZ):
    """Power response of a Gaussian resolution filter with a 3 dB bandwidth of `rbw`."""
    return np.exp(-4 * np.log(2) * (np.asarray(offset) / rbw) ** 2)


def centres(span, step):
    return np.arange(-span, span + step / 2, step)


def average_reading(offsets, amplitudes, points, rbw=RBW_HZ):
    """Average power in the resolution bandwidth at each centre of `points`, relative to the
    unmodulated clock."""
    near = np.abs(offsets) <= np.max(np.abs(points)) + 5 * rbw
    power = np.abs(amplitudes[near]) ** 2
    return rbw_response(points[:, None] - offsets[near][None, :], rbw) @ power


def average_peak(offsets, amplitudes, rbw=RBW_HZ, span=2e6, step=1e3):
    """Largest average power in the resolution bandwidth, over centres within `span` of the
    harmonic, relative to the unmodulated clock."""
    return float(np.max(average_reading(offsets, amplitudes, centres(span, step), rbw)))


def peak_detector(offsets, amplitudes, rbw=RBW_HZ, span=2e6, step=10e3):
    """Swept peak-detector reading: at each centre, the largest instantaneous power of the
    resolution filter's output over the record, relative to the unmodulated clock."""
    largest = 0.0
    for centre in centres(span, step):
        passed = amplitudes * np.sqrt(rbw_response(offsets - centre, rbw))
        output = np.fft.ifft(np.fft.ifftshift(passed)) * len(passed)
        largest = max(largest, float(np.max(np.abs(output) ** 2)))
    return largest


def reduction_db(rising, falling, rbw=RBW_HZ):
    """The EMI figure: the unmodulated harmonic over the modulated one's largest average
    power in the resolution bandwidth, in dB."""
    return float(-10 * np.log10(average_peak(*harmonic_lines(rising, falling), rbw)))


def peak_detector_db(rising, falling, rbw=RBW_HZ):
    """The same reduction read by a swept peak detector, for information."""
    return float(-10 * np.log10(peak_detector(*harmonic_lines(rising, falling), rbw)))
