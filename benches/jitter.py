"""jitter bench: added jitter of the core at a held code, an estimate from .noise.

Every transition is charged with S_I * t_r / (2 I^2). S_I and I come from the carrying
devices at their mid-transition bias with the node held at mid-rail by a DC source, and the
ramp time t_r from a transient of the whole core at the same code, trimmed as the
production trim would trim that die at 1.2 V and 27 C. In the line the input is
held at its final level and the keeper is out of the loop, and the two sides of each stage
are averaged. In the buffers the stage's inputs are held at the values they have in the
transient when the node crosses mid-rail, which also covers the output stage's sense
inverters on the slow line edges. The bias term is the noise of the two filtered starving
gates weighted by the starving devices' gm/I and by the half of the delay that each gate
governs, summed as one output, so noise that reaches both gates adds with its sign.
The line term is scaled by the ratio that a seeded-noise transient measured against the
formula (see LINE_CALIBRATION), and the kT/C charge that the node between each carrying
starving device and its switch holds when the transition starts is added to it.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import edges, jitter, macro, spice  # noqa: E402

CELL = 8
CELLS = 16
TRIM_WORD = 8
STOP_NS = 40.0      # two whole output periods after the slowest delay (slow, 0 C, code 255)
WHITE_HZ = 500e6      # well above the bias filters, below the devices' own poles
STEP_V = 1e-3         # gate step for gm
STACK_HZ = 100e6      # the stack node's admittance is read here
# The seeded-noise calibration (make jitter-calibration) measured the line's edges 1.28
# times above the transition formula at slow, 85 C, code 255 with 204 edges (about 5 %
# statistical error), and 1.30 to 1.33 times on the line before its PMOS devices were
# halved. The line term is scaled by the larger figure, and the calibration checks it.
LINE_CALIBRATION = 1.33
GROUPS = {"line_bias": r"\.xline\.", "dac": r"\.xdac\.", "mirror": r"\.xmirror\."}
NOISE_ENTRY = re.compile(r"^onoise_total_(.+?) = (\S+)$", re.M)

# Buffer nodes from clk_in to ckp and from dp to clk_out, each with its block. The ckn and
# dn sides mirror them and are averaged with them, so one side counted in series reads high.
BUFFER_NODES = {
    "xcore.xinput.inverted": ("input_buffer", "inverted"),
    "xcore.xinput.passed": ("input_buffer", "passed"),
    "xcore.ckp": ("input_buffer", "ckp"),
    "xcore.xoutput.latch_p": ("output_stage", "latch_p"),
    "xcore.xoutput.drive1": ("output_stage", "drive1"),
    "xcore.xoutput.drive2": ("output_stage", "drive2"),
    "clk_out": ("output_stage", "clk_out"),
}
BLOCK_PINS = {"input_buffer": ("clk_in",), "output_stage": ("xcore.dp", "xcore.dn")}
LINE_NODES = (f"xcore.xline.p{CELL}", "xcore.dp", "xcore.xline.nstarve", "xcore.xline.pstarve")
SAVED = tuple(dict.fromkeys(["clk_in", "xcore.dn", *LINE_NODES, *BUFFER_NODES]))


def includes():
    return (f".include {spice.signoff_setting('header')}\n"
            f".include {spice.signoff_setting('netlist')}\n")


def transient_deck(word, code, start):
    saved = " ".join(f"v({node})" for node in SAVED)
    initial = "\n".join(f".ic v({node})={value:.6f}" for node, value in start.items())
    return f"""porspread core transitions
{macro.header()}
{macro.bit_sources('trim', word, 4, '{vddd}')}
{macro.bit_sources('code', code, 8, '{vddd}')}
{macro.core_instance()}
{initial}
.options method=gear reltol=1e-4
.save {saved}
.tran 20p {STOP_NS}n 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata transitions.txt {saved}
echo run done
.endc
.end
"""


def inverter_deck(vdd, gate_n, gate_p, polarity):
    """One starved inverter at mid-transition: input low pulls its output up.

    The extracted line is one flat subcircuit, so this deck takes the inverter from the
    schematic, whose devices LVS matches to the drawn ones.
    """
    level = "0" if polarity == "rising" else "{vdd}"
    step_n, step_p = (0, -STEP_V) if polarity == "rising" else (STEP_V, 0)
    return f"""porspread carrier noise
.include {spice.signoff_setting('header')}
.include {macro.ROOT / 'cells' / 'delay_line.spice'}
Vvdd vdd 0 {{vdd}}
Vgate_n gate_n 0 dc {gate_n} ac 1
Vgate_p gate_p 0 dc {gate_p} ac 1
Vin in 0 {level}
xinverter in out gate_n gate_p vdd 0 delay_line_inverter
Vhold out 0 {vdd / 2}
Hsense sense 0 Vhold 1
Rsense sense 0 1g
.control
set num_threads=1
op
let carried = abs(i(vhold))
print carried
alter vgate_n dc = {gate_n + step_n}
alter vgate_p dc = {gate_p + step_p}
op
let stepped = abs(i(vhold))
print stepped
alter vgate_n dc = {gate_n}
alter vgate_p dc = {gate_p}
noise v(sense) vgate_n lin 1 {WHITE_HZ} {WHITE_HZ}
print onoise_spectrum
echo run done
.endc
.end
"""


def stack_deck(vdd, gate_n, gate_p, polarity):
    """The inverter just before its transition, with a test current into the stack node.

    The starving device holds the node between it and the open switch at a rail, and the
    charge the node then holds, with its kT/C noise, is passed to the output when the
    switch closes. The node's capacitance is read from its admittance.
    """
    node, level, held = ("ptop", "{vdd}", "0") if polarity == "rising" else ("nbottom", "0", "{vdd}")
    return f"""porspread stack node capacitance
.include {spice.signoff_setting('header')}
.include {macro.ROOT / 'cells' / 'delay_line.spice'}
Vvdd vdd 0 {{vdd}}
Vgate_n gate_n 0 {gate_n}
Vgate_p gate_p 0 {gate_p}
Vin in 0 {level}
xinverter in out gate_n gate_p vdd 0 delay_line_inverter
Vhold out 0 {held}
Itest 0 xinverter.{node} dc 0 ac 1
.control
set num_threads=1
ac lin 1 {STACK_HZ} {STACK_HZ}
let capacitance = imag(1 / v(xinverter.{node})) / (2 * pi * {STACK_HZ})
print capacitance
echo run done
.endc
.end
"""


def temperature(header):
    """Kelvin of the corner's .temp line."""
    found = re.findall(r"^\.temp\s+(\S+)", Path(header).read_text(), re.M)
    if len(found) != 1:
        raise spice.SimulationError(f"expected one .temp line in {header}, found {len(found)}")
    return float(found[0]) + 273.15


def buffer_deck(vdd, block, node, pins):
    """One buffer node held at mid-rail, with its block's inputs where the transient had them."""
    if block == "input_buffer":
        instance = "xinput clk_in ckp ckn clk_logic vdd vdd 0 input_buffer\nClogic clk_logic 0 60f"
        local = node if node in ("ckp",) else f"xinput.{node}"
    else:
        instance = "xoutput dp dn clk_out vdd 0 output_stage"
        local = node if node == "clk_out" else f"xoutput.{node}"
    sources = "\n".join(f"Vpin{k} {pin.split('.')[-1]} 0 dc {value:.6f} ac 1"
                        for k, (pin, value) in enumerate(pins.items()))
    return f"""porspread buffer node noise
{includes()}
Vvdd vdd 0 {{vdd}}
{sources}
{instance}
Vhold {local} 0 {vdd / 2}
Hsense sense 0 Vhold 1
Rsense sense 0 1g
.control
set num_threads=1
op
let carried = abs(i(vhold))
print carried
noise v(sense) vpin0 lin 1 {WHITE_HZ} {WHITE_HZ}
print onoise_spectrum
echo run done
.endc
.end
"""


def bias_deck(word, code, weight_n, weight_p):
    """Edge-time noise of the filtered gates: weight_n * v(nstarve) - weight_p * v(pstarve)."""
    clocks = "Vckp ckp 0 dc {vdd} ac 1\nVckn ckn 0 0"
    return f"""porspread bias noise
{includes()}
{macro.bit_sources('trim', word, 4, '{vdd}')}
{macro.bit_sources('code', code, 8, '{vdd}')}
Vvdd vdd 0 {{vdd}}
Iref iref 0 10u
xmirror iref trim0 trim1 trim2 trim3 vbp vbc vdd 0 ref_mirror
xdac code0 code1 code2 code3 code4 code5 code6 code7 vbp vbc iout idump vdd 0 dac
xline ckp ckn iout idump dp dn vdd 0 delay_line
{clocks}

* edge-time probe in seconds per volt
Efalling falling 0 xline.nstarve 0 {weight_n:.6e}
Eedge edge falling 0 xline.pstarve {weight_p:.6e}
.control
set num_threads=1
noise v(edge) vckp dec 20 {jitter.BAND_LOW_HZ} {jitter.BAND_HIGH_HZ} 1
print all
echo run done
.endc
.end
"""


def group_rms(log):
    """Integrated output noise of each group of devices, from the per-device summary.

    ngspice lists every noise source of a device and, under the device's own name, a
    total that is not their sum, so only the sources are added.
    """
    entries = NOISE_ENTRY.findall(log)
    names = {name for name, _ in entries}
    totals = {name for name in names if any(other.startswith(name + "_") for other in names)}
    groups = {name: 0.0 for name in GROUPS}
    counted = 0
    for name, value in entries:
        if name in totals:
            continue
        group = next((g for g, pattern in GROUPS.items() if re.search(pattern, "." + name)), None)
        if group is None:
            raise spice.SimulationError(f"noise source {name} belongs to no group")
        groups[group] += float(value) ** 2
        counted += 1
    if counted == 0:
        raise spice.SimulationError("the noise summary lists no device")
    return {name: math.sqrt(value) for name, value in groups.items()}


def second(values, what):
    if values.size < 2:
        raise edges.WaveformError(f"fewer than two {what} in the transient")
    return values[1]


def transition(table, node, polarity, vdd):
    """Mid-rail crossing time and ramp time (1.25 times 10 to 50 %) of the node's second edge."""
    time, voltage = table["time"], table[f"v({node})"]
    index = 0 if polarity == "rising" else 1
    middle = second(edges.crossings(time, voltage, vdd / 2)[index], f"{polarity} edges of {node}")
    start_level = 0.1 * vdd if polarity == "rising" else 0.9 * vdd
    starts = edges.crossings(time, voltage, start_level)[index]
    earlier = starts[starts < middle]
    if earlier.size == 0:
        raise edges.WaveformError(f"no start of the {polarity} edge of {node}")
    return middle, 1.25 * (middle - earlier[-1])


def line_terms(folder, code, vdd, word=TRIM_WORD):
    """The transient and the two carrier runs of the line.

    Returns the transient's table, the line delay, and for each polarity the ramp time,
    the carried current, its white noise density and the carrying gate's gm/I.
    """
    # filters start at their running level, so the gates sit where the line runs them
    start = macro.settled_start(folder, word, code)
    spice.run(transient_deck(word, code, start), "transitions", folder)
    table = spice.read_table(Path(folder) / "transitions.txt", ["time"] + [f"v({n})" for n in SAVED])
    ckp_rising = edges.crossings(table["time"], table["v(xcore.ckp)"], vdd / 2)[0]
    dp_rising = edges.crossings(table["time"], table["v(xcore.dp)"], vdd / 2)[0]
    delay = second(edges.paired_delays(ckp_rising, dp_rising), "line delays")
    late = table["time"] >= STOP_NS * 1e-9 / 2
    gate_n = float(np.mean(table["v(xcore.xline.nstarve)"][late]))
    gate_p = float(np.mean(table["v(xcore.xline.pstarve)"][late]))

    terms = {}
    for polarity in ("rising", "falling"):
        log = spice.run(inverter_deck(vdd, gate_n, gate_p, polarity), f"carrier_{polarity}", folder)
        current = spice.measured(log, "carried")
        terms[polarity] = {
            "ramp": transition(table, LINE_NODES[0], polarity, vdd)[1],
            "current": current,
            "white": spice.measured(log, "onoise_spectrum") ** 2,
            "sensitivity": (spice.measured(log, "stepped") - current) / STEP_V / current,
        }
        log = spice.run(stack_deck(vdd, gate_n, gate_p, polarity), f"stack_{polarity}", folder)
        terms[polarity]["stack"] = spice.measured(log, "capacitance")
    return table, delay, terms


def line_formula(terms, white=None):
    """The transition formula for the line; `white` replaces both carriers' densities if given."""
    variance = {polarity: jitter.transition_variance(white if white is not None else term["white"],
                                                     term["ramp"], term["current"])
                for polarity, term in terms.items()}
    return math.sqrt(jitter.line_variance(CELLS, variance["rising"], variance["falling"]))


def main():
    folder = spice.signoff_setting("dir")
    code = spice.signoff_code()
    vdd = float(spice.signoff_setting("vdd"))

    # the die's own production trim at 1.2 V and 27 C, as the ramp bench finds it
    word, _ = macro.trim_search(folder)
    table, delay, terms = line_terms(folder, code, vdd, word)
    formula = line_formula(terms)
    kelvin = temperature(spice.signoff_setting("header"))
    sampled = {polarity: jitter.sampled_variance(term["stack"], kelvin, term["current"])
               for polarity, term in terms.items()}
    stack = math.sqrt(jitter.line_variance(CELLS, sampled["rising"], sampled["falling"]))
    line = math.hypot(LINE_CALIBRATION * formula, stack)

    # buffers: the larger polarity of each node, nodes in series
    buffers = 0.0
    for node, (block, local) in BUFFER_NODES.items():
        worst = 0.0
        for polarity in ("rising", "falling"):
            at, node_ramp = transition(table, node, polarity, vdd)
            pins = {pin: float(np.interp(at, table["time"], table[f"v({pin})"])) for pin in BLOCK_PINS[block]}
            log = spice.run(buffer_deck(vdd, block, local, pins), f"buffer_{local}_{polarity}", folder)
            current = spice.measured(log, "carried")
            white = spice.measured(log, "onoise_spectrum") ** 2
            worst = max(worst, jitter.transition_variance(white, node_ramp, current))
        buffers += worst

    # bias: falling transitions ride on the NMOS gate, rising ones on the PMOS gate
    weight_n = delay / 2 * terms["falling"]["sensitivity"]
    weight_p = delay / 2 * terms["rising"]["sensitivity"]
    log = spice.run(bias_deck(word, code, weight_n, weight_p), "bias", folder)
    coherent = group_rms(log)

    parts = {"line": line, **coherent, "buffers": math.sqrt(buffers)}
    print(f"word = {word}")
    print(f"line_delay_ns = {delay * 1e9:.4f}")
    print(f"ramp_rise_ns = {terms['rising']['ramp'] * 1e9:.4f}")
    print(f"ramp_fall_ns = {terms['falling']['ramp'] * 1e9:.4f}")
    print(f"gm_over_i_n = {terms['falling']['sensitivity']:.4f}")
    print(f"gm_over_i_p = {terms['rising']['sensitivity']:.4f}")
    print(f"stack_pf_p = {terms['rising']['stack'] * 1e12:.4f}")
    print(f"stack_pf_n = {terms['falling']['stack'] * 1e12:.4f}")
    print(f"line_formula_ps = {formula * 1e12:.4f}")
    print(f"stack_ps = {stack * 1e12:.4f}")
    for name, value in parts.items():
        print(f"{name}_ps = {value * 1e12:.4f}")
    print(f"bias_ps = {jitter.total(coherent) * 1e12:.4f}")
    print(f"jitter_ps = {jitter.total(parts) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "jitter bench")
