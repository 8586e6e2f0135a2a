import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import stand_in_ngspice

spec = importlib.util.spec_from_file_location("conversion_fast", "benches/conversion_fast.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CASES = Path("tests/cases")


def test_nine_levels_start_first_beside_the_block_decks():
    assert list(run.DECKS) == ["nine_levels", "steps", "comparator", "ota_noise", "az_noise"]
    assert run.PARALLEL == 2
    assert run.LEVEL_RUNS == ("nine_levels",)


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


def block_figures():
    charges_p = chain(0.5, 1.0, 2.0, 500.0, [j % 2 == 0 for j in range(1, 7)])
    charges_n = chain(0.5, 3.0, 4.0, -500.0, [j % 2 == 1 for j in range(1, 7)])
    steps = {"sample_offset_mv": 5.0}
    for j in range(1, 8):
        carried = charges_n[j - 1] if j % 2 else charges_p[j - 1]
        steps.update({f"charge_p_mv_{j}": charges_p[j - 1], f"charge_n_mv_{j}": charges_n[j - 1],
                      f"step_mv_{j}": carried / 2 + 0.1, f"unsettled_mv_{j}": 0.001 * carried / 2})
    comparator = {"comp_offset_mv": 0.5, "preamp_gain": 10.0}
    ota = {"ota_follower_noise_uv": 300.0}
    return steps, comparator, ota


def test_frozen_noise_is_the_sampling_decks_figure_alone(monkeypatch):
    # 279.6 uV from the deck, with kT/Caz (0.11 mV at 105 C) inside it and not added again
    for name, value in (("VREFP", "1.4"), ("VREFN", "0.4"), ("VCM", "0.9")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    steps, comparator, ota = block_figures()
    frozen = {"az_noise_fast_uv": 279.6, "az_noise_slow_uv": 259.4}
    _, noise_terms = run.parameters(steps, comparator, ota, frozen, 105.0)
    assert noise_terms["az_noise_v"] == pytest.approx(279.6e-6, rel=1e-9)
    _, noise_terms = run.parameters(steps, comparator, ota, dict(frozen, az_noise_fast_uv=100.0), 105.0)
    assert noise_terms["az_noise_v"] == pytest.approx(100e-6, rel=1e-9)
    with pytest.raises(KeyError):
        run.parameters(steps, comparator, ota, {"az_noise_slow_uv": 259.4}, 105.0)


def test_line_fit():
    slope, intercept = run.fit_line([1.0, 2.0, 4.0], [-0.5, 0.5, 2.5])
    assert (slope, intercept) == (pytest.approx(1.0), pytest.approx(-1.5))
    with pytest.raises(run.BenchError):
        run.fit_line([1.0, 1.0], [0.0, 1.0])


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
