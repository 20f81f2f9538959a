import re
from pathlib import Path

from porspread import macro


def test_ramp_deck_carries_start_values_and_largest_step(monkeypatch):
    monkeypatch.setattr(macro, "header", lambda: "* header\n")
    start = {node: 0.5 for node in macro.FILTERED_GATES}
    deck = macro.ramp_deck(6, 100.0, 3, 0, 25.0, [45.0], [], start=start, max_step="20p")
    assert re.search(r"^\.tran 20p 100\.0n 0 20p$", deck, re.M)
    for node in macro.FILTERED_GATES:
        assert f".ic v({node})=0.500000" in deck
    assert "set xtrtol=" in deck and "set num_threads=1" in deck


def test_ramp_deck_defaults_to_the_adaptive_step(monkeypatch):
    monkeypatch.setattr(macro, "header", lambda: "* header\n")
    deck = macro.ramp_deck(8, 100.0, 0, 0, 25.0, [15.0], [])
    assert re.search(rf"^\.tran {macro.MAX_STEP} 100\.0n 0 {macro.MAX_STEP}$", deck, re.M)
    for node in macro.FILTERED_GATES:
        assert f".ic v({node})" not in deck


def test_held_deck_takes_the_same_largest_step(monkeypatch):
    monkeypatch.setattr(macro, "header", lambda: "* header\n")
    assert re.search(r"^\.tran 50p 30\.0n 0 50p$", macro.held_deck(6, 0, 3, max_step="50p"), re.M)
    assert re.search(rf"^\.tran {macro.MAX_STEP} 50\.0n 0 {macro.MAX_STEP}$", macro.held_deck(6, 0, 5), re.M)


def test_gate_means_average_over_the_window(tmp_path):
    columns = ["time"] + [f"v({node})" for node in macro.FILTERED_GATES]
    rows = [" ".join(columns)]
    for k in range(101):
        t = k * 1e-9
        rows.append(f"{t:.6e} {0.4 + 0.001 * (k >= 50):.6f} {0.6:.6f}")
    (tmp_path / "edges.txt").write_text("\n".join(rows) + "\n")
    means, first = macro.gate_means(tmp_path, "edges.txt", 60.0, 100.0)
    assert abs(means[macro.FILTERED_GATES[0]] - 0.401) < 1e-9
    assert abs(means[macro.FILTERED_GATES[1]] - 0.6) < 1e-9
    assert first[macro.FILTERED_GATES[0]] == 0.4


def test_fixed_ramp_deck_turns_error_control_off_and_marks_code_changes(monkeypatch):
    monkeypatch.setattr(macro, "header", lambda: "* header\n")
    deck = macro.ramp_deck(6, 100.0, 3, 0, 25.0, [45.0], [], max_step="50p", fixed=True)
    assert f"trtol={macro.FIXED_TRTOL:g}" in deck and f"set xtrtol={macro.FIXED_TRTOL:g}" in deck
    assert "delay=165p" in deck and "rise_delay=165p fall_delay=165p" in deck
    assert "Amarker d_clk_logic" in deck
    plain = macro.ramp_deck(6, 100.0, 3, 0, 25.0, [45.0], [], max_step="50p")
    assert "Amarker" not in plain and "delay=150p" in plain and f"trtol={macro.TRTOL}" in plain


def test_code_changes_land_on_whole_steps():
    for step in ("100p", "50p", "25p", "20p", "12.5p"):
        size = macro.step_ps(step)
        sampled = size / 2 + macro.SAMPLE_DELAY_PS
        changed = sampled + macro.aligned_logic_delay(step)
        assert abs(changed / size - round(changed / size)) < 1e-9
    assert macro.step_ps("0.1n") == 100.0


def test_held_deck_takes_the_fixed_stepping(monkeypatch):
    monkeypatch.setattr(macro, "header", lambda: "* header\n")
    assert f"trtol={macro.FIXED_TRTOL:g}" in macro.held_deck(6, 0, 3, max_step="50p", fixed=True)
    assert macro.TRANSIENT in macro.held_deck(6, 0, 3)


def test_profile_pins_lead_the_generator_vector(monkeypatch):
    monkeypatch.setattr(macro, "header", lambda: "* header\n")
    monkeypatch.setattr(macro, "VVP", Path(__file__))
    deck = macro.ramp_deck(6, 100.0, 3, 0, 25.0, [45.0], [], profile=3)
    assert "Vprofile0 profile0 0 {vddd}" in deck and "Vprofile1 profile1 0 {vddd}" in deck
    assert "Vprofile2 profile2 0 0" in deck
    vector = re.search(r"^Alogic_in \[([^\]]*)\]", deck, re.M).group(1).split()
    assert len(vector) == 16 and vector[:3] == ["profile2", "profile1", "profile0"]
    assert vector[-1] == "clk_logic"
    plain = macro.ramp_deck(6, 100.0, 3, 0, 25.0, [45.0], [])
    assert all(f"Vprofile{k} profile{k} 0 0" in plain for k in range(3))
