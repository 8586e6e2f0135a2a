import importlib.util
import math
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("conversion_fast", "benches/conversion_fast.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CASES = Path("tests/cases")


# transistor nine levels

def test_nine_level_figures_of_a_known_run():
    figures, codes = run.nine_level_figures(CASES / "nine_levels_known")
    assert codes == {12: 14, 41: 43, 70: 72, 99: 101, 128: 131, 157: 159, 186: 188, 215: 217,
                     244: 246}
    # one code a whole LSB high at the centre level: the line moves up by a ninth of it
    assert figures["max_error_lsb"] == pytest.approx(8 / 9, abs=1e-9)
    assert figures["min_a_v"] == pytest.approx(0.2184, abs=1e-9)
    assert figures["min_x_v"] == pytest.approx(0.2391, abs=1e-9)
    assert figures["trtol"] == 1


def test_nine_levels_without_a_measure_fail():
    with pytest.raises(run.BenchError, match="min_x_v"):
        run.nine_level_figures(CASES / "nine_levels_no_min_x")


def test_nine_levels_with_a_conversion_without_eoc_fail():
    with pytest.raises(ValueError, match="level code"):
        run.nine_level_figures(CASES / "nine_levels_no_eoc")


def test_agreement_is_the_largest_difference_either_way():
    transistor = {12: 13, 128: 128, 244: 246}
    model = {12: 12, 128: 130, 244: 245}
    assert run.agreement_lsb(transistor, model) == 2
    assert run.agreement_lsb(model, transistor) == 2


def test_agreement_of_different_levels_fails():
    with pytest.raises(run.BenchError):
        run.agreement_lsb({12: 12, 41: 41}, {12: 12, 70: 70})
    with pytest.raises(run.BenchError):
        run.agreement_lsb({}, {})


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


def test_decks_run_two_at_a_time_nine_levels_first(monkeypatch, tmp_path):
    started, peak = fake_runs(monkeypatch)
    folders = run.run_decks(run.DECKS, tmp_path)
    assert list(run.DECKS)[0] == "nine_levels"
    assert "nine_levels" in started[:2]
    assert sorted(started) == sorted(run.DECKS)
    assert max(peak) == 2
    assert folders["steps"] == tmp_path / "steps"


def test_a_failed_deck_fails_the_bench_after_the_others(monkeypatch, tmp_path):
    started, _ = fake_runs(monkeypatch, failing={"steps"})
    with pytest.raises(run.BenchError, match="steps: .*ngspice failed"):
        run.run_decks(run.DECKS, tmp_path)
    assert sorted(started) == sorted(run.DECKS)


# model parameters


def chain(ratio, selected_level, idle_level, start, selected):
    charges = [start]
    for chosen in selected:
        level = selected_level if chosen else idle_level
        charges.append(level + ratio * (charges[-1] - level))
    return charges


def test_chain_fit_recovers_ratio_and_levels():
    selected = [j % 2 == 1 for j in range(1, 7)]
    charges = chain(0.498, 2.0, 3.0, -498.0, selected)
    ratio, level_selected, level_idle = run.fit_chain(charges, selected)
    assert ratio == pytest.approx(0.498, abs=1e-9)
    assert level_selected == pytest.approx(2.0, abs=1e-6)
    assert level_idle == pytest.approx(3.0, abs=1e-6)


def test_chain_fit_tells_selected_from_idle():
    selected = [j % 2 == 0 for j in range(1, 7)]
    charges = chain(0.5, -1.0, 4.0, 500.0, selected)
    _, level_selected, level_idle = run.fit_chain(charges, [not chosen for chosen in selected])
    assert level_selected == pytest.approx(4.0, abs=1e-6)
    assert level_idle == pytest.approx(-1.0, abs=1e-6)


def test_step_fit_recovers_gain_sign_and_constant():
    charges = [-498.0, 249.0, -124.0, 62.5, -31.0, 15.6, -7.8]
    steps = [c / 2 * (1 - 0.006) + 0.01 * math.copysign(1, c) - 0.14 for c in charges]
    gain, sign, constant = run.fit_steps(charges, steps)
    assert gain == pytest.approx(-0.006, abs=1e-9)
    assert sign == pytest.approx(0.01, abs=1e-9)
    assert constant == pytest.approx(-0.14, abs=1e-9)


def test_line_fit():
    slope, intercept = run.fit_line([1.0, 2.0, 4.0], [-0.5, 0.5, 2.5])
    assert (slope, intercept) == (pytest.approx(1.0), pytest.approx(-1.5))
    with pytest.raises(run.BenchError):
        run.fit_line([1.0, 1.0], [0.0, 1.0])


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

def stand_in_ngspice(tmp_path, script):
    """A deck, and the environment in which `ngspice` runs the given shell script."""
    tools = tmp_path / "tools"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text("#!/bin/sh\n" + script + "\n")
    ngspice.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt cell a b\nR1 a b 1k\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("stand-in deck\nX1 a 0 cell\n.end\n")
    environment = {"PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist)}
    return deck, environment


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


def bench(tmp_path, script):
    _, stand_in = stand_in_ngspice(tmp_path, script)
    out = tmp_path / "out"
    out.mkdir()
    environment = dict(os.environ, **stand_in, SIGNOFF_DIR=str(out), SIGNOFF_TEMP="27",
                       SIGNOFF_VREFP="1.4", SIGNOFF_VREFN="0.4", SIGNOFF_VCM="0.9")
    return subprocess.run([sys.executable, "benches/conversion_fast.py"], env=environment,
                          capture_output=True, text=True)


def test_bench_exits_non_zero_when_a_simulation_fails(tmp_path):
    result = bench(tmp_path, "exit 1")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert "sndr_db" not in result.stdout


def test_bench_exits_non_zero_when_the_figures_are_missing(tmp_path):
    result = bench(tmp_path, "echo 'trtol = 1'; exit 0")
    assert result.returncode != 0
    assert "no value for" in result.stderr
    assert "sndr_db" not in result.stdout


def compile_model(tmp_path):
    image = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "rtl/timescale.sv", "rtl/sar_ctrl.sv",
                    "model/sar_adc_model.sv", "model/model_tb.sv"], check=True)
    return image


def convert(tmp_path, image, codes, *plusargs):
    levels = tmp_path / "levels.txt"
    levels.write_text("".join(f"{0.9 + (code - 127.5) / 256:.9f}\n" for code in codes))
    (tmp_path / "out").mkdir(exist_ok=True)
    return run.run_model(image, tmp_path / "out", dict(plusargs), [f"+levels={levels}"])


def test_ideal_model_converts_code_centres(tmp_path):
    image = compile_model(tmp_path)
    codes = [0, 1, 2, 3, 12, 127, 128, 129, 254, 255]
    assert convert(tmp_path, image, codes) == codes


def test_comparator_offset_moves_codes_down(tmp_path):
    # a threshold half an LSB high takes every centre to the code below
    image = compile_model(tmp_path)
    codes = [41, 128, 215]
    shifted = convert(tmp_path, image, codes, ("comp_offset_v", 0.5 / 256 + 1e-4))
    assert shifted == [code - 1 for code in codes]


def test_reset_level_on_one_pair_bends_the_codes(tmp_path):
    image = compile_model(tmp_path)
    codes = list(range(0, 256, 5))
    bent = convert(tmp_path, image, codes, ("reset_level_n_idle_v", 0.004),
                   ("reset_level_n_selected_v", 0.004))
    assert bent != codes


def test_model_without_inputs_fails(tmp_path):
    image = compile_model(tmp_path)
    with pytest.raises(run.BenchError):
        run.run_model(image, tmp_path, {}, [])
