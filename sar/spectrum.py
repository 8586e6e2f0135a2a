#!/usr/bin/env python3
"""SNDR, ENOB and largest spur of a coherently sampled sine, from one code per line."""

import argparse
import math
import numbers
import re
import sys
from pathlib import Path

import numpy as np

MIN_SAMPLES = 64
CODE_PATTERN = re.compile(r"\d+")


class SpectrumError(ValueError):
    pass


def check_record(samples, cycles):
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("samples must be numbers") from None
    if samples.ndim != 1:
        raise SpectrumError(f"expected one record of samples, got shape {samples.shape}")
    length = len(samples)
    if length < MIN_SAMPLES:
        raise SpectrumError(f"{length} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("record holds a value that is not finite")
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral):
        raise SpectrumError(f"cycles must be a whole number, got {cycles!r}")
    if not 1 <= cycles < length / 2:
        raise SpectrumError(f"cycles {cycles} outside 1 to {math.ceil(length / 2) - 1} for {length} samples")
    if math.gcd(int(cycles), length) != 1:
        raise SpectrumError(f"cycles {cycles} and {length} samples share a factor, so the sine is not coherent")
    if np.ptp(samples) == 0:
        raise SpectrumError("record is constant")
    return samples


def one_sided_power(samples):
    """Power per bin from DC to Nyquist, each bin holding its mirror."""
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:] *= 2
    if len(samples) % 2 == 0:
        power[-1] /= 2
    power[0] = 0
    return power


def figures(samples, cycles):
    """sndr_db, enob and spur_dbc of a record holding `cycles` periods of the sine."""
    power = one_sided_power(check_record(samples, cycles))
    signal = power[cycles]
    rest = power.sum() - signal
    others = np.delete(power[1:], cycles - 1)
    if signal == 0:
        raise SpectrumError(f"no power at bin {cycles}")
    if rest <= 0:
        raise SpectrumError("no noise or distortion at all, which no converter gives")
    sndr = 10 * math.log10(signal / rest)
    return {"sndr_db": sndr, "enob": (sndr - 1.76) / 6.02, "spur_dbc": 10 * math.log10(others.max() / signal)}


def sndr_db(codes, cycles):
    return figures(codes, cycles)["sndr_db"]


def read_codes(path):
    """Codes 0 to 255, one per line; blank lines and '#' comments are skipped."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no code file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise SpectrumError(f"{path}: not a text file") from None
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        field = line.split("#", 1)[0].strip()
        if not field:
            continue
        if not CODE_PATTERN.fullmatch(field):
            raise SpectrumError(f"{path}:{number}: expected one whole code, got {line.strip()!r}")
        code = int(field)
        if code > 255:
            raise SpectrumError(f"{path}:{number}: code {code} outside 0 to 255")
        codes.append(code)
    if not codes:
        raise SpectrumError(f"{path}: no codes")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="code file, one code a line")
    parser.add_argument("--cycles", type=int, required=True, help="sine periods in the record")
    args = parser.parse_args(argv)
    try:
        codes = read_codes(args.codes)
        values = figures(codes, args.cycles)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"samples = {len(codes)}")
    print(f"sndr_db = {values['sndr_db']:.2f}")
    print(f"enob = {values['enob']:.3f}")
    print(f"spur_dbc = {values['spur_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
