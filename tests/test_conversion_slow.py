import os
import subprocess
import sys

import pytest

from conftest import stand_in_ngspice

# A stand-in ngspice that answers each part's deck with that part's known codes and measures.
ANSWER = """
if grep -q 'part 1 of 2' run.sp; then part=part1; else part=part2; fi
cp {cases}/nine_levels_${{part}}_known/codes.txt codes.txt
cat {cases}/nine_levels_${{part}}_known/run.log
"""


def bench(tmp_path, script):
    _, stand_in = stand_in_ngspice(tmp_path, script)
    out = tmp_path / "out"
    out.mkdir()
    environment = dict(os.environ, **stand_in, SIGNOFF_DIR=str(out))
    return subprocess.run([sys.executable, "benches/conversion_slow.py"], env=environment,
                          capture_output=True, text=True), out


def test_both_parts_give_the_nine_level_figures(tmp_path):
    result, out = bench(tmp_path, ANSWER.format(cases=os.path.abspath("tests/cases")))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["max_error_lsb"]) == pytest.approx(8 / 9, abs=1e-5)
    assert lines["code_70"] == "72" and lines["code_244"] == "246"
    assert float(lines["min_x_v"]) == pytest.approx(0.2391)
    assert (out / "levels_1" / "run.sp").read_text().startswith(
        "sar_adc nine-level conversion, slow mode, part 1 of 2")


def test_a_failed_part_fails_the_bench(tmp_path):
    script = ANSWER.format(cases=os.path.abspath("tests/cases")) + "[ $part = part2 ] && exit 1\nexit 0"
    result, _ = bench(tmp_path, script)
    assert result.returncode != 0
    assert "levels_2" in result.stderr and "ngspice failed" in result.stderr
    assert "max_error_lsb" not in result.stdout


def test_a_part_without_codes_fails_the_bench(tmp_path):
    result, _ = bench(tmp_path, "echo 'trtol = 1'")
    assert result.returncode != 0
    assert "no value for" in result.stderr or "no code file" in result.stderr
    assert "max_error_lsb" not in result.stdout
