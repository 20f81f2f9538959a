"""Datasheet plots from a signoff run of signoff/porspread.toml (make plots)."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import edges, macro, model, profiles  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def corner_record(spec, corner):
    path = spec / "model" / corner / "model.json"
    record = json.loads(path.read_text())
    return record, model.Corner.from_record(record)


def delay_against_code(spec, out, source):
    figure, axes = plt.subplots(figsize=(6, 4))
    codes = np.arange(model.CODES)
    for corner in CORNERS:
        record, fitted = corner_record(spec, corner)
        line, = axes.plot(codes, fitted.delay(codes) * 1e9, label=f"{corner} model")
        held = sorted((int(code), delay) for code, delay in record["held"].items())
        axes.plot([c for c, _ in held], [d * 1e9 for _, d in held], "o", color=line.get_color(),
                  label=f"{corner} transistors")
    axes.set_xlabel("code")
    axes.set_ylabel("delay clk_in to clk_out (ns)")
    axes.set_title("Held delay against code, trimmed word, extracted line", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, source, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=110)


def spectrum(spec, out, source):
    _, fitted = corner_record(spec, "tt")
    scaled = fitted.with_range(model.EMI_RANGE)
    rising, falling = model.profile_edges(scaled)
    offsets, amplitudes = model.harmonic_lines(rising, falling)
    centres = model.centres(2e6, 2e3)
    reading = model.average_reading(offsets, amplitudes, centres)
    unmodulated = model.rbw_response(centres)

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot((500e6 + centres) / 1e6, 10 * np.log10(unmodulated + 1e-12), label="unmodulated")
    axes.plot((500e6 + centres) / 1e6, 10 * np.log10(reading), label="modulated, 4.0 ns range")
    axes.axhline(-model.reduction_db(rising, falling), color="grey", linestyle=":", linewidth=0.8)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power in 100 kHz Gaussian RBW (dB)")
    axes.set_title("5th harmonic, average power, tt parameters (model)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, source, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=110)


def ramp_delay(spec, out, source):
    found = macro.read_edges(spec / "ramp" / "tt" / "ramp", 1.2, "edges_ramp.txt")
    rises = found["clk_in"][0]
    delays = edges.paired_delays(rises, found["clk_out"][0])

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(rises[:delays.size] * 1e6, delays * 1e9, ".", markersize=2)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("rising delay clk_in to clk_out (ns)")
    axes.set_title("Ramp at 500 kHz: held at 0, rising half, held at 255 (tt)", fontsize=10)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, source, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=110)


def profile_spectra(spec, out, source):
    """Line powers of the triangle, the flat profile and band B at tt's own range."""
    _, fitted = corner_record(spec, "tt")
    figure, axes = plt.subplots(figsize=(6, 4))
    for name in ("triangle", "flat", "B"):
        offsets, amplitudes = model.harmonic_lines(*model.profile_edges(fitted, profile=profiles.PINS[name]))
        # two periods put an empty bin between the 50 kHz lines
        lines = np.abs(offsets / 50e3 - np.round(offsets / 50e3)) < 1e-6
        near = lines & (np.abs(offsets) <= 700e3)
        axes.plot(offsets[near] / 1e3, 10 * np.log10(np.abs(amplitudes[near]) ** 2 + 1e-12), ".-",
                  markersize=3, linewidth=0.6, label=name)
    low, high = profiles.BANDS["B"]
    axes.axvspan(low / 1e3, high / 1e3, color="grey", alpha=0.2, label="band B")
    axes.set_ylim(-60, -5)
    axes.set_xlabel("offset from 500 MHz (kHz)")
    axes.set_ylabel("line power against the unmodulated clock (dB)")
    axes.set_title(f"5th harmonic lines, tt at its own {fitted.delay_range * 1e9:.2f} ns range (model)",
                   fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, source, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=110)


def notch_against_range(spec, out, source):
    """Each band's notch from 4.0 to 6.0 ns with each corner's parameters."""
    ranges = np.arange(4.0e-9, 6.01e-9, 0.1e-9)
    figure, axes = plt.subplots(figsize=(6, 4))
    styles = {"tt": "-", "slow": "--", "fast": ":"}
    for band, pin in profiles.BAND_PINS.items():
        colour = None
        for corner in CORNERS:
            _, fitted = corner_record(spec, corner)
            notches = [profiles.notch_db(*model.harmonic_lines(*model.profile_edges(
                fitted.with_range(value), profile=pin)), band) for value in ranges]
            line, = axes.plot(ranges * 1e9, notches, styles[corner], color=colour,
                              label=f"band {band}, {corner}")
            colour = line.get_color()
    axes.axhline(10, color="grey", linewidth=0.8)
    axes.axhline(20, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("delay range (ns)")
    axes.set_ylabel("notch below the largest line (dB)")
    axes.set_title("Band notch against range (model, each corner's parameters)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.text(0.01, 0.01, source, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the run's spec folder, build/signoff/porspread/spec")
    parser.add_argument("source", help="the run, as it is named under each plot")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    arguments = parser.parse_args()

    delay_against_code(arguments.spec, arguments.out / "delay_vs_code.png", arguments.source)
    spectrum(arguments.spec, arguments.out / "spectrum.png", arguments.source)
    ramp_delay(arguments.spec, arguments.out / "ramp_delay.png", arguments.source)
    profile_spectra(arguments.spec, arguments.out / "profile_spectra.png", arguments.source)
    notch_against_range(arguments.spec, arguments.out / "notch_vs_range.png", arguments.source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
