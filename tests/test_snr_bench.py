"""The snr bench's post script (rhogate/measure/snr.py) on cond run logs, and after the cond deck

The run logs are the cond bench's tt run of a signoff run (tests/cases/leakage/cond_tt_run.log),
copied into each test's run folder as run.log, and short logs in tests/cases/snr with one table
line garbled or left out. The closed forms are worked out here from the table, apart from the
model: for the literal form at k = 4 the mean of a = R / R_ref is 1, so its SNR is
Var(HW) / (E[HW^2] Var(a) + sigma^2) = 2 / (18 Var(a) + sigma^2), and the unprotected SNR is
2 / sigma^2; for the paper form, l = HW + s r + n, it is 2 / (s^2 Var(r) + sigma^2) with
Var(r) = (16^2 - 1) / 12 for uniform codes.
"""

import math
import shutil

import pytest

from conftest import ROOT
from rhogate.measure import snr
from rhogate.model import leakage
from rhogate.spice import read_figures
from test_benches import simulate, table_of_weights, table_params, void_reasons

CASES = ROOT / "tests" / "cases"
COND_TT = CASES / "leakage" / "cond_tt_run.log"
SIGMA = 1e-3
SPEC_MIN = 10          # row snr_reduction: ratio_low_noise at least 10
PRINTED = ["snr_unprotected", "snr_unprotected_stderr", "snr_unprotected_closed",
           "snr_randomized", "snr_randomized_stderr", "snr_randomized_closed",
           "snr_paper", "snr_paper_stderr", "snr_paper_closed",
           "ratio_low_noise", "ratio_low_noise_closed", "ratio_low_noise_paper"]


def hand_table(path):
    """G(c) in mS from the g_cNN_ms lines of a run log, read here without the model's reader."""
    table = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("g_c") and name.endswith("_ms"):
            table[int(name[3:5])] = float(value)
    assert sorted(table) == list(range(16))
    return [table[c] for c in range(16)]


def variance(values):
    mean = sum(values) / len(values)
    return sum((value - mean) ** 2 for value in values) / len(values)


def hand_ratios(table):
    """The closed-form ratios, unprotected over literal and over paper, at SIGMA."""
    resistance = [1 / g for g in table]
    r_ref = sum(resistance) / len(resistance)
    a = [r / r_ref for r in resistance]
    s = 4 * sum(abs(r1 - r0) for r0, r1 in zip(resistance, resistance[1:])) / 15 / r_ref
    unprotected = 2 / SIGMA ** 2
    literal = 2 / (18 * variance(a) + SIGMA ** 2)
    paper = 2 / (s ** 2 * (16 ** 2 - 1) / 12 + SIGMA ** 2)
    return unprotected / literal, unprotected / paper


def run_post(folder, capsys, argv=None):
    """The post script's exit status, its figures by name and its standard error."""
    status = snr.main(argv if argv is not None else ["snr", str(folder)])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return status, read_figures(captured.out, "stdout"), captured.err


def check_figures(found, table):
    """Every printed figure against the hand's closed forms and the row's limit."""
    assert sorted(found) == sorted(PRINTED)
    closed, closed_paper = hand_ratios(table)
    assert found["snr_unprotected_closed"] == pytest.approx(2 / SIGMA ** 2, rel=1e-9)
    assert found["ratio_low_noise_closed"] == pytest.approx(closed, rel=1e-8)
    assert found["ratio_low_noise_closed"] == pytest.approx(
        found["snr_unprotected_closed"] / found["snr_randomized_closed"], rel=1e-8)
    # the sampled ratio: each SNR within 3 standard errors of its closed form, so the ratio
    # within the sum of their relative errors times 3
    spread = 3 * (found["snr_unprotected_stderr"] / found["snr_unprotected"]
                  + found["snr_randomized_stderr"] / found["snr_randomized"])
    assert found["ratio_low_noise"] == pytest.approx(closed, rel=spread)
    assert found["ratio_low_noise"] == pytest.approx(found["snr_unprotected"] / found["snr_randomized"],
                                                     rel=1e-8)
    spread_paper = 3 * (found["snr_unprotected_stderr"] / found["snr_unprotected"]
                        + found["snr_paper_stderr"] / found["snr_paper"])
    assert found["ratio_low_noise_paper"] == pytest.approx(closed_paper, rel=spread_paper)
    assert found["snr_unprotected_stderr"] / found["snr_unprotected"] < 0.01
    assert found["snr_randomized_stderr"] / found["snr_randomized"] < 0.01
    assert found["ratio_low_noise"] >= SPEC_MIN


def test_post_on_the_tt_cond_log(tmp_path, capsys):
    print("\ncheck: the tt cond run log gives every figure, the closed ratio as worked out in the test and "
          "the sampled one within 3 standard errors of it")
    shutil.copy(COND_TT, tmp_path / "run.log")
    status, found, err = run_post(tmp_path, capsys)
    assert status == 0 and err == ""
    check_figures(found, hand_table(COND_TT))


def test_post_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    print("\ncheck: with no argument, the post script reads the run folder from SIGNOFF_DIR")
    shutil.copy(COND_TT, tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, found, _err = run_post(tmp_path, capsys, ["snr"])
    assert status == 0
    assert sorted(found) == sorted(PRINTED)


@pytest.mark.parametrize("case, says", [
    ("garbled", "conductance of code 5 is not a number"),
    ("missing_code", "no conductance for code 9"),
])
def test_garbled_or_incomplete_table_fails(tmp_path, capsys, case, says):
    print(f"\ncheck: the table of tests/cases/snr/{case} must fail with '{says}' and print no figure")
    shutil.copy(CASES / "snr" / case / "run.log", tmp_path / "run.log")
    status, found, err = run_post(tmp_path, capsys)
    assert status == 1
    assert found == {}
    assert err.startswith("snr: FAIL ") and says in err


def test_missing_run_log_fails(tmp_path, capsys):
    print("\ncheck: a run folder without run.log fails")
    status, found, err = run_post(tmp_path, capsys)
    assert status == 1 and found == {}
    assert "snr: FAIL" in err and "run.log: no such file" in err


def test_no_folder_fails(capsys, monkeypatch):
    print("\ncheck: no argument and no SIGNOFF_DIR fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, found, err = run_post(None, capsys, ["snr"])
    assert status != 0 and found == {}
    assert "snr: FAIL no run folder" in err


# --- the figures from the model's points, an estimate moved off its closed form ----------------

@pytest.fixture(scope="module")
def tt_points():
    """The study's points on the tt table, as the post script runs it."""
    table = leakage.read_table(str(COND_TT))
    return leakage.study(table, snr.SAMPLES, sigmas=(snr.SIGMA,), with_lfsr=False)


def moved(points, name, errors):
    """The points with the estimate of curve `name` set `errors` standard errors above its closed form."""
    found = []
    for curve, sigma, closed, estimate, error in points:
        if curve.name == name:
            estimate = closed + errors * error
        found.append((curve, sigma, closed, estimate, error))
    return found


# the figures that rest on each curve: its own three and the ratios over it
RESTS_ON = {
    "unprotected": {"snr_unprotected", "snr_unprotected_stderr", "snr_unprotected_closed",
                    "ratio_low_noise", "ratio_low_noise_closed", "ratio_low_noise_paper"},
    "literal k=4 uniform": {"snr_randomized", "snr_randomized_stderr", "snr_randomized_closed",
                            "ratio_low_noise", "ratio_low_noise_closed"},
    "paper k=4 uniform": {"snr_paper", "snr_paper_stderr", "snr_paper_closed", "ratio_low_noise_paper"},
}


@pytest.mark.parametrize("name", sorted(RESTS_ON))
@pytest.mark.parametrize("errors, verdict", [(3.05, "fail"), (2.95, "pass"), (-2.95, "pass"), (-3.05, "fail")])
def test_estimate_just_past_three_standard_errors(tt_points, name, errors, verdict):
    print(f"\ncheck: the {name} estimate {errors:+g} standard errors from its closed form must {verdict}, "
          "and a failed curve's figures are not given")
    lines, problems = snr.figures(moved(tt_points, name, errors))
    print(f"  {problems}")
    given = {figure for figure, _value in lines}
    if verdict == "pass":
        assert not problems and given == set(PRINTED)
    else:
        assert len(problems) == 1 and problems[0].startswith(f"FAIL estimate {name} sigma 0.001")
        assert given == set(PRINTED) - RESTS_ON[name]


def test_estimate_not_a_number_fails(tt_points):
    print("\ncheck: an estimate that is not a number fails, and the ratios over it are not given")
    lines, problems = snr.figures(moved(tt_points, "literal k=4 uniform", math.nan))
    print(f"  {problems}")
    assert problems and "not a finite estimate" in problems[0]
    assert "ratio_low_noise" not in dict(lines)


def test_curve_missing_from_the_points_fails(tt_points):
    print("\ncheck: points without the paper form at k = 4 fail")
    points = [point for point in tt_points if point[0].name != "paper k=4 uniform"]
    with pytest.raises(snr.SnrError, match="0 points of the curve paper k=4 uniform"):
        snr.figures(points)


def test_non_positive_snr_gives_no_ratio(tt_points):
    """A closed form that agrees with an estimate of zero: both zero, no ratio can be taken."""
    print("\ncheck: a randomized SNR of zero gives no ratio and fails")
    points = [(curve, sigma, 0.0, 0.0, error) if curve.name == "literal k=4 uniform"
              else (curve, sigma, closed, estimate, error)
              for curve, sigma, closed, estimate, error in tt_points]
    lines, problems = snr.figures(points)
    print(f"  {problems}")
    assert "ratio_low_noise" not in dict(lines) and "ratio_low_noise_closed" not in dict(lines)
    assert any(problem.startswith("FAIL ratio_low_noise:") for problem in problems)


# --- the cond deck itself on the stand-in, then the post script on its run.log ----------------

def test_cond_deck_then_post_on_the_stand_in(tmp_path, capsys):
    """The stand-in's ideal binary table, G(c) = 30 mS + c 0.5 mS: the cond deck prints it with
    6 digits, and the post script's closed ratio is that of the printed table."""
    print("\ncheck: benches/cond.sp on the stand-in, then the post script on its run.log")
    table = table_of_weights([1, 2, 4, 8])
    status, output = simulate("cond", tmp_path, "bench_standin_k4.spice", table_params(table))
    assert not void_reasons(status, output)
    status, found, err = run_post(tmp_path, capsys)
    assert status == 0 and err == ""
    assert hand_table(tmp_path / "run.log") == pytest.approx([1000 * g for g in table], rel=1e-9)
    check_figures(found, [1000 * g for g in table])
