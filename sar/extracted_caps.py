#!/usr/bin/env python3
"""Wiring capacitance of the S nodes in the extracted dac_core, the couplings between them, and the
phase couplings onto the summing-node side."""

import argparse
import os
import sys
from itertools import combinations
from pathlib import Path

S_NODES = ("S1", "S2", "S3", "S4")
PLATE_NODES = ("A", "X", "B", "T", "F", "U2", "U4")
PHASE_VICTIMS = ("A", "X", "B", "T")
SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
            ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))


class NetlistError(ValueError):
    pass


def spice_value(text):
    """A SPICE number such as 8.8e-15, 3f or 2.5fF, in farads."""
    lowered = text.lower()
    if lowered.startswith("c="):
        lowered = lowered[2:]
    number = lowered[:-1] if lowered.endswith("ff") else lowered
    for suffix, scale in SUFFIXES:
        if number.endswith(suffix):
            head = number[: -len(suffix)]
            try:
                return float(head) * scale
            except ValueError:
                break
    try:
        return float(number)
    except ValueError:
        raise NetlistError(f"not a capacitance: {text}") from None


def logical_lines(text):
    """Lines with their '+' continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_capacitors(path, cell="dac_core"):
    """Capacitors of the cell's subcircuit as (node, node, farads); flat netlists are read whole."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no netlist")
    lines = logical_lines(path.read_text())
    has_cell = any(line.lower().split()[:2] == [".subckt", cell.lower()] for line in lines)
    inside = not has_cell
    capacitors = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell.lower() if len(words) > 1 else False
            continue
        if keyword == ".ends":
            inside = not has_cell
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"{path}: capacitor line too short: {line}")
        capacitors.append((words[1], words[2], spice_value(words[3])))
    if not capacitors:
        raise NetlistError(f"{path}: no capacitors in {cell}")
    for node in S_NODES:
        if not any(node in (a, b) for a, b, _ in capacitors):
            raise NetlistError(f"{path}: no capacitor on {node}")
    return capacitors


def s_node_figures(capacitors):
    """Total wiring capacitance of each S node, in fF, and each S-to-S coupling."""
    totals = {node: 0.0 for node in S_NODES}
    couplings = {pair: 0.0 for pair in combinations(S_NODES, 2)}
    for a, b, farads in capacitors:
        if a == b:
            continue
        femto = farads * 1e15
        for node in S_NODES:
            if node in (a, b):
                totals[node] += femto
        pair = tuple(sorted((a, b)))
        if pair in couplings:
            couplings[pair] += femto
    return totals, couplings


def plate_figures(capacitors):
    """Wiring of the nodes on the summing side, and for A, X, B and T the largest coupling from
    a phase line and the largest difference between a phase and its complement, in fF. A phase is
    any net whose complement (name_B) is in the netlist too."""
    nets = {node for a, b, _ in capacitors for node in (a, b)}
    phases = {net for net in nets if f"{net}_B" in nets}
    phases |= {f"{net}_B" for net in phases}
    totals, pairs = {}, {}
    for a, b, farads in capacitors:
        if a == b:
            continue
        femto = farads * 1e15
        for node, other in ((a, b), (b, a)):
            if node in PLATE_NODES:
                totals[node] = totals.get(node, 0.0) + femto
                pairs[(node, other)] = pairs.get((node, other), 0.0) + femto
    result = {f"{node.lower()}_ff": value for node, value in totals.items()}
    for node in PHASE_VICTIMS:
        if node not in totals:
            continue
        coupling = [pairs.get((node, phase), 0.0) for phase in phases]
        imbalance = [abs(pairs.get((node, phase), 0.0) - pairs.get((node, f"{phase}_B"), 0.0))
                     for phase in phases if not phase.endswith("_B")]
        result[f"{node.lower()}_phase_max_ff"] = max(coupling, default=0.0)
        result[f"{node.lower()}_phase_imbalance_ff"] = max(imbalance, default=0.0)
    return result


def figures(capacitors):
    totals, couplings = s_node_figures(capacitors)
    result = {f"{node.lower()}_ff": value for node, value in totals.items()}
    for (a, b), value in couplings.items():
        result[f"{a.lower()}_{b.lower()}_ff"] = value
    mean = sum(totals.values()) / len(totals)
    result["s_spread_pct"] = 100 * (max(totals.values()) - min(totals.values())) / mean
    result["s12_mismatch_ff"] = abs(totals["S1"] - totals["S2"])
    result["s34_mismatch_ff"] = abs(totals["S3"] - totals["S4"])
    result["s_coupling_max_ff"] = max(couplings.values())
    result.update(plate_figures(capacitors))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="dac_core")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("extracted_caps: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        values = figures(read_capacitors(args.netlist, args.cell))
    except NetlistError as error:
        print(f"extracted_caps: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
