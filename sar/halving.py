#!/usr/bin/env python3
"""Halving in situ: the steps testbench's shares and reset levels as the converter's linearity."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# the signoff post step runs this file as a script from the project's root
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sar import linearity, mismatch  # noqa: E402

INTEGRATIONS = linearity.BITS - 1
PLATES = ("s1", "s2", "s3", "s4")

# cap_mim_m3_1 mismatch of a 100 fF unit (sw_mm_cmim, 0.47 % um over the root of the area)
UNIT_SIGMA = 0.00066

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchLogError(ValueError):
    pass


def read_figures(path):
    """Every 'name = number' line of a run log. A name printed twice with two values fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchLogError(f"{path}: no run log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if name in figures and figures[name] != value:
            figures[name] = math.nan
        else:
            figures[name] = value
    return figures


def figure(figures, name):
    if name not in figures:
        raise BenchLogError(f"no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise BenchLogError(f"figure {name} is not one finite number")
    return value


def kept_levels(figures):
    """Mean level in volts that S2 and S4 keep, selected and idle, from one level per integration."""
    levels = {}
    for plate in ("s2", "s4"):
        for use in ("selected", "idle"):
            levels[plate, use] = []
        for integration in range(1, INTEGRATIONS + 1):
            found = [use for use in ("selected", "idle") if f"kept_{plate}_{use}_mv_{integration}" in figures]
            if len(found) != 1:
                raise BenchLogError(f"integration {integration} needs one level of {plate}, selected or "
                                    f"idle, got {len(found)}")
            use = found[0]
            levels[plate, use].append(figure(figures, f"kept_{plate}_{use}_mv_{integration}"))
    for (plate, use), values in levels.items():
        if not values:
            raise BenchLogError(f"no integration leaves {plate} {use}")
    return {key: sum(values) / len(values) * 1e-3 for key, values in levels.items()}


def read_chain(figures):
    precharge = tuple(figure(figures, f"precharge_{plate}_mv") * 1e-3 for plate in PLATES)
    kept = kept_levels(figures)
    shares = tuple(tuple(figure(figures, f"share_{plate}_mv_{share}") * 1e-3 for plate in PLATES)
                   for share in range(INTEGRATIONS))
    drifts = tuple(tuple(figure(figures, f"drift_{plate}_mv_{integration}") * 1e-3 for plate in ("s1", "s3"))
                   for integration in range(1, INTEGRATIONS))
    chain = linearity.HalvingChain(precharge, (kept["s2", "selected"], kept["s2", "idle"],
                                               kept["s4", "selected"], kept["s4", "idle"]), shares, drifts)
    try:
        return linearity.check_chain(chain)
    except linearity.ChainError as error:
        raise BenchLogError(str(error)) from None


def bench_decisions(figures):
    """Decisions of the testbench's conversion, from which plate was selected at each integration."""
    return [int(f"kept_s4_selected_mv_{integration}" in figures) for integration in range(1, INTEGRATIONS + 1)]


def chain_residual_mv(chain, figures):
    """Largest difference between the charges that the chain gives for the testbench's own
    decisions and those that the testbench read, which tests the bookkeeping."""
    charges = linearity.chain_charges(chain, bench_decisions(figures))
    return max(max(abs(1e3 * charge_p - figure(figures, f"charge_p_mv_{integration}")),
                   abs(1e3 * charge_n - figure(figures, f"charge_n_mv_{integration}")))
               for integration, (charge_p, charge_n) in enumerate(charges, start=1))


def effective_levels_mv(chain, figures):
    """Mean effective level of S2 and S4 in mV, selected and idle, along the testbench's decisions."""
    levels = {(plate, use): [] for plate in ("s2", "s4") for use in ("selected", "idle")}
    for level_p, level_n, decision in linearity.effective_levels(chain, bench_decisions(figures)):
        levels["s2", "idle" if decision else "selected"].append(1e3 * level_p)
        levels["s4", "selected" if decision else "idle"].append(1e3 * level_n)
    return {f"effective_{plate}_{use}_mv": sum(values) / len(values) for (plate, use), values in levels.items()}


def reference_span():
    try:
        vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    except KeyError as missing:
        raise BenchLogError(f"{missing.args[0]} is not set") from None
    except ValueError as error:
        raise BenchLogError(f"reference is not a number: {error}") from None
    if not vref > 0:
        raise BenchLogError(f"VREFP - VREFN is {vref} V")
    return vref


def halving_figures(figures, vref):
    chain = read_chain(figures)
    result = linearity.halving_linearity(chain, vref)
    lsb = vref / linearity.CODES
    mismatch_lsb = mismatch.mismatch_bound(linearity.BITS) * UNIT_SIGMA * vref / lsb
    selected_p, idle_p, selected_n, idle_n = chain.kept
    return {
        "kept_s2_selected_mv": 1e3 * selected_p,
        "kept_s2_idle_mv": 1e3 * idle_p,
        "kept_s4_selected_mv": 1e3 * selected_n,
        "kept_s4_idle_mv": 1e3 * idle_n,
        **effective_levels_mv(chain, figures),
        "halving_nine_level_lsb": result["nine_level_lsb"],
        "halving_inl_lsb": result["inl_lsb"],
        "halving_dnl_lsb": result["dnl_lsb"],
        "halving_in_situ_lsb": result["in_situ_lsb"],
        "halving_chain_residual_mv": chain_residual_mv(chain, figures),
        "halving_mismatch_lsb": mismatch_lsb,
        "halving_mismatch_3sigma_lsb": 3 * mismatch_lsb,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="run log, default $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    path = linearity.run_file(parser, args.log, "run.log", "run log")
    try:
        results = halving_figures(read_figures(path), reference_span())
    except (BenchLogError, linearity.ChainError) as error:
        print(f"halving: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
