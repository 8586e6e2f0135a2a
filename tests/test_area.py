import pytest

from sar.area import AreaError, block_area, liberty_areas, main

CASES = "tests/cases"


@pytest.fixture
def cells():
    return liberty_areas(f"{CASES}/area_cells.lib")


def test_liberty_area_follows_nested_groups(cells):
    assert cells == {"sky130_fd_sc_hd__buf_1": 3.7536, "sky130_fd_sc_hd__inv_1": 3.7536}


def test_known_netlist(cells):
    mos = 2 * (1 + 2 * 0.29)
    resistor = 0.35 * (9 + 2 * 0.5)
    plate = 10.28 * 10.28
    buffer = 3.7536 / 0.7
    expected = 4 * (mos + resistor) + plate + buffer
    assert block_area(f"{CASES}/area_known.spice", cells) == pytest.approx(expected, rel=1e-9)


def test_named_blocks_are_left_out(cells):
    full = block_area(f"{CASES}/area_known.spice", cells)
    without = block_area(f"{CASES}/area_known.spice", cells, ["sky130_fd_sc_hd__buf_1"])
    assert full - without == pytest.approx(3.7536 / 0.7, rel=1e-9)


@pytest.mark.parametrize("case", ["area_no_width.spice", "area_garbled.spice"])
def test_bad_device_fails(cells, case):
    with pytest.raises(AreaError):
        block_area(f"{CASES}/{case}", cells)


def test_unknown_cell_fails():
    with pytest.raises(AreaError):
        block_area(f"{CASES}/area_known.spice", {})


def test_missing_files_fail(capsys):
    assert main([f"{CASES}/area_cells.lib", f"{CASES}/no_such.spice"]) == 1
    assert main([f"{CASES}/no_such.lib", f"{CASES}/area_known.spice"]) == 1
    assert "area:" in capsys.readouterr().err
