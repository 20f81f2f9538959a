"""Reading ngspice logs: a recovered operating-point warning passes, real failures do not."""

from pathlib import Path

import pytest

from porspread import macro
from porspread.spice import SimulationError, failure, first_point, whole_code

LOGS = Path(__file__).parent / "cases" / "ngspice_logs"


def read(name):
    return (LOGS / name).read_text()


def test_singular_warning_inside_completed_gmin_stepping_passes():
    assert failure(read("recovered.log")) is None


def test_singular_warning_in_stepping_that_never_completes_fails():
    assert failure(read("unrecovered.log")) == "singular matrix"


def test_singular_warning_after_the_stepping_fails():
    assert failure(read("after_stepping.log")) == "singular matrix"


def test_singular_warning_just_ahead_of_completed_gmin_stepping_passes():
    assert failure(read("before_stepping.log")) is None


def test_singular_warning_ahead_of_stepping_that_never_completes_fails():
    assert failure(read("before_unfinished.log")) == "singular matrix"


def test_singular_warning_apart_from_the_stepping_fails():
    assert failure(read("apart_from_stepping.log")) == "singular matrix"


def test_timestep_too_small_fails_even_after_a_recovered_warning():
    assert failure(read("timestep.log")) == "Timestep too small"


def test_error_line_fails():
    assert failure("Error on line 268 or its substitute:\n") == "Error"


def test_trtol_dropped_for_an_xspice_device_fails():
    assert failure(read("trtol_reduced.log")) == "Reducing trtol to 1"


def test_trtol_kept_by_xtrtol_passes():
    assert failure(read("trtol_kept.log")) is None


@pytest.mark.parametrize("text, code", [("255", 255), ("255.0", 255), ("0.0", 0), ("128", 128)])
def test_code_as_signoff_prints_it(text, code):
    assert whole_code(text) == code


@pytest.mark.parametrize("text", ["127.5", "256", "-1", "", "code", "nan"])
def test_code_that_is_not_whole_fails(text):
    with pytest.raises(ValueError):
        whole_code(text)


def test_bench_main_exits_one_and_says_why_on_a_failed_run(capsys):
    from porspread.spice import SimulationError, bench_main

    def broken():
        raise SimulationError("no run done")

    with pytest.raises(SystemExit) as stop:
        bench_main(broken, "trim bench")
    assert stop.value.code == 1
    assert "trim bench failed: no run done" in capsys.readouterr().err


def test_bench_main_passes_the_status_of_a_good_run():
    from porspread.spice import bench_main
    with pytest.raises(SystemExit) as stop:
        bench_main(lambda: 0, "trim bench")
    assert stop.value.code == 0


RAWFILES = Path(__file__).parent / "cases" / "rawfile"


def test_first_point_reads_every_variable_at_the_first_point():
    point = first_point(RAWFILES / "two_points.txt")
    assert point == {"time": 0.0, "v(xcore.xline.nstarve)": 0.4425652407642,
                     "v(n.xcore.xdac.xbit0.xmout.nsg13_lv_pmos#gp)": 1.1, "i(vvdd)": -5.23703e-4}


@pytest.mark.parametrize("name", ["short_point.txt", "miscounted.txt", "missing.txt"])
def test_first_point_of_a_short_or_missing_rawfile_fails(name):
    with pytest.raises(SimulationError):
        first_point(RAWFILES / name)


def test_operating_point_keeps_node_voltages_and_removes_the_file(tmp_path):
    (tmp_path / macro.OPERATING_POINT).write_text((RAWFILES / "two_points.txt").read_text())
    assert macro.operating_point(tmp_path) == {"xcore.xline.nstarve": 0.4425652407642}
    assert not (tmp_path / macro.OPERATING_POINT).exists()


def test_held_deck_takes_the_guess_except_where_a_start_value_is_given(monkeypatch):
    monkeypatch.setattr(macro, "header", lambda: "* header\n")
    guess = {"xcore.xline.nstarve": 0.44, "xcore.xline.pstarve": 0.51, "xcore.iout": 0.43}
    deck = macro.held_deck(8, 255, 5, start={"xcore.xline.nstarve": 0.4}, guess=guess)
    assert ".nodeset v(xcore.iout)=0.43" in deck and ".nodeset v(xcore.xline.pstarve)=0.51" in deck
    assert ".nodeset v(xcore.xline.nstarve)" not in deck
    assert ".ic v(xcore.xline.nstarve)=0.400000" in deck
    kept = macro.held_deck(8, 255, 2, keep_point=True)
    assert ".save all" in kept and f"write {macro.OPERATING_POINT}" in kept
    assert ".nodeset" not in kept and "write" not in macro.held_deck(8, 255, 2).replace("wrdata", "")
