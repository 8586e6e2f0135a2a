#!/usr/bin/env python3
"""Characterise every switch of dac_core with ngspice and write doc/switches.rst."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "dac_core.spice"
TABLE = ROOT / "doc" / "switches.rst"

VREFP, VREFN, VCM, VSUM = 1.4, 0.4, 0.9, 0.4
EDGE = 200e-12
SOURCE_OHMS = 100
NODE_CAP = 100e-15

# label, phase, instances, node, other side, Ron sweep (low, high),
# node voltages and other-side voltages for the leakage cases.
# The node is the side that floats or must stay quiet. For the share gates both
# sides float, so the other side gets the node capacitance too.
SWITCHES = [
    ("S1, S2 precharge", "SMP", ["Xcharge2", "Xcharge2d"], "S2", "VREFP",
     (1.4, 1.4), [0.9, 1.15, 1.4], [VREFP]),
    ("S3, S4 precharge", "SMP", ["Xcharge4", "Xcharge4d"], "S4", "VREFN",
     (0.4, 0.4), [0.4, 0.65, 0.9], [VREFN]),
    ("S1 to S2 share", "SH", ["Xshare12n", "Xshare12p", "Xshare1dn", "Xshare1dp",
                              "Xshare2dn", "Xshare2dp"], "S1", "S2",
     (0.9, 1.4), [0.9, 1.15, 1.4], [0.9, 1.15, 1.4]),
    ("S3 to S4 share", "SH", ["Xshare34n", "Xshare34p", "Xshare3dn", "Xshare3dp",
                              "Xshare4dn", "Xshare4dp"], "S3", "S4",
     (0.4, 0.9), [0.4, 0.65, 0.9], [0.4, 0.65, 0.9]),
    ("S2 to VCM", "RS", ["Xreset2n", "Xreset2p", "Xreset2dn", "Xreset2dp"], "S2", "VCM",
     (0.9, 1.4), [0.9, 1.15, 1.4], [VCM]),
    ("S4 to VCM", "RS", ["Xreset4n", "Xreset4p", "Xreset4dn", "Xreset4dp"], "S4", "VCM",
     (0.4, 0.9), [0.4, 0.65, 0.9], [VCM]),
    ("U2, U4 to A", "UA2", ["Xselect2a", "Xselect2ad", "Xselect2ud"], "A", "U2",
     (0.3, 0.5), [0.4], [0.4]),
    ("U2, U4 to VSUM", "UV2", ["Xselect2v", "Xselect2vd"], "U2", "VSUM",
     (0.3, 0.5), [0.4], [VSUM]),
    ("VIN to F", "SMP", ["Xinputn", "Xinputp", "Xinputdn", "Xinputdp"], "F", "VIN",
     (0.4, 1.4), [0.4, 0.9, 1.4], [0.4, 0.9, 1.4]),
    ("F to OUT (flip)", "FLP", ["Xflipn", "Xflipp", "Xflipdn", "Xflipdp"], "F", "OUT",
     (0.4, 1.4), [0.4, 0.9, 1.4], [0.4, 0.9, 1.4]),
    ("A to VSUM", "AZ", ["Xzeroa", "Xzeroad"], "A", "VSUM",
     (0.3, 0.5), [0.4], [VSUM]),
    ("B to X", "AZ", ["Xzerox"], "X", "B",
     (0.3, 0.5), [0.4], [0.4]),
    ("T to OUT", "AZ", ["Xzeroton", "Xzerotop", "Xzerotdn", "Xzerotdp"], "T", "OUT",
     (0.8, 1.0), [0.9], [0.4, 0.9, 1.4]),
    ("T to VCM", "RF", ["Xrefreshtn", "Xrefreshtp", "Xrefreshtdn", "Xrefreshtdp"], "T", "VCM",
     (0.8, 1.0), [0.9], [VCM]),
    ("B to VSUM", "RF", ["Xrefreshb", "Xrefreshbd"], "B", "VSUM",
     (0.3, 0.5), [0.4], [VSUM]),
]

CORNERS = {
    "slow_cold": ("ss", "high", -40, 1.62),
    "tt": ("tt", "typical", 25, 1.8),
    "fast_hot_low": ("ff", "low", 105, 1.62),
    "fast_hot": ("ff", "low", 105, 1.98),
}


class Failure(Exception):
    pass


def header(corner):
    process, rescap, temp, vdd = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Failure("PDK_ROOT is not set")
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    level = {"typical": "nom"}.get(rescap, rescap)
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{level}.spice",
             f"continuous/parameters_cap_{level}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice",
              f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    for name in files:
        path = lib / name
        if not path.exists():
            raise Failure(f"missing model file {path}")
        lines.append(f".include {path}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def read_devices():
    devices = {}
    for line in CORE.read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("X") or "fet" not in fields[5]:
            continue
        params = dict(f.split("=") for f in fields[6:])
        devices[fields[0]] = {"nets": fields[1:5], "model": fields[5], "params": params,
                              "line": fields}
    return devices


def instance_lines(devices, names, node, other, phase):
    """Copy the switch devices with their nets renamed for the bench."""
    rename = {node: "node", other: "other", "VDDA": "vdda", "VSS": "0",
              phase: "gate", phase + "_B": "gate_b"}
    lines = []
    for name in names:
        if name not in devices:
            raise Failure(f"{name} is not in {CORE.name}")
        fields = list(devices[name]["line"])
        nets = []
        for net in fields[1:5]:
            if net not in rename:
                raise Failure(f"{name} has net {net} that the bench does not drive")
            nets.append(rename[net])
        lines.append(" ".join([fields[0]] + nets + fields[5:]))
    return "\n".join(lines) + "\n"


def gate_levels(on):
    """Levels of gate (the closing phase) and gate_b (its complement)."""
    return ("vdd", "0") if on else ("0", "vdd")


def run(deck, workdir, name):
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log or "error:" in log.lower():
        raise Failure(f"ngspice failed on {name}, see {workdir / name}.log")
    return log


def values(log, key, count=None):
    found = [float(v) for v in re.findall(rf"^{key}\s*=\s*(\S+)", log, re.M)]
    if not found or (count is not None and len(found) != count):
        raise Failure(f"missing {key} in ngspice output")
    return found


def on_resistance(devices, row, workdir, index):
    label, phase, names, node, other, span, _, _ = row
    gate, gate_b = gate_levels(True)
    low, high = span
    steps = 10
    deck = header("slow_cold") + instance_lines(devices, names, node, other, phase)
    deck += (f"Vdda vdda 0 {{vdd}}\nVgate gate 0 {gate}\nVgateb gate_b 0 {gate_b}\n"
             f"Vnode node 0 {low}\nVdelta other node 1m\n"
             ".control\nset num_threads=1\n")
    for k in range(steps + 1):
        level = low + (high - low) * k / steps
        deck += f"alter vnode dc={level:.4f}\nop\nlet r = 1m / abs(i(vdelta))\nprint r\n"
    deck += ".endc\n.end\n"
    log = run(deck, workdir, f"ron{index}")
    ohms = values(log, "r", steps + 1)
    return min(ohms), max(ohms)


def leakage(devices, row, workdir, index, corner):
    label, phase, names, node, other, _, node_levels, other_levels = row
    gate, gate_b = gate_levels(False)
    deck = header(corner) + instance_lines(devices, names, node, other, phase)
    # The default gmin puts about 1 pA across every junction, as much as the real leakage.
    deck += (f".option gmin=1e-15\nVdda vdda 0 {{vdd}}\nVgate gate 0 {gate}\nVgateb gate_b 0 {gate_b}\n"
             f"Vnode node 0 {node_levels[0]}\nVother other 0 {other_levels[0]}\n"
             ".control\nset num_threads=1\n")
    for level in node_levels:
        for side in other_levels:
            deck += (f"alter vnode dc={level}\nalter vother dc={side}\nop\n"
                     "let leak = i(vnode)\nprint leak\n")
    deck += ".endc\n.end\n"
    log = run(deck, workdir, f"leak{index}_{corner}")
    currents = values(log, "leak", len(node_levels) * len(other_levels))
    return max(currents, key=abs)


def injection(devices, row, workdir, index):
    """Charge left on a 100 fF node when the switch opens with its dummies."""
    label, phase, names, node, other, span, node_levels, other_levels = row
    floating = other.startswith("S")
    # A driven far side sets the node level, so the node starts settled.
    level = node_levels[len(node_levels) // 2] if floating else other_levels[len(other_levels) // 2]
    on_gate, on_gate_b = gate_levels(True)
    off_gate, off_gate_b = gate_levels(False)
    start, stop = 5e-9, 30e-9

    def pulse(first, last):
        return (f"PWL(0 {{{first}}} {start:.3e} {{{first}}} "
                f"{start + EDGE:.3e} {{{last}}} {stop:.3e} {{{last}}})")

    deck = header("tt") + instance_lines(devices, names, node, other, phase)
    deck += (f"Vdda vdda 0 {{vdd}}\n"
             f"Vgate gate_drive 0 {pulse(on_gate, off_gate)}\nRgate gate_drive gate {SOURCE_OHMS}\n"
             f"Vgateb gate_b_drive 0 {pulse(on_gate_b, off_gate_b)}\n"
             f"Rgateb gate_b_drive gate_b {SOURCE_OHMS}\n"
             f"Cnode node 0 {NODE_CAP}\n")
    if floating:
        deck += f"Cother other 0 {NODE_CAP}\n.ic v(node)={level} v(other)={level}\n"
    else:
        deck += f"Vother other 0 {level}\n.ic v(node)={level}\n"
    deck += (f".tran 10p {stop:.3e} uic\n.control\nset num_threads=1\nrun\n"
             f"meas tran before find v(node) at={start - 1e-9:.3e}\n"
             f"meas tran after find v(node) at={stop - 1e-9:.3e}\n"
             "let charge = (after - before) * " f"{NODE_CAP}\nprint charge\n.endc\n.end\n")
    log = run(deck, workdir, f"inject{index}")
    # The node first settles through the closed switch, so the charge is taken between
    # the settled level and the level after opening.
    return values(log, "charge", 1)[0]


def device_text(devices, names):
    kinds, sizes, dummies = [], [], []
    for name in names:
        device = devices[name]
        drain, _, source, _ = device["nets"]
        size = f"{device['params']['w']}/{device['params']['l']}"
        kind = device["model"].replace("sky130_fd_pr__", "")
        if drain == source:
            dummies.append(size)
        else:
            kinds.append(kind)
            sizes.append(size)
    return " + ".join(kinds), " + ".join(sizes), " + ".join(dummies) or "none"


def kilo(ohms):
    return f"{ohms / 1e3:.3g}" if ohms < 1e9 else "open"


def resistance_text(ohms, span):
    low, high = ohms
    if span[0] == span[1]:
        return f"{kilo(low)} at {span[0]} V"
    return f"{kilo(low)} to {kilo(high)} ({span[0]} to {span[1]} V)"


def write_table(devices, results):
    lines = [
        ".. Generated by sar/switches.py from spice/dac_core.spice. Do not edit by hand.",
        "",
        "Switch table",
        "============",
        "",
        "Every switch of dac_core with its size and its figures from ngspice. Sizes are W/L in",
        "micrometres, main devices first (NMOS before PMOS for a transmission gate), and the",
        "dummy column lists the antiphase devices whose source and drain sit on the node.",
        "",
        "On-resistance is the small-signal resistance of the closed switch at ss, 1.62 V and",
        "-40 C, swept over the levels the switch passes in operation. Leakage is the largest",
        "current into the node with the switch open, at ff and 105 C, over the node and far-side",
        "levels it meets in operation (positive charges the node). Injected charge is the",
        "charge left on a 100 fF node when the switch opens at tt with 200 ps gate edges",
        "through 100 ohm, dummies included, with the far side driven (for the share gates the",
        "far side is a second 100 fF node).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Switch",
        "     - Node",
        "     - Devices",
        "     - W/L",
        "     - Dummy W/L",
        "     - Ron at slow_cold (kohm)",
        "     - Leakage at 1.62 V (pA)",
        "     - Leakage at 1.98 V (pA)",
        "     - Injected charge (fC)",
    ]
    for row, figures in zip(SWITCHES, results):
        label, _, names, node, _, span, _, _ = row
        kinds, sizes, dummies = device_text(devices, names)
        lines += [
            f"   * - {label}",
            f"     - {node}",
            f"     - {kinds}",
            f"     - {sizes}",
            f"     - {dummies}",
            f"     - {resistance_text(figures['ron'], span)}",
            f"     - {figures['leak_low'] * 1e12:+.1f}",
            f"     - {figures['leak_high'] * 1e12:+.1f}",
            f"     - {figures['charge'] * 1e15:+.3f}",
        ]
    lines += [
        "",
        "The S nodes and X should each take no more than about 10 pA at 105 C. The worst case",
        "on the VREFP pair is 1.62 V with one side at 1.4 V, because an open pfet_01v8_lvt",
        "then has only 0.22 V of reverse gate drive. For the share gate that happens only while",
        "S1 holds VREFP and S2 sits at VCM, which lasts one half clock, and for the S2 reset",
        "only until the first integration. Below 1.15 V every open PMOS has at least 0.47 V of",
        "reverse drive and NMOS junctions set the leakage, about 1 pA per micrometre of width.",
        "",
    ]
    TABLE.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", help="folder for the decks and logs (default: temporary)")
    args = parser.parse_args()
    if shutil.which("ngspice") is None:
        print("switches.py: ngspice is not on PATH", file=sys.stderr)
        return 1
    devices = read_devices()
    results = []
    with tempfile.TemporaryDirectory() as scratch:
        workdir = Path(args.keep) if args.keep else Path(scratch)
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / ".spiceinit").write_text("set num_threads=1\n")
        try:
            for index, row in enumerate(SWITCHES):
                results.append({
                    "ron": on_resistance(devices, row, workdir, index),
                    "leak_low": leakage(devices, row, workdir, index, "fast_hot_low"),
                    "leak_high": leakage(devices, row, workdir, index, "fast_hot"),
                    "charge": injection(devices, row, workdir, index),
                })
                print(f"{row[0]}: {results[-1]}", flush=True)
        except Failure as problem:
            print(f"switches.py: {problem}", file=sys.stderr)
            return 1
    write_table(devices, results)
    print(f"wrote {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
