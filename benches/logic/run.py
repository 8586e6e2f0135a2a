#!/usr/bin/env python3
"""Logic testbench and reset test of sar_ctrl in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FINISH_NOTE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
PORTS = ("clk rst_n fast comp track integrate_en compare_en decision fast_bias "
         "data7 data6 data5 data4 data3 data2 data1 data0 eoc vddd vss").split()


class RunError(Exception):
    pass


def summary(log, name):
    """The figure of the line 'NAME = N', which a bench prints once, as it ends."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    found = [n for n, line in enumerate(lines) if line.split(" ")[0] == name]
    if not found:
        raise RunError(f"no '{name} = N' line: the bench did not reach its end")
    if len(found) > 1:
        raise RunError(f"{len(found)} '{name}' lines, the bench prints one")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[found[0]])
    if not match:
        raise RunError(f"unreadable line: {lines[found[0]]!r}")
    # Only vvp's own note on $finish may follow.
    for line in lines[found[0] + 1:]:
        if not FINISH_NOTE.match(line):
            raise RunError(f"output after the '{name}' line: {line!r}")
    return int(match.group(1))


def spice_lines(path, seen=()):
    """Lines of a SPICE file with its continuations joined and its .include files in place."""
    if path in seen:
        raise RunError(f"{path} includes itself")
    if not path.is_file():
        raise RunError(f"missing netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    joined = []
    for line in lines:
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            joined += spice_lines(path.parent / match.group(1), (*seen, path))
        else:
            joined.append(line)
    return joined


def spice_cells(path):
    """Ports and cell counts of subcircuit sar_ctrl in the netlist that a sign-off run gives."""
    ports, cells, inside = None, {}, False
    for line in spice_lines(path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == "sar_ctrl":
            if ports is not None:
                raise RunError(f"two subcircuits sar_ctrl in {path}")
            ports, inside = words[2:], True
        elif inside and keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1]
            cells[cell] = cells.get(cell, 0) + 1
    if ports is None:
        raise RunError(f"no subcircuit sar_ctrl in {path}")
    if ports != PORTS:
        raise RunError(f"sar_ctrl in {path} has the ports {' '.join(ports)}, not those of the RTL")
    return cells


def verilog_cells(path):
    cells = {}
    for match in re.finditer(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", path.read_text(), re.M):
        cells[match.group(1)] = cells.get(match.group(1), 0) + 1
    return cells


def netlist():
    return Path(os.environ.get("SIGNOFF_NETLIST") or ROOT / "build" / "sar_ctrl.spice")


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def need(path):
    if not path.is_file():
        raise RunError(f"missing file {path}")
    return str(path)


def simulate(folder, image, sources, top, defines=()):
    """Compiles and runs one bench, and returns its output."""
    vvp = folder / f"{image}.vvp"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(vvp)]
    compile_command += [f"-D{define}" for define in defines] + [need(s) for s in sources]
    try:
        built = subprocess.run(compile_command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise RunError(f"cannot start iverilog: {error}") from error
    (folder / f"{image}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        sys.stdout.write(built.stdout + built.stderr)
        raise RunError(f"iverilog failed on {image} (exit {built.returncode})")

    try:
        ran = subprocess.run(["vvp", "-n", str(vvp)], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise RunError(f"cannot start vvp: {error}") from error
    log = ran.stdout + ran.stderr
    (folder / f"{image}.log").write_text(log)
    if ran.returncode != 0:
        sys.stdout.write(log)
        raise RunError(f"vvp failed on {image} (exit {ran.returncode})")
    return log


def echo(log, name):
    for line in log.splitlines():
        if line.split(" ")[0] != name:
            print(line)


def run_bench(folder):
    spice_cells(netlist())
    sources = [ROOT / "rtl/timescale.sv", ROOT / "rtl/sar_ctrl.sv",
               ROOT / "model/sar_adc_model.sv", HERE / "logic_bench.sv"]
    log = simulate(folder, "logic_bench", sources, "logic_bench")
    failures = summary(log, "failures")
    echo(log, "failures")
    print(f"failures = {failures}")


def run_reset(folder):
    rtl = [ROOT / "rtl/timescale.sv", ROOT / "rtl/sar_ctrl.sv", HERE / "reset_test.sv"]
    log = simulate(folder, "reset_rtl", rtl, "reset_test")
    unknown_rtl = summary(log, "unknown_outputs")
    print("reset test on the RTL")
    echo(log, "unknown_outputs")

    # The gate netlist must come from the RTL as it stands and hold the cells of the circuit
    # that the sign-off run simulates.
    gate_netlist = ROOT / "build/sar_ctrl.v"
    if not gate_netlist.is_file():
        raise RunError(f"missing {gate_netlist}, which 'make logic' builds")
    for source in (ROOT / "rtl/sar_ctrl.sv", ROOT / "rtl/synth.ys"):
        if source.stat().st_mtime > gate_netlist.stat().st_mtime:
            raise RunError(f"{gate_netlist} is older than {source}: run 'make logic'")
    if verilog_cells(gate_netlist) != spice_cells(netlist()):
        raise RunError(f"{gate_netlist} and {netlist()} hold different cells")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_MODELS
    gates = [HERE / "reset_test.sv", gate_netlist, models / "primitives.v",
             models / "sky130_fd_sc_hd.v"]
    log = simulate(folder, "reset_gates", gates, "reset_test", ["FUNCTIONAL", "UNIT_DELAY=#1"])
    unknown_gates = summary(log, "unknown_outputs")
    print("reset test on the gate netlist")
    echo(log, "unknown_outputs")

    print(f"unknown outputs: {unknown_rtl} on the RTL, {unknown_gates} on the gate netlist")
    print(f"unknown_outputs = {unknown_rtl + unknown_gates}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["bench", "reset"])
    what = parser.parse_args().what
    try:
        if what == "bench":
            run_bench(work_folder())
        else:
            run_reset(work_folder())
    except RunError as error:
        print(f"run.py {what}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
