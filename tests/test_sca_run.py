"""Running and reading the study's pieces, rhogate/sca/run.py: check_run on run logs of every
kind of failure, read_traces on raw files that ngspice writes at test time (plain, with a time
point written twice, with time falling, with a value that is not finite, garbled, cut short), and
run_decks through spicelib's runner on a deck that runs and one that cannot.

Inputs in tests/cases/sca/: logs/*.txt, written for these tests in the form of an ngspice-45
batch log and copied to a deck's .log at test time (good.txt a finished run; each other one a
failure, but error_inside.txt, which names an error inside a line and is no ngspice error line);
raw_*.sp, tiny decks whose .control section writes out.raw after changing one point (each deck's
header says which).
"""

import os
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from rhogate.sca import run
from rhogate.sca.run import RunError

CASES = ROOT / "tests" / "cases" / "sca"
LOGS = CASES / "logs"


def make_raw(folder, deck):
    """out.raw of tests/cases/sca/<deck>, written by ngspice in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / deck, folder / deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "out.raw"


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    base = tmp_path_factory.mktemp("sca_run")
    return {name: make_raw(base / name, f"raw_{name}.sp")
            for name in ("plain", "repeated_time", "time_falls", "not_finite")}


def finished(folder, log="good.txt", raw=None, name="piece"):
    """A deck's folder as the runner leaves it: the deck, its log and (if given) its raw file."""
    deck = folder / f"{name}.sp"
    deck.write_text("* a piece\n.end\n")
    if log:
        shutil.copy(LOGS / log, folder / f"{name}.log")
    if raw is not None:
        shutil.copy(raw, folder / f"{name}.raw")
    return deck


# -- check_run ------------------------------------------------------------------------------

def test_finished_run_passes(tmp_path, raws):
    deck = finished(tmp_path, raw=raws["plain"])
    assert run.check_run(deck, 0) == tmp_path / "piece.raw"


def test_error_named_inside_a_line_passes(tmp_path, raws):
    """Just inside the rule: a line that names an error but does not start with it."""
    deck = finished(tmp_path, log="error_inside.txt", raw=raws["plain"])
    assert run.check_run(deck, 0) == tmp_path / "piece.raw"


@pytest.mark.parametrize("log, message", [
    ("timestep.txt", r"doAnalyses: TRAN:  Timestep too small; time = 9.87654e-06, timestep = "
                     r"1.25e-20: trouble with node \"xdut.vvdd\" \(see "),
    ("timestep_only.txt", r"Timestep too small; time = 9.87654e-06, timestep = 1.25e-20 \(see "),
    ("aborted.txt", r"simulation\(s\) aborted \(see "),
    ("error_line.txt", r"Error: no such vector i\(vdd\) \(see "),
    ("error_indented.txt", r"  error: unknown subckt: xload vdd 0 x0 sca_load8 \(see "),
    ("fatal.txt", r"ERROR: fatal error in ngspice, exit\(1\) \(see "),
    ("fatal_line.txt", r"Fatal: the netlist could not be read \(see "),
])
def test_log_of_a_failed_run_is_refused(tmp_path, raws, log, message):
    """Each sign of a run that did not finish, alone in an otherwise good log, with exit 0 and a
    raw file present: the error names the deck and quotes the log's line."""
    deck = finished(tmp_path, log=log, raw=raws["plain"])
    with pytest.raises(RunError, match=rf"piece.sp: {message}"):
        run.check_run(deck, 0)


@pytest.mark.parametrize("retcode", [1, -9, 2])
def test_non_zero_exit_is_refused(tmp_path, raws, retcode):
    deck = finished(tmp_path, raw=raws["plain"])
    with pytest.raises(RunError, match=rf"piece.sp: exit {retcode}"):
        run.check_run(deck, retcode)


def test_missing_log_is_refused(tmp_path, raws):
    deck = finished(tmp_path, log=None, raw=raws["plain"])
    with pytest.raises(RunError, match=r"piece.sp: ngspice exited 0: no log"):
        run.check_run(deck, 0)


def test_missing_log_names_the_fail_file(tmp_path):
    """spicelib's runner renames a failed run's log to .fail: its text is in the error."""
    deck = finished(tmp_path, log=None)
    (tmp_path / "piece.fail").write_text("Error: Could not find include file nothere.sp\n")
    with pytest.raises(RunError, match=r"ngspice exited 1: Error: Could not find include file"):
        run.check_run(deck, 1)


def test_missing_raw_is_refused(tmp_path):
    deck = finished(tmp_path)
    with pytest.raises(RunError, match=r"piece.sp: no raw file"):
        run.check_run(deck, 0)


def test_empty_raw_is_refused(tmp_path):
    deck = finished(tmp_path)
    (tmp_path / "piece.raw").write_bytes(b"")
    with pytest.raises(RunError, match=r"piece.sp: no raw file"):
        run.check_run(deck, 0)


# -- read_traces ----------------------------------------------------------------------------

def test_plain_raw(raws):
    """Time from 0 to 3 ns, rising; i(vdd) is -1 mA at the current's peak (1 ns) and VVDD
    1.18 V at 0."""
    tr = run.read_traces(raws["plain"], ["i(vdd)", "v(vvdd)"])
    assert set(tr) == {"time", "i(vdd)", "v(vvdd)"}
    t = tr["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(3e-9, rel=1e-12) and np.all(np.diff(t) > 0)
    assert np.interp(1e-9, t, tr["i(vdd)"]) == pytest.approx(-1e-3, rel=1e-9)
    assert tr["v(vvdd)"][0] == pytest.approx(1.18, rel=1e-12)


def test_repeated_time_keeps_the_last_value(raws):
    """Points 4 and 5 share a time: one point is left there, with point 5's values (the later
    one), and every other point is as written."""
    from rhogate.spice import read_raw
    written = read_raw(str(raws["repeated_time"]), ["i(vdd)", "v(vvdd)"])
    assert written["axis"][4] == written["axis"][5]
    assert written["i(vdd)"][4] != written["i(vdd)"][5]
    tr = run.read_traces(raws["repeated_time"], ["i(vdd)", "v(vvdd)"])
    assert len(tr["time"]) == len(written["axis"]) - 1
    assert np.all(np.diff(tr["time"]) > 0)
    assert tr["i(vdd)"][4] == written["i(vdd)"][5]
    assert np.array_equal(tr["i(vdd)"][:4], written["i(vdd)"][:4])
    assert np.array_equal(tr["i(vdd)"][5:], written["i(vdd)"][6:])
    assert tr["v(vvdd)"][4] == written["v(vvdd)"][5]


def test_time_that_falls_is_refused(raws):
    with pytest.raises(RunError, match=r"out.raw: time falls"):
        run.read_traces(raws["time_falls"], ["i(vdd)"])


def test_value_not_finite_is_refused(raws):
    with pytest.raises(RunError, match=r"out.raw: trace i\(vdd\) has non-finite values"):
        run.read_traces(raws["not_finite"], ["i(vdd)", "v(vvdd)"])
    # the other trace of the same file reads
    assert len(run.read_traces(raws["not_finite"], ["v(vvdd)"])["time"]) > 10


def test_missing_trace_is_refused(raws):
    with pytest.raises(RunError, match=r"no trace v\(g0\) among time, i\(vdd\), v\(vvdd\)"):
        run.read_traces(raws["plain"], ["i(vdd)", "v(g0)"])


@pytest.mark.parametrize("blob, message", [
    (lambda data: data[:len(data) // 2], r"not readable as an ngspice raw file"),
    (lambda data: data[:200], r"not readable as an ngspice raw file"),
    (lambda data: b"Title: none\nthis is not a raw file\n", r"not readable as an ngspice raw file"),
    (lambda data: b"", r"not readable as an ngspice raw file"),
])
def test_garbled_raw_is_refused(tmp_path, raws, blob, message):
    """The plain raw file cut to half or to its first 200 bytes, a text file, an empty file."""
    path = tmp_path / "garbled.raw"
    path.write_bytes(blob(raws["plain"].read_bytes()))
    with pytest.raises(RunError, match=message):
        run.read_traces(path, ["i(vdd)"])


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(RunError, match=r"nothere.raw: no such file"):
        run.read_traces(tmp_path / "nothere.raw", ["i(vdd)"])


# -- run_decks ------------------------------------------------------------------------------

GOOD = """* a tiny deck for run_decks: 0.5 mA drawn from VDD for 2 ns
Vdd vdd 0 1.2
Isink vdd 0 0.5m
.save i(vdd)
.tran 10p 2n
.end
"""
BAD = """* a deck that cannot run: its include is missing
.include nothere.sp
Vdd vdd 0 1.2
.tran 10p 2n
.end
"""


def test_run_decks_returns_each_raw(tmp_path):
    """Two decks, two at a time: each deck written into the folder under its name, each raw
    file the one of its own deck (the runner runs a numbered copy beside it)."""
    raws = run.run_decks({"one": GOOD, "two": GOOD.replace("0.5m", "0.25m")}, tmp_path, parallel=2)
    assert set(raws) == {"one", "two"}
    assert (tmp_path / "one.sp").read_text() == GOOD
    for name, current in (("one", 0.5e-3), ("two", 0.25e-3)):
        assert raws[name].parent == tmp_path and raws[name].name.startswith(f"{name}_")
        tr = run.read_traces(raws[name], ["i(vdd)"])
        assert tr["i(vdd)"] == pytest.approx(np.full(len(tr["time"]), -current), rel=1e-9)


def test_run_decks_refuses_a_failed_run(tmp_path):
    with pytest.raises(RunError, match=r"bad_\d+.sp: ngspice exited 1: .*nothere.sp"):
        run.run_decks({"bad": BAD}, tmp_path, parallel=1)


def test_cores_is_a_count():
    assert run.cores() >= 1
