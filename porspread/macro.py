"""Decks of the whole core for command benches, and the delay they measure."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from porspread import edges, spice, trim

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 10e-9

# A cycle of the whole core at reltol 1e-4 costs about 25 CPU seconds, since an edge is
# moving somewhere in the line all the time. reltol 1e-3 with trtol 30 and a 100 ps
# largest step runs 3 times faster and moves a held delay by 12 to 19 ps, which the
# differences that the benches report mostly cancel.
TRTOL = 30
TRANSIENT = f".options method=gear reltol=1e-3 trtol={TRTOL}"
MAX_STEP = "100p"
FIXED_STEP = "100p"
# cycles of each start-value run before a held run on the fixed step
REFINE_CYCLES = 2
# ngspice lowers trtol to 1 in any deck with an XSPICE 'A' device, which made the decks
# with the generator 3.4 times slower than the held ones; 'set xtrtol' keeps them equal.
KEEP_TRTOL = f"set xtrtol={TRTOL}"

# With `fixed` set, a deck turns truncation-error control off, so the step is the largest
# step everywhere except just after a breakpoint and every cycle takes the same time points.
# With the control on, the points of a held cycle wander from cycle to cycle, which moved
# single edges of the ramp run by up to 0.44 ps.
FIXED_TRTOL = 1e9
# Newton limit of a time point, raised so that no step is cut for its iteration count
FIXED_ITERATIONS = 40
# At reltol 1e-3 a held delay still jumped by a few hundredths of a picosecond every few
# dozen cycles, where a node's Newton iteration count changed. 1e-4 costs about a quarter
# more on the fixed step and held delays then repeat within 0.001 ps.
FIXED_RELTOL = 1e-4


def transient_options(fixed=False):
    """The transient options line, with truncation-error control off when `fixed`."""
    if not fixed:
        return TRANSIENT
    return f".options method=gear reltol={FIXED_RELTOL:g} trtol={FIXED_TRTOL:g} itl4={FIXED_ITERATIONS}"


def keep_trtol(fixed=False):
    """The control line that stops an XSPICE device from lowering trtol."""
    return f"set xtrtol={FIXED_TRTOL:g}" if fixed else KEEP_TRTOL


def bit_sources(prefix, value, bits, level):
    """Static logic levels for the pins prefix0..prefixN-1 of a binary word."""
    return "\n".join(f"V{prefix}{k} {prefix}{k} 0 {level if (value >> k) & 1 else 0}"
                     for k in range(bits))


def conditions(vdd=None, temp=None):
    """Supply and temperature lines that override the corner's, where given."""
    lines = []
    if vdd is not None:
        lines.append(f".param vdd={vdd} vddd={vdd}")
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines)


def header():
    """The corner's models and the blocks under test, as signoff gives them."""
    return (f".include {spice.signoff_setting('header')}\n"
            f".include {spice.signoff_setting('netlist')}\n"
            f".include {ROOT / 'cells' / 'porspread_core.spice'}\n"
            f".include {ROOT / 'benches' / 'fixture.spice'}\n")


def core_instance():
    """The core, with its own logic-supply ammeter, and the generator's clock load."""
    return ("xcore clk_in clk_out clk_logic iref trim0 trim1 trim2 trim3\n"
            "+ code0 code1 code2 code3 code4 code5 code6 code7 vdd vddd_core 0 porspread_core\n"
            "Vcore_vddd vddd vddd_core 0\n"
            "Clogic clk_logic 0 60f\n")


FILTERED_GATES = ("xcore.xline.nstarve", "xcore.xline.pstarve")


# a kick run's whole first point, kept for the held run's starting guess
OPERATING_POINT = "operating_point.raw"


def held_deck(word, code, cycles, vdd=None, temp=None, start=None, max_step=MAX_STEP, fixed=False,
              guess=None, keep_point=False):
    """Deck of the core at a held code and trim word, writing clk_in, clk_out and the gates.

    `start` maps filtered gate nodes to the voltages they begin the transient at,
    `max_step` is the largest time step and `fixed` turns truncation-error control off.
    `guess` maps nodes to nodeset values for the operating point, and `keep_point` saves
    every node and writes the run to OPERATING_POINT for such a guess.
    """
    initial = "\n".join(f".ic v({node})={value:.6f}" for node, value in (start or {}).items())
    nodesets = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in (guess or {}).items()
                          if node not in (start or {}))
    gates = " ".join(f"v({node})" for node in FILTERED_GATES)
    saves = "all" if keep_point else f"v(clk_in) v(clk_out) {gates}"
    keep = f"set filetype=ascii\nwrite {OPERATING_POINT}\n" if keep_point else ""
    return f"""porspread core at a held code
{header()}
{conditions(vdd, temp)}
{bit_sources('trim', word, 4, '{vddd}')}
{bit_sources('code', code, 8, '{vddd}')}
{core_instance()}
{initial}
{nodesets}
{transient_options(fixed)}
.save {saves}
.tran {max_step} {cycles * PERIOD * 1e9:.1f}n 0 {max_step}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata edges.txt v(clk_in) v(clk_out) {gates}
{keep}echo run done
.endc
.end
"""


def operating_point(folder):
    """Node voltages at the first point of the kick run just written, the file removed.

    The kick run starts from the same circuit as the held run that follows, so these make
    a nodeset on which the held run's operating point converges at once instead of by
    gmin stepping (about 750 Newton iterations, a fifth of a held run's CPU time).
    """
    path = Path(folder) / OPERATING_POINT
    point = spice.first_point(path)
    path.unlink()
    # a device's internal nodes (name#gp and the like) take no nodeset
    nodes = {name[2:-1]: value for name, value in point.items()
             if name.startswith("v(") and name.endswith(")") and "#" not in name}
    if not nodes:
        raise spice.SimulationError(f"{path} holds no node voltages")
    return nodes


def settled_start(folder, word, code, vdd=None, temp=None):
    """Filter-capacitor voltages that cancel the bias kick when the clock starts.

    The starving gates jump when the line starts switching and then creep back over
    several filter time constants, which would move a short run's delay by hundreds of
    picoseconds. A two-cycle run measures the kick, and the returned start values hold
    the gates at their running level from the first cycles on.
    """
    spice.run(held_deck(word, code, 2, vdd, temp), f"kick_w{word}_c{code}", folder)
    return kick_start(folder)


def kick_start(folder):
    """Start values from the two-cycle run just written to edges.txt: the resting level
    less the kick seen after the first cycle."""
    columns = [f"v({node})" for node in FILTERED_GATES]
    table = spice.read_table(Path(folder) / "edges.txt", ["time"] + columns)
    late = table["time"] >= 1.2 * PERIOD
    start = {}
    for node, column in zip(FILTERED_GATES, columns):
        resting = table[column][0]
        running = np.mean(table[column][late])
        start[node] = resting - (running - resting)
    return start


def read_edges(folder, vdd, name="edges.txt"):
    """Rising and falling edges of clk_in and clk_out, checked to alternate at the output."""
    table = spice.read_table(Path(folder) / name, ["time", "v(clk_in)", "v(clk_out)"])
    found = {}
    for pin in ("clk_in", "clk_out"):
        found[pin] = edges.crossings(table["time"], table[f"v({pin})"], vdd / 2)
    edges.check_edges(*found["clk_out"])
    return found


def read_delays(folder, vdd, name="edges.txt", polarity="rising"):
    """Delays from clk_in to clk_out of one polarity, each paired with its own input edge."""
    found = read_edges(folder, vdd, name)
    index = 0 if polarity == "rising" else 1
    return edges.paired_delays(found["clk_in"][index], found["clk_out"][index])


HELD = {}
# Held points are independent simulations, so a bench runs up to this many side by side,
# each in a folder of its own. The CPU time is the same; a bench that runs alone, as the
# model bench does while the planted faults run, finishes sooner.
HELD_JOBS = 4


def held_delays(folder, word, codes, vdd=None, temp=None, fixed=False):
    """Delays at held codes from the third and fourth rising edges, bias kick cancelled.

    Returns a dict of code to delay in seconds. A bench that asks again for the same
    point gets the first run's delay back. With `fixed` the start values are refined and
    the held run takes the fixed FIXED_STEP with truncation-error control off, on which
    single edges scatter far less, and the second and third edges are read.
    """
    points = {code: (str(folder), word, code, vdd, temp, fixed) for code in codes}
    wanted = [code for code, point in points.items() if point not in HELD]
    if wanted:
        with ThreadPoolExecutor(max_workers=min(HELD_JOBS, len(wanted))) as pool:
            delays = pool.map(lambda code: run_held(folder, word, code, vdd, temp, fixed), wanted)
            for code, delay in zip(wanted, delays):
                HELD[points[code]] = delay
    return {code: HELD[point] for code, point in points.items()}


def run_held(folder, word, code, vdd, temp, fixed=False):
    """One held point in its own folder under `folder`: the kick run, then the held run."""
    level = vdd if vdd is not None else float(spice.signoff_setting("vdd"))
    point = Path(folder) / f"held_w{word}_c{code}{'_fixed' if fixed else ''}"
    point.mkdir(exist_ok=True)
    if fixed:
        start, guess = refined_start(point, word, code, vdd, temp, REFINE_CYCLES, FIXED_STEP, True)
        spice.run(held_deck(word, code, 4, vdd, temp, start, FIXED_STEP, True, guess), "held", point)
        read = slice(1, 3)
    else:
        spice.run(held_deck(word, code, 2, vdd, temp, keep_point=True), "kick", point)
        start = kick_start(point)
        guess = operating_point(point)
        spice.run(held_deck(word, code, 5, vdd, temp, start, guess=guess), "held", point)
        read = slice(2, 4)
    delays = read_delays(point, level)
    if delays.size < read.stop:
        raise spice.SimulationError(f"only {delays.size} output edges at word {word}, code {code}")
    return float(np.mean(delays[read]))


def delay_range(folder, word, vdd=None, temp=None):
    """D(255) - D(0) in seconds at a trim word."""
    delays = held_delays(folder, word, (255, 0), vdd, temp)
    return delays[255] - delays[0]


def trim_search(folder, vdd=1.2, temp=27):
    """The production trim (trim.search) on held ranges of the core.

    Returns (chosen word, dict of word to range in ns).
    """
    return trim.search(lambda word: delay_range(folder, word, vdd, temp) * 1e9)


def gate_means(folder, name, start_ns, stop_ns):
    """Mean filtered gate voltages over a time window of a held run's edges.txt."""
    columns = [f"v({node})" for node in FILTERED_GATES]
    table = spice.read_table(Path(folder) / name, ["time"] + columns)
    inside = (table["time"] >= start_ns * 1e-9) & (table["time"] <= stop_ns * 1e-9)
    time = table["time"][inside]
    if time.size < 3:
        raise spice.SimulationError(f"{name} has too few points between {start_ns} and {stop_ns} ns")
    span = time[-1] - time[0]
    means = {node: float(np.trapezoid(table[column][inside], time) / span)
             for node, column in zip(FILTERED_GATES, columns)}
    return means, {node: float(table[column][0]) for node, column in zip(FILTERED_GATES, columns)}


def running_start(folder, word, code, vdd=None, temp=None, cycles=3, max_step=MAX_STEP, fixed=False):
    """Filter start values that leave the gates at their running level, refined once.

    A run from the operating point gives the resting level and the kick, as in
    settled_start but averaged over whole cycles. A second run from those start values
    measures what is left of the kick, and the returned values remove it as well. Each
    run lasts `cycles` cycles and the averages skip the first. The runs take the same
    stepping as the deck the values are for, because the kick depends on it. A third run
    moved the values by tens of microvolts either way without settling them better.
    """
    return refined_start(folder, word, code, vdd, temp, cycles, max_step, fixed)[0]


def refined_start(folder, word, code, vdd=None, temp=None, cycles=3, max_step=MAX_STEP, fixed=False):
    """running_start's values, and the operating point as a nodeset for the next run."""
    window = (PERIOD * 1e9, cycles * PERIOD * 1e9)
    spice.run(held_deck(word, code, cycles, vdd, temp, max_step=max_step, fixed=fixed, keep_point=True),
              f"kick_w{word}_c{code}", folder)
    running, resting = gate_means(folder, "edges.txt", *window)
    start = {node: resting[node] - (running[node] - resting[node]) for node in FILTERED_GATES}
    guess = operating_point(folder)

    spice.run(held_deck(word, code, cycles, vdd, temp, start, max_step, fixed, guess),
              f"kick_check_w{word}_c{code}", folder)
    running, _ = gate_means(folder, "edges.txt", *window)
    return {node: start[node] - (running[node] - resting[node]) for node in FILTERED_GATES}, guess


VVP = ROOT / "build" / "rtl" / "modgen_cosim.vvp"
SAMPLE_DELAY_PS = 10.0
LOGIC_DELAY_PS = 150.0


def step_ps(max_step):
    """A step written as ngspice takes it ('50p', '0.1n') in picoseconds."""
    scale = {"f": 1e-3, "p": 1.0, "n": 1e3}
    text = str(max_step).strip().lower()
    try:
        return float(text[:-1]) * scale[text[-1]]
    except (KeyError, ValueError, IndexError) as error:
        raise ValueError(f"step {max_step!r} is not a number of fs, ps or ns") from error


def step_setting(default_ps, spans_ps):
    """The fixed time step that a run sets as step_ps, or `default_ps`, written as '50p'.

    Code changes, clock edges and pin edges must fall on the grid, so the step has to
    divide every span in `spans_ps` exactly.
    """
    text = os.environ.get("SIGNOFF_STEP_PS", str(default_ps))
    try:
        step = float(text)
    except ValueError as error:
        raise ValueError(f"step_ps {text!r} is not a number") from error
    for span in spans_ps:
        if not (step > 0 and abs(span / step - round(span / step)) < 1e-9):
            raise ValueError(f"a {text} ps step does not divide {span:g} ps")
    return f"{step:g}p"


def aligned_logic_delay(max_step):
    """Generator delay that puts every code change on a whole number of fixed steps.

    After a breakpoint on a whole number of steps, ngspice restarts with a tenth of the
    step and doubles it, so the points then lie half a step off the whole numbers. The
    generator samples its clock at such a point and its code bridges post a breakpoint
    where the code changes. On a whole number of steps that breakpoint leaves the later
    points of the cycle in place; half a step off, it shifts them for the rest of the half
    cycle, which moved an edge in the line by up to 3 ps on the 50 ps step.
    """
    step = step_ps(max_step)
    return LOGIC_DELAY_PS + (step / 2 - SAMPLE_DELAY_PS - LOGIC_DELAY_PS) % step


def generator(rate, hold_code, release_ns, ramp_edges_ns, logic_delay_ps=LOGIC_DELAY_PS, marker=False,
              profile=0):
    """The modulation generator through d_cosim, in front of the core's code pins.

    ramp_edges_ns lists the times at which the ramp pin toggles, starting low. The code
    reaches the core through standard-cell buffers, as it would from the generator's flops,
    `logic_delay_ps` after the generator samples its clock. With `marker` set, a bridge
    that drives nothing toggles that long after every clock edge, so every cycle carries
    the breakpoint of a code change whether the code changes or not. `profile` is held on
    the profile pins from time zero, so the generator reads it in reset.
    """
    if not VVP.is_file():
        raise spice.SimulationError(f"{VVP} is missing; run 'make rtl' first")
    level = "{vddd}"
    ramp_points = ["0 0"]
    levels = ["0", level]
    for index, at in enumerate(ramp_edges_ns):
        ramp_points.append(f"{at}n {levels[index % 2]}")
        ramp_points.append(f"{at + 0.1:.1f}n {levels[(index + 1) % 2]}")
    inputs = ["profile2", "profile1", "profile0",
              "hold7", "hold6", "hold5", "hold4", "hold3", "hold2", "hold1", "hold0",
              "rate1", "rate0", "ramp", "rst_n", "clk_logic"]
    return f"""{bit_sources('hold', hold_code, 8, level)}
{bit_sources('rate', rate, 2, level)}
{bit_sources('profile', profile, 3, level)}
Vrst_n rst_n 0 pwl(0 0 {release_ns}n 0 {release_ns + 0.1:.1f}n {level})
Vramp ramp 0 pwl({' '.join(ramp_points)})

* generator: the first pin of each d_cosim vector is its most significant bit
Alogic_in [{' '.join(inputs)}] [{' '.join('d_' + n for n in inputs)}] logic_in
Agenerator [{' '.join('d_' + n for n in inputs)}] [{' '.join(f'd_code{k}' for k in range(7, -1, -1))}] modgen
Alogic_out [{' '.join(f'd_code{k}' for k in range(7, -1, -1))}] [{' '.join(f'q_code{k}' for k in range(7, -1, -1))}] logic_out
.model logic_in adc_bridge in_low={{vddd/2}} in_high={{vddd/2}} rise_delay={SAMPLE_DELAY_PS:g}p fall_delay={SAMPLE_DELAY_PS:g}p
.model modgen d_cosim simulation="ivlng" sim_args=["{VVP}"] delay={logic_delay_ps:g}p
.model logic_out dac_bridge out_low=0 out_high={{vddd}} t_rise=80p t_fall=80p
""" + "\n".join(f"xcodebuf{k} code{k} q_code{k} vddd 0 sg13g2_buf_1" for k in range(8)) + "\n" + (f"""
* breakpoints of a code change in every cycle
Amarker d_clk_logic d_marker marker_delay
Amarker_out [d_marker] [marker] logic_out
.model marker_delay d_buffer rise_delay={logic_delay_ps:g}p fall_delay={logic_delay_ps:g}p
Rmarker marker 0 1meg
""" if marker else "")


def ramp_deck(word, stop_ns, rate, hold_code, release_ns, ramp_edges_ns, saves, vdd=None, temp=None,
              start=None, max_step=MAX_STEP, fixed=False, profile=0):
    """Deck of the core driven by the generator, writing clk_in, clk_out and `saves`.

    `start` maps filtered gate nodes to their start voltages, `max_step` is the largest
    time step and `fixed` turns truncation-error control off, puts the code changes on the
    grid of that step and marks their breakpoints in every cycle. Without the marker, the
    few extra points of a cycle in which the code changed moved the edge then in the line
    by up to 3 ps on the 50 ps step. `profile` is the generator's profile pin word.
    """
    initial = "\n".join(f".ic v({node})={value:.6f}" for node, value in (start or {}).items())
    delay = aligned_logic_delay(max_step) if fixed else LOGIC_DELAY_PS
    return f"""porspread core in ramp mode
{header()}
{conditions(vdd, temp)}
{bit_sources('trim', word, 4, '{vddd}')}
{generator(rate, hold_code, release_ns, ramp_edges_ns, delay, fixed, profile)}
{core_instance()}
{initial}
{transient_options(fixed)}
.save v(clk_in) v(clk_out) {' '.join(saves)}
.tran {max_step} {stop_ns}n 0 {max_step}
.control
set num_threads=1
{keep_trtol(fixed)}
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata edges.txt v(clk_in) v(clk_out) {' '.join(saves)}
echo run done
.endc
.end
"""
