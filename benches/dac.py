"""dac bench: starving current against code, DNL and INL, and the DAC's headroom."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from porspread import dac, linearity, spice  # noqa: E402


def main():
    folder = spice.signoff_setting("dir")
    log = spice.run(dac.deck(), "dac", folder)
    current, superposition = dac.transfer(log)
    dnl, inl = linearity.endpoint_linearity(current)
    step = (current[-1] - current[0]) / 255
    margins = dac.headroom(log)

    print(f"iout_code0_ua = {current[0] * 1e6:.3f}")
    print(f"iout_code255_ua = {current[-1] * 1e6:.3f}")
    print(f"dnl_lsb = {linearity.worst(dnl):.4f}")
    print(f"inl_lsb = {linearity.worst(inl):.4f}")
    print(f"superposition_lsb = {abs(superposition / step):.4f}")
    for (word, code), margin in sorted(margins.items()):
        print(f"headroom_w{word}_c{code}_mv = {margin * 1e3:.1f}")
    print(f"headroom_mv = {min(margins.values()) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "dac bench")
