"""Mangard's SNR at the lowest noise, unprotected over randomized, from the cond deck's table

The snr bench is the cond deck (benches/cond.sp) with this post script. It reads the deck's
conductance table, g_c00_ms .. g_c15_ms, from run.log in the run's folder with the leakage
model's own reader (rhogate.model.leakage.read_table), and runs the leakage model
(architecture, section 6) at the lowest noise only, sigma = 1e-3 (leakage.SIGMA_LOW), with
SAMPLES (1e5) samples, the codes uniform and no LFSR stream. Of the study's curves it prints:

- snr_unprotected: the sampled SNR of l = HW(x) + n;
- snr_randomized: the sampled SNR of the literal form at k = 4, l = HW(x) R(r) / R_ref + n,
  the specification's wording, with R = 1 / G from the table;
- snr_paper: the sampled SNR of the paper form at k = 4, l = HW(x) + s r + n;
- each of those three with its jackknife standard error (_stderr) and its closed form (_closed);
- ratio_low_noise: snr_unprotected / snr_randomized, the judged figure (row snr_reduction,
  at least 10, at every corner);
- ratio_low_noise_closed: the same ratio from the closed forms, the second computation that
  the bench report holds ratio_low_noise to;
- ratio_low_noise_paper: snr_unprotected / snr_paper, both sampled.

Figures are printed with DIGITS significant digits. The run fails (exit 1, "snr: FAIL ..." on
standard error) on a missing or garbled table, and when the sampled estimate of one of the three
curves lies more than leakage.AGREEMENT (3) standard errors from its closed form
(leakage.disagreements); no figure that rests on such a curve is printed. Run as the bench's
post script, in the run's folder ($SIGNOFF_DIR), or with the folder as argument.
"""

import math
import os
import sys

from rhogate.model import leakage
from rhogate.spice import print_figures

LOG = "run.log"
SAMPLES = leakage.SAMPLES      # 1e5, as the plan's CI runs the model
SIGMA = leakage.SIGMA_LOW      # 1e-3, the specification's lowest noise
K = leakage.K_TABLE            # 4, the extracted header
DIGITS = 10
# The curves the figures rest on, by the names the model gives them
CURVES = {"unprotected": "unprotected",
          "randomized": f"literal k={K} uniform",
          "paper": f"paper k={K} uniform"}


class SnrError(Exception):
    """Points from which the figures cannot be printed."""


def points_of(points):
    """The one point at SIGMA of each curve of CURVES, as (curve, sigma, closed, estimate, error),
    by the short name."""
    found = {}
    for short, name in CURVES.items():
        matches = [point for point in points if point[0].name == name and point[1] == SIGMA]
        if len(matches) != 1:
            raise SnrError(f"{len(matches)} points of the curve {name} at sigma {SIGMA:g}, expected one")
        found[short] = matches[0]
    return found


def ratio(numerator, denominator):
    """numerator / denominator of two SNRs; nan where either is not a positive number."""
    if not (math.isfinite(numerator) and math.isfinite(denominator) and numerator > 0 and denominator > 0):
        return math.nan
    return numerator / denominator


def figures(points):
    """The printed figures as (name, value), and the FAIL lines. A curve whose estimate
    disagrees with its closed form (leakage.disagreements) has a FAIL line, and no figure
    that rests on it is given."""
    chosen = points_of(points)
    failed = {short for short, point in chosen.items() if leakage.disagreements([point])}
    problems = [problem for point in chosen.values() for problem in leakage.disagreements([point])]
    lines = []
    for short, (_curve, _sigma, closed, estimate, error) in chosen.items():
        if short not in failed:
            lines += [(f"snr_{short}", estimate), (f"snr_{short}_stderr", error),
                      (f"snr_{short}_closed", closed)]
    unprotected = chosen["unprotected"]
    for name, short, column in (("ratio_low_noise", "randomized", 3),
                                ("ratio_low_noise_closed", "randomized", 2),
                                ("ratio_low_noise_paper", "paper", 3)):
        if not {"unprotected", short} & failed:
            value = ratio(unprotected[column], chosen[short][column])
            if not math.isfinite(value):
                problems.append(f"FAIL {name}: SNR {unprotected[column]!r} over {chosen[short][column]!r} "
                                "is not a ratio of positive numbers")
            else:
                lines.append((name, value))
    return lines, problems


def measure(folder):
    """The figures and FAIL lines of the run in folder, from its run.log."""
    table = leakage.read_table(os.path.join(folder, LOG))
    points = leakage.study(table, SAMPLES, sigmas=(SIGMA,), with_lfsr=False)
    return figures(points)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("snr: FAIL no run folder: give it as the argument or set SIGNOFF_DIR "
              "(usage: python3 -m rhogate.measure.snr [RUN_FOLDER])", file=sys.stderr)
        return 2
    try:
        lines, problems = measure(folder)
    except (leakage.LeakageError, SnrError) as error:
        print(f"snr: FAIL {error}", file=sys.stderr)
        return 1
    # print_figures names on standard error any figure that is not a finite number
    unprinted = print_figures(lines, "snr", DIGITS)
    for problem in problems:
        print(f"snr: {problem}", file=sys.stderr)
    return 1 if problems or unprinted else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
