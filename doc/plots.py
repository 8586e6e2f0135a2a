#!/usr/bin/env python3
"""Datasheet plots of sar_adc from the run folders of `signoff run` (make plots)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sar import spectrum  # noqa: E402
from sar.linearity import read_codes  # noqa: E402

CORNERS = ("slow_cold", "tt", "fast_hot")
SINE_CYCLES = 83


def need(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run make check first")
    return path


def columns(path):
    """wrdata output: a time or frequency column before every vector."""
    data = np.loadtxt(need(path))
    return data[:, 0], data[:, 1::2]


def nine_levels(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        run = spec / "conversion_fast" / corner
        levels, codes = read_codes(need(run / "nine_levels" / "codes.txt"))
        slope, intercept = np.polyfit(levels, codes, 1)
        errors = np.array(codes) - (slope * np.array(levels) + intercept)
        axes.plot(levels, errors, "o-", label=corner)
    axes.axhline(1.5, color="grey", linestyle="--")
    axes.axhline(-1.5, color="grey", linestyle="--")
    axes.set_xlabel("level (code centre)")
    axes.set_ylabel("code - line (LSB)")
    axes.set_title("Nine levels, fast mode, extracted core")
    axes.legend(fontsize=8)
    save(figure, out / "nine_levels.png")


def settling(spec, out):
    time, values = columns(spec / "settling" / "slow_cold" / "settling_wave.txt")
    # the first integration of the second conversion starts at 13.5 us (1 us clock)
    start = 13.45e-6
    window = (time > start) & (time < start + 0.15e-6)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(1e9 * (time[window] - start), values[window, 0], label="D7 = 1 (U4)")
    axes.plot(1e9 * (time[window] - start), values[window, 1], label="D7 = 0 (U2)")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("Vo (V)")
    axes.set_title("First integration, fast bias, ss, 1.62 V, -40 C, extracted core")
    axes.legend(fontsize=8)
    save(figure, out / "settling.png")


def loop_gain(spec, out):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for corner in CORNERS:
        frequency, values = columns(spec / "stability" / corner / "loop_gain_fast.txt")
        gain_axes.semilogx(frequency, 20 * np.log10(values[:, 0]), label=corner)
        phase_axes.semilogx(frequency, values[:, 1], label=corner)
    gain_axes.axhline(0, color="grey", linestyle="--")
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.set_title("OTA loop, integrate configuration, fast bias")
    gain_axes.legend(fontsize=8)
    phase_axes.axhline(55, color="grey", linestyle="--")
    phase_axes.set_ylabel("phase + 180 (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    save(figure, out / "loop_gain.png")


def model_spectrum(spec, out, corner):
    sine = spec / "conversion_fast" / corner / "sine"
    codes = np.array(spectrum.read_codes(need(sine / "codes.txt")))
    power = spectrum.one_sided_power(codes.astype(float))
    result = spectrum.figures(codes, SINE_CYCLES)
    bins = np.arange(len(power)) / len(codes)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(bins[1:], 10 * np.log10(power[1:] / power[SINE_CYCLES]), linewidth=0.8)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("dBc")
    axes.set_ylim(-110, 5)
    axes.set_title(f"Model, {len(codes)} samples at {corner}: SNDR {result['sndr_db']:.1f} dB")
    save(figure, out / "model_spectrum.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = path.stat().st_size
    if size > 150_000:
        sys.exit(f"plots: {path} is {size} bytes, over 150 kB")
    print(f"{path}: {size} bytes")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/sar_adc/spec", help="spec folder of the run")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--model-corner", default="fast_hot")
    args = parser.parse_args(argv)
    spec, out = Path(args.runs), Path(args.out)
    nine_levels(spec, out)
    settling(spec, out)
    loop_gain(spec, out)
    model_spectrum(spec, out, args.model_corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
