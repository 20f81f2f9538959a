"""Reading ngspice logs: a recovered operating-point warning passes, real failures do not."""

from pathlib import Path

import pytest

from porspread.spice import failure, whole_code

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
