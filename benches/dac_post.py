"""dac bench, after the run: DNL and INL of the starving current, and the DAC's headroom."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import linearity, spice  # noqa: E402

HEADROOM = re.compile(r"^headroom (\S+) (source|cascode|out|dump) (\S+) (\S+)\s*$", re.M)
CONDITION = re.compile(r"^condition (\d+) (\d+)\s*$", re.M)


def conducting(role, instance, code):
    """Source and cascode always carry current; a switch only on its own side."""
    if role in ("source", "cascode") or instance.startswith("xfixed"):
        return True
    return role == ("out" if code == 0 else "dump")


def headroom(log):
    """Smallest |Vds| - |Vdsat| over conducting devices, each condition read in turn."""
    starts = [(m.start(), int(m.group(1)), int(m.group(2))) for m in CONDITION.finditer(log)]
    if len(starts) != 4:
        raise spice.SimulationError(f"expected 4 headroom conditions, found {len(starts)}")
    bounds = [s[0] for s in starts[1:]] + [len(log)]
    margins = {}
    for (start, word, code), stop in zip(starts, bounds):
        rows = HEADROOM.findall(log[start:stop])
        if len(rows) < 19 * 4:
            raise spice.SimulationError(f"headroom at word {word}, code {code} is incomplete")
        values = [abs(float(vds)) - abs(float(vdsat)) for instance, role, vds, vdsat in rows
                  if conducting(role, instance, code)]
        margins[(word, code)] = min(values)
    return margins


def main():
    folder = Path(spice.signoff_setting("dir"))
    table = spice.read_table(folder / "dac.txt", ["v(v-sweep)", "i(viout)"])
    if table["i(viout)"].size != 256:
        raise spice.SimulationError(f"the sweep has {table['i(viout)'].size} codes, not 256")
    current = table["i(viout)"]
    dnl, inl = linearity.endpoint_linearity(current)
    margins = headroom((folder / "run.log").read_text())

    print(f"iout_code0_ua = {current[0] * 1e6:.3f}")
    print(f"iout_code255_ua = {current[-1] * 1e6:.3f}")
    print(f"dnl_lsb = {linearity.worst(dnl):.4f}")
    print(f"inl_lsb = {linearity.worst(inl):.4f}")
    for (word, code), margin in sorted(margins.items()):
        print(f"headroom_w{word}_c{code}_mv = {margin * 1e3:.1f}")
    print(f"headroom_mv = {min(margins.values()) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
