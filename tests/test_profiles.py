"""Band figures on spectra whose answers are known, and profiles that must be refused."""

import numpy as np
import pytest

from porspread import model, modgen, profiles
from porspread.edges import WaveformError

SPACING = 50e3


def spectrum(levels, span=400e3, cycles=2000):
    """Offsets of an FFT grid and amplitudes of 1 within `span`, with `levels` mapping an
    offset (Hz) to a line's power."""
    offsets = np.fft.fftshift(np.fft.fftfreq(cycles, model.PERIOD))
    amplitudes = np.where(np.abs(offsets) <= span + 1, 1.0 + 0j, 0j)
    for offset, power in levels.items():
        amplitudes[np.argmin(np.abs(offsets - offset))] = np.sqrt(power)
    return offsets, amplitudes


def test_known_notch_reads_its_depth():
    offsets, amplitudes = spectrum({-50e3: 0.01, 0.0: 0.001, 50e3: 0.002})
    assert profiles.notch_db(offsets, amplitudes, "B") == pytest.approx(20.0, abs=1e-9)
    # the other bands see the spread's flat lines
    assert profiles.notch_db(offsets, amplitudes, "A") == pytest.approx(0.0, abs=1e-9)


def test_largest_line_outside_the_band_sets_the_reference():
    quiet = {-50e3: 0.1, 0.0: 0.1, 50e3: 0.1}
    offsets, amplitudes = spectrum({**quiet, 300e3: 4.0})
    assert profiles.notch_db(offsets, amplitudes, "B") == pytest.approx(10 * np.log10(40), abs=1e-9)
    offsets, amplitudes = spectrum({**quiet, -300e3: 4.0})
    assert profiles.notch_db(offsets, amplitudes, "B") == pytest.approx(10 * np.log10(40), abs=1e-9)


@pytest.mark.parametrize("band, edge, other", [("A", -100e3, -150e3), ("A", -250e3, -200e3),
                                               ("C", 100e3, 150e3), ("C", 250e3, 200e3)])
def test_line_on_a_band_edge_is_inside(band, edge, other):
    low, high = profiles.BANDS[band]
    quiet = {offset: 1e-4 for offset in np.arange(low, high + 1, SPACING)}
    offsets, amplitudes = spectrum({**quiet, edge: 0.01})
    assert profiles.notch_db(offsets, amplitudes, band) == pytest.approx(20.0, abs=1e-9)
    offsets, amplitudes = spectrum({**quiet, other: 0.01})
    assert profiles.notch_db(offsets, amplitudes, band) == pytest.approx(20.0, abs=1e-9)


def test_line_on_an_edge_counts_once_across_bands():
    # +100 kHz is band C's edge and outside band B
    offsets, amplitudes = spectrum({offset: 1e-4 for offset in np.arange(-250e3, 250e3 + 1, SPACING)}
                                   | {100e3: 0.01})
    assert profiles.notch_db(offsets, amplitudes, "C") == pytest.approx(20.0, abs=1e-9)
    assert profiles.notch_db(offsets, amplitudes, "B") == pytest.approx(40.0, abs=1e-9)


def test_band_outside_the_spread_fails():
    offsets, amplitudes = spectrum({}, span=120e3)
    assert profiles.notch_db(offsets, amplitudes, "B") == pytest.approx(0.0, abs=1e-9)
    for band in ("A", "C"):
        with pytest.raises(WaveformError):
            profiles.notch_db(offsets, amplitudes, band)


@pytest.mark.parametrize("garble", ["nan", "short", "uneven", "silent"])
def test_garbled_spectrum_fails(garble):
    offsets, amplitudes = spectrum({0.0: 0.01})
    if garble == "nan":
        amplitudes[1000] = np.nan
    elif garble == "short":
        amplitudes = amplitudes[:-1]
    elif garble == "uneven":
        offsets = offsets.copy()
        offsets[500] += 1e3
    else:
        amplitudes = np.zeros_like(amplitudes)
    with pytest.raises(WaveformError):
        profiles.notch_db(offsets, amplitudes, "B")


def test_skipped_band_on_the_model_is_no_notch():
    """A triangle spread reads no notch in band B, which is why the bands need designed
    profiles."""
    current = 0.31e-6 * (510 - np.arange(256))
    corner = model.fit(current, [0, 255], [5e-9, 10e-9], 150e-9, jitter=0.0)
    rising, falling = model.profile_edges(corner, profile=0)
    assert profiles.notch_db(*model.harmonic_lines(rising, falling), "B") < 3.0


@pytest.mark.parametrize("steps", [{1: []}, {1: [5] * 7}, {2: [5] * 100}])
def test_garbled_profile_table_fails(steps):
    with pytest.raises(ValueError):
        modgen.codes(0, 4000, profile=1, steps=steps)
