#!/usr/bin/env python3
"""Wiring capacitance of the S nodes in the extracted dac_core, and the couplings between them."""

import argparse
import os
import sys
from itertools import combinations
from pathlib import Path

S_NODES = ("S1", "S2", "S3", "S4")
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
