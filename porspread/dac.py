"""DAC transfer by superposition of element currents, and the DAC's headroom.

Every operating point of the DAC with its bias and the line needs gmin stepping, about 4 s
of CPU, so the deck solves as few as it can. At code 0 each of the 19 switched elements
steers its current through its own out switch, and the current at code c is the total at
code 0 less the currents of the elements that code c steers away. Taking every element
from one solution also keeps the solver's scatter between solutions (a few nA at the
default tolerances, up to 0.01 LSB) out of DNL and INL. Code 255 is also solved directly
to show how far superposition holds. The headroom takes four more points, six in
all (about 30 CPU seconds at tt).
"""

import re

import numpy as np

from porspread import macro, spice

UNITS = [f"xunit{k}" for k in range(1, 16)]
BITS = [f"xbit{k}" for k in range(4)]
ELEMENTS = UNITS + BITS
DEVICES = (("xmsource", "source"), ("xmcascode", "cascode"), ("xmout", "out"), ("xmdump", "dump"))
POINT = re.compile(r"^point_(\d+)\s*=\s*(\S+)\s*$", re.M)
ELEMENT = re.compile(r"^element_(\w+)\s*=\s*(\S+)\s*$", re.M)
# ngspice falls back to a transient run when gmin and source stepping both fail, and
# reports its end state as the operating point without an error
FALLBACK = re.compile(r"^.*(stepping failed|Transient op started).*$", re.M)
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


def steered(code):
    """Elements that code steers away from iout: the unary ones below its upper bits, and
    the binary ones of its lower bits."""
    return UNITS[:code >> 4] + [BITS[k] for k in range(4) if (code >> k) & 1]


def deck(word=8, with_headroom=True):
    elements = "\n".join(f"let element_{element} = @n.xdac.{element}.xmout.nsg13_lv_pmos[ids]\n"
                         f"print element_{element}" for element in ELEMENTS)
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
set numdgt=10
* a plain Newton start fails at every point of this deck, so go to gmin stepping at once
option noopiter
op
let level = v(vdd)
set supply = "$&level"
let point_0 = i(viout)
print point_0
{elements}
{word_lines('code', 255, 8)}
op
let point_255 = i(viout)
print point_255
{headroom}
echo run done
.endc
.end
"""


def converged(log):
    """Raise SimulationError if ngspice gave up on an operating point and ran a transient."""
    fallback = FALLBACK.search(log)
    if fallback:
        raise spice.SimulationError(f"an operating point did not converge: '{fallback.group(0).strip()}'")


def transfer(log):
    """Current at every code from the elements' currents at code 0, and the error of
    superposition at 255."""
    converged(log)
    solved = {int(code): float(value) for code, value in POINT.findall(log)}
    missing = [code for code in (0, 255) if code not in solved]
    if missing:
        raise spice.SimulationError(f"no current solved at codes {missing}")
    element = {name: float(value) for name, value in ELEMENT.findall(log)}
    missing = [name for name in ELEMENTS if name not in element]
    if missing:
        raise spice.SimulationError(f"no current read for elements {missing}")
    if min(element.values()) <= 0:
        raise spice.SimulationError("an element carries no current at code 0")
    current = np.array([solved[0] - sum(element[name] for name in steered(code))
                        for code in range(256)])
    return current, current[255] - solved[255]


def conducting(role, code):
    """Source and cascode always carry current; a switch only on its own side."""
    if role in ("source", "cascode"):
        return True
    return role == ("out" if code == 0 else "dump")


def headroom(log):
    """Smallest |Vds| - |Vdsat| over conducting devices at each trim word and code."""
    converged(log)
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
