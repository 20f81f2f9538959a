import pytest

from bench_loader import load_bench

logic = load_bench("logic")
SimulationError = logic.spice.SimulationError

NAMES = {"failures": int, "profile_period_ps": float, "walk_period_ps": float}
GOOD = """period: profile at 5.0 ns range from code 0, 6000 cycles, largest change 9.9 ps, 0 over
model: 48175 cycles compared, 0 failed
profile_period_ps = 9.905
walk_period_ps = 8.485
failures = 0
modgen_tb finished
tests/rtl/modgen_tb.sv:448: $finish called at 481760000 (1ps)
"""


def test_figures_are_read():
    assert logic.read_figures(GOOD, NAMES, "modgen_tb") == {
        "failures": 0, "profile_period_ps": 9.905, "walk_period_ps": 8.485}


def test_run_that_stopped_early_fails():
    text = GOOD.replace("modgen_tb finished\n", "")
    with pytest.raises(SimulationError, match="end"):
        logic.read_figures(text, NAMES, "modgen_tb")


def test_missing_figure_fails():
    text = GOOD.replace("walk_period_ps = 8.485\n", "")
    with pytest.raises(SimulationError, match="walk_period_ps"):
        logic.read_figures(text, NAMES, "modgen_tb")


@pytest.mark.parametrize("line", ["failures = x", "failures = 2.5", "failures = -1", "failures =",
                                  "profile_period_ps = nan"])
def test_unreadable_value_fails(line):
    name = line.split()[0]
    text = "\n".join(line if row.startswith(name + " =") else row for row in GOOD.splitlines())
    with pytest.raises(SimulationError):
        logic.read_figures(text, NAMES, "modgen_tb")


def test_unknown_figure_fails():
    with pytest.raises(SimulationError, match="unknown figure"):
        logic.read_figures("failure = 0\n" + GOOD, NAMES, "modgen_tb")


def test_repeated_figure_fails():
    with pytest.raises(SimulationError, match="twice"):
        logic.read_figures("failures = 0\n" + GOOD, NAMES, "modgen_tb")


def test_marker_of_another_testbench_does_not_count():
    text = GOOD.replace("modgen_tb finished", "modgen_reset finished")
    with pytest.raises(SimulationError):
        logic.read_figures(text, NAMES, "modgen_tb")
