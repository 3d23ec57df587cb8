"""Convergence run of the tran_table bench: G_tran of each code against the solver's tolerances

Reads the deck of a `signoff sim signoff/rhogate.toml tran_table --corner tt` run (RUNS/spec/
tran_table/tt/, with run.sp and cells.spice as signoff wrote them), runs it again under every
setting of SETTINGS, with the deck's .options line, its largest time step and its code period
replaced, one ngspice a run on one thread, and measures every run with the bench's own post
script (rhogate/measure/tran_table.py). The last setting is the tightest, with twice the code
period. For each setting it prints the CPU time of ngspice and, for each code, the move of
G_tran(c) against the tightest setting in LSB, LSB = (G_tran(15) - G_tran(0)) / 15 of the
tightest run; then the largest move and its code.

    python3 -m rhogate.studies.tran_table_convergence RUNS [-j JOBS]

Writes its runs to build/tran-table-convergence/SETTING/ and its table to
build/tran-table-convergence/table.md.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from rhogate.measure import tran_table
from rhogate.measure.settle import SettleError
from rhogate.spice import FigureError
from rhogate.studies.settle_convergence import ConvergenceError, rewrite, run_deck

OUT = "build/tran-table-convergence"

# (name, .options of the deck, largest time step, code period): loosest first, tightest last
SETTINGS = [
    ("reltol1e-3_200ps", "reltol=1e-3 vntol=1e-6 abstol=1e-12 method=gear", "200p", "10n"),
    ("reltol1e-4_100ps", "reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear", "100p", "10n"),
    ("reltol1e-6_20ps", "reltol=1e-6 vntol=1e-7 abstol=1e-12 method=gear", "20p", "10n"),
    ("reltol1e-7_10ps_20ns", "reltol=1e-7 vntol=1e-8 abstol=1e-13 method=gear", "10p", "20n"),
]

PERIOD = re.compile(r"^\.param tper = \S+$", re.MULTILINE)


def rewrite_period(deck, options, tstep, period):
    """The deck with its .options line, largest time step and code period replaced; each must be
    there once."""
    if len(PERIOD.findall(deck)) != 1:
        raise ConvergenceError("the deck has not exactly one '.param tper =' line")
    return PERIOD.sub(f".param tper = {period}", rewrite(deck, options, tstep))


def run_one(source, folder, options, tstep, period):
    """Run the rewritten deck in folder; G_tran(c) in S and the CPU seconds of ngspice."""
    with open(os.path.join(source, "run.sp")) as handle:
        deck = handle.read()
    cpu = run_deck(source, folder, rewrite_period(deck, options, tstep, period), tran_table.LOG)
    return tran_table.measure(folder), cpu


def moves(found, reference):
    """Each code's move of G_tran against the reference run, in LSB of the reference run."""
    lsb = (reference[-1] - reference[0]) / (len(reference) - 1)
    return [(g - r) / lsb for g, r in zip(found, reference)]


def table(results):
    """A markdown table: for each setting, the CPU time and the largest move of any code against
    the tightest setting; then each code's G_tran and move."""
    tightest = SETTINGS[-1][0]
    reference = results[tightest][0]
    lines = [f"| setting | code period | ngspice CPU (s) | largest move against {tightest} (LSB) | code |",
             "|---|---|---|---|---|"]
    for name, _, _, period in SETTINGS:
        found, cpu = results[name]
        move = moves(found, reference)
        worst = max(range(len(move)), key=lambda code: abs(move[code]))
        lines.append(f"| {name} | {period} | {cpu:.1f} | {abs(move[worst]):.2e} | {worst} |")
    lines += ["", "G_tran(c) (mS) and its move against the tightest setting (LSB):", "",
              "| code | " + " | ".join(name for name, _, _, _ in SETTINGS) + " |",
              "|---|" + "---|" * len(SETTINGS)]
    for code in range(len(reference)):
        cells = []
        for name, _, _, _ in SETTINGS:
            found = results[name][0]
            cells.append(f"{found[code] * 1e3:.6f} ({moves(found, reference)[code]:+.1e})")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder of a signoff sim run of the tran_table bench")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv[1:])
    source = os.path.join(args.runs, "spec", "tran_table", "tt")
    if not os.path.isfile(os.path.join(source, "run.sp")):
        print(f"tran-table-convergence: FAIL no run.sp in {source}", file=sys.stderr)
        return 1
    jobs = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        # tightest first: the longest runs start first
        for name, options, tstep, period in reversed(SETTINGS):
            jobs[name] = pool.submit(run_one, source, os.path.join(OUT, name), options, tstep, period)
    results, failed = {}, []
    for name, job in jobs.items():
        try:
            results[name] = job.result()
        except (ConvergenceError, tran_table.TableError, SettleError, FigureError) as error:
            failed.append(f"{name}: {error}")
    if failed:
        for line in failed:
            print(f"tran-table-convergence: FAIL {line}", file=sys.stderr)
        return 1
    text = table(results)
    with open(os.path.join(OUT, "table.md"), "w") as handle:
        handle.write(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
