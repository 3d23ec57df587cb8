"""The load_range bench's second computation: i_limit_c00_ma against 100 mV x G(0) and the drop at
2 mA against 2 mA / G(0), at tt (rhogate/reports/load_range.py)

The run logs are in tests/cases/load_range/runs: the cond deck's G(0) at tt (cond_tt) and the load
range's post.log at tt (tt), both of signoff sim runs of 2026-12-20, and post.logs with the figure
missing, garbled or printed twice. Each ratio is tested just inside and just past both ends of its
tolerance, and at half and twice its second figure.
"""

import subprocess
import sys

import pytest

from conftest import ROOT
from rhogate.reports import load_range
from rhogate.reports.wiring import ReportError

RUNS = ROOT / "tests" / "cases" / "load_range" / "runs"
G0_MS = 32.5146        # the cond_tt case's g_c00_ms
LIMIT_V = 0.1


def folders(*names):
    return [str(RUNS / name) for name in names]


def ratios(figures):
    found = dict(figures)
    return found["load_range_i_limit_ratio"], found["load_range_vdrop_2ma_ratio"]


def test_the_tt_run_passes():
    """The tt logs: 3.0884 mA against 3.2515 mA (0.950) and 62.93 mV against 61.51 mV (1.023)."""
    print("\ncheck: the tt run reads 0.950 of 100 mV x G(0) and 1.023 of 2 mA / G(0), both inside")
    figures, failures = load_range.check(folders("cond_tt", "tt"))
    print(f"  {figures} {failures}")
    found = dict(figures)
    assert failures == []
    assert found["load_range_i_limit_c00_hand_ma"] == pytest.approx(LIMIT_V * G0_MS, rel=1e-12)
    assert found["load_range_vdrop_2ma_c00_hand_mv"] == pytest.approx(2000 / G0_MS, rel=1e-12)
    i_ratio, v_ratio = ratios(figures)
    assert i_ratio == pytest.approx(3.088408468 / 3.25146, rel=1e-9)
    assert v_ratio == pytest.approx(62.92568023 / (2000 / G0_MS), rel=1e-9)


def inputs(check, ratio):
    """compare()'s arguments with the given check at the ratio and the other one at 1."""
    i_limit = LIMIT_V * G0_MS * (ratio if check == "load_range_i_limit" else 1.0)
    vdrop = 2000 / G0_MS * (ratio if check == "load_range_vdrop_2ma" else 1.0)
    return G0_MS, i_limit, vdrop, LIMIT_V


@pytest.mark.parametrize("check", sorted(load_range.TOLERANCES))
@pytest.mark.parametrize("side, verdict", [("under the lowest", "fail"), ("over the lowest", "pass"),
                                           ("under the highest", "pass"), ("over the highest", "fail")])
def test_ratio_just_past_each_tolerance(check, side, verdict):
    lowest, highest = load_range.TOLERANCES[check]
    ratio = {"under the lowest": lowest * 0.999, "over the lowest": lowest * 1.001,
             "under the highest": highest * 0.999, "over the highest": highest * 1.001}[side]
    print(f"\ncheck: {check} at {ratio:.6g}, just {side} of {lowest:g} .. {highest:g}, must {verdict}")
    figures, failures = load_range.compare(*inputs(check, ratio))
    print(f"  {failures}")
    assert dict(figures)[f"{check}_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert bool(failures) == (verdict == "fail")
    assert all(failure.startswith(f"{check}: ratio") for failure in failures)


@pytest.mark.parametrize("check", sorted(load_range.TOLERANCES))
@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_half_and_twice_fail(check, ratio):
    print(f"\ncheck: {check} at {ratio} of its second figure fails")
    assert load_range.compare(*inputs(check, ratio))[1]


def test_code_15_taken_for_code_0_fails():
    """G(15)'s load range (0.1 V x 40.27 mS, less the same 5% for the triode) read as code 0's."""
    figures, failures = load_range.compare(G0_MS, 0.95 * LIMIT_V * 40.2679, 2000 / G0_MS * 1.02, LIMIT_V)
    print(f"\ncheck: code 15's load range as code 0's reads {ratios(figures)[0]:.4g}, past 1.1: {failures}")
    assert failures


@pytest.mark.parametrize("names, says", [
    (("tt",), "no run log of cond at tt"),
    (("cond_tt",), "no run log of load_range at tt"),
    (("cond_tt", "tt", "twice"), "in more than one folder"),
    (("cond_tt", "no_figure"), "no figure i_limit_c00_ma"),
    (("cond_tt", "garbled"), "garbled figure line"),
    (("cond_tt", "twice"), "i_limit_c00_ma printed twice"),
])
def test_missing_or_garbled_logs_fail(names, says):
    print(f"\ncheck: folders {names} must fail with '{says}'")
    with pytest.raises(ReportError, match=says) as error:
        load_range.check(folders(*names))
    print(f"  {error.value}")


def test_a_missing_log_exits_non_zero():
    """As a module, on the cond log alone: exit 1, the missing log named, no figure printed."""
    result = subprocess.run([sys.executable, "-m", "rhogate.reports.load_range", *folders("cond_tt")], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1 and result.stdout == ""
    assert "no run log of load_range at tt" in result.stderr
