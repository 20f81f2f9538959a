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
