"""The skew bench's post script on raw files of known waveforms, made at test time by ngspice

tests/skew_waves.py writes one raw file a case with straight-segment sources, so each case's
step and excursion are known exactly. The post script (rhogate/measure/skew.py) is run as signoff
runs it, `python3 -m rhogate.measure.skew FOLDER`, and its printed figures are read back.

The known set: the step 7 -> 8 is 200 uV and 15 -> 0 is 3000 uV; on 7 -> 8 the aligned excursion
is 150 uV and the excursion grows by 4 uV a ps of late G3 and by 0.8 uV a ps of early G3 up to
100 ps, so the step is reached at 12.5 ps late and 62.5 ps early (PCHIP reproduces a straight
line, and brentq finds its root), and skew_max_ps is 12.5.
"""

import contextlib
import io
import subprocess
import sys

import numpy as np
import pytest

import skew_waves
from conftest import ROOT
from rhogate.measure import skew
from test_benches import FIGURE_LINE

V_78 = 1.18         # V, V_initial of 7 -> 8
STEP_78 = 200.0     # uV
V_150 = 1.19        # V, V_initial of 15 -> 0
STEP_150 = 3000.0   # uV
ALIGNED = 150.0     # uV, the aligned excursion of 7 -> 8


def steep(skew_ps, slope):
    """Excursion in uV of 7 -> 8 with G3 skew_ps off: straight from the aligned one up to 100 ps,
    then growing more slowly."""
    if skew_ps <= 100:
        return ALIGNED + slope * skew_ps
    return ALIGNED + slope * 100 + 2 * (skew_ps - 100)


def known(late_slope=4.0, early_slope=0.8, aligned=ALIGNED, **changes):
    """{case name: keyword arguments of skew_waves.sources()} of every case of the bench; changes
    replaces the arguments of the cases it names."""
    cases = {}
    for name, code_from, code_to, skew_ps in skew.cases():
        if (code_from, code_to) == (7, 8):
            v_initial, v_final = V_78, V_78 + STEP_78 * 1e-6
            if skew_ps == 0:
                exc, side = aligned, -1
            elif skew_ps > 0:
                exc, side = steep(skew_ps, late_slope), -1
            else:
                exc, side = steep(-skew_ps, early_slope), 1
        else:
            v_initial, v_final = V_150, V_150 - STEP_150 * 1e-6
            exc, side = {0: (300, 1), 500: (100, 1), 1000: (110, 1), -500: (200, -1), -1000: (210, -1)}[skew_ps]
        cases[name] = dict(code_from=code_from, code_to=code_to, skew_ps=skew_ps, exc_uv=exc, side=side,
                           v_initial=v_initial, v_final=v_final)
    for name, change in changes.items():
        cases[name].update(change)
    return cases


def run_post(folder, separate=False):
    """The post script on a folder: exit status, the figures printed by name, standard error. Its
    main() in this process, or with separate as signoff runs it, `python3 -m rhogate.measure.skew
    FOLDER` (each start of a Python with scipy and spicelib costs about a second)."""
    if separate:
        result = subprocess.run([sys.executable, "-m", "rhogate.measure.skew", str(folder)], cwd=ROOT,
                                capture_output=True, text=True)
        status, stdout, stderr = result.returncode, result.stdout, result.stderr
    else:
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = skew.main(["skew", str(folder)])
        stdout, stderr = out.getvalue(), err.getvalue()
    print(f"  post on {folder.name}: exit {status}")
    printed = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            printed[match.group(1)] = float(match.group(2))
    for name in ("step_c07_c08_uv", "exc_c07_c08_aligned_uv", "skew_max_late_ps", "skew_max_early_ps",
                 "skew_max_ps", "aligned_within_step"):
        if name in printed:
            print(f"  | {name} = {printed[name]:.10g}")
    for line in stderr.splitlines():
        print("  |", line)
    return status, printed, stderr


def post_on(tmp_path, cases, separate=False):
    folder = tmp_path / "run"
    skew_waves.write(folder, cases)
    return run_post(folder, separate)


def test_known_set_gives_its_figures(tmp_path):
    print("\ncheck: every contract figure of the known set, the steps, excursions and sides, and "
          "skew_max_ps = 12.5 (late, the worse of 12.5 and 62.5)")
    status, printed, _ = post_on(tmp_path, known(), separate=True)
    assert status == 0
    assert printed["step_c07_c08_uv"] == pytest.approx(STEP_78, abs=1e-6)
    assert printed["step_c15_c00_uv"] == pytest.approx(STEP_150, abs=1e-6)
    expected = {"exc_c07_c08_aligned_uv": 150, "exc_c15_c00_aligned_uv": 300,
                "exc_c07_c08_g3_late_500ps_uv": 1350, "exc_c07_c08_g3_late_1000ps_uv": 2350,
                "exc_c07_c08_g3_early_500ps_uv": 1030, "exc_c07_c08_g3_early_1000ps_uv": 2030,
                "exc_c15_c00_g3_late_500ps_uv": 100, "exc_c15_c00_g3_late_1000ps_uv": 110,
                "exc_c15_c00_g3_early_500ps_uv": 200, "exc_c15_c00_g3_early_1000ps_uv": 210,
                "exc_c07_c08_g3_late_10ps_uv": 190, "exc_c07_c08_g3_early_75ps_uv": 210}
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=1e-6), name
    assert printed["side_c07_c08_g3_late_1000ps"] == -1
    assert printed["side_c07_c08_g3_early_1000ps"] == 1
    assert printed["side_c15_c00_g3_early_500ps"] == -1
    assert printed["skew_max_late_ps"] == pytest.approx(12.5, abs=1e-6)
    assert printed["skew_max_early_ps"] == pytest.approx(62.5, abs=1e-6)
    assert printed["skew_max_ps"] == pytest.approx(12.5, abs=1e-6)
    assert printed["aligned_within_step"] == 1
    # the contract's figures, all there, in the contract's order
    contract = ["step_c07_c08_uv", "step_c15_c00_uv", "exc_c07_c08_aligned_uv", "exc_c15_c00_aligned_uv",
                "exc_c07_c08_g3_late_500ps_uv", "exc_c07_c08_g3_late_1000ps_uv",
                "exc_c07_c08_g3_early_500ps_uv", "exc_c07_c08_g3_early_1000ps_uv",
                "exc_c15_c00_g3_late_500ps_uv", "exc_c15_c00_g3_late_1000ps_uv",
                "exc_c15_c00_g3_early_500ps_uv", "exc_c15_c00_g3_early_1000ps_uv", "skew_max_ps",
                "aligned_within_step"]
    order = list(printed)
    assert [name for name in order if name in contract] == contract


def test_worse_direction_in_either_order(tmp_path):
    print("\ncheck: with the slopes of late and early G3 swapped, skew_max_ps is still the worse "
          "direction's 12.5 ps, now set by early G3")
    status, printed, _ = post_on(tmp_path, known(late_slope=0.8, early_slope=4.0))
    assert status == 0
    assert printed["skew_max_late_ps"] == pytest.approx(62.5, abs=1e-6)
    assert printed["skew_max_early_ps"] == pytest.approx(12.5, abs=1e-6)
    assert printed["skew_max_ps"] == pytest.approx(12.5, abs=1e-6)


@pytest.mark.parametrize("aligned, within", [(STEP_78 * 1.005, 0), (STEP_78 * 0.995, 1)])
def test_aligned_just_past_and_inside_the_step(tmp_path, aligned, within):
    print(f"\ncheck: an aligned excursion of {aligned:g} uV on a {STEP_78:g} uV step gives "
          f"aligned_within_step = {within}, and skew_max_ps = 0 when it is past")
    status, printed, _ = post_on(tmp_path, known(aligned=aligned))
    assert status == 0
    assert printed["aligned_within_step"] == within
    if within:
        assert 10 < printed["skew_max_late_ps"] < 25
        assert printed["skew_max_early_ps"] == pytest.approx(62.5, abs=1e-6)
        assert printed["skew_max_ps"] == printed["skew_max_late_ps"]
    else:
        assert printed["skew_max_ps"] == 0
        assert printed["skew_max_late_ps"] == 0 and printed["skew_max_early_ps"] == 0


def test_direction_that_never_reaches_the_step_is_a_lower_bound(tmp_path):
    print("\ncheck: early G3 that never leaves the step (excursion 100 uV at every skew) gives the "
          "largest skew run, 1000 ps, said to be a lower bound")
    early = {name: {"exc_uv": 100.0} for name, a, b, s in skew.cases() if (a, b) == (7, 8) and s < 0}
    status, printed, stderr = post_on(tmp_path, known(**early))
    assert status == 0
    assert printed["skew_max_early_ps"] == 1000
    assert printed["skew_max_ps"] == pytest.approx(12.5, abs=1e-6)
    assert "lower bound" in stderr


@pytest.mark.parametrize("offset_uv, verdict", [(1.1, "fail"), (0.9, "pass")])
def test_cases_of_one_step_must_agree(tmp_path, offset_uv, verdict):
    print(f"\ncheck: one case of 7 -> 8 whose V_final is {offset_uv} uV off the others' "
          f"(limit 1 uV) must {verdict}")
    change = {"c07_c08_g3_late_200ps": {"v_final": V_78 + (STEP_78 + offset_uv) * 1e-6}}
    status, printed, stderr = post_on(tmp_path, known(**change))
    assert (status != 0) == (verdict == "fail")
    if verdict == "fail":
        assert "more than 1 uV apart" in stderr and not printed


@pytest.mark.parametrize("off_ps, verdict", [(2.2, "fail"), (1.8, "pass")])
def test_g3_edge_must_match_the_case(tmp_path, off_ps, verdict):
    print(f"\ncheck: G3 {off_ps} ps off the skew its case names (limit 2 ps) must {verdict}")
    change = {"c07_c08_g3_late_100ps": {"gate_skew_ps": 100 + off_ps}}
    status, _, stderr = post_on(tmp_path, known(**change))
    assert (status != 0) == (verdict == "fail")
    if verdict == "fail":
        assert "G3 crosses VDD / 2" in stderr


def test_g3_late_and_early_swapped_in_the_deck_fails(tmp_path):
    print("\ncheck: a deck whose G3 comes early in the case named late fails")
    change = {"c07_c08_g3_late_500ps": {"gate_skew_ps": -500}}
    status, _, stderr = post_on(tmp_path, known(**change))
    assert status != 0 and "not 500 ps" in stderr


def test_gates_of_another_step_fail(tmp_path):
    print("\ncheck: a case named 7 -> 8 whose gates step 7 -> 9 fails")
    change = {"c07_c08_aligned": {"code_to": 9}}
    status, _, stderr = post_on(tmp_path, known(**change))
    assert status != 0 and "not 7 -> 8" in stderr


@pytest.mark.parametrize("height_uv, verdict", [(1.1, "fail"), (0.9, "pass")])
def test_vvdd_moving_before_the_first_edge(tmp_path, height_uv, verdict):
    print(f"\ncheck: VVDD moving {height_uv} uV before the first edge (limit 1 uV: the run starts at "
          f"its DC operating point) must {verdict}")
    status, _, stderr = post_on(tmp_path, known(c07_c08_aligned={"wobble_before_uv": height_uv}))
    assert (status != 0) == (verdict == "fail")
    if verdict == "fail":
        assert "before the first edge" in stderr


@pytest.mark.parametrize("height_uv, verdict", [(1.2, "fail"), (1.0, "pass")])
def test_vvdd_not_settled_at_the_end(tmp_path, height_uv, verdict):
    print(f"\ncheck: a triangle of {height_uv} uV in the last ns, {0.9 * height_uv:.2f} uV from the "
          f"mean over it (limit 1 uV), must {verdict}")
    status, _, stderr = post_on(tmp_path, known(c07_c08_aligned={"wobble_end_uv": height_uv}))
    assert (status != 0) == (verdict == "fail")
    if verdict == "fail":
        assert "has not settled" in stderr


def test_missing_raw_file_fails(tmp_path):
    print("\ncheck: a run without the raw file of one case fails, naming it")
    cases = known()
    del cases["c15_c00_g3_early_1000ps"]
    status, printed, stderr = post_on(tmp_path, cases)
    assert status != 0 and "c15_c00_g3_early_1000ps.raw: no such file" in stderr and not printed


def test_raw_file_without_a_gate_fails(tmp_path):
    print("\ncheck: raw files written without v(g3) fail")
    folder = tmp_path / "run"
    skew_waves.write(folder, known(), traces="v(vdd) v(vvdd) v(g0) v(g1) v(g2)")
    status, _, stderr = run_post(folder)
    assert status != 0 and "no trace v(g3)" in stderr


@pytest.mark.parametrize("garble", ["truncated", "text", "empty"])
def test_garbled_raw_file_fails(tmp_path, garble):
    print(f"\ncheck: a {garble} raw file fails with a clear error")
    folder = tmp_path / "run"
    skew_waves.write(folder, known())
    path = folder / "c07_c08_aligned.raw"
    data = path.read_bytes()
    if garble == "truncated":
        path.write_bytes(data[:len(data) // 2])
    elif garble == "text":
        path.write_text("this is not a raw file\n")
    else:
        path.write_bytes(b"")
    status, printed, stderr = run_post(folder)
    assert status != 0 and "c07_c08_aligned.raw" in stderr and "skew: FAIL" in stderr and not printed


def test_no_folder_is_a_usage_error():
    print("\ncheck: the post script without a folder or SIGNOFF_DIR exits 2")
    result = subprocess.run([sys.executable, "-m", "rhogate.measure.skew"], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)})
    print("  |", result.stderr.strip())
    assert result.returncode == 2


@pytest.mark.parametrize("spread_ps, verdict", [(1.2, "fail"), (0.8, "pass")])
def test_other_gates_must_switch_together(spread_ps, verdict):
    print(f"\ncheck: G1 crossing VDD / 2 {spread_ps} ps after G0 and G2 (limit 1 ps) must {verdict}")
    time = np.linspace(0, 12e-9, 12001)

    def ramp(start, high_first):
        up = np.clip((time - start) / 100e-12, 0, 1) * 1.2
        return 1.2 - up if high_first else up

    waves = {"time": time, "v(vdd)": np.full_like(time, 1.2),
             "v(g0)": ramp(2e-9, False), "v(g1)": ramp(2e-9 + spread_ps * 1e-12, False),
             "v(g2)": ramp(2e-9, False), "v(g3)": ramp(2e-9, True)}
    if verdict == "fail":
        with pytest.raises(skew.SkewError, match="apart"):
            skew.check_gates(waves, 7, 8, 0, "test")
    else:
        vdd, start = skew.check_gates(waves, 7, 8, 0, "test")
        assert vdd == pytest.approx(1.2) and time[start] == pytest.approx(2e-9)


def test_first_crossing_and_its_ends():
    print("\ncheck: the interpolated first crossing: 0 when the first point is past, None when no "
          "point is, and the first of two crossings")
    assert skew.first_crossing([0, 10, 20], [5, 6, 7], 4) == 0.0
    assert skew.first_crossing([0, 10, 20], [1, 2, 3], 4) is None
    # up through the step between 10 and 20, down, and up again between 30 and 40
    found = skew.first_crossing([0, 10, 20, 30, 40], [0, 2, 6, 2, 6], 4)
    print(f"  first crossing {found:.6g} ps")
    assert 10 < found < 20
