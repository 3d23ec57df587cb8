"""Second computation of the load range: the bench's figures at tt against 100 mV x G(0)

The load_range bench's post script prints i_limit_c00_ma, the DC load at which VDD - VVDD reaches
the rail_drop limit (100 mV) at code 0, and vdrop_2ma_c00_mv, the drop at a 2 mA load. Both are
held to the cond bench's G(0) at tt, taken at a 1 mA load (g_c00_ms of spec/cond/tt/run.log):

- i_limit_c00_ma against the limit times G(0). The bias leg is in triode, where the chord
  conductance I / V = beta (VSG - |VT| - V / 2) falls as the drop V grows. From the 31 mV of the
  cond bench's 1 mA to the 100 mV here, with VSG - |VT| = 1.2 - 0.44 = 0.76 V at tt (the PSP
  threshold of Second computations for the benches, section Mismatch spread of the 7 -> 8 step),
  that is (0.76 - 0.050) / (0.76 - 0.0155) = 0.954, so the bench reads about
  5% under the hand figure; the tolerance is 0.9 to 1.1, the issue's 10%. Half or twice fails,
  and so does G(15) taken for G(0) (79 / 64 x 0.95 = 1.17).
- vdrop_2ma_c00_mv against 2 mA / G(0). The same chord conductance, now from 31 to 62 mV, falls
  by about 2%, so the drop reads about 2% over; it can only read over, so the tolerance is 0.99
  to 1.10 (1% under for the interpolation and the printed digits). Half, twice, the 1 mA drop
  (0.5) and the code-15 drop taken for code 0's (0.81) fail.

check(folders) gives the figures and the failures; run as a module it prints the figures as
`name = number` and exits non-zero on a failure or a missing or garbled log.
"""

import sys

from rhogate.measure.load_range import LOAD_POINT_A, LoadRangeError, drop_limit_v
from rhogate.reports.benches import judge, read_figures, run_log
from rhogate.reports.wiring import TYPICAL, ReportError
from rhogate.spice import print_figures

RUNS = "build/signoff/rhogate"
CODE = 0
TOLERANCES = {
    # the triode chord conductance falls about 5% from 31 to 100 mV at tt: the 10%
    "load_range_i_limit": (0.9, 1.1),
    # the drop can only read over 2 mA / G(0), about 2% at tt
    "load_range_vdrop_2ma": (0.99, 1.10),
}


def printed(folders, bench, log, name):
    """One figure of a bench's log at tt."""
    path = run_log(folders, bench, TYPICAL, log)
    figures = read_figures(path)
    if name not in figures:
        raise ReportError(f"{path}: no figure {name}")
    return figures[name]


def compare(g0_ms, i_limit_ma, vdrop_mv, limit_v):
    """The load at the limit against limit_v (V) times G(0), and the drop at LOAD_POINT_A against
    LOAD_POINT_A / G(0): (figures, failures)."""
    load_ma = 1000 * LOAD_POINT_A
    figures, failures = [("load_range_g_c00_ms", g0_ms), ("load_range_limit_mv", 1000 * limit_v)], []
    for check_name, block, hand, names in (
            ("load_range_i_limit", i_limit_ma, limit_v * g0_ms,
             (f"load_range_i_limit_c{CODE:02d}_block_ma", f"load_range_i_limit_c{CODE:02d}_hand_ma")),
            ("load_range_vdrop_2ma", vdrop_mv, 1000 * load_ma / g0_ms,
             (f"load_range_vdrop_2ma_c{CODE:02d}_block_mv", f"load_range_vdrop_2ma_c{CODE:02d}_hand_mv"))):
        ratio, failed = judge(check_name, block, hand, tolerance=TOLERANCES[check_name])
        figures += [(names[0], block), (names[1], hand), (f"{check_name}_ratio", ratio)]
        failures += failed
    return figures, failures


def check(folders):
    """The load range at tt against the rail_drop limit times G(0), and the drop at 2 mA against
    2 mA / G(0), from the logs of a signoff run: (figures, failures)."""
    try:
        limit_v = drop_limit_v()
    except LoadRangeError as error:
        raise ReportError(str(error)) from None
    g0_ms = printed(folders, "cond", "run.log", f"g_c{CODE:02d}_ms")
    i_limit_ma = printed(folders, "load_range", "post.log", f"i_limit_c{CODE:02d}_ma")
    vdrop_mv = printed(folders, "load_range", "post.log", f"vdrop_{1000 * LOAD_POINT_A:g}ma_c{CODE:02d}_mv")
    return compare(g0_ms, i_limit_ma, vdrop_mv, limit_v)


def main(arguments):
    folders = arguments or [RUNS]
    try:
        figures, failures = check(folders)
    except (ReportError, OSError) as error:
        print(f"load_range report: FAIL {error}", file=sys.stderr)
        return 1
    failures += print_figures(figures, "load_range report")
    for failure in failures:
        print(f"load_range report: FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
