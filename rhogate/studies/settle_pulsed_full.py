"""The settle_pulsed bench's full form and convergence run, written as docs/settle/pulsed-full.txt

Reads the full form's runs of `signoff sim signoff/rhogate.toml settle_pulsed --corner tt,ss,ff
--at nper=6` (one folder a corner under RUNS/spec/settle_pulsed/, named tt_nper_6.0 and so on,
each with run.sp, cells.spice, run.log and post.log as signoff wrote them). The corner that sets the worst figure is the one
with the longest t_settle_ns, and of equal ones the one with the largest droop_peak_mv. At tt and
at that corner, runs the deck again under every other setting of SETTINGS, with its .options line
and its largest time step replaced (the settle bench's convergence run's rewrite and run_deck), one
ngspice a run on one thread, each measured by the bench's own post script, with ngspice's CPU time
from its run.log; the deck's own setting is the full form's run itself, measured again from its raw
file. With --reuse, the convergence runs that an earlier run left are measured again, not run. Writes the report:
comment lines first, then each corner's post-script figures prefixed by the corner, then the
convergence run's figures prefixed by conv_.

    python3 -m rhogate.studies.settle_pulsed_full RUNS [-j JOBS] [--out FILE] [--command TEXT]
        [--work FOLDER] [--reuse]

Its runs go to WORK/CORNER/SETTING/, by default build/settle-pulsed-convergence/CORNER/SETTING/.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from rhogate.measure import settle_pulsed
from rhogate.spice import FigureError, read_figures
from rhogate.studies.settle_convergence import VDD, ConvergenceError, rewrite, run_deck

OUT = "build/settle-pulsed-convergence"
REPORT = "docs/settle/pulsed-full.txt"
BENCH = "settle_pulsed"
CORNERS = ["tt", "ss", "ff"]
RUN = "signoff sim signoff/rhogate.toml settle_pulsed --corner tt,ss,ff --at nper=6 -j 3 --out RUNS"

# (name, .options of the deck, largest time step): loosest first, the deck's own, tightest last
DECK_SETTING = "reltol1e-6_20ps"
SETTINGS = [
    ("reltol1e-4_50ps", "reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear", "50p"),
    ("reltol1e-5_50ps", "reltol=1e-5 vntol=1e-7 abstol=1e-12 method=gear", "50p"),
    (DECK_SETTING, "reltol=1e-6 vntol=1e-7 abstol=1e-12 method=gear", "20p"),
    ("reltol1e-7_10ps", "reltol=1e-7 vntol=1e-8 abstol=1e-13 method=gear", "10p"),
]

# ngspice's own CPU time line, printed by the deck's `rusage totaltime`
CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)$", re.MULTILINE)


class FullError(Exception):
    """A run folder, log or figure that the report cannot be made from."""


def corner_folder(runs, corner):
    """The one run folder of a corner: signoff names it CORNER, or CORNER_nper_6.0 and the like
    when --at sets a parameter."""
    bench = os.path.join(runs, "spec", BENCH)
    names = sorted(os.listdir(bench)) if os.path.isdir(bench) else []
    found = [name for name in names if name == corner or name.startswith(f"{corner}_")]
    if len(found) != 1:
        raise FullError(f"{bench}: {len(found)} run folders of the corner {corner} "
                        f"({', '.join(found) or 'none'}), expected one")
    return os.path.join(bench, found[0])


def corner_figures(runs, corner):
    """The post script's figures of a corner's run, by name, in print order."""
    path = os.path.join(corner_folder(runs, corner), "post.log")
    if not os.path.isfile(path):
        raise FullError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    try:
        printed = read_figures(text, path)
    except FigureError as error:
        raise FullError(str(error)) from None
    missing = [name for name in ("t_settle_ns", "droop_peak_mv", "resolution_ns") if name not in printed]
    if missing:
        raise FullError(f"{path}: no figure {', '.join(missing)}")
    return printed


def cpu_seconds(folder):
    """ngspice's CPU seconds of the run in folder, from its run.log."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise FullError(f"{path}: no such file")
    with open(path) as handle:
        found = CPU_LINE.findall(handle.read())
    if len(found) != 1:
        raise FullError(f"{path}: {len(found)} lines 'Total analysis time (seconds) = ...', expected one")
    return float(found[0])


def worst_corner(figures):
    """The corner with the longest t_settle_ns; of equal ones, the largest droop_peak_mv, then the
    first."""
    return max(figures, key=lambda corner: (figures[corner]["t_settle_ns"], figures[corner]["droop_peak_mv"]))


def deck_vdd(folder):
    """VDD of a run, from the one '.param vdd=' value of its run.sp."""
    with open(os.path.join(folder, "run.sp")) as handle:
        vdd = set(VDD.findall(handle.read()))
    if len(vdd) != 1:
        raise ConvergenceError(f"{folder}/run.sp: no '.param vdd=' line, or lines that differ")
    return float(vdd.pop())


def measured(folder):
    """A run's steps, droop (V) and ngspice's CPU seconds, from its own CPU time line."""
    found, droop, _ = settle_pulsed.measure(folder, deck_vdd(folder))
    return found, droop, cpu_seconds(folder)


def run_setting(source, folder, options, tstep):
    """The deck of source run again in folder under a setting: (steps, droop V, CPU s)."""
    with open(os.path.join(source, "run.sp")) as handle:
        deck = handle.read()
    deck_vdd(source)
    run_deck(source, folder, rewrite(deck, options, tstep), "run.log")
    return measured(folder)


def convergence_lines(results, corners):
    """conv_ figure lines: for each corner and setting the worst t_settle, the largest move of a
    step's t_settle and of a step's dv (in its band) against the tightest setting, the largest
    spread of a step's settled strobes (in its band), the droop and the CPU seconds."""
    tightest = SETTINGS[-1][0]
    lines = []
    for corner in corners:
        reference = {step["period"]: step for step in results[corner, tightest][0]}
        for name, _, _ in SETTINGS:
            found, droop, cpu = results[corner, name]
            worst = max(step["t_settle"] for step in found)
            move = max(abs(step["t_settle"] - reference[step["period"]]["t_settle"]) for step in found)
            dv_move = max(abs(step["step"] - reference[step["period"]]["step"]) / reference[step["period"]]["band"]
                          for step in found)
            spread = max(step["spread"] for step in found)
            prefix = f"conv_{corner}_{name}"
            lines += [(f"{prefix}_t_settle_ns", worst * 1e9), (f"{prefix}_t_settle_move_ns", move * 1e9),
                      (f"{prefix}_dv_move_band", dv_move), (f"{prefix}_strobe_spread_band", spread),
                      (f"{prefix}_droop_peak_mv", droop * 1e3), (f"{prefix}_cpu_s", cpu)]
    return lines


def commit():
    """The working copy's commit, short, with '+changes' when it differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (git rev-parse failed)"
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def report(figures, cpus, worst, conv, command, runs_name, runs_how):
    """The report's text."""
    lines = [
        "# settle_pulsed, full form and convergence run: code-step settling into a pulsed load",
        "# generated by python3 -m rhogate.studies.settle_pulsed_full; do not edit",
        f"# command: {command}",
        f"# run: {RUN.replace('RUNS', runs_name)}, then the convergence runs, on commit {commit()}",
        f"# date: {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
        "# load: 100 MHz triangular packets of 5 pC over 1 ns from VVDD (0.5 mA mean); codes 15 0 15 7 8 7,",
        "#   one a 100 ns code period; VVDD strobed at the end of every packet (benches/settle_pulsed.sp)",
        "# figures of each corner: the post script's, prefixed by the corner (tt: 1.2 V, 27 C; ss: 1.08 V,",
        "#   125 C; ff: 1.32 V, -40 C); t in ns, dv and band in uV, droop in mV",
        "# ngspice's CPU time of the full form (its 'Total analysis time' line): "
        + ", ".join(f"{corner} {cpus[corner]:.0f} s ({cpus[corner] / 60:.1f} CPU-minutes)" for corner in figures),
        f"# convergence run at {' and '.join(dict.fromkeys(['tt', worst]))} (the worst figure: {worst},"
        " the longest t_settle_ns, then the largest droop_peak_mv):",
        "#   conv_CORNER_SETTING_t_settle_ns: the worst step's t_settle under that setting;",
        f"#   _t_settle_move_ns: the largest change of a step's t_settle against {SETTINGS[-1][0]};",
        "#   _dv_move_band: the largest change of a step's dv against it, in that step's 1% band;",
        "#   _strobe_spread_band: the largest distance from V_final of a strobe from the one that",
        "#     t_settle names to the one before the last, in that step's band (over 1: not settled);",
        "#   _droop_peak_mv: droop_peak_mv; _cpu_s: ngspice's CPU seconds of that run (its",
        "#     'Total analysis time' line)",
        f"#   convergence runs: {runs_how}",
        "#   settings, loosest first:",
        *[f"#     {name}: .options {options}, largest time step {tstep}" for name, options, tstep in SETTINGS],
        f"#   {DECK_SETTING} is the deck's own: the full form's run above, not run again",
    ]
    for corner, printed in figures.items():
        lines += [f"{corner}_{name} = {value:.6g}" for name, value in printed.items()]
    lines += [f"{name} = {value:.6g}" for name, value in conv]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder of the signoff sim run of the full form")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", default=REPORT)
    parser.add_argument("--command", default="make settle-pulsed")
    parser.add_argument("--work", default=OUT, help=f"folder of the convergence runs (default {OUT})")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the convergence runs that an earlier run of this module left in the "
                             "work folder (each folder's run.log and raw file) without running them again")
    args = parser.parse_args(argv[1:])
    try:
        figures = {corner: corner_figures(args.runs, corner) for corner in CORNERS}
        cpus = {corner: cpu_seconds(corner_folder(args.runs, corner)) for corner in CORNERS}
    except FullError as error:
        print(f"settle-pulsed: FAIL {error}", file=sys.stderr)
        return 1
    worst = worst_corner(figures)
    corners = list(dict.fromkeys(["tt", worst]))
    jobs, results, failed = {}, {}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        # tightest first: the longest runs start first
        for name, options, tstep in reversed(SETTINGS):
            for corner in corners:
                folder = os.path.join(args.work, corner, name)
                if name == DECK_SETTING:
                    jobs[corner, name] = pool.submit(measured, corner_folder(args.runs, corner))
                elif args.reuse:
                    jobs[corner, name] = pool.submit(measured, folder)
                else:
                    jobs[corner, name] = pool.submit(run_setting, corner_folder(args.runs, corner), folder,
                                                     options, tstep)
    for key, job in jobs.items():
        try:
            results[key] = job.result()
        except (ConvergenceError, FullError, settle_pulsed.PulsedError, FigureError, OSError) as error:
            failed.append(f"{key[0]} {key[1]}: {error}")
    if failed:
        for line in failed:
            print(f"settle-pulsed: FAIL {line}", file=sys.stderr)
        return 1
    work = os.path.normpath(args.work)
    how = (f"measured again from the folders under {work} that an earlier run ran and left (--reuse)"
           if args.reuse else f"run by this command into {work}")
    text = report(figures, cpus, worst, convergence_lines(results, corners), args.command,
                  os.path.normpath(args.runs), how)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
