"""The convergence run of the study's CI form (docs/circuit-leakage-study.md, section
Convergence): the short form's U and R again with tighter tolerances than the decks' own, and
every attacker's SNR_U, SNR_R and ratio at sigma = 1e-3 under both.

    python3 -m rhogate.sca.convergence RUN_FOLDER [-j N] [--again]

RUN_FOLDER is the folder of a `signoff sim signoff/rhogate.toml sca --corner tt` run
(build/signoff/<out>/spec/sca/tt): its header.spice and cells.spice are the study's, and the
runs go into RUN_FOLDER/convergence/<variant>. The variants: "deck", the decks' own
TOLERANCES, and "tight", a largest step of 20 ps (through the header) or 5 ps (U) with reltol
1e-5 (1e-6 for U); one ngspice thread a run, N runs at once.
"""

import argparse
import os
import sys
from pathlib import Path

from rhogate.sca import analysis, decks, run, study

VARIANTS = {
    "deck": decks.TOLERANCES,
    "tight": {
        "header": {"tmax": 20e-12, "options": {"reltol": 1e-5, "trtol": 1, "vntol": 1e-7,
                                               "abstol": 1e-13}},
        "U": {"tmax": 5e-12, "options": {"reltol": 1e-6, "vntol": 1e-8, "abstol": 1e-14}},
    },
}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("-j", type=int, default=None)
    parser.add_argument("--again", action="store_true",
                        help="the tables again from the raw files of a finished convergence run")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            print(f"sca convergence: {path}: no such file", file=sys.stderr)
            return 1
    # ngspice takes the kit's compiled models from the .spiceinit that signoff wrote for the run
    # (build/signoff/<run>/spice/.spiceinit), as inside signoff
    init = folder.resolve().parents[2] / "spice"
    if not (init / ".spiceinit").is_file():
        print(f"sca convergence: {init / '.spiceinit'}: no such file", file=sys.stderr)
        return 1
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    ctx = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "vdd": float(os.environ.get("SIGNOFF_VDD", "1.2"))}
    runs, extra = study.plan("ci")
    d = extra["design"]
    results = {}
    for name, tolerances in VARIANTS.items():
        out = folder / "convergence" / name
        try:
            if args.again:
                raws = study.existing_raws(runs, out)
            else:
                raws = run.run_decks(study.write_decks(runs, ctx, tolerances), out, args.j)
            figs = study.collect(runs, raws, ctx)
        except (run.RunError, study.StudyError, ValueError) as error:
            print(f"sca convergence: {name}: {error}", file=sys.stderr)
            return 1
        results[name] = analysis.compare(figs["U"], figs["R"], d, study.ROW_LEAK, "R",
                                         codes=(d["codes"], d["prev_codes"]))
        print(f"{name}: ngspice_cpu_s = {study.cpu_seconds(out):.1f}")
    print("| attacker | kind | SNR_U deck | SNR_U tight | SNR_R deck | SNR_R tight | "
          "ratio deck | ratio tight | ratio deck / tight |")
    print("|---|---|---|---|---|---|---|---|---|")
    for a, b in zip(results["deck"], results["tight"]):
        print(f"| ({a['attacker']}) {a['feature']} | {a['kind']} | {a['u']:.5g} | {b['u']:.5g} | "
              f"{a['x']:.5g} | {b['x']:.5g} | {a['ratio']:.5g} | {b['ratio']:.5g} | "
              f"{a['ratio'] / b['ratio']:.4f} |")
    for name in VARIANTS:
        ratio, worst = analysis.least(results[name])
        print(f"{name}: ratio_least = {ratio:.6g} ({worst['attacker']}) {worst['feature']} "
              f"{worst['kind']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
