import itertools
import math

import numpy as np
import pytest

from sar.mismatch import (NOMINAL, VCM, MismatchError, chain_residue, convert, deviation_bound,
                          draw_capacitors, integration_moves, main, mismatch_bound, monte_carlo,
                          worst_error)

LSB = 1 / 256


def pattern(alpha):
    half = 1 - alpha / math.sqrt(2)
    return (1 - alpha, 1 + alpha, 1 - alpha, 1 + alpha, half, half)


def all_codes(bits):
    return [list(code) for code in itertools.product((0, 1), repeat=bits - 1)]


def brute_worst(capacitors, bits):
    ideal = {tuple(code): chain_residue(NOMINAL, code) for code in all_codes(bits)}
    return max(((chain_residue(capacitors, code) - ideal[tuple(code)], code) for code in all_codes(bits)),
               key=lambda pair: abs(pair[0]))


def test_bound_values():
    assert mismatch_bound() == pytest.approx(0.6768, abs=0.002)
    assert mismatch_bound() == pytest.approx(mismatch_bound(60), abs=1e-12)
    assert mismatch_bound(8) == pytest.approx(0.6522, abs=5e-4)
    assert mismatch_bound(2) == pytest.approx((1 + 1 / math.sqrt(2)) / 4, abs=1e-12)
    assert deviation_bound(8) == pytest.approx(129 / 128, abs=1e-12)
    assert deviation_bound() == pytest.approx(deviation_bound(60), abs=1e-12)


def test_nominal_halving():
    moves = integration_moves(NOMINAL, 8)
    assert [move_p for move_p, _ in moves] == pytest.approx([2.0 ** -(step + 1) for step in range(1, 8)])
    assert [move_n for _, move_n in moves] == pytest.approx([-(2.0 ** -(step + 1)) for step in range(1, 8)])
    assert chain_residue(NOMINAL, [0] * 7) == pytest.approx(0.5 - LSB, abs=1e-15)
    assert chain_residue(NOMINAL, [1] * 7, vin=VCM + 0.25) == pytest.approx(-0.25 + LSB, abs=1e-15)


def test_nominal_conversion_is_an_ideal_quantiser():
    for code in range(256):
        for fraction in (0.02, 0.5, 0.98):
            assert convert(VCM - 0.5 + (code + fraction) * LSB) == code


def test_hand_worked_chain_with_unequal_pairs():
    # P: C1 = 1, C2 = 2; N nominal; Cint = 2. B = 1 lowers by 1/4, pair P shares to 1/6 and
    # then raises by 2 * (1/6) / 2.
    capacitors = (1, 2, 1, 1, 1, 1)
    assert chain_residue(capacitors, [1, 0]) == pytest.approx(-1 / 12, abs=1e-15)
    assert chain_residue(capacitors, [0, 1]) == pytest.approx(0.5 - 1 / 8, abs=1e-15)
    assert chain_residue(capacitors, [0, 0]) == pytest.approx(0.5 + 1 / 6, abs=1e-15)

    # swapping the pairs mirrors the residue
    mirrored = (1, 1, 1, 2, 1, 1)
    assert chain_residue(mirrored, [0, 1]) == pytest.approx(1 / 12, abs=1e-15)


def test_factor_of_two_and_holding_charge_are_caught():
    # Cint = C would give 1/2 and the holding unit's charge 1/4 on the first step
    assert chain_residue((3, 1, 1, 1, 1, 1), [0, 0]) == pytest.approx(0.25 + 3 / 16, abs=1e-15)
    assert chain_residue((1, 1, 1, 1, 0.5, 0.5), [0]) == pytest.approx(0.5, abs=1e-15)
    assert chain_residue((1, 1, 1, 1, 1, 1), [0]) == pytest.approx(0.25, abs=1e-15)


def test_zero_mismatch_gives_zero_error_for_every_code():
    assert pattern(0.0) == NOMINAL
    for code in all_codes(8):
        ideal = 0.2 + sum((1 - 2 * bit) / 2 ** (step + 2) for step, bit in enumerate(code))
        assert chain_residue(pattern(0.0), code, vin=VCM + 0.2) == pytest.approx(ideal, abs=1e-15)
    assert brute_worst(NOMINAL, 8)[0] == 0
    assert worst_error(NOMINAL, 8)[0] == 0
    _, errors = monte_carlo(0.0, 5, bits=8)
    assert list(errors) == [0] * 5


def test_error_does_not_depend_on_the_input():
    capacitors = pattern(0.01)
    code = [0, 1, 1, 0, 1, 0, 1]
    first = chain_residue(capacitors, code, vin=0.5) - chain_residue(NOMINAL, code, vin=0.5)
    second = chain_residue(capacitors, code, vin=1.3) - chain_residue(NOMINAL, code, vin=1.3)
    assert first == pytest.approx(second, abs=1e-15)


@pytest.mark.parametrize("alpha, code", [(1e-3, [0, 0, 1, 1, 1, 1, 1]), (-1e-3, [1, 1, 0, 0, 0, 0, 0])])
def test_worst_case_pattern(alpha, code):
    error, decisions = worst_error(pattern(alpha), 8)
    assert decisions == code
    assert error > 0
    assert abs(error) / abs(alpha) == pytest.approx(mismatch_bound(8), rel=1e-3)


def test_worst_error_matches_every_code_in_both_orders():
    rng = np.random.default_rng(5)
    for _ in range(4):
        capacitors = 1 + rng.normal(0, 0.01, 6)
        error, decisions = worst_error(capacitors, 8)
        brute_error, brute_code = brute_worst(capacitors, 8)
        assert error == pytest.approx(brute_error, abs=1e-15)
        assert decisions == brute_code

        # pairs swapped: same size, opposite sign and complementary code
        swapped = (capacitors[2], capacitors[3], capacitors[0], capacitors[1], capacitors[4], capacitors[5])
        swapped_error, swapped_decisions = worst_error(swapped, 8)
        assert swapped_error == pytest.approx(-error, abs=1e-15)
        assert swapped_decisions == [1 - bit for bit in decisions]


def test_deviation_bound_is_the_worst_corner():
    deviation = 1e-6
    worst = max(abs(worst_error(1 + deviation * np.array(signs), 8)[0])
                for signs in itertools.product((-1, 1), repeat=6))
    assert worst / deviation == pytest.approx(deviation_bound(8), rel=1e-4)


def test_pattern_monte_carlo_shows_the_bound():
    capacitors, errors = monte_carlo(1e-3, 300, bits=24, seed=3, pattern=True)
    alpha = capacitors[:, 1] - 1
    assert np.mean(errors / np.abs(alpha)) == pytest.approx(0.6768, rel=0.01)


def test_independent_draws_against_both_bounds():
    sigma = 1e-3
    capacitors, errors = monte_carlo(sigma, 400, bits=8, seed=4)
    largest = np.abs(capacitors - 1).max(axis=1)

    # every draw stays within the corner bound
    assert np.all(errors <= 1.01 * deviation_bound(8) * largest)

    # eq. 17 is no limit on one draw, but close to the rms of the worst error
    assert np.count_nonzero(errors > mismatch_bound(8) * largest) > 0
    assert np.count_nonzero(errors > mismatch_bound(8) * sigma) > 0.2 * len(errors)
    assert math.sqrt(np.mean(errors ** 2)) / sigma == pytest.approx(mismatch_bound(8), rel=0.1)


def test_fixed_seed_repeats():
    first = draw_capacitors(1e-3, 10, seed=9)
    assert np.array_equal(first, draw_capacitors(1e-3, 10, seed=9))
    assert not np.array_equal(first, draw_capacitors(1e-3, 10, seed=10))


def test_bad_input_fails():
    with pytest.raises(MismatchError, match="sigma must be zero or more"):
        monte_carlo(-1e-3, 10)
    with pytest.raises(MismatchError, match="bits must be"):
        mismatch_bound(1)
    with pytest.raises(MismatchError, match="bits must be"):
        worst_error(NOMINAL, 1)
    with pytest.raises(MismatchError, match="capacitances must be positive"):
        worst_error((1, 0, 1, 1, 1, 1))
    with pytest.raises(MismatchError, match="capacitances must be positive"):
        chain_residue((1, 1, 1, 1, -1, 1), [0])
    with pytest.raises(MismatchError, match="two Cint halves"):
        chain_residue((1, 1, 1, 1, 2), [0])
    with pytest.raises(MismatchError, match="decisions"):
        chain_residue(NOMINAL, [0, 2])
    with pytest.raises(MismatchError, match="draws"):
        monte_carlo(1e-3, 0)


def test_command(capsys):
    assert main(["--draws", "50"]) == 0
    out = capsys.readouterr().out
    assert "mismatch_bound = 0.6522" in out
    assert "deviation_bound = 1.0078" in out


def test_command_fails_on_bad_input(capsys):
    assert main(["--sigma", "-1"]) == 1
    assert main(["--bits", "1"]) == 1
    assert "worst_rms_lsb" not in capsys.readouterr().out
