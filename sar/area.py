#!/usr/bin/env python3
"""Area estimate of a schematic block from its devices, for the blocks that are not drawn."""

import argparse
import re
import sys
from pathlib import Path

# Each MOS takes its channel with a contacted diffusion (0.29 um) on both sides and a poly
# resistor its body with two 0.5 um heads, and wiring, spacing and wells are taken as three
# times that on top. A MIM takes its plate with the 0.14 um met3 enclosure and nothing more,
# because it sits above the devices. Kit cells are placed at 70 % utilisation.
DIFFUSION_UM = 0.29
MIM_ENCLOSURE_UM = 0.14
RESISTOR_HEAD_UM = 0.5
WIRING_FACTOR = 4.0
CELL_UTILISATION = 0.7

CELL = re.compile(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)')
AREA = re.compile(r"^\s*area\s*:\s*([\d.]+)\s*;")


class AreaError(ValueError):
    pass


def parameters(fields):
    values = {}
    for field in fields:
        if "=" in field:
            name, value = field.split("=", 1)
            try:
                values[name.lower()] = float(value)
            except ValueError:
                raise AreaError(f"parameter {field!r} is not a number") from None
    return values


def device_area(line, cell_areas, blocks=()):
    """Area in um2 of one instance line, or None for a line that places no device of its own."""
    fields = line.split()
    if not fields or not fields[0][:1].lower() == "x":
        return None
    model = next((field for field in reversed(fields) if "=" not in field), "")
    if model in blocks:
        return None
    values = parameters(fields)
    if "fet" in model:
        if "w" not in values or "l" not in values:
            raise AreaError(f"{fields[0]}: no w or l")
        return values["w"] * (values["l"] + 2 * DIFFUSION_UM)
    if "cap_mim" in model:
        return (values["w"] + 2 * MIM_ENCLOSURE_UM) * (values["l"] + 2 * MIM_ENCLOSURE_UM)
    if "res_" in model:
        width = re.search(r"_(\d+)p(\d+)$", model)
        if width is None or "l" not in values:
            raise AreaError(f"{fields[0]}: no width in {model!r} or no l")
        return float(f"{width.group(1)}.{width.group(2)}") * (values["l"] + 2 * RESISTOR_HEAD_UM)
    if model in cell_areas:
        return cell_areas[model]
    raise AreaError(f"{fields[0]}: no area known for {model!r}")


def block_area(netlist, cell_areas, blocks=()):
    """Estimated area in um2 of the devices of every subcircuit in a netlist. Instances of the
    netlist's own subcircuits and of the named blocks are left out."""
    text = Path(netlist).read_text().replace("\n+", " ")
    blocks = set(blocks) | set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I))
    devices = plates = cells = 0.0
    count = 0
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        area = device_area(line, cell_areas, blocks)
        if area is None:
            continue
        count += 1
        model = next(field for field in reversed(line.split()) if "=" not in field)
        if model in cell_areas:
            cells += area
        elif "cap_mim" in model:
            plates += area
        else:
            devices += area
    if count == 0:
        raise AreaError(f"{netlist}: no devices")
    return WIRING_FACTOR * devices + plates + cells / CELL_UTILISATION


def liberty_areas(path):
    """Area of every cell of a Liberty file, from the first area attribute after its header."""
    areas = {}
    cell = None
    for line in Path(path).read_text().splitlines():
        header = CELL.match(line)
        if header:
            cell = header.group(1)
            continue
        area = AREA.match(line)
        if area and cell is not None and cell not in areas:
            areas[cell] = float(area.group(1))
    if not areas:
        raise AreaError(f"{path}: no cell areas")
    return areas


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--blocks", default="", help="comma-separated subcircuits counted elsewhere")
    args = parser.parse_args(argv)
    blocks = [name for name in args.blocks.split(",") if name]
    try:
        areas = liberty_areas(args.liberty)
        for netlist in args.netlists:
            print(f"{Path(netlist).stem}_um2 = {block_area(netlist, areas, blocks):.0f}")
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
