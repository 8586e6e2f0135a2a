#!/usr/bin/env python3
"""Accumulated kT/C noise of the charge-sharing DAC, clock by clock."""

import argparse
import math
import numbers
import sys

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
UNIT_CAP = 100e-15


class NoiseError(ValueError):
    pass


def check_clock(clock):
    if isinstance(clock, bool) or not isinstance(clock, numbers.Integral):
        raise NoiseError(f"clock must be a whole number, got {clock!r}")
    if clock < 1:
        raise NoiseError(f"clock must be 1 or more, got {clock}")
    return int(clock)


def transfer_noise(clock):
    """Noise on the transfer unit after the share of this clock, in kT/C."""
    clock = check_clock(clock)
    noise = 1.0
    for _ in range(clock - 1):
        noise = noise / 2 + 1
    return noise


def noise_increment(clock):
    """Noise added in this clock, in kT/C: the sampling at clock 1, an integration after it."""
    clock = check_clock(clock)
    if clock == 1:
        return 1.0

    # integrator gain of one half on the transfer unit, and 1/4 for the switch and OTA with 2 gm Ron >> 1
    return transfer_noise(clock) / 4 + 1 / 4


def sharing_noise(clock):
    """Total noise at the end of this clock, sampling included, in kT/C."""
    clock = check_clock(clock)
    return sum(noise_increment(step) for step in range(1, clock + 1))


def kt_over_c(capacitance_f, temperature_c):
    capacitance_f = float(capacitance_f)
    temperature_c = float(temperature_c)
    if not math.isfinite(capacitance_f) or capacitance_f <= 0:
        raise NoiseError(f"capacitance must be positive, got {capacitance_f} F")
    if not math.isfinite(temperature_c) or temperature_c < -ZERO_CELSIUS:
        raise NoiseError(f"temperature {temperature_c} C is below absolute zero")
    return BOLTZMANN * (temperature_c + ZERO_CELSIUS) / capacitance_f


def sharing_noise_v(clock, capacitance_f=UNIT_CAP, temperature_c=27.0):
    """Total noise at the end of this clock in volts rms, for unit capacitance C."""
    return math.sqrt(sharing_noise(clock) * kt_over_c(capacitance_f, temperature_c))


def increment_sigma_v(clock, capacitance_f=UNIT_CAP, temperature_c=27.0):
    """Noise added in this clock in volts rms, for unit capacitance C."""
    return math.sqrt(noise_increment(clock) * kt_over_c(capacitance_f, temperature_c))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clocks", type=int, default=8)
    parser.add_argument("--cap", type=float, default=UNIT_CAP, help="unit capacitance in F")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    args = parser.parse_args(argv)
    try:
        rows = [(clock, sharing_noise(clock), increment_sigma_v(clock, args.cap, args.temp),
                 sharing_noise_v(clock, args.cap, args.temp)) for clock in range(1, args.clocks + 1)]
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    if not rows:
        print("noise: no clocks to list", file=sys.stderr)
        return 1
    print("clock  total_ktc  added_uv  total_uv")
    for clock, total, added, volts in rows:
        print(f"{clock:5d}  {total:9.6f}  {1e6 * added:8.2f}  {1e6 * volts:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
