"""Second computation for the skew bench: the excursion of a skewed 7 -> 8 step from the decap's RC

While G3 lags G0..G2 on 7 -> 8 (or leads them), the header holds a passing code: the new value of
G0..G2 with the old one of G3. Late, that is code 0 (every code leg off), the lowest conductance;
early, code 15, the highest. At a DC load I, VVDD would settle at V(c) = VDD - I / G(c), and
through the passing time t_skew it relaxes from V(7) toward V(pass) with tau = C / G(pass):

    V(t_skew) = V(pass) + (V(7) - V(pass)) exp(-t_skew / tau)

After G3's edge it relaxes toward V(8), back inside the interval [V(7), V(8)] (one R and one C
do not overshoot), so the excursion is the distance of V(t_skew) outside that interval:

    late  (pass 0):  V(7) - V(t_skew) = I (1/G(0) - 1/G(7)) (1 - exp(-t_skew G(0) / C))
    early (pass 15): V(t_skew) - V(8) = I (1/G(7) - 1/G(15)) (1 - exp(-t_skew G(15) / C))
                                        - I (1/G(7) - 1/G(8))

late below the interval (side -1), early above it (side +1). G(c) is the cond bench's table at tt
(1 mA DC load), C the decap bench's figure at tt, I the skew deck's load (it prints load_ma) and
t_skew = 1 ns. Compared with the skew bench's exc_c07_c08_g3_late_1000ps_uv and
exc_c07_c08_g3_early_1000ps_uv at tt, and the sides with side_c07_c08_g3_late_1000ps and
side_c07_c08_g3_early_1000ps.

At tt the two passing codes give nearly the same magnitude (G(7) lies near the middle of 1/G(0)
and 1/G(15)), so no tolerance on the magnitude can tell code 0 from code 15: the side does. A
check with the passing codes swapped, or a bench whose late and early G3 are swapped, predicts
or reads VVDD on the wrong side of the interval and fails.
"""

import math
import sys

from rhogate.reports.benches import RUNS, ReportError, judge, read_figures, run_log
from rhogate.spice import print_figures

TYPICAL = "tt"
STEP = (7, 8)
SKEWED_BIT = 3
T_SKEW_PS = 1000

# Tolerance of each ratio, block figure over the RC form, as (lowest, highest).
# The RC form leaves out:
# - the charge that the switching legs put on VVDD at their gate edges (channel and overlap).
#   The 8-unit leg of G3 draws charge from VVDD as it turns on: late, that lands at the bottom
#   of the dip and deepens it; G0..G2's 7 units give charge back as they turn off, 1 ns before,
#   and most of that has decayed by then. An estimate of the charge of 8 units (a channel charge
#   W L Cox (VSG - |VT|) of about 1 fC a unit for an assumed Cox of 10 fF/um2, half of it from
#   the drain, and the overlap charge on a 1.2 V swing) comes to a few fC, a few hundred uV on
#   20 pF: up to about 30% of the late figure (about 1.2 mV at tt), so the block reads above the
#   form. (The bench's own early cases show G3's edge alone as a dip of about 270 uV at tt.)
#   Early, G3's charge comes first and decays (exp(-1 ns / 0.5 ns) leaves 14% of it), and
#   G0..G2's lands at the peak: a few to 10% above.
# - the legs' drain and the wiring's capacitance on VVDD beside the decap, and the code-0
#   conductance at 0.5 mA rather than the table's 1 mA: a larger tau, a few % below.
# - the 100 ps ramps: a PMOS leg turns off when its rising gate passes VDD - |VT| (about 60 ps
#   into the ramp) and on when a falling gate passes it (about 40 ps in), so the passing time is
#   about 20 ps shorter than 1 ns late and longer early: 1% either way.
# So from 15% under to 50% over. Half or twice the form fails (ratio 0.5 or 2.0); the passing
# code is judged by the side, since its two forms lie within 1% of each other at tt.
TOLERANCE = (0.85, 1.5)


def passing_code(code_from, code_to, late):
    """The code the header holds between the edges: late G3 keeps its old value while G0..G2
    take the new one; early G3 takes the new value first."""
    mask = 1 << SKEWED_BIT
    if late:
        return (code_to & ~mask) | (code_from & mask)
    return (code_from & ~mask) | (code_to & mask)


def rc_excursion(g_ms, c_pf, load_ma, code_from, code_to, late, t_skew_ps):
    """The RC form: (excursion in uV, side, passing code, tau in ns) of a skewed step, from the
    table G(c) in mS by code, the decap in pF and the load in mA."""
    load = load_ma * 1e-3
    level = {code: -load / (g_ms[code] * 1e-3) for code in g_ms}   # V(c) - VDD
    code_pass = passing_code(code_from, code_to, late)
    tau = c_pf * 1e-12 / (g_ms[code_pass] * 1e-3)
    start, target = level[code_from], level[code_pass]
    v_skew = target + (start - target) * math.exp(-t_skew_ps * 1e-12 / tau)
    low, high = min(start, level[code_to]), max(start, level[code_to])
    below, above = low - v_skew, v_skew - high
    if below <= 0 and above <= 0:
        return 0.0, 0, code_pass, tau * 1e9
    if below > above:
        return below * 1e6, -1, code_pass, tau * 1e9
    return above * 1e6, 1, code_pass, tau * 1e9


def figures_in(path, names):
    """The named figures of one log; a missing one fails."""
    printed = read_figures(path)
    missing = [name for name in names if name not in printed]
    if missing:
        raise ReportError(f"{path}: no figure {', '.join(missing)}")
    return {name: printed[name] for name in names}


def skew_figures(folders):
    """At tt: the skew bench's excursions and sides of the skewed 7 -> 8 cases, its load, the
    cond bench's G(c) and the decap bench's C."""
    step = f"c{STEP[0]:02d}_c{STEP[1]:02d}"
    cases = [f"{step}_g3_{direction}_{T_SKEW_PS}ps" for direction in ("late", "early")]
    names = [f"exc_{case}_uv" for case in cases] + [f"side_{case}" for case in cases]
    block = figures_in(run_log(folders, "skew", TYPICAL, log="post.log"), names)
    block.update(figures_in(run_log(folders, "skew", TYPICAL), ["load_ma"]))
    codes = sorted({STEP[0], STEP[1], passing_code(*STEP, True), passing_code(*STEP, False)})
    cond = figures_in(run_log(folders, "cond", TYPICAL), [f"g_c{code:02d}_ms" for code in codes])
    block["g_ms"] = {code: cond[f"g_c{code:02d}_ms"] for code in codes}
    block["c_decap_pf"] = figures_in(run_log(folders, "decap", TYPICAL), ["c_decap_pf"])["c_decap_pf"]
    return block


def check(folders):
    """(figures, failures): each skewed 7 -> 8 case at tt against the RC form, by ratio within
    TOLERANCE and by side."""
    block = skew_figures(folders)
    step = f"c{STEP[0]:02d}_c{STEP[1]:02d}"
    figures = [("skew_load_ma", block["load_ma"]), ("skew_c_decap_pf", block["c_decap_pf"])]
    figures += [(f"skew_g_c{code:02d}_ms", g) for code, g in block["g_ms"].items()]
    failures = []
    for direction, late in (("late", True), ("early", False)):
        case = f"{step}_g3_{direction}_{T_SKEW_PS}ps"
        hand, side, code_pass, tau_ns = rc_excursion(block["g_ms"], block["c_decap_pf"], block["load_ma"],
                                                     *STEP, late, T_SKEW_PS)
        ratio, failed = judge(f"skew_{direction}", block[f"exc_{case}_uv"], hand, tolerance=TOLERANCE)
        failures += failed
        if block[f"side_{case}"] != side:
            failures.append(f"skew_{direction}: VVDD leaves the interval on side {block[f'side_{case}']:g}, "
                            f"the RC form through code {code_pass} on side {side}")
        figures += [(f"skew_{direction}_pass_code", code_pass), (f"skew_{direction}_tau_ns", tau_ns),
                    (f"skew_{case}_block_uv", block[f"exc_{case}_uv"]), (f"skew_{case}_hand_uv", hand),
                    (f"skew_{direction}_ratio", ratio), (f"skew_{direction}_side_block", block[f"side_{case}"]),
                    (f"skew_{direction}_side_hand", side)]
    return figures, failures


def main(arguments):
    """Print the check on the folders of signoff runs (default: the last `signoff run`)."""
    try:
        figures, failures = check(arguments or [RUNS])
    except (ReportError, OSError) as error:
        print(f"skew check: {error}", file=sys.stderr)
        return 1
    failures += print_figures(figures, "skew check")
    for failure in failures:
        print(f"skew check: FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
