"""Second computation of the wake bench: the wake-up in-rush at tt

The wake bench (benches/wake.sp) prints the peak current drawn from VDD and the time to 99% of
the final VVDD when GB falls with VVDD at 0 V. Three of its figures at tt are compared here:

- fast edge, legs off: i_peak_fast_off_ma against the saturation current of the bias leg,
  64 times one unit's current at VSG = VDD and VSD = VDD, from a one-unit deck on Magic's
  extracted rg_pmos_unit (the bench report's unit_run). With a 100 ps edge VVDD has risen
  by under 50 mV when GB reaches 0 V (14 mA into 30 pF is 0.46 V/ns), so the bias leg
  starts in saturation with the whole VDD across it;
- slow edge, legs off: i_peak_slow_off_ma against C dV/dt, C the decap bench's figure plus
  the bench's cload, dV/dt the largest slope of VVDD in the same transient, which the deck
  prints (dvdt_peak_slow_off_v_per_ns). The current from VDD is the current into every
  capacitance from VVDD to ground (the legs' drain junctions to the n-well return their
  current to VDD), so the two peaks fall at the same time and agree up to the capacitance
  from VVDD to ground that neither figure names. VDD over an effective ramp of VVDD would give
  the mean current of the ramp, not its peak, and would need a shape factor that only the
  waveform gives; the slope from the run needs none;
- fast edge, legs off: t99_fast_off_ns against a current-limited charge then an R C tail:
  the bias leg as a current source I_sat until VVDD reaches VDD - I_sat / G(0), where the
  source meets the triode line, then VVDD settles with tau = C / G(0) from the drop I_sat / G(0)
  to 1% of VDD: t99 = C (VDD - I_sat / G(0)) / I_sat + tau ln(I_sat / (0.01 VDD G(0))),
  less half the 100 ps edge (t99 counts from the edge's mid-point), G(0) from the cond bench.

check(folders) reads the wake, decap and cond run logs at tt among the folders of signoff
runs (folder/spec/BENCH/tt/run.log), runs the unit deck under build/bench-report, and returns
the figures and the failures. `python3 -m rhogate.reports.wake FOLDER...` prints them as
`name = number` and exits non-zero on any failure or when a figure cannot be made.
"""

import math
import sys

from rhogate.placement import BIAS, weight_names
from rhogate.primitives.rg_leg_array_k4 import BITS
from rhogate.reports.benches import (EXTRACTED, ROOT, RUNS, TYPICAL, UNIT, ReportError, judge, read_figures,
                                     read_netlist, run_log, typical_corner, unit_leg, unit_run)
from rhogate.spice import FigureError, NetlistError, print_figures

# The wake bench's figures that the checks read, all at tt
WAKE_FIGURES = ("i_peak_fast_off_ma", "t99_fast_off_ns", "i_peak_slow_off_ma", "dvdt_peak_slow_off_v_per_ns",
                "t_fall_fast_ns", "c_load_pf")

# t99 is the time to 99% of the final VVDD: the tail ends at a drop of 1% of VDD
T99_FRACTION = 0.01

# Tolerance of each ratio, block figure over second figure, as (lowest, highest)
TOLERANCES = {
    # The block adds, beside the 64 units: the gate bus's own R C, which makes the edge inside the
    # array slower than 100 ps while VVDD already rises (0.46 V/ns at tt), so the leg reaches full
    # gate drive with VSD a few tens of mV under VDD (lower); the charge drawn from VDD into the
    # bias leg's gate-source capacitance during the edge (higher, about 1 mA at most while the
    # gate moves, and the channel is not yet fully on then); the wiring in the source path (a
    # few mV of degeneration at 14 mA, lower). Each is a few %: 15% either side. Half or twice
    # fails, and so does the code-15 current taken for code 0 (79 / 64 = 1.23) or the slow
    # edge's peak taken for the fast one (about 0.4 at tt).
    "wake_fast": (0.85, 1.15),
    # The same transient's current and slope; what neither figure names is the capacitance of
    # VVDD's wiring to ground outside the decap tiles (the array's drain straps, a few hundred fF
    # at most against 30 pF, higher) and deriv()'s error on a slope sampled every 20 ps or less
    # (under 1%): 5% under, 10% over. Half or twice fails, and so does the bench load left out
    # of C (ratio 1.49 with cload = 10 pF) or counted twice (0.75), and the fast edge's peak
    # taken for the slow one (about 2.4).
    "wake_slow": (0.95, 1.10),
    # The piecewise model's current is the lesser of the two asymptotes, saturation and triode;
    # the device's current near the knee lies under both, so the block is slower: from 5% under
    # (the gate's overlap charge, the edge's own 100 ps) to 40% over. Half or twice fails, and
    # so does a time to 90% (about 0.6) or to 99.9% (about 1.5), and the slow edge's time
    # taken for the fast one (about 2).
    "wake_t99": (0.95, 1.40),
}

# the unit's deck at saturation, its run folder under build/bench-report
UNIT_RUN = f"{UNIT}_sat"


def wake_figures(folders):
    """The wake bench's figures at tt that the checks read, the decap bench's c_decap_pf and the
    cond bench's g_c00_ms, all from run.log; a missing log or figure, or a garbled one, fails."""
    figures = {}
    for bench, names in (("wake", WAKE_FIGURES), ("decap", ("c_decap_pf",)), ("cond", ("g_c00_ms",))):
        path = run_log(folders, bench, TYPICAL)
        printed = read_figures(path)
        missing = [name for name in names if name not in printed]
        if missing:
            raise ReportError(f"{path}: no figure {', '.join(missing)}")
        figures.update({name: printed[name] for name in names})
    return figures


def unit_saturation(corner, netlist_path=None):
    """One unit leg's current from VDD at VSG = VDD and VSD = VDD (gate and VVDD at 0 V), at the
    corner, from Magic's extracted rg_pmos_unit (or the netlist at netlist_path), in A."""
    netlist = read_netlist(netlist_path or ROOT / EXTRACTED.format(cell=UNIT))
    leg = unit_leg(netlist)
    vdd = float(corner["vdd"])
    run = unit_run(UNIT_RUN, netlist, leg, {"VDD": vdd, "VVDD": 0.0, "G": 0.0}, corner,
                   "saturation current with VDD across it and the gate at 0 V")
    if not run["i_vdd_a"] > 0:
        raise ReportError(f"the unit's saturation current is {run['i_vdd_a']:.6g} A, not positive")
    return {"vdd_v": vdd, "i_sat_a": run["i_vdd_a"]}


def fast_check(wake, unit):
    """The peak in-rush of the fast edge, legs off, against the bias leg's saturation current."""
    units = weight_names(BITS)[BIAS]
    hand = units * 1000 * unit["i_sat_a"]
    ratio, failures = judge("wake_fast", wake["i_peak_fast_off_ma"], hand, tolerance=TOLERANCES["wake_fast"])
    return [("wake_i_peak_fast_off_block_ma", wake["i_peak_fast_off_ma"]), ("wake_unit_vsd_v", unit["vdd_v"]),
            ("wake_unit_i_sat_ua", 1e6 * unit["i_sat_a"]), ("wake_bias_units", units),
            ("wake_i_peak_fast_off_hand_ma", hand), ("wake_fast_ratio", ratio)], failures


def slow_check(wake):
    """The peak in-rush of the slow edge, legs off, against C dV/dt of VVDD in the same run."""
    c_pf = wake["c_decap_pf"] + wake["c_load_pf"]
    hand = c_pf * wake["dvdt_peak_slow_off_v_per_ns"]
    ratio, failures = judge("wake_slow", wake["i_peak_slow_off_ma"], hand, tolerance=TOLERANCES["wake_slow"])
    return [("wake_i_peak_slow_off_block_ma", wake["i_peak_slow_off_ma"]), ("wake_c_decap_pf", wake["c_decap_pf"]),
            ("wake_c_load_pf", wake["c_load_pf"]), ("wake_dvdt_peak_slow_off_v_per_ns",
                                                    wake["dvdt_peak_slow_off_v_per_ns"]),
            ("wake_i_peak_slow_off_hand_ma", hand), ("wake_slow_ratio", ratio)], failures


def t99_hand_ns(c_pf, i_sat_ma, g0_ms, vdd, t_fall_ns):
    """Time to 99% of VDD from the edge's mid-point: a charge at I_sat to VDD - I_sat / G(0), then
    tau = C / G(0) from the drop I_sat / G(0) down to 1% of VDD. Units: pF, mA, mS, V, ns."""
    drop_knee_v = i_sat_ma / g0_ms
    if not 0 < drop_knee_v < vdd:
        raise ReportError(f"t99: the knee's drop I_sat / G(0) = {drop_knee_v:.6g} V lies outside 0 .. VDD")
    t_charge_ns = c_pf * (vdd - drop_knee_v) / i_sat_ma
    tau_ns = c_pf / g0_ms
    t_tail_ns = tau_ns * math.log(drop_knee_v / (T99_FRACTION * vdd))
    return {"drop_knee_v": drop_knee_v, "t_charge_ns": t_charge_ns, "tau_ns": tau_ns, "t_tail_ns": t_tail_ns,
            "t99_ns": t_charge_ns + t_tail_ns - t_fall_ns / 2}


def t99_check(wake, unit):
    """The time to 99% of the fast edge, legs off, against the current-limited charge and R C tail."""
    c_pf = wake["c_decap_pf"] + wake["c_load_pf"]
    i_sat_ma = weight_names(BITS)[BIAS] * 1000 * unit["i_sat_a"]
    hand = t99_hand_ns(c_pf, i_sat_ma, wake["g_c00_ms"], unit["vdd_v"], wake["t_fall_fast_ns"])
    ratio, failures = judge("wake_t99", wake["t99_fast_off_ns"], hand["t99_ns"], tolerance=TOLERANCES["wake_t99"])
    return [("wake_t99_fast_off_block_ns", wake["t99_fast_off_ns"]), ("wake_g_c00_ms", wake["g_c00_ms"]),
            ("wake_t99_knee_drop_v", hand["drop_knee_v"]), ("wake_t99_charge_ns", hand["t_charge_ns"]),
            ("wake_t99_tau_ns", hand["tau_ns"]), ("wake_t99_tail_ns", hand["t_tail_ns"]),
            ("wake_t99_fast_off_hand_ns", hand["t99_ns"]), ("wake_t99_ratio", ratio)], failures


def check(folders):
    """Every figure of the wake checks at tt, in print order, as (name, value), and the failures."""
    wake = wake_figures(folders)
    unit = unit_saturation(typical_corner())
    figures, failures = [], []
    for found, failed in (fast_check(wake, unit), slow_check(wake), t99_check(wake, unit)):
        figures += found
        failures += failed
    return figures, failures


def main(arguments):
    folders = arguments or [RUNS]
    try:
        figures, failures = check(folders)
    except (NetlistError, FigureError, ReportError, OSError, RuntimeError, KeyError, ValueError) as error:
        print(f"wake report: {error}", file=sys.stderr)
        return 1
    failures += print_figures(figures, "wake report")
    for failure in failures:
        print(f"wake report: FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
