"""Convergence run of the settle bench: t_settle of each step against the solver's tolerances

Reads the decks of a `signoff sim signoff/rhogate.toml settle` run (one folder a corner
under RUNS/spec/settle/, each with run.sp and cells.spice as signoff wrote them), runs
each again under every setting of SETTINGS, with the deck's .options line and its largest
time step replaced, one ngspice a run on one thread, and measures every run with the
bench's own post script (rhogate/measure/settle.py). Prints, for each corner and setting,
the worst t_settle, each step's t_settle, the CPU time, and the largest move of a step's
t_settle against the tightest setting (the last of SETTINGS).

    python3 -m rhogate.studies.settle_convergence RUNS [-j JOBS] [--corners tt,ss,ff]

Writes its runs to build/settle-convergence/CORNER/SETTING/ and its table to
build/settle-convergence/table.md.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from rhogate import kit
from rhogate.measure import settle

OUT = "build/settle-convergence"

# (name, .options of the deck, largest time step): loosest first, tightest last. vntol and
# abstol are held where review finding B2 puts them (vntol <= 0.1 uV).
SETTINGS = [
    ("reltol1e-3_100ps", "reltol=1e-3 vntol=1e-7 abstol=1e-12 method=gear", "100p"),
    ("reltol1e-4_100ps", "reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear", "100p"),
    ("reltol1e-5_50ps", "reltol=1e-5 vntol=1e-7 abstol=1e-12 method=gear", "50p"),
    ("reltol1e-6_20ps_trap", "reltol=1e-6 vntol=1e-7 abstol=1e-12 method=trap", "20p"),
    ("reltol1e-6_20ps", "reltol=1e-6 vntol=1e-7 abstol=1e-12 method=gear", "20p"),
    ("reltol1e-7_10ps", "reltol=1e-7 vntol=1e-8 abstol=1e-13 method=gear", "10p"),
]

OPTIONS = re.compile(r"^\.options reltol=.*$", re.MULTILINE)
TSTEP = re.compile(r"^\.param tstep_max = \S+$", re.MULTILINE)
VDD = re.compile(r"^\.param vdd=(\S+)$", re.MULTILINE)


class ConvergenceError(Exception):
    """A deck that cannot be rewritten, or a run that failed."""


def rewrite(deck, options, tstep):
    """The deck with its .options line and largest time step replaced; each must be there once."""
    if len(OPTIONS.findall(deck)) != 1 or len(TSTEP.findall(deck)) != 1:
        raise ConvergenceError("the deck has not exactly one '.options reltol=' line and one "
                               "'.param tstep_max =' line")
    deck = OPTIONS.sub(f".options {options}", deck)
    return TSTEP.sub(f".param tstep_max = {tstep}", deck)


def run_one(source, folder, options, tstep):
    """Run the rewritten deck in folder; its steps and the CPU seconds of ngspice."""
    with open(os.path.join(source, "run.sp")) as handle:
        deck = handle.read()
    # signoff sets the corner's parameters before the deck and again after it
    vdd = set(VDD.findall(deck))
    if len(vdd) != 1:
        raise ConvergenceError(f"{source}/run.sp: no '.param vdd=' line, or lines that differ")
    cpu = run_deck(source, folder, rewrite(deck, options, tstep), settle.LOG)
    return settle.measure(folder, float(vdd.pop())), cpu


def run_deck(source, folder, deck, log_name):
    """Run the deck text in a new folder beside a copy of the source run's cells.spice, one
    ngspice on one thread with the kit's .spiceinit; the CPU seconds of that ngspice."""
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(source, "cells.spice"), folder)
    kit.write_spiceinit(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.KIT_NAME)
    with open(os.path.join(folder, log_name), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=env)
        # the CPU time of this ngspice alone, from the kernel's account of the child
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise ConvergenceError(f"{folder}: ngspice exited {process.returncode}")
    return usage.ru_utime + usage.ru_stime


def table(results, corners):
    """A markdown table: for each corner and setting the worst step, its t_settle, the
    largest move of any step against the tightest setting, and the CPU time."""
    tightest = SETTINGS[-1][0]
    lines = ["| corner | setting | worst step | t_settle (ns) | largest move against "
             f"{tightest} (ns) | ngspice CPU (s) |", "|---|---|---|---|---|---|"]
    for corner in corners:
        reference = {step["period"]: step["t_settle"] for step in results[corner, tightest][0]}
        for name, _, _ in SETTINGS:
            found, cpu = results[corner, name]
            slowest = settle.worst(found)
            move = max(abs(step["t_settle"] - reference[step["period"]]) for step in found)
            lines.append(f"| {corner} | {name} | {slowest['from']} -> {slowest['to']} | "
                         f"{slowest['t_settle'] * 1e9:.3f} | {move * 1e9:.3f} | {cpu:.0f} |")
    lines += ["", "Each step's t_settle (ns):", ""]
    for corner in corners:
        steps = results[corner, tightest][0]
        lines.append(f"| {corner} | " + " | ".join(f"{s['from']} -> {s['to']}" for s in steps) + " |")
        lines.append("|---|" + "---|" * len(steps))
        for name, _, _ in SETTINGS:
            lines.append(f"| {name} | " + " | ".join(f"{s['t_settle'] * 1e9:.3f}"
                                                    for s in results[corner, name][0]) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder of a signoff sim run of the settle bench")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args(argv[1:])
    corners = args.corners.split(",")
    jobs = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        # tightest first: the longest runs start first
        for corner in corners:
            source = os.path.join(args.runs, "spec", "settle", corner)
            if not os.path.isfile(os.path.join(source, "run.sp")):
                print(f"settle-convergence: FAIL no run.sp in {source}", file=sys.stderr)
                return 1
        for name, options, tstep in reversed(SETTINGS):
            for corner in corners:
                source = os.path.join(args.runs, "spec", "settle", corner)
                folder = os.path.join(OUT, corner, name)
                jobs[corner, name] = pool.submit(run_one, source, folder, options, tstep)
    results, failed = {}, []
    for key, job in jobs.items():
        try:
            results[key] = job.result()
        except (ConvergenceError, settle.SettleError) as error:
            failed.append(f"{key[0]} {key[1]}: {error}")
    if failed:
        for line in failed:
            print(f"settle-convergence: FAIL {line}", file=sys.stderr)
        return 1
    text = table(results, corners)
    with open(os.path.join(OUT, "table.md"), "w") as handle:
        handle.write(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
