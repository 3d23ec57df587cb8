"""The skew bench's second computation (rhogate/reports/skew.py): the RC form and its tolerance

The run logs are in tests/cases/skew/runs (README.md there): the cond bench's tt table, the
decap bench's figure, and the skew bench's run.log and post.log. Cases whose excursion is a
chosen ratio of the RC form write the skew post.log at test time beside copies of those logs.
"""

import math
import shutil

import pytest

from conftest import ROOT
from rhogate.reports import skew
from rhogate.reports.benches import ReportError

RUNS = ROOT / "tests" / "cases" / "skew" / "runs"
BASE = ["cond", "decap", "skew"]

# the RC form at tt from the case logs: 0.5 mA, G(0) = 32.5146 mS, G(7) = 36.1375 mS,
# G(8) = 36.6525 mS, G(15) = 40.268 mS, C = 20.2765 pF, 1 ns
G = {0: 32.5146, 7: 36.1375, 8: 36.6525, 15: 40.268}
C_PF = 20.2765
LOAD = 0.5e-3


def closed_late():
    tau = C_PF * 1e-12 / (G[0] * 1e-3)
    return LOAD * (1 / (G[0] * 1e-3) - 1 / (G[7] * 1e-3)) * (1 - math.exp(-1e-9 / tau)) * 1e6


def closed_early():
    tau = C_PF * 1e-12 / (G[15] * 1e-3)
    rise = LOAD * (1 / (G[7] * 1e-3) - 1 / (G[15] * 1e-3)) * (1 - math.exp(-1e-9 / tau))
    return (rise - LOAD * (1 / (G[7] * 1e-3) - 1 / (G[8] * 1e-3))) * 1e6


def folders(*names):
    return [str(RUNS / name) for name in names]


def written(tmp_path, late_uv, early_uv, late_side=-1, early_side=1, drop=()):
    """Folders with the skew post.log written for the excursions and sides given; drop leaves
    out the named lines."""
    skew_run = tmp_path / "skew"
    shutil.copytree(RUNS / "skew", skew_run)
    lines = {"exc_c07_c08_g3_late_1000ps_uv": late_uv, "exc_c07_c08_g3_early_1000ps_uv": early_uv,
             "side_c07_c08_g3_late_1000ps": late_side, "side_c07_c08_g3_early_1000ps": early_side}
    text = "".join(f"{name} = {value!r}\n" for name, value in lines.items() if name not in drop)
    (skew_run / "spec" / "skew" / "tt" / "post.log").write_text(text)
    return folders("cond", "decap") + [str(skew_run)]


def run_check(found_folders):
    figures, failures = skew.check(found_folders)
    shown = dict(figures)
    print(f"  late ratio {shown['skew_late_ratio']:.6g}, early ratio {shown['skew_early_ratio']:.6g}, "
          f"failures {failures}")
    return shown, failures


def test_the_rc_form_is_the_closed_form():
    print(f"\ncheck: the RC form on the case logs: late through code 0, {closed_late():.6g} uV below "
          f"V(7); early through code 15, {closed_early():.6g} uV above V(8)")
    shown, failures = run_check(folders(*BASE))
    assert shown["skew_c07_c08_g3_late_1000ps_hand_uv"] == pytest.approx(closed_late(), rel=1e-12)
    assert shown["skew_c07_c08_g3_early_1000ps_hand_uv"] == pytest.approx(closed_early(), rel=1e-12)
    assert shown["skew_late_pass_code"] == 0 and shown["skew_early_pass_code"] == 15
    assert shown["skew_late_side_hand"] == -1 and shown["skew_early_side_hand"] == 1
    assert shown["skew_late_ratio"] == pytest.approx(1432.9 / closed_late())
    assert failures == []


@pytest.mark.parametrize("ratio, verdict", [(0.84, "fail"), (0.86, "pass"), (1.49, "pass"), (1.51, "fail"),
                                            (0.5, "fail"), (2.0, "fail")])
@pytest.mark.parametrize("direction", ["late", "early"])
def test_each_end_of_the_tolerance(tmp_path, direction, ratio, verdict):
    print(f"\ncheck: the {direction} excursion at {ratio} times the RC form (tolerance 0.85 to 1.5) "
          f"must {verdict}")
    late, early = closed_late(), closed_early()
    if direction == "late":
        late *= ratio
    else:
        early *= ratio
    _, failures = run_check(written(tmp_path, late, early))
    assert bool(failures) == (verdict == "fail")
    if failures:
        assert failures[0].startswith(f"skew_{direction}: ratio")


@pytest.mark.parametrize("late_side, early_side", [(1, 1), (-1, -1), (1, -1)])
def test_excursion_on_the_wrong_side_fails(tmp_path, late_side, early_side):
    print(f"\ncheck: sides late {late_side}, early {early_side} (late G3 passes code 0, below the "
          "step; early code 15, above it) fail, whatever the magnitude")
    _, failures = run_check(written(tmp_path, closed_late(), closed_early(), late_side, early_side))
    assert failures and all("side" in failure for failure in failures)


def test_wrong_passing_code_fails(monkeypatch):
    print("\ncheck: a check that takes the early passing code (15) for late G3 and the late one (0) "
          "for early fails on the case logs by the side, though the magnitudes lie within 1%")
    right = skew.passing_code
    monkeypatch.setattr(skew, "passing_code", lambda a, b, late: right(a, b, not late))
    shown, failures = run_check(folders(*BASE))
    assert shown["skew_late_pass_code"] == 15
    assert len(failures) == 2 and all("side" in failure for failure in failures)


@pytest.mark.parametrize("missing", ["cond", "decap", "skew"])
def test_missing_run_log_fails(missing):
    print(f"\ncheck: without the {missing} run the check fails naming it")
    with pytest.raises(ReportError, match=f"no run log of {missing}"):
        skew.check(folders(*[name for name in BASE if name != missing]))


@pytest.mark.parametrize("dropped", ["exc_c07_c08_g3_late_1000ps_uv", "side_c07_c08_g3_early_1000ps"])
def test_missing_figure_fails(tmp_path, dropped):
    print(f"\ncheck: a post.log without {dropped} fails naming it")
    with pytest.raises(ReportError, match=f"no figure {dropped}"):
        skew.check(written(tmp_path, closed_late(), closed_early(), drop=(dropped,)))


@pytest.mark.parametrize("garble", ["not_a_number", "twice"])
def test_garbled_post_log_fails(tmp_path, garble):
    print(f"\ncheck: a post.log with the late figure {garble.replace('_', ' ')} fails")
    found = written(tmp_path, closed_late(), closed_early())
    post = tmp_path / "skew" / "spec" / "skew" / "tt" / "post.log"
    line = "exc_c07_c08_g3_late_1000ps_uv = 1.2.3\n" if garble == "not_a_number" else \
        f"exc_c07_c08_g3_late_1000ps_uv = {closed_late()!r}\n"
    post.write_text(post.read_text() + line)
    with pytest.raises(ReportError, match="garbled|twice"):
        skew.check(found)


def test_run_log_without_the_load_fails(tmp_path):
    print("\ncheck: a skew run.log without load_ma fails")
    found = written(tmp_path, closed_late(), closed_early())
    (tmp_path / "skew" / "spec" / "skew" / "tt" / "run.log").write_text("edge_time_ns = 2\n")
    with pytest.raises(ReportError, match="no figure load_ma"):
        skew.check(found)


def test_main_exits_non_zero_on_a_failure(tmp_path, capsys):
    print("\ncheck: the module's main exits 0 on the case logs, 1 on a ratio of 2 and 1 on a missing log")
    assert skew.main(folders(*BASE)) == 0
    assert skew.main(written(tmp_path, 2 * closed_late(), closed_early())) == 1
    assert skew.main(folders("cond", "decap")) == 1
    err = capsys.readouterr().err
    assert "FAIL skew_late: ratio" in err and "no run log of skew" in err
