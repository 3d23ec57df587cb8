"""Runs the study's decks with spicelib's simulation runner (its NGspice simulator, one ngspice
thread a run, as many runs at once as the cores this process may use) and reads each run's
binary raw file with spicelib's RawRead (dialect "ngspice").

A run that fails is an error, never a skipped piece: a non-zero exit, a missing raw or log file,
an ngspice error line or "timestep too small" in the log, or a trace that the raw file lacks.
"""

import os
import re
from pathlib import Path

import numpy as np

# each sign of a run that did not finish, matched to the end of its line, which the error quotes
BAD_LOG = re.compile(r"^[ \t]*(error|fatal).*|timestep too small.*|simulation\(s\) aborted|"
                     r"doAnalyses: TRAN.*", re.I | re.M)
RUN_HOURS = 6   # the runner's own limit on one ngspice run; signoff's bench limit is the shorter


class RunError(Exception):
    """A piece that did not run to its end."""


def cores():
    """The cores this process may use (a 2-core machine, or a run pinned by taskset)."""
    return len(os.sched_getaffinity(0))


def run_decks(decks, folder, parallel=None):
    """Write each deck (name -> text) into folder, run them all, and return name -> raw path."""
    from spicelib.sim.sim_runner import SimRunner
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parallel = parallel or cores()
    # plain ngspice, as the kit's decks and signoff's are written: no compatibility mode (the
    # runner's default, "kiltpsa", reads the kit's .lib sections as include files)
    NGspiceSimulator.set_compatibility_mode(None)
    runner = SimRunner(simulator=NGspiceSimulator, parallel_sims=parallel,
                       timeout=RUN_HOURS * 3600)
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    tasks = {}
    for name, text in decks.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        tasks[name] = runner.run(path)
    runner.wait_completion()
    raws = {}
    for name, task in tasks.items():
        # the runner runs a numbered copy of each deck, beside it
        raws[name] = check_run(Path(task.netlist_file), task.retcode)
    return raws


def check_run(deck, retcode):
    """The raw file of a finished run; a RunError on any sign that it did not finish."""
    deck = Path(deck)
    raw, log = deck.with_suffix(".raw"), deck.with_suffix(".log")
    if not log.exists():
        fail = deck.with_suffix(".fail")
        text = fail.read_text(errors="replace")[-2000:] if fail.exists() else "no log"
        raise RunError(f"{deck.name}: ngspice exited {retcode}: {text}")
    text = log.read_text(errors="replace")
    bad = BAD_LOG.search(text)
    if retcode != 0 or bad:
        what = bad.group(0) if bad else f"exit {retcode}"
        raise RunError(f"{deck.name}: {what} (see {log})")
    if not raw.exists() or raw.stat().st_size == 0:
        raise RunError(f"{deck.name}: no raw file")
    return raw


def read_traces(raw, names):
    """time and the named traces of a binary raw file (rhogate.spice.read_raw, spicelib's
    RawRead), checked finite; a RunError on anything it cannot read."""
    from rhogate.spice import RawError, read_raw

    try:
        cols = read_raw(str(raw), names)
    except RawError as error:
        raise RunError(str(error)) from None
    out = {"time": np.abs(cols.pop("axis"))}
    out.update(cols)
    for key, v in out.items():
        if not np.all(np.isfinite(v)):
            raise RunError(f"{Path(raw).name}: trace {key} has non-finite values")
    t = out["time"]
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise RunError(f"{Path(raw).name}: time falls or the raw file holds one point")
    # ngspice writes a time point again at a breakpoint (eight times at 0): keep the last value
    # written at each time
    keep = np.append(np.diff(t) > 0, True)
    return {key: v[keep] for key, v in out.items()}
