"""Supply current of the generator's logic: the flow's netlist after clock-tree synthesis,
simulated at gate level over one modulation period and costed with the kit's cell library."""

import os
import re
import subprocess
from pathlib import Path

from porspread import modgen
from porspread.flow import DESIGN, FlowError, flow_folder, liberty, openroad, run_flow, section

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "modgen_activity.sv"
POWER_SCRIPT = ROOT / "flow" / "power.tcl"
TOP = "modgen_activity"
RATE = 0
SETTLE_CYCLES = 100
PERIOD_CYCLES = 2000

# Power report rows: group, internal, switching, leakage, total (W), share
GROUP_ROW = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+"
                       r"(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$", re.M)


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FlowError("PDK_ROOT is not set")
    folder = Path(kit, "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in models:
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    return models


def write_netlist(results, folder):
    """The post-CTS design as a Verilog netlist without supply pins."""
    odb = results / "4_cts.odb"
    if not odb.is_file():
        raise FlowError(f"the flow wrote no {odb.name}")
    netlist = folder / "modgen_cts.v"
    script = folder / "write_netlist.tcl"
    script.write_text(f"read_db {odb}\nwrite_verilog {netlist}\n")
    openroad(script, folder, "write_netlist")
    if not netlist.is_file():
        raise FlowError("openroad wrote no netlist")
    return netlist


def read_codes(text):
    """Codes printed as 'code N' by the activity testbench, which must have reached its end."""
    lines = [line.strip() for line in text.splitlines()]
    if "activity done" not in lines:
        raise FlowError("the activity testbench did not reach its end")
    codes = []
    for line in lines:
        if not line.startswith("code"):
            continue
        match = re.fullmatch(r"code (\d+)", line)
        if match is None or int(match.group(1)) > 255:
            raise FlowError(f"can't read {line!r}")
        codes.append(int(match.group(1)))
    if len(codes) != SETTLE_CYCLES + PERIOD_CYCLES:
        raise FlowError(f"the testbench printed {len(codes)} codes, not {SETTLE_CYCLES + PERIOD_CYCLES}")
    return codes


def simulate(netlist, folder):
    """Gate-level run of the netlist; its codes must equal the twin's, cycle by cycle."""
    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    compile_log = folder / f"{TOP}_compile.log"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", TOP, str(TESTBENCH), str(netlist),
                             *map(str, cell_models())],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise FlowError(f"iverilog failed on the netlist; see {compile_log}")

    (folder / "activity.vcd").unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    (folder / f"{TOP}.log").write_text(text)
    if result.returncode != 0:
        raise FlowError(f"vvp exited with {result.returncode} on the netlist")

    codes = read_codes(text)
    expected = modgen.codes(RATE, len(codes))
    wrong = [cycle for cycle, (got, want) in enumerate(zip(codes, expected)) if got != want]
    if wrong:
        raise FlowError(f"the netlist's code leaves the twin's at {len(wrong)} cycles, first at cycle {wrong[0]}")
    vcd = folder / "activity.vcd"
    if not vcd.is_file():
        raise FlowError("the testbench wrote no activity.vcd")
    return vcd


def read_power(text, where):
    """Total power in watts, and the groups' totals, from the power script's log."""
    if not re.search(r"^power done$", text, re.M):
        raise FlowError(f"{where}: the power run did not finish")

    # Every pin of the netlist must take its activity from the simulation.
    annotation = section(text, "annotation", where)
    unannotated = re.findall(r"^\s*unannotated\s+(\d+)$", annotation, re.M | re.I)
    if not unannotated:
        raise FlowError(f"{where}: the activity annotation report has no count of unannotated pins")

    groups = {}
    for match in GROUP_ROW.finditer(section(text, "power", where)):
        try:
            groups[match.group(1)] = float(match.group(5))
        except ValueError as error:
            raise FlowError(f"{where}: can't read the {match.group(1)} row") from error
    missing = [name for name in ("Sequential", "Combinational", "Clock", "Total") if name not in groups]
    if missing:
        raise FlowError(f"{where}: the power report has no {', '.join(missing)} row")
    parts = sum(value for name, value in groups.items() if name != "Total")
    if not groups["Total"] > 0 or abs(parts - groups["Total"]) > 1e-3 * groups["Total"]:
        raise FlowError(f"{where}: the power report's rows do not add up to its total")
    return groups["Total"], groups, sum(int(count) for count in unannotated)


def logic_current(folder, corner, vddd):
    """Average current of the generator's logic on vddd, in amperes, with its figures."""
    folder = Path(folder).resolve()
    library = liberty(corner)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    work = folder / "orfs"
    run_flow(work, 1, "cts")
    results = flow_folder(work, "results")

    netlist = write_netlist(results, folder)
    vcd = simulate(netlist, folder)

    environment = dict(os.environ,
                       POWER_LIBERTY=str(library),
                       POWER_ODB=str(results / "4_cts.odb"),
                       POWER_SDC=str(results / "4_cts.sdc"),
                       POWER_RC=str(Path(flow_home, "platforms/ihp-sg13g2/setRC.tcl")),
                       POWER_VCD=str(vcd),
                       POWER_SCOPE=f"{TOP}/dut")
    text = openroad(POWER_SCRIPT, folder, "power", environment)
    total, groups, unannotated = read_power(text, str(folder / "power.log"))
    if unannotated:
        raise FlowError(f"{unannotated} pins of {DESIGN} took no activity from the simulation")
    return total / vddd, groups
