from pathlib import Path

import numpy as np
import pytest

from bench_loader import load_bench

ROOT = Path(__file__).resolve().parents[1]


def test_scaled_netlist_changes_only_the_copy_device(tmp_path, monkeypatch):
    duty = load_bench("duty")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells" / "delay_line.spice"))
    original = (ROOT / "cells" / "delay_line.spice").read_text().splitlines()
    scaled = duty.scaled_netlist(tmp_path, 0.9).read_text().splitlines()
    changed = [(a, b) for a, b in zip(original, scaled) if a != b]
    assert len(original) == len(scaled)
    assert len(changed) == 1
    width = float(changed[0][0].split(" w=")[1].split("u")[0])
    assert changed[0][0].startswith("XMcopy ") and f" w={0.9 * width:.4f}u " in changed[0][1]


def test_scaled_netlist_finds_the_copy_in_the_merged_extraction(tmp_path, monkeypatch):
    duty = load_bench("duty")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("X79 iout iout vss vss sg13_lv_nmos w=2u l=1u m=12\n"
                       "X80 vss iout xbias_pdiode vss sg13_lv_nmos w=2u l=1u pre_layout=0 m=24\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    scaled = duty.scaled_netlist(tmp_path, 1.1).read_text().splitlines()
    assert scaled[0].endswith("w=2u l=1u m=12")
    assert " w=2.2000u l=1u pre_layout=0 m=24" in scaled[1]


def test_scaled_netlist_needs_exactly_one_copy_device(tmp_path, monkeypatch):
    duty = load_bench("duty")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("XMbias iout iout vss vss sg13_lv_nmos w=24u l=1u ng=12\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(duty.spice.SimulationError):
        duty.scaled_netlist(tmp_path, 1.1)


def test_falls_between_first_and_last_rise():
    duty = load_bench("duty")
    falls = duty.within(np.array([1.0, 5.0, 15.0, 25.0]), np.array([2.0, 12.0, 22.0]))
    assert list(falls) == [5.0, 15.0]


def edge_wave(time, rises, falls, edge=100e-12, top=1.2):
    """A clock that starts low, with linear 100 ps edges starting at the given times."""
    wave = np.zeros_like(time)
    for at in rises:
        wave += top * np.clip((time - at) / edge, 0, 1)
    for at in falls:
        wave -= top * np.clip((time - at) / edge, 0, 1)
    return wave


def duty_table(stop, rise_delay=14.7e-9, fall_delay=14.69e-9, tree_delay=140e-12):
    """A duty run's table: the fixture's input clock and an output that lags it."""
    duty = load_bench("duty")
    time = np.arange(0.0, stop, 5e-12)
    in_rises = 1e-9 + 10e-9 * np.arange(duty.CYCLES + 1)
    in_falls = in_rises + 5e-9
    out_rises, out_falls = in_rises + rise_delay, in_falls + fall_delay
    return {"time": time,
            "v(clk_in)": edge_wave(time, in_rises, in_falls),
            "v(clk_out)": edge_wave(time, out_rises, out_falls),
            "v(tree)": edge_wave(time, out_rises + tree_delay, out_falls + tree_delay)}


@pytest.mark.parametrize("rise_delay", [14.7e-9, 18.5e-9])
def test_measure_reads_skew_and_duty_of_long_delays(rise_delay):
    duty = load_bench("duty")
    table = duty_table(duty.CYCLES * 10e-9, rise_delay, rise_delay - 10e-12)
    figures = duty.measure(table, 1.2)
    assert figures["rise_delay_ns"] == pytest.approx(rise_delay * 1e9, abs=1e-6)
    assert figures["rise_minus_fall_ps"] == pytest.approx(10.0, abs=1e-3)
    assert figures["skew_ps"] == pytest.approx(10.0, abs=1e-3)
    # 4.99 ns high in every 10 ns period
    assert figures["duty_pct"] == pytest.approx(49.9, abs=1e-4)
    assert figures["tree_duty_pct"] == pytest.approx(49.9, abs=1e-4)


def test_measure_fails_when_the_last_read_edge_is_past_the_run():
    duty = load_bench("duty")
    last_read = 1e-9 + 10e-9 * (duty.SKIPPED + duty.AVERAGED) + 14.7e-9
    with pytest.raises(duty.edges.WaveformError, match="at clk_out"):
        duty.measure(duty_table(last_read), 1.2)
    with pytest.raises(duty.edges.WaveformError, match="at the tree"):
        duty.measure(duty_table(last_read + 100e-12), 1.2)


def test_measure_skips_the_first_edges():
    duty = load_bench("duty")
    rise_delay = np.full(duty.CYCLES + 1, 14.7e-9)
    rise_delay[:duty.SKIPPED] += 100e-12
    figures = duty.measure(duty_table(duty.CYCLES * 10e-9, rise_delay), 1.2)
    assert figures["skew_ps"] == pytest.approx(10.0, abs=1e-3)
    assert figures["duty_pct"] == pytest.approx(49.9, abs=1e-4)
