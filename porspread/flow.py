"""Running the kit's stock OpenROAD flow on the generator."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "modgen"
PLATFORM = "ihp-sg13g2"

# the kit's library at each corner's supply; the kit has no slow or fast library at other temperatures
LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(RuntimeError):
    """A flow step or a timing run that failed, or a report that can't be read."""


def number(pattern, text, where):
    """The last number caught by `pattern` in `text`; none found is an error."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"{where}: no match for {pattern!r}")
    try:
        return float(found[-1])
    except ValueError as error:
        raise FlowError(f"{where}: {found[-1]!r} is not a number") from error


def section(text, name, where):
    """Lines printed between 'NAME begin' and 'NAME end'."""
    match = re.search(rf"^{name} begin\n(.*?)^{name} end$", text, re.M | re.S)
    if match is None:
        raise FlowError(f"{where}: the {name} report is missing")
    return match.group(1)


def clean_environment(cores):
    environment = dict(os.environ)

    # A make above this bench must not hand its jobs or flags down to the flow.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)

    environment["NUM_CORES"] = str(cores)
    return environment


def run_flow(work, cores, target="finish"):
    """The flow from synthesis up to `target` in `work`, which is emptied first."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")

    # Old results would let make skip every step.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", target]
    log = work / "make.log"
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                env=clean_environment(cores))
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}; see {log}")


def flow_folder(work, kind):
    """The flow's results, logs or reports of the design under `work`."""
    return work / kind / PLATFORM / DESIGN / "base"


def openroad(script, folder, name, environment=None):
    """Run an OpenROAD script in `folder` into NAME.log; a non-zero exit or an error line fails."""
    log = folder / f"{name}.log"
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            cwd=folder, env=environment, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or re.search(r"^\[ERROR|^error", text, re.M):
        raise FlowError(f"{name}: openroad failed with exit code {result.returncode}; see {log}")
    return text


def liberty(corner):
    """The kit's cell library for a corner."""
    if corner not in LIBERTY:
        raise FlowError(f"no cell library for corner {corner!r}")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FlowError("PDK_ROOT is not set")
    path = Path(kit, "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib", LIBERTY[corner])
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path
