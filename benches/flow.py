"""flow bench: modgen through the kit's stock OpenROAD flow, then the routed design timed at slow and at fast."""

import json
import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from porspread import spice  # noqa: E402
from porspread.flow import (DESIGN, FlowError, flow_folder, liberty, number,  # noqa: E402
                            openroad, run_flow, section)

FLOW = ROOT / "flow"
DEFAULT_CORES = 2


def route_violations(logs, reports):
    """Detailed-route DRC violations after the router's last iteration."""
    log = logs / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"{log} was not written")
    text = log.read_text()
    count = number(r"Number of violations = (\d+)\.", text, log.name)

    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"{metrics} was not written")
    recorded = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if recorded is None:
        raise FlowError(f"{metrics.name} has no detailedroute__route__drc_errors")
    if recorded != count:
        raise FlowError(f"the route log reads {count:g} violations, its metrics {recorded}")

    if not (reports / "5_route_drc.rpt").is_file():
        raise FlowError("the router wrote no DRC report")
    return int(count)


def final_metrics(logs):
    """Cell count, cell area and core area of the finished design."""
    path = logs / "6_report.json"
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    metrics = json.loads(path.read_text())
    values = {}
    for key, name in (("finish__design__instance__count__stdcell", "cells"),
                      ("finish__design__instance__area__stdcell", "cell_area"),
                      ("finish__design__core__area", "core_area")):
        if not isinstance(metrics.get(key), (int, float)):
            raise FlowError(f"{path.name} has no number for {key}")
        values[name] = float(metrics[key])
    if values["cells"] <= 0 or values["core_area"] <= 0:
        raise FlowError(f"{path.name} reads an empty design")
    return values


def timing_figures(text, where):
    """Slacks and counts from the log of flow/timing.tcl."""
    if re.search(r"^\[ERROR|^error", text, re.M) or not re.search(r"^timing done$", text, re.M):
        raise FlowError(f"{where}: the timing run did not finish cleanly")

    endpoints = number(r"^endpoints = (\d+)$", text, where)
    setup = number(r"^setup_slack = (\S+)$", text, where)
    hold = number(r"^hold_slack = (\S+)$", text, where)

    # An unconstrained design reads infinite slack.
    if endpoints == 0 or not all(math.isfinite(value) and abs(value) < 1e3 for value in (setup, hold)):
        raise FlowError(f"{where}: no constrained paths")

    setup_issues = [line for line in section(text, "check_setup", where).splitlines() if line.strip()]
    electrical = section(text, "electrical", where).count("(VIOLATED)")
    return {"setup": setup, "hold": hold, "endpoints": int(endpoints),
            "setup_issues": len(setup_issues), "electrical": electrical}


def time_corner(folder, results, corner):
    """Setup and hold slack of the routed design with one library corner loaded."""
    environment = dict(os.environ,
                       TIMING_LIBERTY=str(liberty(corner)),
                       TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(FLOW / f"{DESIGN}.sdc"))
    text = openroad(FLOW / "timing.tcl", folder, f"timing_{corner}", environment)
    return timing_figures(text, str(folder / f"timing_{corner}.log"))


def main():
    folder = Path(spice.signoff_setting("dir")).resolve()
    cores = min(int(os.environ.get("NUM_CORES", DEFAULT_CORES)), DEFAULT_CORES)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    work = folder / "orfs"
    run_flow(work, cores)
    results = flow_folder(work, "results")
    logs = flow_folder(work, "logs")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    violations = route_violations(logs, flow_folder(work, "reports"))
    design = final_metrics(logs)
    timing = {corner: time_corner(folder, results, corner) for corner in ("slow", "fast")}

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)

    for corner, figures in timing.items():
        print(f"slack_{corner}_ns = {min(figures['setup'], figures['hold']):.4f}")
    print(f"violations = {violations}")
    for corner, figures in timing.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
        print(f"endpoints_{corner} = {figures['endpoints']}")
        print(f"setup_check_lines_{corner} = {figures['setup_issues']}")
        print(f"electrical_violations_{corner} = {figures['electrical']}")
    print(f"cells = {design['cells']:.0f}")
    print(f"cell_area_um2 = {design['cell_area']:.1f}")
    print(f"utilisation_pct = {100 * design['cell_area'] / design['core_area']:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "flow bench", also=(FlowError, OSError, json.JSONDecodeError))
