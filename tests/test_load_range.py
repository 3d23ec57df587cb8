"""The load_range bench: its post script on raw files made at test time, and the deck on the stand-in

The post script (rhogate/measure/load_range.py) reads load_range_c00.raw and load_range_c15.raw of
a run folder. Here each raw file is made by a tiny ngspice run of tests/cases/load_range/sweep.sp,
a made-up header whose drop is a given expression of the sink current, swept as the deck sweeps
it, so that each figure has a closed form: for a linear header of conductance G the load at the
rail_drop limit (100 mV) is 0.1 V x G and the drop at 2 mA is 2 mA / G. The deck itself
(benches/load_range.sp) runs on the bench tests' stand-in, a conductance table G(c) chosen by the
gates (tests/cases/bench_standin_table.spice), through the bench tests' simulate().

Most cases call the script's main() in this process; two run it as signoff does, `python3 -m
rhogate.measure.load_range`, for its exit status.
"""

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from rhogate.measure import load_range
from test_benches import FIGURE_LINE, table_params
from test_benches import simulate as simulate_bench

CASES = ROOT / "tests" / "cases" / "load_range"
LIMIT_V = 0.1          # the rail_drop row's max, 100 mV
G0 = 32.5e-3           # S, a code-0 conductance near the block's at tt
G15 = 40.3e-3          # S, a code-15 conductance near the block's at tt
TOP_A = 8e-3           # the deck's sweep top, 8 mA
STEP_A = 25e-6         # the deck's sweep step, 25 uA


def sweep(folder, code, drop, start="0", stop="8m", step="25u", vectors="v(vdd) v(vvdd)"):
    """load_range_cNN.raw in folder from a tiny ngspice run of sweep.sp, the drop in V an
    expression of iload in A."""
    raw = f"load_range_c{code:02d}.raw"
    deck = (CASES / "sweep.sp").read_text()
    for key, value in (("@DROP@", drop), ("@START@", start), ("@STOP@", stop), ("@STEP@", step),
                       ("@RAW@", raw), ("@VECTORS@", vectors)):
        deck = deck.replace(key, value)
    (folder / f"sweep_c{code:02d}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"sweep_c{code:02d}.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0 and (folder / raw).is_file(), result.stdout + result.stderr
    return folder / raw


def linear(folder, g0=G0, g15=G15):
    """Both sweeps of a linear header, G(0) and G(15) in S."""
    sweep(folder, 0, f"iload / {g0!r}")
    sweep(folder, 15, f"iload / {g15!r}")


def post(folder, capsys):
    """main() on the folder: exit status, the figures printed (by name) and standard error."""
    status = load_range.main(["load_range", str(folder)])
    out, err = capsys.readouterr()
    print(f"  post on {folder.name}: exit {status}\n" + "".join(f"  | {line}\n" for line in (out + err).splitlines()))
    printed = {}
    for line in out.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            printed[match.group(1)] = float(match.group(2))
    return status, printed, err


def patch_value(path, point, trace, value):
    """The raw file at path with one value of a trace replaced, in place (a garbled input): the
    binary section holds the points one after the other, each its traces in header order."""
    data = path.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    names = ["i(i-sweep)", "v(vdd)", "v(vvdd)"]
    values = np.frombuffer(data[start:], dtype="<f8").copy().reshape(-1, len(names))
    values[point, names.index(trace)] = value
    path.write_bytes(data[:start] + values.tobytes())


def test_linear_header_gives_the_closed_forms(tmp_path, capsys):
    """A linear header: i_limit = 0.1 V x G and vdrop at 2 mA = 2 mA / G at both codes."""
    print("\ncheck: a linear header of 32.5 and 40.3 mS gives 3.25 and 4.03 mA at 100 mV, "
          "61.54 and 49.63 mV at 2 mA")
    linear(tmp_path)
    status, printed, _ = post(tmp_path, capsys)
    assert status == 0
    # PCHIP is exact on a straight line; brentq stops at rtol 1e-12
    assert printed["i_limit_c00_ma"] == pytest.approx(1000 * LIMIT_V * G0, rel=1e-9)
    assert printed["i_limit_c15_ma"] == pytest.approx(1000 * LIMIT_V * G15, rel=1e-9)
    assert printed["vdrop_2ma_c00_mv"] == pytest.approx(1000 * 2e-3 / G0, rel=1e-9)
    assert printed["vdrop_2ma_c15_mv"] == pytest.approx(1000 * 2e-3 / G15, rel=1e-9)
    assert list(printed) == ["i_limit_c00_ma", "vdrop_2ma_c00_mv", "i_limit_c15_ma", "vdrop_2ma_c15_mv"]


def test_curved_header_gives_the_root_of_its_quadratic(tmp_path, capsys):
    """drop = I / G + a I^2, curved like a triode header: the load at 100 mV is the root of the
    quadratic, 3.2466 mA; PCHIP on 25 uA steps lies within 1e-6 of it."""
    a = 10.0   # V / A^2: 160 mV more at 4 mA, a strongly bent curve
    root = (-(1 / G0) + np.sqrt((1 / G0) ** 2 + 4 * a * LIMIT_V)) / (2 * a)
    print(f"\ncheck: drop = I / 32.5 mS + {a} I^2 reaches 100 mV at {1000 * root:.7g} mA")
    sweep(tmp_path, 0, f"iload / {G0!r} + {a!r} * iload * iload")
    sweep(tmp_path, 15, f"iload / {G15!r}")
    status, printed, _ = post(tmp_path, capsys)
    assert status == 0
    assert printed["i_limit_c00_ma"] == pytest.approx(1000 * root, rel=1e-6)
    assert printed["vdrop_2ma_c00_mv"] == pytest.approx(1000 * (2e-3 / G0 + a * 4e-6), rel=1e-6)


def test_deck_on_the_stand_in(tmp_path):
    """The deck on the stand-in table, then the post script as signoff runs it: the closed forms
    of G(0) and G(15), and the deck's own drop at the top of each sweep, 8 mA / G."""
    table = [G0 + (G15 - G0) * c / 15 for c in range(16)]
    print("\ncheck: benches/load_range.sp on the stand-in table of 32.5 to 40.3 mS gives 0.1 V x G "
          "and 2 mA / G at codes 0 and 15")
    status, output = simulate_bench("load_range", tmp_path, "bench_standin_k4.spice", table_params(table))
    assert status == 0 and "error" not in output.lower()
    deck = {m.group(1): float(m.group(2)) for m in map(FIGURE_LINE.fullmatch, output.splitlines()) if m}
    assert deck["vdrop_top_c00_mv"] == pytest.approx(1000 * TOP_A / G0, rel=1e-9)
    assert deck["vdrop_top_c15_mv"] == pytest.approx(1000 * TOP_A / G15, rel=1e-9)
    assert deck["sweep_points"] == round(TOP_A / STEP_A) + 1 and deck["i_top_ma"] == 8
    result = subprocess.run([sys.executable, "-m", "rhogate.measure.load_range"], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    printed = {m.group(1): float(m.group(2)) for m in map(FIGURE_LINE.fullmatch, result.stdout.splitlines()) if m}
    assert printed["i_limit_c00_ma"] == pytest.approx(1000 * LIMIT_V * G0, rel=1e-9)
    assert printed["i_limit_c15_ma"] == pytest.approx(1000 * LIMIT_V * G15, rel=1e-9)
    assert printed["vdrop_2ma_c00_mv"] == pytest.approx(1000 * 2e-3 / G0, rel=1e-9)
    assert printed["vdrop_2ma_c15_mv"] == pytest.approx(1000 * 2e-3 / G15, rel=1e-9)


@pytest.mark.parametrize("g15, verdict", [(79.9e-3, "pass"), (80.1e-3, "fail")])
def test_deck_sweep_that_never_reaches_the_limit(tmp_path, capsys, g15, verdict):
    """The deck's sweep ends at 8 mA: a code 15 of 79.9 mS reaches 100.13 mV there and reads
    7.99 mA; one of 80.1 mS ends at 99.88 mV and fails, with code 0's figures still printed."""
    print(f"\ncheck: G(15) = {1000 * g15:g} mS on the deck's 8 mA sweep must {verdict}")
    table = [G0 + (g15 - G0) * c / 15 for c in range(16)]
    status, _output = simulate_bench("load_range", tmp_path, "bench_standin_k4.spice", table_params(table))
    assert status == 0
    status, printed, err = post(tmp_path, capsys)
    assert printed["i_limit_c00_ma"] == pytest.approx(1000 * LIMIT_V * G0, rel=1e-9)
    if verdict == "pass":
        assert status == 0 and printed["i_limit_c15_ma"] == pytest.approx(1000 * LIMIT_V * g15, rel=1e-9)
    else:
        assert status == 1 and "i_limit_c15_ma" not in printed
        assert "load_range_c15.raw: the sweep never reaches 100 mV" in err


@pytest.mark.parametrize("offset, verdict", [(0.0999, "pass"), (0.1, "fail")])
def test_sweep_that_starts_at_the_limit(tmp_path, capsys, offset, verdict):
    """A drop of 99.9 mV at no load reaches 100 mV at 0.1 mV x G; one of 100 mV at no load has no
    load range to find, and fails."""
    print(f"\ncheck: a drop of {1000 * offset:g} mV at the first point must {verdict}")
    sweep(tmp_path, 0, f"{offset!r} + iload / {G0!r}")
    sweep(tmp_path, 15, f"iload / {G15!r}")
    status, printed, err = post(tmp_path, capsys)
    if verdict == "pass":
        assert status == 0
        assert printed["i_limit_c00_ma"] == pytest.approx(1000 * (LIMIT_V - offset) * G0, rel=1e-6)
    else:
        assert status == 1 and "i_limit_c00_ma" not in printed
        assert "already at or past 100 mV" in err


@pytest.mark.parametrize("fall_v, verdict", [(-1e-6, "pass"), (1e-6, "fail")])
def test_drop_that_does_not_rise_with_the_load(tmp_path, capsys, fall_v, verdict):
    """From 4.025 mA on, the drop steps down by one sweep step's worth plus fall_v: 1 uV less than
    that keeps it rising (1 uV a step there), 1 uV more makes it fall by 1 uV: not monotone."""
    print(f"\ncheck: the drop from 4.0 to 4.025 mA {'rising' if fall_v < 0 else 'falling'} by 1 uV must {verdict}")
    shift = STEP_A / G0 + fall_v
    sweep(tmp_path, 0, f"iload / {G0!r} - (iload > 4.0125e-3 ? {shift!r} : 0)")
    sweep(tmp_path, 15, f"iload / {G15!r}")
    status, printed, err = post(tmp_path, capsys)
    if verdict == "pass":
        assert status == 0 and "i_limit_c00_ma" in printed
    else:
        assert status == 1 and "i_limit_c00_ma" not in printed
        assert "the drop does not rise with the load (not monotone)" in err
        assert "at 4 mA, then" in err


@pytest.mark.parametrize("stop, verdict", [("2.025m", "pass"), ("1.975m", "fail")])
def test_two_milliamps_outside_the_sweep(tmp_path, capsys, stop, verdict):
    """A steep header (10 mS, 100 mV at 1 mA) swept to 2.025 mA gives the drop at 2 mA, 200 mV;
    swept to 1.975 mA it has no drop at 2 mA and fails."""
    print(f"\ncheck: a sweep to {stop} must {verdict} for the drop at 2 mA")
    sweep(tmp_path, 0, "iload / 10e-3", stop=stop)
    sweep(tmp_path, 15, f"iload / {G15!r}")
    status, printed, err = post(tmp_path, capsys)
    if verdict == "pass":
        assert status == 0 and printed["vdrop_2ma_c00_mv"] == pytest.approx(200, rel=1e-9)
        assert printed["i_limit_c00_ma"] == pytest.approx(1.0, rel=1e-9)
    else:
        assert status == 1 and "vdrop_2ma_c00_mv" not in printed
        assert "a load of 2 mA lies outside the sweep" in err


def test_load_that_falls_fails(tmp_path, capsys):
    """A sweep run from 8 mA down to 0: the load must rise from point to point."""
    print("\ncheck: a sweep from 8 mA down to 0 fails")
    sweep(tmp_path, 0, f"iload / {G0!r}", start="8m", stop="0", step="-25u")
    sweep(tmp_path, 15, f"iload / {G15!r}")
    status, printed, err = post(tmp_path, capsys)
    assert status == 1 and "i_limit_c00_ma" not in printed and "i_limit_c15_ma" in printed
    assert "the load does not rise from point 0 to 1" in err


@pytest.mark.parametrize("garble, says", [
    ("missing", "load_range_c15.raw: no such file"),
    ("empty", "not readable as an ngspice raw file"),
    ("text", "not readable as an ngspice raw file"),
    ("truncated", "not readable as an ngspice raw file"),
    ("no_vvdd", "no trace v(vvdd)"),
    ("nan", "v(vvdd) is not finite at point 7"),
    ("inf", "i(i-sweep) is not finite at point 7"),
])
def test_missing_or_garbled_raw_file_fails(tmp_path, capsys, garble, says):
    """Code 15's raw file missing, empty, text, cut short, without v(vvdd), or with a value that
    is not finite: exit 1 naming the file, no code-15 figure, code 0's figures still printed."""
    print(f"\ncheck: code 15's raw file {garble} must fail with '{says}'")
    sweep(tmp_path, 0, f"iload / {G0!r}")
    raw = sweep(tmp_path, 15, f"iload / {G15!r}", vectors="v(vdd)" if garble == "no_vvdd" else "v(vdd) v(vvdd)")
    if garble == "missing":
        raw.unlink()
    elif garble == "empty":
        raw.write_bytes(b"")
    elif garble == "text":
        raw.write_text("i_limit_c15_ma = 4.03\n")
    elif garble == "truncated":
        raw.write_bytes(raw.read_bytes()[:-100])
    elif garble == "nan":
        patch_value(raw, 7, "v(vvdd)", float("nan"))
    elif garble == "inf":
        patch_value(raw, 7, "i(i-sweep)", float("inf"))
    status, printed, err = post(tmp_path, capsys)
    assert status == 1
    assert says in err and "load_range_c15.raw" in err
    assert "i_limit_c15_ma" not in printed and "vdrop_2ma_c15_mv" not in printed
    assert printed["i_limit_c00_ma"] == pytest.approx(1000 * LIMIT_V * G0, rel=1e-9)


def test_no_run_folder_fails(capsys, monkeypatch):
    """Without a folder argument and without SIGNOFF_DIR the script stops with exit 2."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert load_range.main(["load_range"]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_empty_folder_fails_as_signoff_runs_it(tmp_path):
    """A run folder with no raw file: `python3 -m rhogate.measure.load_range` exits 1 naming both."""
    result = subprocess.run([sys.executable, "-m", "rhogate.measure.load_range", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1 and result.stdout == ""
    assert "load_range_c00.raw: no such file" in result.stderr and "load_range_c15.raw: no such file" in result.stderr


def test_limit_is_the_specifications():
    """The level is the rail_drop row's max of the locked specification, 100 mV."""
    assert load_range.drop_limit_v() == pytest.approx(LIMIT_V)


@pytest.mark.parametrize("text, says", [
    ("[[spec]]\nname = \"decap\"\nmax = 1\nunit = \"pF\"\n", "no one row rail_drop with a max"),
    ("[[spec]]\nname = \"rail_drop\"\nunit = \"mV\"\n", "no one row rail_drop with a max"),
    ("[[spec]]\nname = \"rail_drop\"\nmax = 0.1\nunit = \"V\"\n", "row rail_drop is in 'V', not mV"),
    ("[[spec]\nname = \"rail_drop\"\n", "cannot read the specification"),
])
def test_limit_from_a_garbled_specification_fails(tmp_path, text, says):
    """A specification without the row, without its max, in another unit, or not TOML fails."""
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    linear(tmp_path)
    with pytest.raises(load_range.LoadRangeError, match=says):
        load_range.measure(tmp_path, limits)
