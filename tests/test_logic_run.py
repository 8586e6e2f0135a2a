import importlib.util
from pathlib import Path

import pytest

CASES = Path("tests/cases")

spec = importlib.util.spec_from_file_location("logic_run", "benches/logic/run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def read(name):
    return (CASES / name).read_text()


def test_known_log():
    assert logic_run.summary(read("logic_bench_known.log"), "failures") == 8


def test_known_reset_log():
    assert logic_run.summary(read("reset_test_unknown.log"), "unknown_outputs") == 600


def test_stopped_bench_has_no_figure():
    with pytest.raises(logic_run.RunError, match="did not reach its end"):
        logic_run.summary(read("logic_bench_no_summary.log"), "failures")


def test_garbled_line():
    with pytest.raises(logic_run.RunError, match="unreadable"):
        logic_run.summary(read("logic_bench_garbled.log"), "failures")


def test_two_summaries():
    log = read("logic_bench_known.log") + "failures = 0\n"
    with pytest.raises(logic_run.RunError, match="2 'failures' lines"):
        logic_run.summary(log, "failures")


def test_output_after_summary():
    log = read("logic_bench_known.log") + "FAIL long_reset at 1.00 ns: EOC is 1, expected 0\n"
    with pytest.raises(logic_run.RunError, match="output after"):
        logic_run.summary(log, "failures")


def test_other_figure_is_not_taken():
    with pytest.raises(logic_run.RunError, match="did not reach its end"):
        logic_run.summary(read("reset_test_unknown.log"), "failures")


def test_empty_log():
    with pytest.raises(logic_run.RunError):
        logic_run.summary("", "failures")


def test_missing_source(tmp_path):
    with pytest.raises(logic_run.RunError, match="missing file"):
        logic_run.simulate(tmp_path, "bench", [tmp_path / "absent.sv"], "bench")


def test_netlist_cells_through_include():
    cells = logic_run.spice_cells(CASES / "logic_netlist_top.spice")
    assert cells == {"sky130_fd_sc_hd__clkinv_1": 2, "sky130_fd_sc_hd__nand3b_1": 1}


def test_netlist_with_other_ports():
    with pytest.raises(logic_run.RunError, match="not those of the RTL"):
        logic_run.spice_cells(CASES / "logic_netlist_swapped_ports.spice")


def test_netlist_missing_include():
    with pytest.raises(logic_run.RunError, match="missing netlist"):
        logic_run.spice_cells(CASES / "logic_netlist_missing_include.spice")


def test_netlist_without_sar_ctrl():
    with pytest.raises(logic_run.RunError, match="no subcircuit sar_ctrl"):
        logic_run.spice_cells(CASES / "logic_netlist_no_sar_ctrl.spice")
