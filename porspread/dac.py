"""DAC transfer by superposition of operating points, and the DAC's headroom.

A DC sweep over all 256 codes needs gmin stepping at every point (about 5 s each, so over
20 minutes a sample), so the transfer is built from 21 operating points instead: code 0,
each binary element alone, every thermometer level and code 255. The current at code c is
the thermometer level of its upper bits less the four binary elements' currents, and code
255 is also solved directly to show how far superposition holds.
"""

import re

import numpy as np

from porspread import macro, spice

BINARY = [1, 2, 4, 8]
LEVELS = [16 * level for level in range(16)]
POINTS = sorted(set([0, 255] + BINARY + LEVELS))
ELEMENTS = [f"xunit{k}" for k in range(1, 16)] + [f"xbit{k}" for k in range(4)]
DEVICES = (("xmsource", "source"), ("xmcascode", "cascode"), ("xmout", "out"), ("xmdump", "dump"))
POINT = re.compile(r"^point (\d+) (\S+)\s*$", re.M)
HEADROOM = re.compile(r"^headroom (\S+) (source|cascode|out|dump) (\S+) (\S+)\s*$", re.M)
CONDITION = re.compile(r"^condition (\d+) (\d+)\s*$", re.M)


def word_lines(prefix, value, bits):
    return "\n".join(f"alter v{prefix}{k} dc = {'$supply' if (value >> k) & 1 else 0}"
                     for k in range(bits))


def bias_blocks(word, code, output="iout"):
    """Mirror, DAC and the line as the DAC's load, static, on the corner's models.

    The DAC drives `output`, which a bench ties to the line's iout through a probe or
    leaves as iout itself.
    """
    return f"""\
.include {spice.signoff_setting('header')}
.include {spice.signoff_setting('netlist')}
Vvdd vdd 0 {{vdd}}
Iref iref 0 10u
{macro.bit_sources('trim', word, 4, '{vdd}')}
{macro.bit_sources('code', code, 8, '{vdd}')}
xmirror iref trim0 trim1 trim2 trim3 vbp vbc vdd 0 ref_mirror
xdac code0 code1 code2 code3 code4 code5 code6 code7 vbp vbc {output} idump vdd 0 dac
xline 0 vdd iout idump dp dn vdd 0 delay_line"""


def deck(word=8, with_headroom=True):
    points = "\n".join(f"{word_lines('code', code, 8)}\nop\nlet current = i(viout)\n"
                       f"echo \"point {code} $&current\"" for code in POINTS)
    probes = "\n".join(
        f"echo \"headroom {element} {role} $&@n.xdac.{element}.{device}.nsg13_lv_pmos[vds] "
        f"$&@n.xdac.{element}.{device}.nsg13_lv_pmos[vdss]\"" for element in ELEMENTS
        for device, role in DEVICES)
    headroom = ""
    if with_headroom:
        headroom = "\n".join(f"{word_lines('trim', headroom_word, 4)}\n{word_lines('code', code, 8)}\nop\n"
                             f"echo \"condition {headroom_word} {code}\"\n{probes}"
                             for headroom_word in (0, 15) for code in (0, 255))
    return f"""porspread DAC transfer and headroom
{bias_blocks(word, 0, 'iout_dac')}
Viout iout_dac iout 0
.control
set num_threads=1
op
let level = v(vdd)
set supply = "$&level"
{points}
{headroom}
echo run done
.endc
.end
"""


def transfer(log):
    """Current at every code from the solved points, and the error of superposition at 255."""
    solved = {int(code): float(value) for code, value in POINT.findall(log)}
    missing = [code for code in POINTS if code not in solved]
    if missing:
        raise spice.SimulationError(f"no current solved at codes {missing}")
    element = {bit: solved[0] - solved[bit] for bit in BINARY}
    codes = np.arange(256)
    current = np.array([solved[16 * (c >> 4)] - sum(element[b] for b in BINARY if c & b)
                        for c in codes])
    return current, current[255] - solved[255]


def conducting(role, code):
    """Source and cascode always carry current; a switch only on its own side."""
    if role in ("source", "cascode"):
        return True
    return role == ("out" if code == 0 else "dump")


def headroom(log):
    """Smallest |Vds| - |Vdsat| over conducting devices at each trim word and code."""
    starts = [(m.start(), int(m.group(1)), int(m.group(2))) for m in CONDITION.finditer(log)]
    if len(starts) != 4:
        raise spice.SimulationError(f"expected 4 headroom conditions, found {len(starts)}")
    bounds = [s[0] for s in starts[1:]] + [len(log)]
    margins = {}
    for (start, word, code), stop in zip(starts, bounds):
        rows = HEADROOM.findall(log[start:stop])
        if len(rows) != len(ELEMENTS) * len(DEVICES):
            raise spice.SimulationError(f"headroom at word {word}, code {code} is incomplete")
        margins[(word, code)] = min(abs(float(vds)) - abs(float(vdsat))
                                    for _, role, vds, vdsat in rows if conducting(role, code))
    return margins
