"""Known answer for the transition formula: the node's own resistance must not enter it."""

import math
from pathlib import Path

import numpy as np
import pytest

from bench_loader import load_bench
from porspread import edges, jitter, spice


VDD = 1.2
CURRENT = 100e-6
CAPACITANCE = 100e-15
# 4kT/R at 27 C is 1e-23 A^2/Hz for 1.66 kohm
NOISE_RESISTOR = 1.66e3
# two saturated stacks at the switching point, and ten times that
NODE_RESISTANCE = 100e3
SAMPLE_S = 10e-12
PERIOD_S = 2e-9
RELEASE_S = 1e-9
EDGES = 250
SKIPPED = 2
SCALE = 10.0
SEED = 7


def circuit(resistance, current):
    """A node ramped by a current whose noise is copied from a resistor's.

    The node resistance goes to mid-rail, so it carries nothing at the crossing, as the
    two stacks of a real stage carry nothing net at their switching point.
    """
    return f"""Vmid mid 0 dc {VDD / 2} ac 1
Iramp 0 node {current}
Rnode node mid {resistance}
Cnode node 0 {CAPACITANCE}
Rnoise quiet 0 {NOISE_RESISTOR}
Vquiet quiet 0 0
Fnoise 0 node Vquiet 1"""


def held_deck(resistance):
    return f"""carrier noise with the node held at mid-rail
{circuit(resistance, CURRENT)}
Vhold node 0 {VDD / 2}
Hsense sense 0 Vhold 1
Rsense sense 0 1g
.control
set num_threads=1
op
let carried = abs(i(vhold))
print carried
noise v(sense) vmid lin 1 500meg 500meg
print onoise_spectrum
echo run done
.endc
.end
"""


def resting_deck(resistance):
    """The node resting at mid-rail with nothing holding it, as a stage at its DC switching point."""
    return f"""node noise at the switching point
{circuit(resistance, 0)}
.control
set num_threads=1
noise v(node) vmid dec 20 1 1t
print onoise_total
echo run done
.endc
.end
"""


def ramp_deck(resistance, sigma):
    """Ramps from ground through mid-rail, one every period, with a seeded noise current."""
    stop = RELEASE_S + (EDGES + SKIPPED) * PERIOD_S
    return f"""seeded noise on a ramped node
{circuit(resistance, CURRENT)}
Inoise 0 node trrandom(2 {SAMPLE_S} 0 {sigma:.6e} 0)
Sreset node 0 reset 0 clamp
Vreset reset 0 pulse(1 0 {RELEASE_S} 5p 5p {0.9 * PERIOD_S - RELEASE_S} {PERIOD_S})
.model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e15
.options method=gear seed={SEED}
.tran {SAMPLE_S} {stop} 0 {SAMPLE_S}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata ramp.txt v(node)
echo run done
.endc
.end
"""


def middle_crossings(folder):
    table = spice.read_table(Path(folder) / "ramp.txt", ["time", "v(node)"])
    rising = edges.crossings(table["time"], table["v(node)"], VDD / 2)[0]
    if rising.size != EDGES + SKIPPED:
        raise edges.WaveformError(f"{rising.size} ramps, {EDGES + SKIPPED} expected")
    return table, rising[SKIPPED:]


def measure(resistance, folder):
    """The bench's estimate, the seeded-noise rms and the resting node's reading, in seconds."""
    bench = load_bench("jitter")
    folder = Path(folder)
    for name in ("held", "resting", "twin", "noisy"):
        (folder / name).mkdir(parents=True, exist_ok=True)

    # estimate as the jitter bench forms it
    log = spice.run(held_deck(resistance), "held", folder / "held")
    current = spice.measured(log, "carried")
    density = spice.measured(log, "onoise_spectrum") ** 2
    spice.run(ramp_deck(resistance, 0.0), "ramp", folder / "twin")
    table, still = middle_crossings(folder / "twin")
    ramp = bench.transition(table, "node", "rising", VDD)[1]
    estimate = math.sqrt(jitter.transition_variance(density, ramp, current))

    # a piecewise constant current held for SAMPLE_S has a one-sided density of 2 sigma^2 SAMPLE_S
    sigma = SCALE * math.sqrt(density / (2 * SAMPLE_S))
    spice.run(ramp_deck(resistance, sigma), "ramp", folder / "noisy")
    _, moved = middle_crossings(folder / "noisy")
    measured = math.sqrt(float(np.mean((moved - still) ** 2))) / SCALE

    log = spice.run(resting_deck(resistance), "resting", folder / "resting")
    resting = spice.measured(log, "onoise_total") * CAPACITANCE / current
    return {"current": current, "density": density, "ramp": ramp,
            "estimate": estimate, "measured": measured, "resting": resting}


def test_node_resistance_leaves_the_estimate_alone(tmp_path):
    low = measure(NODE_RESISTANCE, tmp_path / "low")
    high = measure(10 * NODE_RESISTANCE, tmp_path / "high")

    # 100 uA over 0.6 ns with 1e-23 A^2/Hz is 0.55 ps
    assert low["estimate"] == pytest.approx(0.55e-12, rel=0.05, abs=0)
    assert abs(high["estimate"] / low["estimate"] - 1) < 0.10
    for figures in (low, high):
        assert abs(figures["measured"] / figures["estimate"] - 1) < 0.20, figures

    # the resting node integrates its own RC, so its reading grows as the root of R
    assert high["resting"] / low["resting"] > 2.5
