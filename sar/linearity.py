#!/usr/bin/env python3
"""Nine-level linearity figure of sar_adc: largest code error against the least-squares line."""

import argparse
import os
import sys
from pathlib import Path

# centres of these codes are the nine test levels
LEVELS = (12, 41, 70, 99, 128, 157, 186, 215, 244)


class CodeFileError(ValueError):
    pass


def max_error_lsb(levels, codes):
    """Largest distance, in LSB, of a code from the least-squares line through all points."""
    if len(levels) != len(codes):
        raise ValueError(f"{len(levels)} levels but {len(codes)} codes")
    if len(levels) < 3:
        raise ValueError("at least three levels are needed for a line and a residue")
    count = len(levels)
    mean_level = sum(levels) / count
    mean_code = sum(codes) / count
    spread = sum((level - mean_level) ** 2 for level in levels)
    if spread == 0:
        raise ValueError("all levels are equal")
    slope = sum((level - mean_level) * (code - mean_code) for level, code in zip(levels, codes)) / spread
    return max(abs(code - mean_code - slope * (level - mean_level)) for level, code in zip(levels, codes))


def read_codes(path, expected=LEVELS):
    """Read 'level code' lines, one per level, and return them in level order."""
    path = Path(path)
    if not path.is_file():
        raise CodeFileError(f"{path}: no code file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            level, code = (float(field) for field in fields)
        except ValueError:
            raise CodeFileError(f"{path}:{number}: expected 'level code', got {line.strip()!r}") from None
        if level != int(level) or code != int(code):
            raise CodeFileError(f"{path}:{number}: level and code must be whole numbers")
        level, code = int(level), int(code)
        if level not in expected:
            raise CodeFileError(f"{path}:{number}: {level} is not one of the test levels")
        if not 0 <= code <= 255:
            raise CodeFileError(f"{path}:{number}: code {code} outside 0 to 255")
        if level in found:
            raise CodeFileError(f"{path}:{number}: level {level} given twice")
        found[level] = code
    missing = [level for level in expected if level not in found]
    if missing:
        raise CodeFileError(f"{path}: no code for level {', '.join(map(str, missing))}")
    levels = sorted(found)
    return levels, [found[level] for level in levels]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", nargs="?", help="code file, default $SIGNOFF_DIR/codes.txt")
    args = parser.parse_args(argv)
    path = args.codes
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("no code file given and SIGNOFF_DIR is not set")
        path = Path(os.environ["SIGNOFF_DIR"]) / "codes.txt"
    try:
        levels, codes = read_codes(path)
    except CodeFileError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for level, code in zip(levels, codes):
        print(f"code_{level} = {code}")
    print(f"max_error_lsb = {max_error_lsb(levels, codes):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
