"""Calibration of the jitter bench's line formula by seeded noise in a transient.

Seeded noise currents of a known density, FACTOR squared times the mean of the two
carriers' densities from .noise, are injected into all 32 switching nodes of the line in a
run of the whole core at slow, 85 C, code 255. The rms difference of the output edges from
a noiseless twin run, divided by FACTOR, must match the jitter bench's line estimate for
that density (its formula times its calibration factor) within 20 %.
"""

import argparse
import concurrent.futures
import importlib.util
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from porspread import edges, macro, spice  # noqa: E402

bench_spec = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches" / "jitter.py")
bench = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(bench)

CORNER = {"process": "ss", "corner": "wcs", "diode": "ss", "vdd": 1.08, "temp": 85}
CODE = 255
FACTOR = 30.0
SAMPLE_S = 40e-12          # trrandom hold time, also the largest time step
SEED = 11
SKIPPED = 3                # output edges of each polarity left to the start
EDGES = 200
CYCLES = EDGES // 2 + SKIPPED + 3
TOLERANCE = 0.2
CELLS = ("delay_line", "dac", "ref_mirror", "input_buffer", "output_stage")
NODES = [f"xcore.xline.{side}{k}" for side in "pn" for k in range(1, 16)] + ["xcore.dp", "xcore.dn"]


def setup(folder):
    """Models, cells and simulator set-up for the run folder, as signoff writes them."""
    for place in (folder, folder / "noisy", folder / "twin"):
        place.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    libraries = [("cornerMOSlv", f"mos_{CORNER['process']}"), ("cornerMOShv", f"mos_{CORNER['process']}"),
                 ("cornerRES", f"res_{CORNER['corner']}"), ("cornerCAP", f"cap_{CORNER['corner']}"),
                 ("cornerHBT", f"hbt_{CORNER['corner']}"), ("cornerDIO", f"dio_{CORNER['diode']}")]
    header = [f".lib {models / name}.lib {section}" for name, section in libraries]
    header += [f".include {models / 'sg13g2_bondpad.lib'}",
               f".temp {CORNER['temp']}",
               f".param vdd={CORNER['vdd']}", f".param vddd={CORNER['vdd']}", f".param code={CODE}",
               f".include {kit / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() + "\n"
                                                for cell in CELLS))
    spiceinit = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    spiceinit += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    for place in (folder, folder / "noisy", folder / "twin"):
        (place / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    os.environ.update({"SIGNOFF_HEADER": str(folder / "header.spice"),
                       "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(CORNER["vdd"]),
                       "SIGNOFF_VDDD": str(CORNER["vdd"]), "SIGNOFF_CODE": str(CODE)})


def noise_deck(sigma, start):
    """The core at the held code with a seeded noise current into every line node."""
    initial = "\n".join(f".ic v({node})={value:.6f}" for node, value in start.items())
    sources = "\n".join(f"Inoise{k} 0 {node} trrandom(2 {SAMPLE_S:.3e} 0 {sigma:.6e} 0)"
                        for k, node in enumerate(NODES))
    return f"""porspread line with seeded noise
{macro.header()}
{macro.bit_sources('trim', bench.TRIM_WORD, 4, '{vddd}')}
{macro.bit_sources('code', CODE, 8, '{vddd}')}
{macro.core_instance()}
{initial}
{sources}
.options seed={SEED}
{macro.TRANSIENT}
.save v(clk_in) v(clk_out)
.tran {SAMPLE_S:.3e} {CYCLES * macro.PERIOD:.4e} 0 {SAMPLE_S:.3e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=14
run
wrdata edges.txt v(clk_in) v(clk_out)
echo run done
.endc
.end
"""


def output_edges(folder):
    table = spice.read_table(folder / "edges.txt", ["time", "v(clk_out)"])
    rising, falling = edges.crossings(table["time"], table["v(clk_out)"], CORNER["vdd"] / 2)
    edges.check_edges(rising, falling)
    return rising[SKIPPED:], falling[SKIPPED:]


def main():
    parser = argparse.ArgumentParser(description="seeded-noise calibration of the line's jitter formula")
    parser.add_argument("folder", nargs="?", default=ROOT / "build" / "jitter_calibration", type=Path)
    parser.add_argument("--jobs", type=int, default=2, help="simultaneous ngspice runs, one thread each")
    options = parser.parse_args()
    folder = options.folder.resolve()
    setup(folder)

    _, _, terms = bench.line_terms(folder, CODE, CORNER["vdd"])
    density = (terms["rising"]["white"] + terms["falling"]["white"]) / 2
    formula = bench.line_formula(terms, density)
    estimate = bench.LINE_CALIBRATION * formula

    # a piecewise constant current held for SAMPLE_S has a one-sided density of 2 sigma^2 SAMPLE_S
    sigma = FACTOR * math.sqrt(density / (2 * SAMPLE_S))
    start = macro.settled_start(folder, bench.TRIM_WORD, CODE)
    runs = {"noisy": sigma, "twin": 0.0}
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {name: pool.submit(spice.run, noise_deck(level, start), "line", folder / name)
                   for name, level in runs.items()}
        for future in futures.values():
            future.result()

    noisy = output_edges(folder / "noisy")
    twin = output_edges(folder / "twin")
    deviations = []
    for moved, still in zip(noisy, twin):
        count = min(moved.size, still.size)
        if abs(moved.size - still.size) > 1:
            raise edges.WaveformError(f"{moved.size} noisy output edges against {still.size} in the twin")
        deviations.append(moved[:count] - still[:count])
    deviations = np.concatenate(deviations)
    if deviations.size < EDGES:
        raise edges.WaveformError(f"only {deviations.size} output edges, {EDGES} needed")

    measured = math.sqrt(float(np.mean(deviations**2))) / FACTOR
    ratio = measured / estimate
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"edges = {deviations.size}")
    print(f"injected_density_a2_per_hz = {FACTOR**2 * density:.4e}")
    print(f"mean_shift_ps = {float(np.mean(deviations)) / FACTOR * 1e12:.4f}")
    print(f"formula_ps = {formula * 1e12:.4f}")
    print(f"estimate_ps = {estimate * 1e12:.4f}")
    print(f"measured_ps = {measured * 1e12:.4f}")
    print(f"measured_over_formula = {measured / formula:.4f}")
    print(f"ratio = {ratio:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    if abs(ratio - 1) > TOLERANCE:
        print(f"calibration failed: measured and estimate differ by more than {TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "jitter calibration", also=(KeyError,))
