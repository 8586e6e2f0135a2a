import pytest

from sar.linearity import LEVELS, CodeFileError, main, max_error_lsb, read_codes

CASES = "tests/cases"


def bow(levels, size):
    # parabola that is zero at the outer levels and size at the centre
    centre = (levels[0] + levels[-1]) / 2
    half_span = (levels[-1] - levels[0]) / 2
    return [size * (1 - ((level - centre) / half_span) ** 2) for level in levels]


def test_gain_and_offset_error_alone_give_zero():
    codes = [1.01 * level + 3.0 for level in LEVELS]
    assert max_error_lsb(LEVELS, codes) == pytest.approx(0, abs=1e-9)


def test_rounding_of_an_ideal_converter_stays_within_half_an_lsb():
    codes = [int(1.01 * (level + 0.5)) for level in LEVELS]
    assert max_error_lsb(LEVELS, codes) == pytest.approx(0.4944, abs=1e-4)


def test_bow_of_known_size():
    # For nine equally spaced points the least-squares line is flat, 7/12 of the bow above the
    # ends and 5/12 below the centre, so the largest residue is 7/12 of the bow.
    codes = [level + error for level, error in zip(LEVELS, bow(LEVELS, 1.2))]
    assert max_error_lsb(LEVELS, codes) == pytest.approx(0.7, abs=1e-9)


def test_bow_sign_does_not_matter():
    codes = [level - error for level, error in zip(LEVELS, bow(LEVELS, 1.2))]
    assert max_error_lsb(LEVELS, codes) == pytest.approx(0.7, abs=1e-9)


def test_order_of_levels_does_not_matter():
    codes = [level + error for level, error in zip(LEVELS, bow(LEVELS, 2.0))]
    forward = max_error_lsb(list(LEVELS), codes)
    backward = max_error_lsb(list(reversed(LEVELS)), list(reversed(codes)))
    assert forward == pytest.approx(backward, abs=1e-12)
    assert forward == pytest.approx(7 / 6, abs=1e-9)


def test_one_code_off_by_two():
    codes = list(LEVELS)
    codes[4] += 2
    assert max_error_lsb(LEVELS, codes) == pytest.approx(2 * 8 / 9, abs=1e-9)


def test_stuck_low_bits_fail_the_limit():
    levels, codes = read_codes(f"{CASES}/codes_low_bits_stuck.txt")
    assert max_error_lsb(levels, codes) == pytest.approx(1.7333, abs=1e-4)
    assert max_error_lsb(levels, [code + 3 for code in codes]) == pytest.approx(1.7333, abs=1e-4)


def test_file_in_any_order_reads_back_sorted():
    levels, codes = read_codes(f"{CASES}/codes_exact_descending.txt")
    assert levels == list(LEVELS)
    assert codes == list(LEVELS)
    assert max_error_lsb(levels, codes) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("name, message", [
    ("codes_missing_level.txt", "no code for level 157"),
    ("codes_garbled.txt", "expected 'level code'"),
    ("codes_not_a_code.txt", "whole numbers"),
    ("no_such_file.txt", "no code file"),
])
def test_bad_code_files_fail(name, message):
    with pytest.raises(CodeFileError, match=message):
        read_codes(f"{CASES}/{name}")


def test_command_fails_on_bad_file_and_prints_nothing(capsys):
    assert main([f"{CASES}/codes_garbled.txt"]) == 1
    assert "max_error_lsb" not in capsys.readouterr().out


def test_command_prints_the_figure(capsys):
    assert main([f"{CASES}/codes_low_bits_stuck.txt"]) == 0
    assert "max_error_lsb = 1.7333" in capsys.readouterr().out


def test_mismatched_lengths_fail():
    with pytest.raises(ValueError):
        max_error_lsb(LEVELS, LEVELS[:-1])
