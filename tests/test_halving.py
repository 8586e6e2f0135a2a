import math

import pytest

from sar.halving import BenchLogError, halving_figures, main, read_chain, read_figures
from sar.linearity import (LEVELS, ChainError, HalvingChain, chain_charges, chain_thresholds,
                           check_chain, convert_chain, effective_levels, halving_linearity, ideal_chain)

LSB = 1 / 256
IDEAL_THRESHOLDS = [(code - 128) * LSB for code in range(1, 256)]


def with_kept(kept):
    return ideal_chain()._replace(kept=kept)


def with_share(share, plate, deviation):
    shares = [[0.0] * 4 for _ in range(7)]
    shares[share][plate] = deviation
    return ideal_chain()._replace(shares=tuple(map(tuple, shares)))


def with_drift(integration, plate, drift):
    drifts = [[0.0] * 2 for _ in range(6)]
    drifts[integration - 1][plate] = drift
    return ideal_chain()._replace(drifts=tuple(map(tuple, drifts)))


def run_log(kept=(0.0, 0.0, 0.0, 0.0), precharge=(500.0, 500.0, -500.0, -500.0), share=0.0, extra=""):
    # Decisions alternate from D7 = 1 as in the testbench: U4 is selected in the odd integrations.
    # The charges are those of a chain whose four kept levels are all the first one.
    selected_s2, idle_s2, selected_s4, idle_s4 = kept
    lines = ["trtol = 1", "vo_before = 0.9", "vo_before = 0.8"]
    lines += [f"precharge_s{plate}_mv = {level}" for plate, level in zip(range(1, 5), precharge)]
    for integration in range(1, 8):
        held = 1 - 2.0 ** (1 - integration)
        lines += [f"charge_p_mv_{integration} = {500 * 2.0 ** (1 - integration) + selected_s2 * held}",
                  f"charge_n_mv_{integration} = {-500 * 2.0 ** (1 - integration) + selected_s2 * held}"]
        if integration < 7:
            lines += [f"drift_s1_mv_{integration} = 0.0", f"drift_s3_mv_{integration} = 0.0"]
        if integration % 2:
            lines += [f"kept_s2_idle_mv_{integration} = {idle_s2}",
                      f"kept_s4_selected_mv_{integration} = {selected_s4}"]
        else:
            lines += [f"kept_s2_selected_mv_{integration} = {selected_s2}",
                      f"kept_s4_idle_mv_{integration} = {idle_s4}"]
    for index in range(7):
        lines += [f"share_s{plate}_mv_{index} = {share}" for plate in range(1, 5)]
        lines += [f"share_s{plate}_rel_{index} = 0" for plate in range(1, 5)]
    return "\n".join(lines) + "\n" + extra


# transfer function of the halving chain

def test_ideal_chain_is_an_ideal_quantiser():
    chain = ideal_chain()
    assert chain_thresholds(chain) == pytest.approx(IDEAL_THRESHOLDS, abs=1e-15)
    for code in range(256):
        for fraction in (0.02, 0.5, 0.98):
            assert convert_chain((code - 128 + fraction) * LSB, chain) == code
    figures = halving_linearity(chain)
    assert figures["nine_level_lsb"] == 0
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["in_situ_lsb"] == pytest.approx(0, abs=1e-9)


def test_a_span_of_two_volts_scales_the_input_only():
    figures = halving_linearity(ideal_chain(2.0), vref=2.0)
    assert figures["in_situ_lsb"] == pytest.approx(0, abs=1e-9)
    shifted = halving_linearity(HalvingChain((1.0, 1.0, -1.0, -1.0), (0.004,) * 4, ((0.0,) * 4,) * 7,
                                                  ((0.0,) * 2,) * 6), vref=2.0)
    assert shifted["dnl_lsb"] == pytest.approx(halving_linearity(with_kept((0.002,) * 4))["dnl_lsb"], abs=1e-9)


def test_level_kept_by_both_pairs_moves_thresholds_with_bit_position():
    # 2 mV on all four levels: every integration adds (1 - 2^-(k-1)) mV to Vo whatever the decision,
    # so the nine code centres still convert to their codes plus one, while the code widths spread.
    # With an LSB of Vref/255 these read 1.05 and 1.29 LSB.
    chain = with_kept((0.002,) * 4)
    codes = [convert_chain((level - 127.5) * LSB, chain) for level in LEVELS]
    assert codes == [level + 1 for level in LEVELS]
    figures = halving_linearity(chain)
    assert figures["nine_level_lsb"] == 0
    assert figures["inl_lsb"] == pytest.approx(1.0424, abs=1e-3)
    assert figures["dnl_lsb"] == pytest.approx(1.2840, abs=1e-3)
    assert figures["in_situ_lsb"] == figures["dnl_lsb"]


def test_share_error_enters_at_half_its_size_on_its_own_side():
    # S2 4 mV high after the first share: U2 carries it into integration 1, which D7 = 0 takes, so
    # codes 1 to 127 start 2 mV lower and the upper half is untouched. Integration 2 then takes
    # half the charge of S1, which the share left exact.
    thresholds = chain_thresholds(with_share(0, 1, 0.004))
    assert thresholds[:127] == pytest.approx([level - 0.002 for level in IDEAL_THRESHOLDS[:127]], abs=1e-12)
    assert thresholds[127:] == pytest.approx(IDEAL_THRESHOLDS[127:], abs=1e-12)
    assert chain_thresholds(with_share(0, 1, -0.004))[:127] == pytest.approx(
        [level + 0.002 for level in IDEAL_THRESHOLDS[:127]], abs=1e-12)


@pytest.mark.parametrize("kept, code", [
    ((0.004, 0, 0, 0), 32),     # 00100000: U2 selected, then U2 again
    ((0, 0.004, 0, 0), 160),    # 10100000: U2 idle, then U2
    ((0, 0, 0.004, 0), 224),    # 11100000: U4 selected, then U4 again
    ((0, 0, 0, 0.004), 96),     # 01100000: U4 idle, then U4
])
def test_each_kept_level_lowers_its_own_thresholds_by_a_quarter(kept, code):
    # The level shares into the next charge at half and integrates at half again.
    assert chain_thresholds(with_kept(kept))[code - 1] == pytest.approx(IDEAL_THRESHOLDS[code - 1] - 0.001, abs=1e-12)
    negative = tuple(-level for level in kept)
    assert chain_thresholds(with_kept(negative))[code - 1] == pytest.approx(IDEAL_THRESHOLDS[code - 1] + 0.001, abs=1e-12)


def test_drift_of_a_holding_plate_enters_the_next_share_at_half():
    # S1 4 mV high before share 1 puts 2 mV on S2, which integration 2 takes at half, so code 32
    # (D7 = D6 = 0) and code 160 (D7 = 1, D6 = 0) both start 1 mV lower. S3 moves code 96 and 224.
    for code in (32, 160):
        assert chain_thresholds(with_drift(1, 0, 0.004))[code - 1] == pytest.approx(
            IDEAL_THRESHOLDS[code - 1] - 0.001, abs=1e-12)
    for code in (96, 224):
        assert chain_thresholds(with_drift(1, 1, -0.004))[code - 1] == pytest.approx(
            IDEAL_THRESHOLDS[code - 1] + 0.001, abs=1e-12)
    assert chain_thresholds(with_drift(1, 0, 0.004))[95] == pytest.approx(IDEAL_THRESHOLDS[95], abs=1e-12)


def test_charges_along_given_decisions():
    charges = chain_charges(with_kept((0.002,) * 4), [1, 0, 1, 0, 1, 0, 1])
    for integration, (charge_p, charge_n) in enumerate(charges, start=1):
        held = 0.002 * (1 - 2.0 ** (1 - integration))
        assert charge_p == pytest.approx(0.5 * 2.0 ** (1 - integration) + held, abs=1e-15)
        assert charge_n == pytest.approx(-0.5 * 2.0 ** (1 - integration) + held, abs=1e-15)
    # a selected level reaches only the pair that was selected
    charges = chain_charges(with_kept((0.004, 0, 0, 0)), [0, 0])
    assert charges[1][0] == pytest.approx(0.25 + 0.002, abs=1e-15)
    assert chain_charges(with_kept((0.004, 0, 0, 0)), [1, 0])[1][0] == pytest.approx(0.25, abs=1e-15)


def test_effective_level_takes_up_the_share_error_and_drift():
    # S2 kept at -3 mV, the share leaves S2 1 mV high and S1 drifted 0.5 mV: S2 acts as if it
    # had kept -3 + 0.5 + 2 * 1 = -0.5 mV. S4 kept 2 mV with exact shares.
    chain = ideal_chain()._replace(kept=(-0.003, -0.003, 0.002, 0.002),
                                   shares=((0.0,) * 4,) + ((0.0, 0.001, 0.0, 0.0),) * 6,
                                   drifts=((0.0005, 0.0),) * 6)
    levels = effective_levels(chain, [1, 0, 1])
    assert [decision for _, _, decision in levels] == [1, 0, 1]
    for level_p, level_n, _ in levels:
        assert level_p == pytest.approx(-0.0005, abs=1e-15)
        assert level_n == pytest.approx(0.002, abs=1e-15)
    assert len(effective_levels(chain, [1, 0, 1, 0, 1, 0, 1])) == 6


def test_last_share_of_the_holding_plates_changes_nothing():
    # S1 and S3 after share 6 are never integrated
    for plate in (0, 2):
        assert halving_linearity(with_share(6, plate, 0.004))["in_situ_lsb"] == pytest.approx(0, abs=1e-9)
    assert halving_linearity(with_share(6, 1, 0.004))["in_situ_lsb"] > 0.5


@pytest.mark.parametrize("chain, largest", [
    (with_kept((0.002,) * 4), "dnl_lsb"),
    (with_kept((0.004, 0, 0, 0)), "inl_lsb"),
    (with_share(0, 0, 0.004), "nine_level_lsb"),
])
def test_in_situ_figure_is_the_largest_of_the_three(chain, largest):
    figures = halving_linearity(chain)
    others = [figures[name] for name in ("nine_level_lsb", "inl_lsb", "dnl_lsb") if name != largest]
    assert figures[largest] > max(others) + 0.1
    assert figures["in_situ_lsb"] == figures[largest]


def test_mirrored_errors_give_the_same_size():
    # the same level on the other pair, with the other sign, mirrors the transfer function
    forward = halving_linearity(with_kept((0.003, 0.001, 0, 0)))
    mirrored = halving_linearity(with_kept((0, 0, -0.003, -0.001)))
    assert forward["inl_lsb"] == pytest.approx(mirrored["inl_lsb"], abs=1e-9)
    assert forward["dnl_lsb"] == pytest.approx(mirrored["dnl_lsb"], abs=1e-9)
    swapped = halving_linearity(with_kept((0.001, 0.003, 0, 0)))
    assert swapped["inl_lsb"] != pytest.approx(forward["inl_lsb"], abs=1e-3)


@pytest.mark.parametrize("chain, message", [
    (ideal_chain()._replace(kept=(0.0,) * 3), "kept needs 4"),
    (ideal_chain()._replace(shares=((0.0,) * 4,) * 6), "shares needs 7"),
    (ideal_chain()._replace(precharge=(0.5, math.nan, -0.5, -0.5)), "finite"),
    (ideal_chain()._replace(precharge=(0.5, "high", -0.5, -0.5)), "numbers"),
    (ideal_chain()._replace(precharge=(-0.5, -0.5, 0.5, 0.5)), "pair P must start above VCM"),
])
def test_bad_chain_fails(chain, message):
    with pytest.raises(ChainError, match=message):
        check_chain(chain)


def test_bad_span_fails():
    with pytest.raises(ChainError, match="vref"):
        halving_linearity(ideal_chain(), vref=0.0)


# post step of the steps testbench

@pytest.fixture
def references(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREFP", "1.4")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.4")


def test_log_of_an_ideal_chain(tmp_path, references):
    log = tmp_path / "run.log"
    log.write_text(run_log())
    figures = halving_figures(read_figures(log), 1.0)
    assert figures["halving_in_situ_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["halving_mismatch_lsb"] == pytest.approx(0.6522 * 0.00066 * 256, rel=1e-3)
    assert figures["halving_mismatch_3sigma_lsb"] == pytest.approx(3 * figures["halving_mismatch_lsb"], abs=1e-12)
    assert figures["halving_chain_residual_mv"] == pytest.approx(0, abs=1e-9)


def test_chain_residual_shows_a_charge_the_chain_does_not_give(tmp_path):
    log = tmp_path / "run.log"
    text = run_log(kept=(2.0, 2.0, 2.0, 2.0))
    log.write_text(text)
    assert halving_figures(read_figures(log), 1.0)["halving_chain_residual_mv"] == pytest.approx(0, abs=1e-9)
    line = next(line for line in text.splitlines() if line.startswith("charge_n_mv_3 = "))
    value = float(line.split("=")[1])
    log.write_text(text.replace(line, f"charge_n_mv_3 = {value - 0.5}"))
    assert halving_figures(read_figures(log), 1.0)["halving_chain_residual_mv"] == pytest.approx(0.5, abs=1e-9)


def test_log_levels_are_averaged_by_plate_and_use(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(run_log(kept=(1.0, 2.0, 3.0, 4.0)))
    chain = read_chain(read_figures(log))
    assert chain.kept == pytest.approx((0.001, 0.002, 0.003, 0.004), abs=1e-15)
    text = run_log().replace("kept_s2_selected_mv_2 = 0.0", "kept_s2_selected_mv_2 = 3.0")
    log.write_text(text)
    assert read_chain(read_figures(log)).kept[0] == pytest.approx(0.001, abs=1e-15)


def test_command_prints_the_figures(tmp_path, references, capsys):
    log = tmp_path / "run.log"
    log.write_text(run_log(kept=(2.0, 2.0, 2.0, 2.0)))
    assert main([str(log)]) == 0
    out = capsys.readouterr().out
    assert "halving_in_situ_lsb = 1.2840" in out
    assert "halving_inl_lsb = 1.0424" in out
    assert "halving_nine_level_lsb = 0.0000" in out
    assert "kept_s4_idle_mv = 2.0000" in out
    assert "effective_s2_selected_mv = 2.0000" in out


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("share_s3_mv_4 = 0.0\n", ""), "no figure share_s3_mv_4"),
    (lambda text: text.replace("share_s3_mv_4 = 0.0", "share_s3_mv_4 = high"), "no figure share_s3_mv_4"),
    (lambda text: text + "precharge_s1_mv = 480.0\n", "precharge_s1_mv is not one finite number"),
    (lambda text: text + "kept_s2_selected_mv_3 = 0.1\n", "integration 3 needs one level of s2"),
    (lambda text: text.replace("kept_s4_idle_mv_6 = 0.0\n", ""), "integration 6 needs one level of s4"),
    (lambda text: text.replace("precharge_s3_mv = -500.0", "precharge_s3_mv = 500.0").replace(
        "precharge_s4_mv = -500.0", "precharge_s4_mv = 500.0"), "pair N"),
])
def test_bad_log_fails(tmp_path, edit, message):
    log = tmp_path / "run.log"
    log.write_text(edit(run_log()))
    with pytest.raises(BenchLogError, match=message):
        read_chain(read_figures(log))


def test_kept_levels_on_one_use_only_fail(tmp_path):
    text = run_log()
    for integration in (2, 4, 6):
        text = text.replace(f"kept_s2_selected_mv_{integration}", f"kept_s2_idle_mv_{integration}")
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(BenchLogError, match="no integration leaves s2 selected"):
        read_chain(read_figures(log))


def test_command_fails_on_missing_log_or_references(tmp_path, monkeypatch, references, capsys):
    assert main([str(tmp_path / "missing.log")]) == 1
    assert "no run log" in capsys.readouterr().err
    log = tmp_path / "run.log"
    log.write_text(run_log())
    monkeypatch.delenv("SIGNOFF_VREFN")
    assert main([str(log)]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_VREFN is not set" in captured.err
    assert "halving_in_situ_lsb" not in captured.out
