import math

import numpy as np
import pytest

from sar.spectrum import SpectrumError, figures, main, read_codes, sndr_db

CASES = "tests/cases"
IDEAL_DB = 6.02 * 8 + 1.76


def phase(length, cycles):
    # reduce J n modulo M in integers so every record is an exact permutation of the same phases
    return 2 * np.pi * ((cycles * np.arange(length)) % length) / length


def quantised(length, cycles, amplitude=127.5):
    codes = np.floor(128 + amplitude * np.sin(phase(length, cycles)))
    assert codes.min() >= 0 and codes.max() <= 255
    return codes.astype(int)


@pytest.mark.parametrize("length, cycles", [(1024, 31), (1024, 401), (4096, 101), (4096, 1)])
def test_ideal_quantiser(length, cycles):
    values = figures(quantised(length, cycles), cycles)
    assert values["sndr_db"] == pytest.approx(IDEAL_DB, abs=0.2)
    assert values["enob"] == pytest.approx(8, abs=0.04)
    assert values["spur_dbc"] < -60


def test_amplitude_just_under_half_the_span():
    assert sndr_db(quantised(4096, 101, amplitude=127.999), 101) == pytest.approx(IDEAL_DB, abs=0.2)


def test_second_harmonic_at_minus_40_dbc():
    angle = phase(1024, 31)
    samples = np.sin(angle) + 0.01 * np.sin(2 * angle + 0.3)
    values = figures(samples, 31)
    assert values["sndr_db"] == pytest.approx(40.0, abs=0.1)
    assert values["spur_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_tone_at_nyquist_counts_once():
    # a cosine at Nyquist of amplitude a has power a^2, not a^2/2
    samples = np.sin(phase(1024, 31)) + 0.01 * (-1.0) ** np.arange(1024)
    assert sndr_db(samples, 31) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=0.01)


def test_known_gaussian_noise():
    rng = np.random.default_rng(11)
    samples = 2.0 * np.sin(phase(4096, 1001)) + rng.normal(0, 0.02, 4096)
    assert sndr_db(samples, 1001) == pytest.approx(10 * math.log10(2.0 / 0.02 ** 2), abs=0.3)


def test_offset_and_scale_do_not_matter():
    codes = quantised(1024, 31)
    assert sndr_db(3.5 * codes - 700, 31) == pytest.approx(sndr_db(codes, 31), abs=1e-9)


@pytest.mark.parametrize("record, asked", [(31, 93), (31, 13), (13, 31)])
def test_wrong_cycles_give_a_far_lower_figure(record, asked):
    assert sndr_db(quantised(1024, record), asked) < 0


def test_samples_reversed_in_time():
    codes = quantised(1024, 31)
    assert sndr_db(codes[::-1], 31) == pytest.approx(sndr_db(codes, 31), abs=1e-9)
    samples = np.sin(phase(1024, 31)) + 0.01 * np.sin(2 * phase(1024, 31) + 0.3)
    assert sndr_db(samples[::-1], 31) == pytest.approx(sndr_db(samples, 31), abs=1e-9)


@pytest.mark.parametrize("cycles, message", [
    (32, "share a factor"),
    (0, "outside 1 to 511"),
    (512, "outside 1 to 511"),
    (-31, "outside"),
    (31.0, "whole number"),
    (True, "whole number"),
])
def test_bad_cycles_fail(cycles, message):
    with pytest.raises(SpectrumError, match=message):
        sndr_db(quantised(1024, 31), cycles)


def test_bad_records_fail():
    codes = quantised(1024, 31).astype(float)
    with pytest.raises(SpectrumError, match="at least 64"):
        sndr_db(codes[:63], 31)
    with pytest.raises(SpectrumError, match="constant"):
        sndr_db(np.full(1024, 128), 31)
    codes[100] = np.nan
    with pytest.raises(SpectrumError, match="not finite"):
        sndr_db(codes, 31)
    with pytest.raises(SpectrumError, match="one record"):
        sndr_db(np.ones((2, 512)), 31)
    with pytest.raises(SpectrumError, match="numbers"):
        sndr_db(["a"] * 100, 31)


def test_code_file_reads_back():
    codes = read_codes(f"{CASES}/spectrum_ideal_1024.txt")
    assert codes == list(quantised(1024, 31))


@pytest.mark.parametrize("name, message", [
    ("spectrum_garbled.txt", ":6: expected one whole code, got '19x'"),
    ("spectrum_not_whole.txt", ":3: expected one whole code"),
    ("spectrum_out_of_range.txt", ":3: code 256 outside 0 to 255"),
    ("spectrum_empty.txt", "no codes"),
    ("no_such_file.txt", "no code file"),
])
def test_bad_code_files_fail(name, message):
    with pytest.raises(SpectrumError, match=message):
        read_codes(f"{CASES}/{name}")


def test_command_prints_the_figures(capsys):
    assert main([f"{CASES}/spectrum_ideal_1024.txt", "--cycles", "31"]) == 0
    out = capsys.readouterr().out
    expected = figures(quantised(1024, 31), 31)
    assert f"sndr_db = {expected['sndr_db']:.2f}" in out
    assert f"enob = {expected['enob']:.3f}" in out
    assert f"spur_dbc = {expected['spur_dbc']:.2f}" in out


@pytest.mark.parametrize("name, cycles", [
    ("spectrum_garbled.txt", "31"),
    ("spectrum_short.txt", "31"),
    ("no_such_file.txt", "31"),
    ("spectrum_ideal_1024.txt", "32"),
])
def test_command_fails_on_bad_input(capsys, name, cycles):
    assert main([f"{CASES}/{name}", "--cycles", cycles]) == 1
    assert "sndr_db" not in capsys.readouterr().out


def test_command_needs_cycles():
    with pytest.raises(SystemExit) as exit_info:
        main([f"{CASES}/spectrum_ideal_1024.txt"])
    assert exit_info.value.code != 0
