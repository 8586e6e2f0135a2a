#!/usr/bin/env python3
"""Linearity of sar_adc: the nine-level code error, and the converter that a halving chain gives."""

import argparse
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

# centres of these codes are the nine test levels
LEVELS = (12, 41, 70, 99, 128, 157, 186, 215, 244)

BITS = 8
CODES = 2 ** BITS
# Cint is two units, so an integration moves Vo by half the unit's level
UNIT_PER_CINT = 0.5


class CodeFileError(ValueError):
    pass


class ChainError(ValueError):
    pass


class HalvingChain(NamedTuple):
    """Levels of the S plates relative to VCM, in volts.

    precharge holds S1 to S4 as the first share starts. kept holds the levels that S2 and S4 keep
    after a reset, as (S2 selected, S2 idle, S4 selected, S4 idle). shares holds, for the first
    share and the share after each of the first BITS - 2 integrations, how far S1, S2, S3 and S4
    end from the mean of the two plates of their pair before that share. drifts holds how far
    the floating S1 and S3 move during each of those integrations.
    """
    precharge: tuple
    kept: tuple
    shares: tuple
    drifts: tuple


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


def ideal_chain(vref=1.0):
    return HalvingChain((vref / 2, vref / 2, -vref / 2, -vref / 2), (0.0,) * 4,
                        ((0.0,) * 4,) * (BITS - 1), ((0.0,) * 2,) * (BITS - 2))


def _values(name, values, count):
    try:
        values = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise ChainError(f"{name} must be numbers, got {values!r}") from None
    if len(values) != count:
        raise ChainError(f"{name} needs {count} values, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ChainError(f"{name} must be finite, got {values}")
    return values


def _sequence(name, unit, values, count):
    try:
        values = tuple(values)
    except TypeError:
        raise ChainError(f"{name} must be a sequence, got {values!r}") from None
    if len(values) != count:
        raise ChainError(f"{name} needs {count} {unit}, got {len(values)}")
    return values


def check_chain(chain):
    precharge = _values("precharge", chain.precharge, 4)
    kept = _values("kept", chain.kept, 4)
    shares = _sequence("shares", "shares", chain.shares, BITS - 1)
    shares = tuple(_values(f"share {index}", share, 4) for index, share in enumerate(shares))
    drifts = _sequence("drifts", "integrations", chain.drifts, BITS - 2)
    drifts = tuple(_values(f"drift {index + 1}", drift, 2) for index, drift in enumerate(drifts))
    if not precharge[0] + precharge[1] > 0 > precharge[2] + precharge[3]:
        raise ChainError(f"pair P must start above VCM and pair N below it, got {precharge}")
    return HalvingChain(precharge, kept, shares, drifts)


def _share(plates, deviation):
    mean_p = (plates[0] + plates[1]) / 2
    mean_n = (plates[2] + plates[3]) / 2
    return [mean_p + deviation[0], mean_p + deviation[1], mean_n + deviation[2], mean_n + deviation[3]]


def _integrate(chain, plates, share, decision):
    """Move of Vo and the plates after the integration and the share that follows it.

    Decision 1 takes U4 and decision 0 takes U2, as in the model."""
    selected_p, idle_p, selected_n, idle_n = chain.kept
    if decision:
        move = UNIT_PER_CINT * plates[3]
        plates = [plates[0], idle_p, plates[2], selected_n]
    else:
        move = UNIT_PER_CINT * plates[1]
        plates = [plates[0], selected_p, plates[2], idle_n]
    if share < len(chain.shares):
        drift_p, drift_n = chain.drifts[share - 1]
        plates = _share([plates[0] + drift_p, plates[1], plates[2] + drift_n, plates[3]], chain.shares[share])
    return move, plates


def chain_charges(chain, decisions):
    """Levels that S2 and S4 carry into each integration, for the given decisions."""
    chain = check_chain(chain)
    plates = _share(chain.precharge, chain.shares[0])
    charges = []
    for share, decision in enumerate(decisions, start=1):
        charges.append((plates[1], plates[3]))
        _, plates = _integrate(chain, plates, share, decision)
    return charges


def effective_levels(chain, decisions):
    """Level that each reset plate would need, shared exactly with its holding plate as the
    holding plate stood after the last share, to give what the share left, as
    (S2 level, S4 level, decision) for each integration that a share follows.

    It does not depend on when the levels between reset and share were read.
    """
    chain = check_chain(chain)
    plates = _share(chain.precharge, chain.shares[0])
    levels = []
    for share, decision in enumerate(decisions, start=1):
        if share >= len(chain.shares):
            break
        _, after = _integrate(chain, plates, share, decision)
        levels.append((2 * after[1] - plates[0], 2 * after[3] - plates[2], decision))
        plates = after
    return levels


def chain_offsets(chain):
    """Offset of Vo from VIN at each decision, for every prefix of earlier decisions."""
    chain = check_chain(chain)
    offsets = {}
    level = [((), 0.0, _share(chain.precharge, chain.shares[0]))]
    for step in range(BITS):
        following = []
        for prefix, offset, plates in level:
            offsets[prefix] = offset
            if step == BITS - 1:
                continue
            for decision in (0, 1):
                move, after = _integrate(chain, plates, step + 1, decision)
                following.append((prefix + (decision,), offset + move, after))
        level = following
    return offsets


def convert_chain(vin, chain, offsets=None):
    """Code for VIN given relative to VCM: each decision compares Vo with VCM."""
    if offsets is None:
        offsets = chain_offsets(chain)
    prefix = ()
    for _ in range(BITS):
        prefix += (int(vin + offsets[prefix] > 0),)
    return int("".join(map(str, prefix)), 2)


def chain_thresholds(chain):
    """Input, relative to VCM, at which the code first reaches 1 to 255."""
    offsets = chain_offsets(chain)
    edges = sorted({-offset for offset in offsets.values()})
    probes = [edges[0] - 1.0] + [(low + high) / 2 for low, high in zip(edges, edges[1:])] + [edges[-1] + 1.0]
    codes = [convert_chain(probe, chain, offsets) for probe in probes]
    thresholds = []
    for code in range(1, CODES):
        index = next((index for index, reached in enumerate(codes) if reached >= code), None)
        if index is None or index == 0:
            raise ChainError(f"code {code} is never reached from below")
        thresholds.append(edges[index - 1])
    return thresholds


def code_linearity(thresholds):
    """Largest |INL| and |DNL| in LSB, against the least-squares line through the thresholds."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (CODES - 1,):
        raise ChainError(f"expected {CODES - 1} thresholds, got {thresholds.size}")
    codes = np.arange(1, CODES)
    slope, intercept = np.polyfit(codes, thresholds, 1)
    if not slope > 0:
        raise ChainError("thresholds do not rise with the code")
    inl = (thresholds - slope * codes - intercept) / slope
    dnl = np.diff(thresholds) / slope - 1
    return float(np.abs(inl).max()), float(np.abs(dnl).max())


def halving_linearity(chain, vref=1.0):
    """Nine-level error, all-code INL and DNL in LSB of the converter that the chain describes."""
    if not math.isfinite(vref) or vref <= 0:
        raise ChainError(f"vref must be positive, got {vref}")
    lsb = vref / CODES
    offsets = chain_offsets(chain)
    codes = [convert_chain((level - CODES / 2 + 0.5) * lsb, chain, offsets) for level in LEVELS]
    inl, dnl = code_linearity(chain_thresholds(chain))
    nine_level = max_error_lsb(LEVELS, codes)
    return {"nine_level_lsb": nine_level, "inl_lsb": inl, "dnl_lsb": dnl,
            "in_situ_lsb": max(nine_level, inl, dnl)}


def read_codes(path, expected=LEVELS, complete=True):
    """Read 'level code' lines, one per level, and return them in level order. Every expected
    level must be there, or with complete=False at least one of them."""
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
    if missing and (complete or not found):
        raise CodeFileError(f"{path}: no code for level {', '.join(map(str, missing))}")
    levels = sorted(found)
    return levels, [found[level] for level in levels]


def run_file(parser, given, name, what):
    """The file given on the command line, or NAME in the signoff run folder."""
    if given is not None:
        return given
    if "SIGNOFF_DIR" not in os.environ:
        parser.error(f"no {what} given and SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"]) / name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", nargs="?", help="code file, default $SIGNOFF_DIR/codes.txt")
    args = parser.parse_args(argv)
    path = run_file(parser, args.codes, "codes.txt", "code file")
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
