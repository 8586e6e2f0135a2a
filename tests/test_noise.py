import math

import pytest

from sar.noise import (NoiseError, increment_sigma_v, main, noise_increment, sharing_noise,
                       sharing_noise_v, transfer_noise)

TABLE = (1, 1.625, 2.3125, 3.03125, 3.765625, 4.5078125, 5.25390625, 6.001953125)


@pytest.mark.parametrize("clock, total", list(enumerate(TABLE, start=1)))
def test_table_values(clock, total):
    assert sharing_noise(clock) == pytest.approx(total, abs=1e-12)


def test_closed_form_up_to_twenty_clocks():
    for clock in range(1, 21):
        assert sharing_noise(clock) == pytest.approx(0.75 * clock + 2.0 ** -(clock + 1), abs=1e-12)


def test_transfer_unit_settles_towards_two():
    assert [transfer_noise(clock) for clock in range(1, 5)] == [1, 1.5, 1.75, 1.875]


def test_increments_add_up_to_the_total():
    assert noise_increment(1) == 1
    assert noise_increment(2) == pytest.approx(0.625, abs=1e-12)
    assert noise_increment(3) == pytest.approx(0.6875, abs=1e-12)
    total = sum(noise_increment(clock) for clock in range(1, 9))
    assert total == pytest.approx(sharing_noise(8), abs=1e-12)


def test_factor_of_two_and_clock_offset_are_caught():
    # taking either quarter as a half gives 1.875 or 2.0 at clock 2
    assert sharing_noise(2) == pytest.approx(1.625, abs=1e-12)
    assert sharing_noise(2) not in (pytest.approx(1.875), pytest.approx(2.0))
    assert sharing_noise(3) != pytest.approx(1.625)
    assert sharing_noise(2) != pytest.approx(2.3125)


def test_volts_at_100_ff_and_27_c():
    assert sharing_noise_v(1, 100e-15, 27) == pytest.approx(203.57e-6, rel=1e-3)
    assert increment_sigma_v(1, 100e-15, 27) == pytest.approx(203.57e-6, rel=1e-3)
    assert sharing_noise_v(8, 100e-15, 27) == pytest.approx(203.57e-6 * math.sqrt(6.001953125), rel=1e-3)
    assert increment_sigma_v(2, 100e-15, 27) == pytest.approx(203.57e-6 * math.sqrt(0.625), rel=1e-3)


def test_volts_scale_with_capacitance_and_temperature():
    assert sharing_noise_v(4, 400e-15, 27) == pytest.approx(sharing_noise_v(4, 100e-15, 27) / 2, rel=1e-12)
    hot = sharing_noise_v(4, 100e-15, 4 * 300.15 - 273.15)
    assert hot == pytest.approx(2 * sharing_noise_v(4, 100e-15, 27), rel=1e-12)
    assert sharing_noise_v(4, 100e-15, -273.15) == 0


@pytest.mark.parametrize("clock", [0, -1, 2.5, 2.0, "3", True, None])
def test_bad_clocks_fail(clock):
    with pytest.raises(NoiseError, match="clock"):
        sharing_noise(clock)
    with pytest.raises(NoiseError, match="clock"):
        increment_sigma_v(clock, 100e-15, 27)


@pytest.mark.parametrize("cap", [0, -100e-15, float("nan")])
def test_bad_capacitance_fails(cap):
    with pytest.raises(NoiseError, match="capacitance must be positive"):
        sharing_noise_v(3, cap, 27)


def test_temperature_below_absolute_zero_fails():
    with pytest.raises(NoiseError, match="below absolute zero"):
        increment_sigma_v(3, 100e-15, -273.2)


def test_command(capsys):
    assert main(["--clocks", "8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 9
    assert lines[-1].split()[:2] == ["8", "6.001953"]


def test_command_fails_on_bad_input(capsys):
    assert main(["--cap", "0"]) == 1
    assert main(["--clocks", "0"]) == 1
    assert "clock" not in capsys.readouterr().out
