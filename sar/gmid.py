#!/usr/bin/env python3
"""gm/ID, switch on-resistance and logic delay tables for sar_adc, made with ngspice."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from spice_netlist import cell_definitions

# name: (fet corner, res and cap corner, vdd, temperature)
CORNERS = {
    "tt": ("tt", "typical", 1.8, 25),
    "slow_cold": ("ss", "high", 1.62, -40),
    "fast_hot": ("ff", "low", 1.98, 105),
    "slow_hot": ("ss", "high", 1.62, 105),
}

# name: (polarity, lengths in um), down to the shortest length the project allows
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}

# switches: name, devices (device, width, length)
SWITCHES = {
    "nfet_01v8": [("nfet_01v8", 1.0, 0.15)],
    "pfet_01v8": [("pfet_01v8", 1.0, 0.15)],
    "nfet_01v8_lvt": [("nfet_01v8_lvt", 1.0, 0.35)],
    "pfet_01v8_lvt": [("pfet_01v8_lvt", 1.0, 0.35)],
    "gate_01v8_lvt": [("nfet_01v8_lvt", 1.0, 0.35), ("pfet_01v8_lvt", 1.0, 0.35)],
}

WIDTH = 5.0

# The kit's hvt PMOS fails ngspice's BSIM4 parameter check at ss and -40 C, so the check is off,
# as in the sign-off runs.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"

# logic cells behind the non-overlap and ordering delays of phase_gen, each loaded by two inv_2
DELAY_CELLS = ("dlygate4sd3_1", "buf_2", "inv_2", "clkbuf_4", "and2_1", "nor2_1")
DELAY_LOAD = "inv_2"
VGS_STEP = 0.025
SWITCH_DROP = 0.01
PASS_LEVELS = (0.4, 1.4, 0.05)


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("gmid: PDK_ROOT is not set")
    for folder in (Path(root), Path(root) / "sky130A"):
        combined = folder / "libs.tech" / "combined"
        if combined.is_dir():
            return combined
    sys.exit(f"gmid: no sky130A kit under PDK_ROOT={root}")


def header(corner):
    fet, rescap, _, temp = CORNERS[corner]
    parameter = "nom" if rescap == "typical" else rescap
    base = kit_folder()
    files = [
        f"continuous/parameters_fet_{fet}.spice",
        f"continuous/parameters_res_{parameter}.spice",
        f"continuous/parameters_cap_{parameter}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{fet}.spice",
        f"corners/{fet}/specialized_cells.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    for name in files:
        if not (base / name).is_file():
            sys.exit(f"gmid: missing model file {base / name}")
    lines = [f".param {p}=0" for p in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {p}=1" for p in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {base / name}" for name in files]
    lines.append(f".temp {temp}")
    return "\n".join(lines)


def mos(name, d, g, s, b, device, w, l):
    area = 0.29 * w
    perimeter = 2 * (w + 0.29)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{device} w={w:g} l={l:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def probe(name, device, quantity):
    return f"@m.x{name}.msky130_fd_pr__{device}[{quantity}]"


def deck(corner):
    vdd = CORNERS[corner][2]
    lines = [f"gm/ID tables at {corner}", header(corner)]

    # gm/ID devices at |VDS| = vdd/2, PMOS source and body riding on the sweep
    lines += ["Vgs g 0 0", f"Vdn dn 0 {vdd / 2}", f"Vdp g dp {vdd / 2}"]
    sizes = []
    for device, (polarity, lengths) in DEVICES.items():
        for l in lengths:
            name = f"g{len(sizes)}"
            if polarity == "n":
                lines.append(mos(name, "dn", "g", "0", "0", device, WIDTH, l))
            else:
                lines.append(mos(name, "dp", "0", "g", "g", device, WIDTH, l))
            sizes.append((name, device, l))

    # switches, gates fully on, passing a level with a small drop
    lines += ["Vpass p 0 0.4", f"Vhigh high 0 {vdd}"]
    for index, parts in enumerate(SWITCHES.values()):
        lines.append(f"Vdrop{index} p s{index} {SWITCH_DROP}")
        for part, (device, w, l) in enumerate(parts):
            gate, body = ("high", "0") if DEVICES[device][0] == "n" else ("0", "high")
            lines.append(mos(f"s{index}_{part}", "p", gate, f"s{index}", body, device, w, l))

    quantities = ("gm", "gds", "cgg", "id")
    saves = [probe(name, device, q) for name, device, _ in sizes for q in quantities]
    lines.append(".save " + " ".join(saves))
    lines.append(".save " + " ".join(f"i(Vdrop{i})" for i in range(len(SWITCHES))))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vgs 0 {vdd} {VGS_STEP}",
    ]
    for index, (name, device, _) in enumerate(sizes):
        for q in quantities:
            lines.append(f"let {q}_{index} = {probe(name, device, q)}")
    columns = [f"{q}_{index}" for index in range(len(sizes)) for q in quantities]
    lines.append("wrdata gmid.dat " + " ".join(columns))
    low, high, step = PASS_LEVELS
    lines.append(f"dc Vpass {low} {high} {step}")
    for index in range(len(SWITCHES)):
        lines.append(f"let ron_{index} = {SWITCH_DROP} / abs(i(Vdrop{index}))")
    lines.append("wrdata ron.dat " + " ".join(f"ron_{i}" for i in range(len(SWITCHES))))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", sizes


def cell_library():
    path = kit_folder().parents[1] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        sys.exit(f"gmid: missing cell netlist {path}")
    return cell_definitions(path)


def delay_deck(corner):
    vdd = CORNERS[corner][2]
    ports, bodies = cell_library()
    lines = [f"cell delays at {corner}", header(corner)]
    for kind in sorted(set(DELAY_CELLS) | {DELAY_LOAD}):
        lines += bodies[f"sky130_fd_sc_hd__{kind}"]
    lines += [f"Vdd vdd 0 {vdd}",
              f"Vin in 0 PULSE(0 {vdd} 1n 100p 100p 4n 10n)"]
    for index, kind in enumerate(DELAY_CELLS):
        pins = ports[f"sky130_fd_sc_hd__{kind}"]
        inputs = [pin for pin in pins if pin not in ("VGND", "VNB", "VPB", "VPWR", "X", "Y")]
        nodes = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "X": f"o{index}", "Y": f"o{index}"}
        # the first input switches, the others hold the non-controlling level
        quiet = "0" if kind.startswith("nor") else "vdd"
        nodes.update({pin: ("in" if number == 0 else quiet) for number, pin in enumerate(inputs)})
        lines.append(f"Xcell{index} " + " ".join(nodes[pin] for pin in pins) + f" sky130_fd_sc_hd__{kind}")
        for load in range(2):
            lines.append(f"Xload{index}_{load} o{index} 0 0 vdd vdd l{index}_{load} sky130_fd_sc_hd__{DELAY_LOAD}")
    lines += [".control", "set num_threads=1", "tran 5p 10n"]
    half = vdd / 2
    for index, kind in enumerate(DELAY_CELLS):
        inverting = kind.startswith(("inv", "nor"))
        out_first, out_second = ("fall", "rise") if inverting else ("rise", "fall")
        lines += [f"meas tran first{index} trig v(in) val={half} rise=1 targ v(o{index}) val={half} {out_first}=1",
                  f"meas tran second{index} trig v(in) val={half} fall=1 targ v(o{index}) val={half} {out_second}=1"]
    lines.append("echo " + " ".join(f"$&first{i} $&second{i}" for i in range(len(DELAY_CELLS))) + " > delays.dat")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_delays(corner, out):
    with tempfile.TemporaryDirectory(prefix=f"delay_{corner}_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "delays.sp").write_text(delay_deck(corner))
        result = subprocess.run(["ngspice", "-b", "delays.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
            sys.stderr.write(log)
            sys.exit(f"gmid: ngspice failed on the cell delays at {corner}")
        path = folder / "delays.dat"
        values = path.read_text().split() if path.is_file() else []
        try:
            delays = [float(value) for value in values]
        except ValueError:
            sys.exit(f"gmid: unreadable cell delays at {corner}: {' '.join(values)}")
        if len(delays) != 2 * len(DELAY_CELLS):
            sys.exit(f"gmid: {len(delays)} cell delays at {corner}, expected {2 * len(DELAY_CELLS)}")

    with open(out / f"delay_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "load", "input_rise_ps", "input_fall_ps"])
        for index, kind in enumerate(DELAY_CELLS):
            writer.writerow([kind, f"2 x {DELAY_LOAD}", f"{delays[2 * index] * 1e12:.1f}",
                             f"{delays[2 * index + 1] * 1e12:.1f}"])


def read_data(path, expected_rows):
    if not path.is_file():
        sys.exit(f"gmid: ngspice wrote no {path.name}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names, values = rows[0], [[float(x) for x in row] for row in rows[1:]]
    if len(values) != expected_rows or any(len(row) != len(names) for row in values):
        sys.exit(f"gmid: {path.name} has {len(values)} rows, expected {expected_rows}")
    return [dict(zip(names, row)) for row in values]


def run(corner, out):
    text, sizes = deck(corner)
    vdd = CORNERS[corner][2]
    low, high, step = PASS_LEVELS
    with tempfile.TemporaryDirectory(prefix=f"gmid_{corner}_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "tables.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "tables.sp"], cwd=folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
            sys.stderr.write(log)
            sys.exit(f"gmid: ngspice failed at {corner}")
        sweep = read_data(folder / "gmid.dat", math.floor(vdd / VGS_STEP + 1e-6) + 1)
        switch = read_data(folder / "ron.dat", math.floor((high - low) / step + 1e-6) + 1)

    with open(out / f"gmid_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "l_um", "vgs_v", "vds_v", "gm_id_per_v", "id_w_a_per_um",
                         "gds_w_s_per_um", "gm_gds", "ft_hz"])
        for index, (_, device, l) in enumerate(sizes):
            for row in sweep:
                gm, gds = row[f"gm_{index}"], row[f"gds_{index}"]
                cgg, current = row[f"cgg_{index}"], abs(row[f"id_{index}"])
                if current <= 0 or gds <= 0 or cgg <= 0:
                    continue
                writer.writerow([device, l, f"{row['v-sweep']:.4g}", f"{vdd / 2:.4g}",
                                 f"{gm / current:.4g}", f"{current / WIDTH:.4g}",
                                 f"{gds / WIDTH:.4g}", f"{gm / gds:.4g}",
                                 f"{gm / (2 * math.pi * cgg):.4g}"])

    with open(out / f"ron_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vpass_v"] + [f"{name}_ohm" for name in SWITCHES])
        for row in switch:
            writer.writerow([f"{row['v-sweep']:.4g}"]
                            + [f"{row[f'ron_{i}']:.5g}" for i in range(len(SWITCHES))])


def main():
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="Levels are magnitudes, so PMOS rows give VSG and VSD. Devices are 5 um wide "
               "and switches 1 um per device at the shortest length in the tables.")
    parser.add_argument("--out", default="build/tables", type=Path)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    args = parser.parse_args()
    if shutil.which("ngspice") is None:
        sys.exit("gmid: ngspice is not on PATH")
    kit_folder()
    args.out.mkdir(parents=True, exist_ok=True)
    for corner in args.corners:
        run(corner, args.out)
        run_delays(corner, args.out)
        print(f"gmid: {corner} written to {args.out}")


if __name__ == "__main__":
    main()
