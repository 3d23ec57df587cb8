"""The transistor-level leakage study of rhogate_k4 (architecture, section 12), run inside a
signoff run folder on the extracted netlist that signoff gives the bench:

    python3 -m rhogate.sca.study ci      the bench sca of signoff/rhogate.toml: U and R at tt,
                                         100 MHz, the held 0.5 mA sink, on the short form
    python3 -m rhogate.sca.study full    the bench sca_full (make sca-full): U, F, R, L, R with
                                         ideal gate sources, the packet load, 500 MHz and the
                                         decomposition, on the full designed sequence
    python3 -m rhogate.sca.study FORM --from RUN_FOLDER
                                         the figures and tables of a finished run of FORM again,
                                         from the raw files in RUN_FOLDER/runs (no simulation)

Both read $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD, write every piece's
deck, log and raw file into $SIGNOFF_DIR/runs, and print `name = number` figures. The row's
figure is ratio_least: the least SNR_U / SNR_R over the judged attackers (a) to (d), raw and
filtered, for the leak of rising outputs at sigma = 1e-3. The full form also writes
$SIGNOFF_DIR/sca_full.json, which `make sca-full` turns into the report and the plots.
"""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from rhogate.sca import analysis, decks, decompose, features, pieces, run, stimulus

ROOT = Path(__file__).resolve().parents[2]
ROW_LEAK = "rising"
LEAKS = ("rising", "hd")


class StudyError(Exception):
    """A study that cannot run: a missing variable or file, or a run that failed."""


def context():
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        raise StudyError(f"not inside a signoff run: {', '.join(missing)} not set")
    ctx = {n: os.environ[n] for n in need}
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(ctx[n]).is_file():
            raise StudyError(f"{n}: {ctx[n]} is no file")
    ctx["vdd"] = float(ctx["SIGNOFF_VDD"])
    return ctx


def setup_runs(name, setup, design, codes, *, load="held", gates="drivers",
               period=decks.PERIOD, piece=pieces.PIECE):
    """The piece decks of one set-up over a design: (name, piece index) -> deck arguments."""
    out = []
    for i, (n0, n1) in enumerate(pieces.spans(len(design["cells"]), piece)):
        w, c, seed = pieces.stimulus(setup, design["words"], codes, n0, n1)
        out.append({"run": name, "piece": i, "setup": setup, "words": w, "codes": c,
                    "seed": seed, "load": load, "gates": gates, "period": period})
    return out


def plan(form):
    """Every piece of a form, and the designs and code streams it uses."""
    d = stimulus.short_design() if form == "ci" else stimulus.design()
    n = len(d["cells"])
    fixed = np.full(n, 15)
    runs = setup_runs("U", "U", d, fixed) + setup_runs("R", "R", d, d["codes"])
    extra = {"design": d}
    if form == "full":
        lfsr = pieces.lfsr_codes(n)
        extra["lfsr"] = lfsr
        runs += setup_runs("F", "F", d, fixed)
        runs += setup_runs("L", "L", d, lfsr)
        runs += setup_runs("R_ideal", "R", d, d["codes"], gates="ideal")
        runs += setup_runs("U_packets", "U", d, fixed, load="packets")
        runs += setup_runs("R_packets", "R", d, d["codes"], load="packets")
        runs += setup_runs("U_500", "U", d, fixed, period=2e-9, piece=4 * pieces.PIECE)
        runs += setup_runs("R_500", "R", d, d["codes"], period=2e-9, piece=4 * pieces.PIECE)
        ch = stimulus.chain()
        extra["chain"] = ch
        ch_design = {"cells": ch["cells"], "words": ch["words"]}
        for load in ("held", "packets"):
            for c in range(stimulus.CODES):
                runs += setup_runs(f"D_{load}_c{c:02d}", "F", ch_design,
                                   np.full(len(ch["cells"]), c), load=load)
    return runs, extra


def write_decks(runs, ctx, tolerances=decks.TOLERANCES):
    out = {}
    for r in runs:
        opts = tolerances["U" if r["setup"] == "U" else "header"]
        text = decks.deck(r["setup"], r["words"], r["codes"], header=ctx["SIGNOFF_HEADER"],
                          netlist=ctx["SIGNOFF_NETLIST"], root=str(ROOT), load=r["load"],
                          gates=r["gates"], period=r["period"], vdd=f"{ctx['vdd']:g}",
                          lfsr_seed=r["seed"], tmax=opts["tmax"], options=opts["options"],
                          title=f"{r['run']} piece {r['piece']}")
        out[f"{r['run']}_{r['piece']:03d}"] = text
    return out


def collect(runs, raws, ctx):
    """Figures of each set-up, its pieces joined in order."""
    parts = {}
    for r in runs:
        key = f"{r['run']}_{r['piece']:03d}"
        fig = features.piece_figures(raws[key], r["setup"], r["codes"], r["period"], ctx["vdd"])
        parts.setdefault(r["run"], []).append(fig)
    return {name: features.join(p) for name, p in parts.items()}


def cpu_seconds(folder):
    """ngspice's own analysis time, summed over the logs of a folder."""
    total = 0.0
    for log in Path(folder).glob("*.log"):
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("Total analysis time (seconds) ="):
                total += float(line.split("=")[1])
    return total


def print_rows(rows, prefix=""):
    for row in rows:
        for what in ("u", "x", "se_u", "se_x", "floor_u", "ratio"):
            print(f"{prefix}{analysis.figure_name(row, what)} = {row[what]:.6g}")
        print(f"{prefix}{analysis.figure_name(row, 'judged')} = {int(row['judged'])}")
        if "ratio_e" in row:
            print(f"{prefix}{analysis.figure_name(row, 'ratio_e')} = {row['ratio_e']:.6g}")


def existing_raws(runs, folder):
    """The raw file of every piece of a finished run of the same form: runs/<deck>_<n>.raw, one
    each (the runner numbers its copies); a missing or doubled piece fails."""
    raws = {}
    for r in runs:
        key = f"{r['run']}_{r['piece']:03d}"
        found = sorted(Path(folder).glob(f"{key}_*.raw"))
        if len(found) != 1:
            raise StudyError(f"{folder}: {len(found)} raw files of piece {key}, not one")
        raws[key] = found[0]
    return raws


def main(argv):
    args = list(argv)
    again = None
    if len(args) == 3 and args[1] == "--from":
        again = Path(args.pop(2))
        args.pop(1)
    if len(args) != 1 or args[0] not in ("ci", "full"):
        print(__doc__, file=sys.stderr)
        return 2
    form = args[0]
    started = time.time()
    try:
        if again is None:
            ctx = context()
            runs, extra = plan(form)
            folder = Path(ctx["SIGNOFF_DIR"]) / "runs"
            raws = run.run_decks(write_decks(runs, ctx), folder)
        else:
            # the figures of a finished run again, from its raw files (no simulation)
            ctx = {"SIGNOFF_DIR": str(again), "vdd": float(os.environ.get("SIGNOFF_VDD", "1.2"))}
            runs, extra = plan(form)
            folder = again / "runs"
            raws = existing_raws(runs, folder)
        figs = collect(runs, raws, ctx)
    except (StudyError, run.RunError, stimulus.StimulusError, ValueError) as error:
        print(f"sca: {error}", file=sys.stderr)
        return 1
    d = extra["design"]
    codes = (d["codes"], d["prev_codes"])
    try:
        rows = analysis.compare(figs["U"], figs["R"], d, ROW_LEAK, "R", codes=codes)
        ratio, worst = analysis.least(rows)
    except ValueError as error:
        print(f"sca: {error}", file=sys.stderr)
        return 1
    print(f"cycles = {len(d['cells'])}")
    print_rows(rows)
    print(f"ratio_least = {ratio:.6g}")
    print(f"least ratio set by attacker ({worst['attacker']}) {worst['feature']} {worst['kind']}")
    left_out = [f"({r['attacker']}) {r['feature']} {r['kind']}" for r in rows if not r["judged"]]
    print("not judged (unprotected SNR within 3 standard errors of its floor): "
          + (", ".join(left_out) if left_out else "none"))
    if form == "full":
        try:
            report = full_report(figs, extra, ctx)
        except (StudyError, ValueError) as error:
            print(f"sca: {error}", file=sys.stderr)
            return 1
        report["row"] = {"ratio_least": ratio, "attacker": worst["attacker"],
                         "feature": worst["feature"], "kind": worst["kind"]}
        path = Path(ctx["SIGNOFF_DIR"]) / "sca_full.json"
        path.write_text(json.dumps(report, indent=1, default=_plain))
        print(f"report data in {path}")
    print(f"ngspice_cpu_s = {cpu_seconds(folder):.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, (np.integer,)):
        return int(value)
    if isinstance(value, (np.floating,)):
        return float(value)
    raise TypeError(type(value))


def full_report(figs, extra, ctx):
    """Every table of the full form: set-ups against U for both leaks, the packet load and
    500 MHz against their own U, and the decomposition for both loads."""
    d = extra["design"]
    codes = (d["codes"], d["prev_codes"])
    lfsr = extra["lfsr"]
    lcodes = (lfsr, np.roll(lfsr, 1))
    tables = {}
    for leak in LEAKS:
        tables[f"F_{leak}"] = analysis.compare(figs["U"], figs["F"], d, leak, "F")
        tables[f"R_{leak}"] = analysis.compare(figs["U"], figs["R"], d, leak, "R", codes=codes)
        tables[f"L_{leak}"] = analysis.compare(figs["U"], figs["L"], d, leak, "L", codes=lcodes)
        tables[f"R_ideal_{leak}"] = analysis.compare(figs["U"], figs["R_ideal"], d, leak,
                                                     "R_ideal", codes=codes)
        tables[f"R_packets_{leak}"] = analysis.compare(figs["U_packets"], figs["R_packets"], d,
                                                       leak, "R_packets", codes=codes)
        tables[f"R_500_{leak}"] = analysis.compare(figs["U_500"], figs["R_500"], d, leak,
                                                   "R_500", codes=codes)
    for name in ("L",):
        shown = figs[name]["gate_code"]
        if not np.array_equal(shown, lfsr):
            raise StudyError("the XSPICE LFSR's codes differ from the model's stream")
    ch = extra["chain"]
    decomposition = {}
    cases = (("held", "R", "drivers"), ("held", "R_ideal", "ideal"),
             ("packets", "R_packets", "drivers"))
    for load, rname, gates in cases:
        per_code = {c: figs[f"D_{load}_c{c:02d}"] for c in range(stimulus.CODES)}
        q0, v_end, v_spread = decompose.tables(per_code, ch["cells"])
        charge = figs[rname]["raw"]["charge"]
        fitted = decompose.fit(charge, d["cells"], d["codes"], d["prev_codes"], q0, v_end)
        two = decompose.two_term_table(v_end, fitted["c_eff"], fitted["g"], fitted["constant"])
        table = decompose.pair_table(charge, d["cells"], d["codes"], d["prev_codes"], q0)
        pair_resid = charge - q0[d["cells"], d["codes"]] - table[d["prev_codes"], d["codes"]]
        sink = decks.SINK * decks.PERIOD
        hand = decompose.hand_charge(d["cells"], d["codes"], d["prev_codes"], ctx["vdd"], sink,
                                     v_end, fitted["c_eff"], fitted["g"])
        rising = stimulus.cell_class("rising")[d["cells"]]
        entry = {"load": load, "gates": gates, "setup": rname, "v_end": v_end,
                 "v_end_spread": v_spread, "c_eff": fitted["c_eff"], "g": fitted["g"],
                 "constant": fitted["constant"], "fit_rms": fitted["rms"],
                 "spread_rms": float(np.std(charge - q0[d["cells"], d["codes"]])),
                 "pair_rms": float(np.std(pair_resid)),
                 "hand_rms": float(np.sqrt(np.mean((hand - charge) ** 2))),
                 "hand_slope": float(np.polyfit(rising, charge, 1)[0])}
        for leak in LEAKS:
            rows = tables[f"{rname}_{leak}"]
            row = [r for r in rows if r["feature"] == "charge" and r["kind"] == "raw"][0]
            scale = row["scale"]
            entry[leak] = {"transient": row["snr_x"], "unprotected": row["snr_u"]}
            for name, t in (("two_term", two), ("pair_table", table)):
                entry[leak][f"{name}_uniform"] = [
                    decompose.closed_form_snr(q0, t, decompose.uniform_pairs(), leak, s * scale)
                    for s in analysis.SIGMAS]
                entry[leak][f"{name}_lfsr"] = [
                    decompose.closed_form_snr(q0, t, decompose.lfsr_pairs(lfsr[:16]), leak,
                                              s * scale) for s in analysis.SIGMAS]
        decomposition[rname] = entry
    return {"sigmas": analysis.SIGMAS, "tables": tables, "decomposition": decomposition,
            "cycles": len(d["cells"]), "design_seed": d["seed"], "chain_seed": ch["seed"]}


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
