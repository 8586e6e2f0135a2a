#!/usr/bin/env python3
"""Fast-mode conversion testbench of sar_adc at one corner: the transistor nine levels and the block
runs, then the real-number model on the same levels and on a coherent sine."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from sar import noise, spectrum  # noqa: E402
from sar.deck_runs import BenchError, nine_level_figures, read_figures, run_decks  # noqa: E402
from sar.linearity import LEVELS  # noqa: E402

BENCHES = ROOT / "benches"
# The nine levels go first, as the longest run, and the block decks run one after another beside
# them, two ngspice runs at a time.
DECKS = {
    "nine_levels": BENCHES / "conversion_fast.sp",
    "steps": BENCHES / "steps.sp",
    "comparator": BENCHES / "model/comparator.sp",
    "ota_noise": BENCHES / "model/ota_noise.sp",
    "az_noise": BENCHES / "model/az_noise.sp",
}
LEVEL_RUNS = ("nine_levels",)
PARALLEL = 2
MODEL = ROOT / "model"

UNIT_F = 100e-15
# Cint is two units
UNIT_PER_CINT = 0.5
# Feedback factor of the integrate configuration. Against the follower, the loop's bandwidth
# falls by it and its noise gain rises by its inverse, so the output noise grows by 1/sqrt(FEEDBACK)
# and the noise on the input node A shrinks by sqrt(FEEDBACK).
FEEDBACK = 0.55
# preamp drains: the MIM integration capacitor alone, which makes the noise estimate high
PREAMP_DRAIN_F = 20e-15
CHANNEL_GAMMA = 1.0
# cap_mim_m3_1 mismatch of a 100 fF unit (sw_mm_cmim, 0.47 % um over the root of the area)
UNIT_SIGMA = 0.00066
SINE_SAMPLES = 1024
SINE_CYCLES = 83
# -0.5 dBFS, which keeps the peaks inside the span that the steps' gain error of up to 0.7 %
# leaves (an ideal 8-bit quantiser gives 49.4 dB there)
SINE_AMPLITUDE = 0.472
SEED = 1

def agreement_lsb(transistor, model):
    """Largest code difference between two runs of the same levels, codes given by level."""
    if not transistor or set(transistor) != set(model):
        raise BenchError(f"levels differ: {sorted(transistor)} against {sorted(model)}")
    return max(abs(transistor[level] - model[level]) for level in transistor)


def least_squares(rows, values):
    rows = np.asarray(rows, dtype=float)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise BenchError("fit is singular")
    return np.linalg.lstsq(rows, np.asarray(values, dtype=float), rcond=None)[0].tolist()


def fit_steps(charges, steps):
    """Least squares of step - charge/2 against charge/2, its sign and a constant."""
    rows = [(charge / 2, math.copysign(1.0, charge), 1.0) for charge in charges]
    return least_squares(rows, [step - charge / 2 for charge, step in zip(charges, steps)])


def fit_line(x, y):
    """Slope and intercept of y against x."""
    return least_squares([(value, 1.0) for value in x], y)


def fit_chain(charges, selected):
    """Share ratio and the two reset levels of a pair from its charges before each integration.

    After integration j the transfer unit is reset to a level that depends on whether it was
    selected, and the share leaves a[j + 1] = level + ratio * (a[j] - level).
    """
    rows = [(charge, 1.0 if chosen else 0.0, 0.0 if chosen else 1.0)
            for charge, chosen in zip(charges[:-1], selected)]
    ratio, offset_selected, offset_idle = least_squares(rows, charges[1:])
    return ratio, offset_selected / (1 - ratio), offset_idle / (1 - ratio)


def parameters(steps, comparator, ota, frozen, temperature_c):
    """Model plusargs from the block runs, in volts, and the figures behind them."""
    charges_p = [steps[f"charge_p_mv_{j}"] for j in range(1, 8)]
    charges_n = [steps[f"charge_n_mv_{j}"] for j in range(1, 8)]
    # U4 takes the odd integrations, U2 the even ones
    carried = [charges_n[j - 1] if j % 2 else charges_p[j - 1] for j in range(1, 8)]
    moves = [steps[f"step_mv_{j}"] for j in range(1, 8)]
    gain_term, sign_term, constant = fit_steps(carried, moves)
    unsettled = [steps[f"unsettled_mv_{j}"] for j in range(1, 8)]
    settling, kick = fit_line(moves, unsettled)

    p_chain = fit_chain(charges_p, [j % 2 == 0 for j in range(1, 7)])
    n_chain = fit_chain(charges_n, [j % 2 == 1 for j in range(1, 7)])

    follower = ota["ota_follower_noise_uv"] * 1e-6
    boltzmann_t = 1.380649e-23 * (temperature_c + 273.15)
    gain = comparator["preamp_gain"]
    if gain <= 0:
        raise BenchError(f"preamp gain {gain} is not positive")
    comp_noise = math.sqrt(4 * boltzmann_t * CHANNEL_GAMMA / (gain * PREAMP_DRAIN_F))
    plusargs = {
        "vrefp": float(os.environ["SIGNOFF_VREFP"]),
        "vrefn": float(os.environ["SIGNOFF_VREFN"]),
        "vcm": float(os.environ["SIGNOFF_VCM"]),
        "unit_f": UNIT_F,
        "step_gain_error": -gain_term,
        "step_shortfall_v": -sign_term * 1e-3,
        "residue_v": constant * 1e-3,
        "settling_error": settling,
        "compare_kick_v": -kick * 1e-3,
        "sample_offset_v": steps["sample_offset_mv"] * 1e-3,
        "halving_error_p": 2 * p_chain[0] - 1,
        "halving_error_n": 2 * n_chain[0] - 1,
        "reset_level_p_selected_v": p_chain[1] * 1e-3,
        "reset_level_p_idle_v": p_chain[2] * 1e-3,
        "reset_level_n_selected_v": n_chain[1] * 1e-3,
        "reset_level_n_idle_v": n_chain[2] * 1e-3,
        "comp_offset_v": comparator["comp_offset_mv"] * 1e-3,
    }
    noise_terms = {
        # .noise across Caz in sampling: the OTA, the INP filter and the A and X switches
        "az_noise_v": frozen["az_noise_fast_uv"] * 1e-6,
        "ota_noise_v": UNIT_PER_CINT * follower * math.sqrt(FEEDBACK),
        "ota_output_noise_v": follower / math.sqrt(FEEDBACK),
        "comp_noise_v": comp_noise,
        "unit_sigma": UNIT_SIGMA,
    }
    for clock in range(1, 9):
        noise_terms[f"sharing_noise_v{clock}"] = noise.increment_sigma_v(clock, UNIT_F, temperature_c)
    return plusargs, noise_terms


def run_model(image, folder, plusargs, inputs):
    arguments = [f"+{name}={value:.9g}" for name, value in plusargs.items()]
    codes = folder / "codes.txt"
    result = subprocess.run(["vvp", "-n", str(image), f"+codes={codes}", f"+seed={SEED}"] + inputs
                            + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise BenchError(f"model run failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    return [int(line) for line in codes.read_text().split()]


def main():
    out = Path(os.environ["SIGNOFF_DIR"])
    temperature_c = float(os.environ["SIGNOFF_TEMP"])
    image = out / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/timescale.sv"),
                               str(ROOT / "rtl/sar_ctrl.sv"), str(MODEL / "sar_adc_model.sv"),
                               str(MODEL / "model_tb.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip()}")

    folders = run_decks(DECKS, out, PARALLEL)

    # transistor nine levels
    nine_levels, transistor_codes = nine_level_figures([folders[name] for name in LEVEL_RUNS])
    for level, code in transistor_codes.items():
        print(f"code_{level} = {code}")
    for name, value in nine_levels.items():
        print(f"{name} = {value:.6g}")

    steps = read_figures(folders["steps"], ["sample_offset_mv"] + [
        f"{name}_{j}" for j in range(1, 8)
        for name in ("charge_p_mv", "charge_n_mv", "step_mv", "unsettled_mv")])
    comparator = read_figures(folders["comparator"], ["comp_offset_mv", "comp_hysteresis_mv",
                                                      "preamp_gain", "preamp_ns"])
    ota = read_figures(folders["ota_noise"], ["ota_follower_noise_uv"])
    frozen = read_figures(folders["az_noise"], ["az_noise_fast_uv", "az_noise_slow_uv"])

    # model parameters
    plusargs, noise_terms = parameters(steps, comparator, ota, frozen, temperature_c)
    for name, value in plusargs.items():
        print(f"model_{name} = {value:.6g}")
    for name, value in noise_terms.items():
        print(f"model_{name}_estimate = {value:.6g}")

    # nine levels without noise or mismatch, like the transistor run
    lsb = (plusargs["vrefp"] - plusargs["vrefn"]) / 256
    level_file = out / "levels.txt"
    level_file.write_text("".join(f"{plusargs['vcm'] + (code - 127.5) * lsb:.9f}\n"
                                  for code in LEVELS))
    (out / "nine").mkdir(exist_ok=True)
    model_codes = run_model(image, out / "nine", plusargs, [f"+levels={level_file}"])
    if len(model_codes) != len(LEVELS):
        raise BenchError(f"model gave {len(model_codes)} codes for {len(LEVELS)} levels")
    by_level = dict(zip(LEVELS, model_codes))
    for level, code in by_level.items():
        print(f"model_code_{level} = {code}")
    agreement = agreement_lsb(transistor_codes, by_level)

    # coherent sine with every noise term and a fixed-seed draw of the units
    (out / "sine").mkdir(exist_ok=True)
    sine_codes = run_model(image, out / "sine", {**plusargs, **noise_terms}, [
        f"+samples={SINE_SAMPLES}", f"+cycles={SINE_CYCLES}", f"+amplitude={SINE_AMPLITUDE}",
        f"+centre={plusargs['vcm']}"])
    result = spectrum.figures(sine_codes, SINE_CYCLES)

    print(f"comp_hysteresis_mv = {comparator['comp_hysteresis_mv']:.4g}")
    print(f"preamp_ns = {comparator['preamp_ns']:.4g}")
    print(f"az_noise_mv = {frozen['az_noise_fast_uv'] / 1000:.4g}")
    print(f"az_noise_slow_uv_estimate = {frozen['az_noise_slow_uv']:.4g}")
    print(f"sine_samples = {len(sine_codes)}")
    print(f"enob = {result['enob']:.3f}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    print(f"agreement_lsb = {agreement}")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spectrum.SpectrumError, OSError, KeyError, ValueError) as error:
        print(f"conversion_fast: {error}", file=sys.stderr)
        sys.exit(1)
