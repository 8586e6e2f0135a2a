#!/usr/bin/env python3
"""Residue error of the halving chain under capacitor mismatch, by the exact charge chain."""

import argparse
import math
import numbers
import sys

import numpy as np

VREF = 1.0
VCM = 0.9
BITS = 8

# C1, C2 (pair P), C3, C4 (pair N) and the two halves of Cint, in units
NOMINAL = (1.0, 1.0, 1.0, 1.0, 1.0, 1.0)


class MismatchError(ValueError):
    pass


def check_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral) or bits < 2:
        raise MismatchError(f"bits must be a whole number of 2 or more, got {bits!r}")
    return int(bits)


def check_capacitors(capacitors):
    values = tuple(float(value) for value in capacitors)
    if len(values) != 6:
        raise MismatchError(f"expected C1, C2, C3, C4 and two Cint halves, got {len(values)} values")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MismatchError(f"capacitances must be positive, got {values}")
    return values


def mismatch_bound(bits=None):
    """Worst residue error |e|/Vref per unit of alpha = sigma_u/C_u (Section 3.2, eq. 17).

    Every unit sits one sigma off in the direction that hurts most: C2 = C4 = 1 + alpha,
    C1 = C3 = 1 - alpha and Cint = 2 (1 - alpha/sqrt(2)). To first order the error is then
    (1/2) sum over k = 1 .. N-1 of |k - 2 - 1/sqrt(2)| / 2^k times alpha, worst at code 0011...1
    or its complement. That is 0.6522 for 8 bits and 1/2 + sqrt(2)/8 = 0.6768 in the limit.
    It is a typical figure and not a limit on one draw. In 20000 independent draws of the six
    capacitors at 8 bits (monte_carlo, seed 1) the rms of the worst error came to 0.67 sigma,
    39 % of the draws exceeded 0.652 sigma and 3.5 % exceeded 0.652 times their own largest
    deviation. The hard limit for one draw is deviation_bound.
    """
    if bits is None:
        return 0.5 + math.sqrt(2) / 8
    bits = check_bits(bits)
    return 0.5 * sum(abs(step - 2 - 1 / math.sqrt(2)) / 2 ** step for step in range(1, bits))


def deviation_bound(bits=None):
    """Worst residue error |e|/Vref, to first order, per unit of the largest relative deviation
    of any of the six capacitors.

    It is reached with C1, C2 and C4 high and C3 and Cint low by the same amount (or all
    reversed), with pair P taken in the first four integrations and pair N from the sixth on.
    That gives (1/2) sum of max(2, k - 3) / 2^k, 129/128 for 8 bits and 33/32 in the limit.
    """
    if bits is None:
        return 33 / 32
    bits = check_bits(bits)
    return 0.5 * sum(max(2, step - 3) / 2 ** step for step in range(1, bits))


def integration_moves(capacitors=NOMINAL, bits=BITS, vref=VREF):
    """Move of the integrator output at each of the N-1 integrations, as (pair P, pair N)."""
    hold_p, transfer_p, hold_n, transfer_n, half_a, half_b = check_capacitors(capacitors)
    bits = check_bits(bits)
    cint = half_a + half_b

    # precharge, relative to VCM
    charge_p = hold_p * vref / 2
    charge_n = -hold_n * vref / 2
    volts_p, volts_n = vref / 2, -vref / 2

    moves = []
    for step in range(bits - 1):
        if step:
            # share with the transfer units, which were reset to VCM
            volts_p = charge_p / (hold_p + transfer_p)
            volts_n = charge_n / (hold_n + transfer_n)
            charge_p = hold_p * volts_p
            charge_n = hold_n * volts_n
        moves.append((transfer_p * volts_p / cint, transfer_n * volts_n / cint))
    return moves


def check_decisions(decisions):
    decisions = [int(bit) if bit in (0, 1) else None for bit in decisions]
    if not decisions or None in decisions:
        raise MismatchError("decisions must be a non-empty sequence of 0 and 1")
    return decisions


def chain_residue(capacitors, decisions, vin=VCM, vref=VREF):
    """Integrator output relative to VCM after one integration per decision (B = 1 takes pair N)."""
    decisions = check_decisions(decisions)
    moves = integration_moves(capacitors, len(decisions) + 1, vref)
    output = vin - VCM
    for decision, (move_p, move_n) in zip(decisions, moves):
        output += move_n if decision else move_p
    return output


def convert(vin, capacitors=NOMINAL, bits=BITS, vref=VREF):
    """Code of one conversion, the comparator deciding on the integrator output against VCM."""
    output = vin - VCM
    code = 0
    for move_p, move_n in integration_moves(capacitors, bits, vref):
        decision = int(output > 0)
        code = 2 * code + decision
        output += move_n if decision else move_p
    return 2 * code + int(output > 0)


def worst_error(capacitors, bits=BITS, vref=VREF):
    """Largest residue error against the ideal chain over every code, as (error, decisions)."""
    moves = integration_moves(capacitors, bits, vref)
    ideal = integration_moves(NOMINAL, bits, vref)

    # The pair voltages do not depend on the decisions, so each integration adds its own error
    # and the worst code can be picked integration by integration.
    errors = [(move_p - ideal_p, move_n - ideal_n) for (move_p, move_n), (ideal_p, ideal_n) in zip(moves, ideal)]
    high = sum(max(pair) for pair in errors)
    low = sum(min(pair) for pair in errors)
    if abs(high) >= abs(low):
        return high, [int(error_n > error_p) for error_p, error_n in errors]
    return low, [int(error_n < error_p) for error_p, error_n in errors]


def draw_capacitors(sigma, draws, seed=1, pattern=False):
    """Six capacitances per draw in units, each N(1, sigma). With pattern, one alpha per draw
    from N(0, sigma) sets the worst case of mismatch_bound instead."""
    if not math.isfinite(sigma) or sigma < 0:
        raise MismatchError(f"sigma must be zero or more, got {sigma}")
    if isinstance(draws, bool) or not isinstance(draws, numbers.Integral) or draws < 1:
        raise MismatchError(f"draws must be a whole number of 1 or more, got {draws!r}")
    rng = np.random.default_rng(seed)
    if not pattern:
        return 1 + rng.normal(0, sigma, (draws, 6))
    alpha = rng.normal(0, sigma, draws)
    half = 1 - alpha / math.sqrt(2)
    return np.column_stack([1 - alpha, 1 + alpha, 1 - alpha, 1 + alpha, half, half])


def monte_carlo(sigma, draws, bits=BITS, seed=1, pattern=False, vref=VREF):
    """Capacitors of every draw and the worst |e| of each, in volts."""
    capacitors = draw_capacitors(sigma, draws, seed, pattern)
    return capacitors, np.array([abs(worst_error(row, bits, vref)[0]) for row in capacitors])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sigma", type=float, default=1e-3, help="relative sigma of one unit")
    parser.add_argument("--draws", type=int, default=400)
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        _, errors = monte_carlo(args.sigma, args.draws, args.bits, args.seed)
        bound = mismatch_bound(args.bits)
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    lsb = VREF / 2 ** args.bits
    print(f"mismatch_bound = {bound:.4f}")
    print(f"deviation_bound = {deviation_bound(args.bits):.4f}")
    print(f"bound_lsb = {bound * args.sigma * VREF / lsb:.4f}")
    print(f"worst_rms_lsb = {math.sqrt(np.mean(errors ** 2)) / lsb:.4f}")
    print(f"worst_max_lsb = {errors.max() / lsb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
