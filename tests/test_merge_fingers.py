import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

PAIR = """\
* two fingers drawn mirrored
.subckt pair a b g vss
X1 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0.3p pd=2.3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
C1 a vss 1.5e-15
.ends
"""


def devices(text):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and merge_fingers.transistor(words):
            device = merge_fingers.Device(words, number)
            found[device.name] = device
    return found


def test_mirrored_fingers_keep_their_own_sides():
    merged, counts = merge_fingers.merge(PAIR)
    assert counts == {"fingers": 3, "devices": 1, "dummies": 1}

    (device,) = devices(merged).values()
    assert (device.drain, device.source, device.copies) == ("a", "b", 2)
    assert device.width == pytest.approx(2e-6, rel=1e-9)

    # a collects X1's drain side and X2's source side, b the other two
    assert device.junction["ad"] == pytest.approx(1.18e-12, rel=1e-6, abs=0)
    assert device.junction["as"] == pytest.approx(0.68e-12, rel=1e-6, abs=0)
    assert device.junction["pd"] == pytest.approx(7.68e-6, rel=1e-6, abs=0)
    assert device.junction["ps"] == pytest.approx(4.68e-6, rel=1e-6, abs=0)

    merge_fingers.check(PAIR, merged)


def test_other_lines_pass_through():
    merged, _ = merge_fingers.merge(PAIR)
    lines = merged.splitlines()
    assert lines[:2] == PAIR.splitlines()[:2]
    assert "C1 a vss 1.5e-15" in lines
    assert lines[-1] == ".ends"
    assert not any(line.startswith("X3") for line in lines)


def test_doubled_area_is_caught():
    merged, _ = merge_fingers.merge(PAIR)
    assert "ad=0.59p" in merged
    with pytest.raises(merge_fingers.NetlistError, match="area a"):
        merge_fingers.check(PAIR, merged.replace("ad=0.59p", "ad=1.18p"))


def test_sides_taken_from_first_finger_are_caught():
    # X2's areas booked as if it were drawn like X1
    wrong = PAIR.replace("X2 b g a", "X2 a g b")
    merged, _ = merge_fingers.merge(wrong)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.check(PAIR, merged)


def test_continuation_lines_are_joined():
    folded = PAIR.replace(" w=2u l=0.13u pre_layout=0\nX2", "\n+ w=2u l=0.13u pre_layout=0\nX2")
    assert merge_fingers.merge(folded)[0] == merge_fingers.merge(PAIR)[0]


@pytest.mark.parametrize("line", [
    "X1 a g vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u",
    "X1 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2x l=0.13u",
    "X1 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p w=2u l=0.13u",
    "X1 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps 2.38u w=2u l=0.13u",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.NetlistError, match="line 2"):
        merge_fingers.merge(f".subckt bad a b g vss\n{line}\n.ends\n")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice"),
                             str(tmp_path / "merged.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
    assert not (tmp_path / "merged.spice").exists()


def test_command_writes_netlist(tmp_path):
    source = tmp_path / "pair.spice"
    source.write_text(PAIR)
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True, check=True)
    assert "3 fingers into 1 devices, 1 dummies dropped" in result.stdout
    assert target.read_text() == merge_fingers.merge(PAIR)[0]
