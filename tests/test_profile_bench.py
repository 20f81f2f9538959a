"""The profile bench's record and figure on synthetic edges and code waveforms."""

import numpy as np
import pytest

from bench_loader import load_bench
from porspread import model, modgen, spice
from porspread.edges import WaveformError

bench = load_bench("profile")

PERIOD = model.PERIOD
CYCLES = 200
LEVEL = 0.6
FIRST = 1.05e-9
# the code reaches the pins this long after its cycle's input edge
CODE_LAG = 0.3e-9


def plan_corner():
    current = 0.31e-6 * (510 - np.arange(256))
    return model.fit(current, [0, 255], [6.5e-9, 11.5e-9], 150e-9, jitter=0.0)


def synthetic_record(sequence, corner, error_cycle=None, error=0.0):
    """Edges and code pins of a core that plays `sequence` from the bench's first profile cycle
    with exactly the model's delays, one cycle of the period off by `error`."""
    total = 300
    rises = FIRST + PERIOD * np.arange(total)
    falls = rises + PERIOD / 2
    first = int(np.searchsorted(rises, bench.START_NS * 1e-9))

    codes = np.zeros(total, dtype=int)
    codes[first:first + len(sequence)] = sequence
    delays = model.filtered_delays(corner, codes)
    if error_cycle is not None:
        delays[first + error_cycle] += error

    found = {"clk_in": (rises, falls), "clk_out": (rises + delays, falls + delays + 10e-12)}

    offsets = np.array([0.0, 0.2, 0.4, 2.5, 5.0, 7.5]) * 1e-9
    time = (rises[:, None] + offsets[None, :]).ravel()
    cycle = np.repeat(np.arange(total), offsets.size)
    shown = np.where(np.tile(offsets, total) < CODE_LAG, codes[np.maximum(cycle - 1, 0)], codes[cycle])
    table = {"time": np.concatenate([[0.0], time])}
    for bit, name in enumerate(bench.CODE_SAVES):
        table[name] = np.concatenate([[0.0], LEVEL * 2 * ((shown >> bit) & 1)])
    return found, table


@pytest.fixture
def twin():
    return modgen.codes(3, CYCLES + 1)


def test_known_error_reads_as_a_share_of_the_range(twin):
    corner = plan_corner()
    found, table = synthetic_record(twin, corner, error_cycle=37, error=0.02 * corner.delay_range)
    result = bench.compare(found, table, corner, CYCLES, LEVEL, twin)
    assert result["error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert result["worst_cycle"] == 37
    assert result["codes"].tolist() == twin[:CYCLES]
    assert result["rising"].size == CYCLES


def test_exact_model_reads_zero(twin):
    corner = plan_corner()
    found, table = synthetic_record(twin, corner)
    result = bench.compare(found, table, corner, CYCLES, LEVEL, twin)
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_missing_output_edge_fails(twin):
    corner = plan_corner()
    found, table = synthetic_record(twin, corner)
    rising, falling = found["clk_out"]
    found["clk_out"] = (np.delete(rising, 120), falling)
    with pytest.raises(WaveformError):
        bench.compare(found, table, corner, CYCLES, LEVEL, twin)


def test_missing_output_cycle_fails(twin):
    corner = plan_corner()
    found, table = synthetic_record(twin, corner)
    rising, falling = found["clk_out"]
    found["clk_out"] = (np.delete(rising, 120), np.delete(falling, 120))
    with pytest.raises(WaveformError, match="jumps by a period"):
        bench.compare(found, table, corner, CYCLES, LEVEL, twin)


def test_short_record_fails(twin):
    corner = plan_corner()
    found, table = synthetic_record(twin, corner)
    rising, falling = found["clk_out"]
    found["clk_out"] = (rising[:200], falling[:200])
    with pytest.raises(spice.SimulationError, match="short"):
        bench.compare(found, table, corner, CYCLES, LEVEL, twin)


def test_codes_not_starting_at_the_vertex_fail():
    corner = plan_corner()
    shifted = modgen.codes(3, CYCLES + 21)[20:]
    found, table = synthetic_record(shifted, corner)
    with pytest.raises(spice.SimulationError, match="vertex"):
        bench.compare(found, table, corner, CYCLES, LEVEL, shifted)


def test_codes_that_leave_the_twin_fail(twin):
    corner = plan_corner()
    played = list(twin)
    played[90] += 1
    found, table = synthetic_record(played, corner)
    with pytest.raises(spice.SimulationError, match="cycle 90"):
        bench.compare(found, table, corner, CYCLES, LEVEL, twin)


def test_codes_must_return_to_the_vertex():
    with pytest.raises(spice.SimulationError, match="vertex"):
        bench.check_codes([0] * CYCLES + [3], CYCLES, [0] * CYCLES + [3])


def test_rate_override_is_for_the_long_mode_only(monkeypatch):
    monkeypatch.setenv("PORSPREAD_PROFILE", "long")
    monkeypatch.setenv(bench.RATE_OVERRIDE, "3")
    assert bench.mode() == ("long", 3)
    monkeypatch.delenv("PORSPREAD_PROFILE")
    with pytest.raises(ValueError):
        bench.mode()
    monkeypatch.delenv(bench.RATE_OVERRIDE)
    assert bench.mode() == ("short", 3)
    monkeypatch.setenv("PORSPREAD_PROFILE", "long")
    assert bench.mode() == ("long", 0)


def test_band_lines_of_the_model_record(twin):
    corner = plan_corner()
    found, table = synthetic_record(twin, corner)
    result = bench.compare(found, table, corner, CYCLES, LEVEL, twin)
    measured, modelled = bench.band_lines(result, CYCLES)
    np.testing.assert_allclose(np.abs(measured[1]), np.abs(modelled[1]), atol=1e-3)
    found_notches = bench.notches(*measured)
    assert isinstance(found_notches["B"], float)
    assert isinstance(found_notches["A"], str) and isinstance(found_notches["C"], str)
