"""The line's bias filter: time constants from the DAC current to the starving gates."""

from pathlib import Path

import numpy as np

from porspread import dac, spice

GATES = ("nstarve", "pstarve")
CODES = (0, 128, 255)


def filter_deck(word, code):
    """AC run of the line with static clock inputs, a small current at iout beside the DAC's."""
    saves = " ".join(f"vm(xline.{gate})" for gate in GATES)
    return f"""porspread line bias filter
{dac.bias_blocks(word, code)}
Istep 0 iout dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10k 100meg
wrdata filter.txt {saves}
echo run done
.endc
.end
"""


def time_constant(frequency, magnitude):
    """First-order time constant from where the response falls 3 dB below its low end."""
    level = magnitude / magnitude[0]
    below = np.nonzero(level < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise spice.SimulationError("the filter's response never falls 3 dB inside the sweep")
    k = below[0]
    corner = np.exp(np.interp(-1 / np.sqrt(2), -level[k - 1:k + 1], np.log(frequency[k - 1:k + 1])))
    return 1 / (2 * np.pi * corner)


def time_constants(folder, word):
    """Time constants from iout to each starving gate, keyed by (gate, code)."""
    columns = [f"vm(xline.{gate})" for gate in GATES]
    taus = {}
    for code in CODES:
        spice.run(filter_deck(word, code), f"filter_c{code}", folder)
        table = spice.read_table(Path(folder) / "filter.txt", ["frequency"] + columns)
        for gate, column in zip(GATES, columns):
            taus[(gate, code)] = time_constant(table["frequency"], table[column])
    return taus
