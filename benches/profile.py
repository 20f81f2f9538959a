"""profile bench: one period of the band B profile through the whole core, against the model.

The model is built from the same corner's block runs at the die's word: the DAC's transfer, the
filter's time constants at codes 0, 128 and 255, which the model's lag follows, and the
reciprocal law with a coarse departure through held delays at five codes on the run's fixed
step. What five codes leave of the departure is part of what the figure reads. With PORSPREAD_PROFILE=long the bench plays one 50 kHz period
instead and reads the band lines from the transistor edges (make band-long).
"""

import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import bias_filter, dac, edges, macro, model, modgen, profiles, spice  # noqa: E402
from porspread.edges import WaveformError  # noqa: E402

BAND = "B"
PROFILE = profiles.BAND_PINS[BAND]
# rate of each mode: 500 kHz (200 cycles a period) for the row, 50 kHz (2000) for the long run
RATES = {"short": 3, "long": 0}
# Runs the long mode at another rate, so that its path can be checked in a short run. The
# row's mode refuses it.
RATE_OVERRIDE = "PORSPREAD_PROFILE_RATE"

PERIOD_NS = macro.PERIOD * 1e9
RELEASE_NS = 25.0
# the law and a coarse departure from it; the model bench holds 17 codes
FIT_CODES = (0, 64, 128, 192, 255)

# the ramp bench's step and settle at code 0, from running start values on the same step
FIXED_STEP = "100p"
SETTLE_NS = 600.0
RAISE_NS = SETTLE_NS + 5.0
# ramp passes the generator's two-flop synchroniser, so the profile starts two cycles later
SYNC_NS = 2 * PERIOD_NS
START_NS = RAISE_NS + SYNC_NS
# after the period, the next cycle's code and the last output edges
TAIL_NS = PERIOD_NS + 15.0

CODE_SAVES = [f"v(code{k})" for k in range(8)]
NEAR_HZ = 300e3


def mode():
    """The run's mode and rate from the environment."""
    length = os.environ.get("PORSPREAD_PROFILE", "short")
    if length not in RATES:
        raise ValueError(f"PORSPREAD_PROFILE={length} is neither short nor long")
    rate = RATES[length]
    override = os.environ.get(RATE_OVERRIDE)
    if override:
        if length != "long":
            raise ValueError(f"{RATE_OVERRIDE} applies to the long mode only")
        rate = int(override)
        if rate not in modgen.QUARTER:
            raise ValueError(f"{RATE_OVERRIDE}={override} is not a rate from 0 to 3")
    return length, rate


def period_cycles(rate):
    return 4 * modgen.QUARTER[rate]


def codes_at(table, times, level):
    """The code on the pins at each of `times`, from the saved code waveforms."""
    time = table["time"]
    if times.size == 0 or times[0] < time[0] or times[-1] > time[-1]:
        raise spice.SimulationError("the code waveforms do not cover every cycle of the period")
    codes = np.zeros(times.size, dtype=int)
    for bit, name in enumerate(CODE_SAVES):
        codes |= (np.interp(times, time, table[name]) > level).astype(int) << bit
    return codes


def check_codes(codes, cycles, expected):
    """Raise SimulationError unless the codes run from the vertex back to it after a period and
    follow the generator's twin."""
    codes = [int(code) for code in codes]
    if len(codes) != cycles + 1:
        raise spice.SimulationError(f"{len(codes)} codes read where a period and one cycle take {cycles + 1}")
    if codes[0] != 0 or codes[cycles] != 0:
        raise spice.SimulationError(f"the codes read run from {codes[0]} to {codes[cycles]} after a period, "
                                    f"not from the vertex (code 0) back to it")
    expected = [int(code) for code in expected]
    if codes != expected[:len(codes)] or len(expected) < len(codes):
        cycle = next((index for index, (read, twin) in enumerate(zip(codes, expected)) if read != twin),
                     len(expected))
        told = expected[cycle] if cycle < len(expected) else "nothing"
        raise spice.SimulationError(f"the generator played code {codes[cycle]} in cycle {cycle}, "
                                    f"where its twin plays {told}")


def period_record(found, table, start_ns, cycles, level):
    """Delays of the `cycles` cycles launched from start_ns on, each edge paired with its own
    input edge, and the code of each of them and of the cycle after.

    Returns (rising delays, falling delays, codes, input rising edges of the period).
    """
    edges.check_edges(*found["clk_out"])
    rises, falls = (np.asarray(pin, dtype=float) for pin in found["clk_in"])
    rising = edges.paired_delays(rises, found["clk_out"][0])
    falling = edges.paired_delays(falls, found["clk_out"][1])

    # a lost or extra output edge moves every later delay by a whole period
    for delays in (rising, falling):
        if delays.size > 1 and np.any(np.abs(np.diff(delays)) > macro.PERIOD / 4):
            raise WaveformError("an output edge is missing or out of place: the delay jumps by a period")

    first = int(np.searchsorted(rises, start_ns * 1e-9))
    stop = first + cycles
    if stop >= rises.size or stop > rising.size or stop > falling.size:
        raise spice.SimulationError(f"the record is short: {min(rising.size, falling.size) - first} "
                                    f"of {cycles} cycles after {start_ns:g} ns")
    if falls.size <= stop or np.any(falls[first:stop] <= rises[first:stop]) \
            or np.any(falls[first:stop] >= rises[first + 1:stop + 1]):
        raise WaveformError("the input's falling edges do not pair with its rising edges")

    # The code is read half a period after each input edge, well after the generator has
    # moved it (about 0.5 ns after the edge). Edge k thus goes with the code of clock edge k,
    # as in model.profile_delays.
    codes = codes_at(table, rises[first:stop + 1] + macro.PERIOD / 2, level)
    return rising[first:stop], falling[first:stop], codes, rises[first:stop]


def delay_error(measured, modelled, delay_range):
    """Largest difference between measured and model delays as a share of the range, in per
    cent, and the cycle in which it falls."""
    error = np.asarray(measured, dtype=float) - np.asarray(modelled, dtype=float)
    if error.size == 0 or not np.all(np.isfinite(error)):
        raise WaveformError("no finite delays to compare")
    if not delay_range > 0:
        raise WaveformError("the model's range is not positive")
    worst = int(np.argmax(np.abs(error)))
    return float(100 * abs(error[worst]) / delay_range), worst


def compare(found, table, corner, cycles, level, expected):
    """The period's record checked against the twin's codes and compared with the model."""
    rising, falling, codes, inputs = period_record(found, table, START_NS, cycles, level)
    check_codes(codes, cycles, expected)
    modelled = model.filtered_delays(corner, codes[:cycles])
    error_pct, worst = delay_error(rising, modelled, corner.delay_range)
    mean_pct = float(100 * np.mean(rising - modelled) / corner.delay_range)
    return {"rising": rising, "falling": falling, "codes": codes[:cycles], "inputs": inputs,
            "modelled": modelled, "error_pct": error_pct, "worst_cycle": worst, "mean_error_pct": mean_pct}


def block_model(folder, word, vdd, temp):
    """The model at the word from the DAC, filter and held-delay runs at the corner.

    The held delays take the profile run's fixed step, because the trim search's adaptive
    step reads code 0 about 29 ps (0.6 % of the range) short of it.
    """
    current, _ = dac.transfer(spice.run(dac.deck(word, with_headroom=False), "dac", folder))
    taus = bias_filter.time_constants(folder, word)
    lags = [float(np.mean([taus[(gate, code)] for gate in bias_filter.GATES])) for code in bias_filter.CODES]
    held = macro.held_delays(folder, word, FIT_CODES, vdd, temp, fixed=True)
    corner = model.fit(current, FIT_CODES, [held[code] for code in FIT_CODES], lags[1], departure=True)
    return corner.with_lag(current[list(bias_filter.CODES)], lags)


def profile_run(folder, word, rate, cycles, vdd):
    """The core with the generator playing band B from the vertex, after the settle at code 0."""
    run_folder = Path(folder) / "profile"
    run_folder.mkdir(exist_ok=True)
    start = macro.running_start(run_folder, word, 0, max_step=FIXED_STEP, fixed=True)
    stop_ns = START_NS + cycles * PERIOD_NS + TAIL_NS
    deck = macro.ramp_deck(word, stop_ns, rate, 0, RELEASE_NS, [RAISE_NS], CODE_SAVES, start=start,
                           max_step=FIXED_STEP, fixed=True, profile=PROFILE)
    spice.run(deck, "profile", run_folder)
    table = spice.read_table(run_folder / "edges.txt", ["time"] + CODE_SAVES)
    found = macro.read_edges(run_folder, vdd)
    os.replace(run_folder / "edges.txt", run_folder / "edges_profile.txt")
    return found, table


def transistor_figures(folder, word, vdd, temp, rate=RATES["short"]):
    """One period of band B at `rate` on the core, against the model from block runs at the
    same word. The block runs and the profile run are independent, so they run side by side.

    Returns (the model's corner, compare's result).
    """
    cycles = period_cycles(rate)
    with ThreadPoolExecutor(max_workers=2) as pool:
        corner = pool.submit(block_model, folder, word, vdd, temp)
        run = pool.submit(profile_run, folder, word, rate, cycles, vdd)
        corner, (found, table) = corner.result(), run.result()
    expected = modgen.codes(rate, cycles + 1, profile=PROFILE)
    return corner, compare(found, table, corner, cycles, vdd / 2, expected)


def notches(offsets, amplitudes):
    """Notch of each band in dB; the figure's band must read, the others may not."""
    spacing = offsets[1] - offsets[0]
    found = {}
    for band in profiles.BANDS:
        if band != BAND and not np.any(profiles.in_band(offsets, band, spacing)):
            found[band] = f"no line of this record falls inside it ({spacing / 1e3:g} kHz spacing)"
            continue
        try:
            found[band] = profiles.notch_db(offsets, amplitudes, band)
        except WaveformError as error:
            if band == BAND:
                raise
            found[band] = str(error)
    return found


def band_lines(result, cycles):
    """Band figures and the lines near the harmonic from the transistor edges and the model."""
    start = result["inputs"][0]
    rising = result["inputs"] - start + result["rising"]
    falling = result["inputs"] - start + macro.PERIOD / 2 + result["falling"]
    measured = model.harmonic_lines(rising, falling, cycles=cycles)
    modelled = model.harmonic_lines(*model.edge_times(result["modelled"]), cycles=cycles)
    return measured, modelled


def level_db(amplitudes):
    power = np.abs(amplitudes) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30) / np.max(power))


def print_bands(measured, modelled):
    transistor_notches = notches(*measured)
    model_notches = notches(*modelled)
    for band in profiles.BANDS:
        for source, prefix, found in (("transistors", "", transistor_notches),
                                      ("model", "model_", model_notches)):
            value = found[band]
            if isinstance(value, float):
                print(f"{prefix}notch_{band.lower()}_db = {value:.2f}")
            else:
                print(f"band {band} not read from the {source}: {value}")

    offsets = measured[0]
    near = np.abs(offsets) <= NEAR_HZ
    print("lines near the 5th harmonic, dB below the largest line (offset kHz, transistors, model):")
    for offset, ours, theirs in zip(offsets[near], level_db(measured[1])[near], level_db(modelled[1])[near]):
        print(f"  {offset / 1e3:+8.1f} {ours:8.2f} {theirs:8.2f}")


def main():
    length, rate = mode()
    cycles = period_cycles(rate)
    folder = spice.signoff_setting("dir")
    vdd = float(spice.signoff_setting("vdd"))
    temp = float(spice.signoff_setting("temp"))

    # the die's word, then the model's parameters and the profile run at that word
    word, _ = macro.trim_search(folder)
    corner, result = transistor_figures(folder, word, vdd, temp, rate)

    print(f"word = {word}")
    print(f"rate = {rate}")
    print(f"cycles = {cycles}")
    print(f"range_ns = {corner.delay_range * 1e9:.4f}")
    print(f"tau_ns = {corner.tau * 1e9:.1f}")
    print(f"error_pct = {result['error_pct']:.3f}")
    print(f"worst_cycle = {result['worst_cycle']}")
    print(f"worst_code = {result['codes'][result['worst_cycle']]}")
    print(f"mean_error_pct = {result['mean_error_pct']:.3f}")

    if length == "long":
        print_bands(*band_lines(result, cycles))
        record = {"word": word, "rate": rate, "profile": PROFILE, **corner.record(),
                  "codes": result["codes"].tolist(), "rising": result["rising"].tolist(),
                  "falling": result["falling"].tolist(), "inputs": result["inputs"].tolist()}
        (Path(folder) / "profile.json").write_text(json.dumps(record))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "profile bench")
