import threading
import time

import pytest

from conftest import stand_in_ngspice
from sar import deck_runs as run
from sar.linearity import CodeFileError

CASES = __import__("pathlib").Path("tests/cases")


# nine-level runs

def test_nine_level_figures_of_a_known_run():
    figures, codes = run.nine_level_figures([CASES / "nine_levels_known"])
    assert codes == {12: 14, 41: 43, 70: 72, 99: 101, 128: 131, 157: 159, 186: 188, 215: 217,
                     244: 246}
    # one code a whole LSB high at the centre level: the line moves up by a ninth of it
    assert figures["max_error_lsb"] == pytest.approx(8 / 9, abs=1e-9)
    assert figures["min_a_v"] == pytest.approx(0.2184, abs=1e-9)
    assert figures["min_x_v"] == pytest.approx(0.2391, abs=1e-9)
    assert figures["trtol"] == 1
    assert figures["run1_eoc_warmup_2"] == pytest.approx(2.113e-5, abs=1e-12)


@pytest.mark.parametrize("order", [("part1", "part2"), ("part2", "part1")])
def test_two_runs_give_the_codes_of_one(order):
    figures, codes = run.nine_level_figures([CASES / f"nine_levels_{name}_known" for name in order])
    whole, whole_codes = run.nine_level_figures([CASES / "nine_levels_known"])
    assert codes == whole_codes
    assert list(codes) == [12, 41, 70, 99, 128, 157, 186, 215, 244]
    assert figures["max_error_lsb"] == pytest.approx(8 / 9, abs=1e-9)
    # the lower of each, whichever run has it: A in part 1, X in part 2
    assert figures["min_a_v"] == pytest.approx(0.2184, abs=1e-9)
    assert figures["min_x_v"] == pytest.approx(0.2391, abs=1e-9)
    first = 1.987e-5 if order[0] == "part1" else 3.1e-5
    assert figures["run1_eoc_warmup_1"] == pytest.approx(first, abs=1e-12)


def test_one_part_alone_lacks_levels():
    with pytest.raises(run.BenchError, match="no code for level 70, 99, 157, 186"):
        run.nine_level_figures([CASES / "nine_levels_part1_known"])


def test_a_level_in_two_runs_fails():
    with pytest.raises(run.BenchError, match="level 215 also in an earlier run"):
        run.nine_level_figures([CASES / "nine_levels_part1_known", CASES / "nine_levels_part2_repeats"])


def test_nine_levels_without_a_measure_fail():
    with pytest.raises(run.BenchError, match="min_x_v"):
        run.nine_level_figures([CASES / "nine_levels_no_min_x"])


def test_nine_levels_with_a_conversion_without_eoc_fail():
    with pytest.raises(run.BenchError, match="level code"):
        run.nine_level_figures([CASES / "nine_levels_no_eoc"])


def test_runs_at_two_tolerances_fail(tmp_path):
    for name in ("nine_levels_part1_known", "nine_levels_part2_known"):
        folder = tmp_path / name
        folder.mkdir()
        for file in ("codes.txt", "run.log"):
            (folder / file).write_text((CASES / name / file).read_text())
    log = tmp_path / "nine_levels_part2_known" / "run.log"
    log.write_text(log.read_text().replace("trtol = 1", "trtol = 7"))
    with pytest.raises(run.BenchError, match="trtol 7"):
        run.nine_level_figures([tmp_path / "nine_levels_part1_known", tmp_path / "nine_levels_part2_known"])


# deck runs

def fake_runs(monkeypatch, failing=()):
    started = []
    running = []
    peak = []
    lock = threading.Lock()

    def run_spice(deck, folder):
        with lock:
            started.append(folder.name)
            running.append(folder.name)
            peak.append(len(running))
        time.sleep(0.05)
        with lock:
            running.remove(folder.name)
        if folder.name in failing:
            raise run.BenchError(f"{deck}: ngspice failed (1)")
        return folder

    monkeypatch.setattr(run, "run_spice", run_spice)
    return started, peak


DECKS = {name: f"{name}.sp" for name in ("long_1", "long_2", "short_1", "short_2", "short_3")}


@pytest.mark.parametrize("parallel", [2, 3])
def test_decks_run_in_order_at_most_parallel_at_once(monkeypatch, tmp_path, parallel):
    started, peak = fake_runs(monkeypatch)
    folders = run.run_decks(DECKS, tmp_path, parallel)
    assert set(started[:parallel]) == set(list(DECKS)[:parallel])
    assert sorted(started) == sorted(DECKS)
    assert max(peak) == parallel
    assert folders["short_2"] == tmp_path / "short_2"


def test_a_failed_deck_fails_the_bench_after_the_others(monkeypatch, tmp_path):
    started, _ = fake_runs(monkeypatch, failing={"short_1"})
    with pytest.raises(run.BenchError, match="short_1: .*ngspice failed"):
        run.run_decks(DECKS, tmp_path, 2)
    assert sorted(started) == sorted(DECKS)


def test_figures_read_from_a_log(tmp_path):
    (tmp_path / "run.log").write_text("comp_offset_mv = 0.133\nnoise\npreamp_gain = 1.4e1\n")
    assert run.read_figures(tmp_path, ["comp_offset_mv", "preamp_gain"]) == {
        "comp_offset_mv": 0.133, "preamp_gain": 14.0}


def test_figures_beside_others_of_the_steps_deck(tmp_path):
    (tmp_path / "run.log").write_text("skew_s2_ns = 0.12\nstep_mv_1 = -124.5\n"
                                      "reset_s4_mv = 2.1\nsample_offset_mv = -0.8\n")
    assert run.read_figures(tmp_path, ["step_mv_1", "sample_offset_mv"]) == {
        "step_mv_1": -124.5, "sample_offset_mv": -0.8}


def test_missing_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("comp_offset_mv = \npreamp_gain = 14\n")
    with pytest.raises(run.BenchError, match="comp_offset_mv"):
        run.read_figures(tmp_path, ["comp_offset_mv", "preamp_gain"])


@pytest.mark.parametrize("line", ["step_mv_2 = nan", "step_mv_2 = -1.2.5", "step_mv_2 = 3mV",
                                  "step_mv_2 = failed"])
def test_garbled_figure_fails(tmp_path, line):
    (tmp_path / "run.log").write_text(f"step_mv_1 = 1.0\n{line}\n")
    with pytest.raises(run.BenchError, match="step_mv_2 is not a number"):
        run.read_figures(tmp_path, ["step_mv_1", "step_mv_2"])


def test_figure_with_two_values_fails(tmp_path):
    (tmp_path / "run.log").write_text("min_a_v = 0.21\nmin_a_v = 0.25\n")
    with pytest.raises(run.BenchError, match="twice"):
        run.read_figures(tmp_path, ["min_a_v"])


# ngspice failures, with a stand-in for ngspice on the path

def run_stand_in(monkeypatch, tmp_path, script):
    deck, environment = stand_in_ngspice(tmp_path, script)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    return run.run_spice(deck, tmp_path / "run")


def test_ngspice_exit_status_fails_the_run(monkeypatch, tmp_path):
    with pytest.raises(run.BenchError, match=r"ngspice failed \(1\)"):
        run_stand_in(monkeypatch, tmp_path, "echo 'step_mv_1 = 1'; exit 1")


def test_ngspice_error_line_fails_the_run(monkeypatch, tmp_path):
    with pytest.raises(run.BenchError, match="no such vector"):
        run_stand_in(monkeypatch, tmp_path, "echo 'Error: no such vector v(x)'; exit 0")


def test_deck_gets_the_corner_header_and_netlist(monkeypatch, tmp_path):
    folder = run_stand_in(monkeypatch, tmp_path, "exit 0")
    lines = (folder / "run.sp").read_text().splitlines()
    assert lines[0] == "stand-in deck"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'netlist.spice'}"
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


