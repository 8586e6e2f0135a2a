#!/usr/bin/env python3
"""sar_ctrl through the stock OpenROAD flow to detailed route, timed at each corner."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "sta")
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# report parsers

def read_route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read route metrics {path}: {error}") from error
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"{path} has no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{path}: {ROUTE_METRIC} is {count!r}, not a count")
    return count


def read_slacks(text, source="report"):
    """Setup and hold slack in ns from OpenSTA's report_worst_slack -max and -min."""
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{source}: {len(found)} lines of worst slack {side}, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{source}: worst slack {side} is '{found[0]}'") from None
        if not math.isfinite(value):
            raise FlowError(f"{source}: worst slack {side} is '{found[0]}', so no path was timed")
        slacks[side] = value
    return slacks["max"], slacks["min"]


def worst_over_corners(by_corner):
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    setup = min(by_corner[corner][0] for corner in CORNERS)
    hold = min(by_corner[corner][1] for corner in CORNERS)
    return setup, hold


# tools

def spice_ports(path, seen=()):
    """Signal ports of subcircuit sar_ctrl in a netlist, with its .include files followed."""
    path = Path(path)
    if path in seen or not path.is_file():
        raise FlowError(f"cannot read netlist {path}")
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".include":
            try:
                return spice_ports(path.parent / words[1].strip('"'), (*seen, path))
            except FlowError:
                continue
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "sar_ctrl":
            return [word.lower() for word in words[2:] if word.lower() not in ("vddd", "vss")]
    raise FlowError(f"no subcircuit sar_ctrl in {path}")


def verilog_ports(text):
    """Ports of module sar_ctrl in a netlist written by OpenROAD, buses taken bit by bit."""
    module = re.search(r"module\s+sar_ctrl\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not module:
        raise FlowError("no module sar_ctrl in the routed netlist")
    widths = {name: (int(high), int(low)) for high, low, name in
              re.findall(r"(?:input|output)\s*\[(\d+):(\d+)\]\s*(\w+)\s*;", module.group(2))}
    ports = []
    for name in (word.strip() for word in module.group(1).split(",")):
        if name in widths:
            high, low = widths[name]
            ports += [f"{name}{bit}" for bit in range(high, low - 1, -1)]
        else:
            ports.append(name)
    return ports


def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log}):\n" + "\n".join(tail))


def flow_variables(make, work, names):
    result = subprocess.run(make + [f"print-{name}" for name in names], cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make cannot read {CONFIG}:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no value for {name}")
    return values


EXTRACT = """\
read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
set physical {{}}
foreach lib [[ord::get_db] getLibs] {{
  foreach master [$lib getMasters] {{
    if {{[$master getType] in {{CORE_SPACER CORE_WELLTAP}}}} {{ lappend physical [$master getName] }}
  }}
}}
write_verilog -remove_cells $physical {netlist}
"""

TIMING = """\
read_liberty {liberty}
read_verilog {netlist}
link_design sar_ctrl
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    missing += [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise FlowError(f"missing: {', '.join(missing)}")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no Makefile in FLOW_HOME ({flow_home})")

    # work folder
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # flow to detailed route
    # The flow times both corners in one session, so it must not see a corner of ours.
    env = {name: value for name, value in os.environ.items() if name != "SAR_CTRL_CORNER"}
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=2"]
    names = ["RESULTS_DIR", "LOG_DIR", "RCX_RULES"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS]
    variables = flow_variables(make, work, names)
    run(make + ["route"], work / "flow.log", work, env)
    violations = read_route_violations(Path(variables["LOG_DIR"]) / "5_2_route.json")

    # parasitics of the routed layout
    odb = Path(variables["RESULTS_DIR"]) / "5_route.odb"
    spef, netlist = work / "sar_ctrl.spef", work / "sar_ctrl.v"
    script = work / "extract.tcl"
    script.write_text(EXTRACT.format(odb=odb, rules=variables["RCX_RULES"], spef=spef, netlist=netlist))
    run(["openroad", "-no_init", "-exit", str(script)], work / "extract.log", work, env)

    # one timing session per corner, each with its own gate delay
    by_corner = {}
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner} corner lists {len(liberty)} Liberty files, expected one")
        script = work / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(liberty=liberty[0], netlist=netlist, sdc=SDC, spef=spef))
        log = work / f"timing_{corner}.log"
        run(["sta", "-no_init", "-exit", str(script)], log, work, dict(env, SAR_CTRL_CORNER=corner))
        by_corner[corner] = read_slacks(log.read_text(errors="replace"), str(log))
    setup, hold = worst_over_corners(by_corner)

    # the routed block must be the sar_ctrl that the analog runs simulate
    simulated = spice_ports(os.environ.get("SIGNOFF_NETLIST") or ROOT / "build" / "sar_ctrl.spice")
    routed = verilog_ports(netlist.read_text())
    if sorted(simulated) != sorted(routed):
        raise FlowError(f"routed ports {' '.join(routed)} differ from the netlist's {' '.join(simulated)}")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow/run.py: {error}", file=sys.stderr)
        sys.exit(1)
