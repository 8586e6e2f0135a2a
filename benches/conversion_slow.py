#!/usr/bin/env python3
"""Slow-mode nine-level testbench of sar_adc at one corner: the nine levels as two decks beside
each other, and the code error over all nine."""

import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from sar.deck_runs import BenchError, nine_level_figures, run_decks  # noqa: E402
from sar.linearity import CodeFileError  # noqa: E402

BENCHES = ROOT / "benches"
# One deck with all nine levels took 14.8 minutes with eight runs on the machine, against the
# plan's 15 a run; each part takes about two thirds of that.
DECKS = {
    "levels_1": BENCHES / "conversion_slow_part1.sp",
    "levels_2": BENCHES / "conversion_slow_part2.sp",
}


def main():
    out = Path(os.environ["SIGNOFF_DIR"])
    folders = run_decks(DECKS, out, len(DECKS))
    figures, codes = nine_level_figures([folders[name] for name in DECKS])
    for level, code in codes.items():
        print(f"code_{level} = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, CodeFileError, OSError, KeyError, ValueError) as error:
        print(f"conversion_slow: {error}", file=sys.stderr)
        sys.exit(1)
