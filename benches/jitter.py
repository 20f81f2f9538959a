"""jitter bench: added jitter of the line at a held code, an estimate from .noise.

The line term takes one starved inverter with its gates at the bias that the real chain
gives while the line runs, its output held at mid-rail by a DC source and its input at the
final level, which is the bias of the carrying devices halfway through a transition with the
keeper out of the loop. The noise current into that source gives S_I, and a transient of
the line at the same code gives the ramp times. The bias term is the noise on the two
filtered starving gates from the whole chain (mirror, DAC, line bias), turned into dI/I by
the starving device's gm/I, and it moves every edge of the line together.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import jitter, macro, spice  # noqa: E402

CELL = 8
CELLS = 16
WHITE_HZ = 500e6      # well above the bias filters, below the devices' own poles
STEP_V = 1e-3         # gate step for gm
GROUPS = {"line_bias": r"\.xline\.", "dac": r"\.xdac\.", "mirror": r"\.xmirror\."}
NOISE_ENTRY = re.compile(r"^onoise_total_(.+?) = (\S+)$", re.M)


def chain(code, clocks):
    return f"""{macro.bit_sources('trim', 8, 4, '{vdd}')}
{macro.bit_sources('code', code, 8, '{vdd}')}
Vvdd vdd 0 {{vdd}}
Iref iref 0 10u
xmirror iref trim0 trim1 trim2 trim3 vbp vbc vdd 0 ref_mirror
xdac code0 code1 code2 code3 code4 code5 code6 code7 vbp vbc iout idump vdd 0 dac
xline ckp ckn iout idump dp dn vdd 0 delay_line
{clocks}
"""


def includes():
    return (f".include {spice.signoff_setting('header')}\n"
            f".include {spice.signoff_setting('netlist')}\n")


def transient_deck(code, vdd):
    half = vdd / 2
    clocks = ("Vckp ckp 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)\n"
              "Vckn ckn 0 pulse({vdd} 0 1n 60p 60p 4.94n 10n)")
    return f"""porspread line transitions
{includes()}
{chain(code, clocks)}
.options method=gear reltol=1e-4
.save v(ckp) v(dp) v(xline.p{CELL}) v(xline.nstarve) v(xline.pstarve)
.tran 20p 40n
.control
set num_threads=1
run
meas tran rise_low when v(xline.p{CELL})={0.1 * vdd} rise=3
meas tran rise_mid when v(xline.p{CELL})={half} rise=3
meas tran fall_high when v(xline.p{CELL})={0.9 * vdd} fall=3
meas tran fall_mid when v(xline.p{CELL})={half} fall=3
meas tran line_delay trig v(ckp) val={half} rise=3 targ v(dp) val={half} rise=3
meas tran gate_n avg v(xline.nstarve) from=20n to=40n
meas tran gate_p avg v(xline.pstarve) from=20n to=40n
echo run done
.endc
.end
"""


def inverter_deck(vdd, gate_n, gate_p, polarity):
    """One starved inverter at mid-transition: input low pulls its output up."""
    level = "0" if polarity == "rising" else "{vdd}"
    return f"""porspread carrier noise
{includes()}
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
alter vgate_n dc = {gate_n + STEP_V}
alter vgate_p dc = {gate_p - STEP_V}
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


def bias_deck(code, node):
    clocks = "Vckp ckp 0 dc {vdd} ac 1\nVckn ckn 0 0"
    return f"""porspread bias noise at {node}
{includes()}
{chain(code, clocks)}
.control
set num_threads=1
noise v(xline.{node}) vckp dec 20 {jitter.BAND_LOW_HZ} {jitter.BAND_HIGH_HZ} 1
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


def main():
    folder = spice.signoff_setting("dir")
    code = spice.signoff_code()
    vdd = float(spice.signoff_setting("vdd"))

    log = spice.run(transient_deck(code, vdd), "transitions", folder)
    ramp = {"rising": 1.25 * (spice.measured(log, "rise_mid") - spice.measured(log, "rise_low")),
            "falling": 1.25 * (spice.measured(log, "fall_mid") - spice.measured(log, "fall_high"))}
    delay = spice.measured(log, "line_delay")
    gate_n = spice.measured(log, "gate_n")
    gate_p = spice.measured(log, "gate_p")

    line_variance = 0.0
    sensitivity = {}
    for polarity in ("rising", "falling"):
        log = spice.run(inverter_deck(vdd, gate_n, gate_p, polarity), f"carrier_{polarity}", folder)
        current = spice.measured(log, "carried")
        gm = (spice.measured(log, "stepped") - current) / STEP_V
        white = spice.measured(log, "onoise_spectrum") ** 2
        line_variance += CELLS * jitter.transition_variance(white, ramp[polarity], current)
        sensitivity[polarity] = gm / current

    # rising edges ride on the PMOS gate, falling on the NMOS gate; each carries half the line
    coherent = {name: 0.0 for name in GROUPS}
    for node, polarity in (("pstarve", "rising"), ("nstarve", "falling")):
        log = spice.run(bias_deck(code, node), f"bias_{node}", folder)
        for name, rms in group_rms(log).items():
            coherent[name] += jitter.coherent_jitter(delay / 2, rms * sensitivity[polarity])

    parts = {"line": math.sqrt(line_variance), **coherent}
    print(f"line_delay_ns = {delay * 1e9:.4f}")
    print(f"ramp_rise_ns = {ramp['rising'] * 1e9:.4f}")
    print(f"ramp_fall_ns = {ramp['falling'] * 1e9:.4f}")
    for name, value in parts.items():
        print(f"{name}_ps = {value * 1e12:.4f}")
    print(f"bias_ps = {jitter.total(coherent) * 1e12:.4f}")
    print(f"jitter_ps = {jitter.total(parts) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
