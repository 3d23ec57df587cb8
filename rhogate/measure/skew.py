"""VVDD excursion beyond a code step when the edge of G3 is late or early, from the skew bench

The skew bench (benches/skew.sp) runs one transient a case and writes each case's waveforms to
a binary raw file CASE.raw in the run's folder: time, v(vdd), v(vvdd) and the four gates. A case
is a code step FROM -> TO with G0..G2 switching together and G3 switching skew_ps later (late)
or earlier (early), or with every edge aligned. For each case:

- the gates must hold the code FROM at the first sample and TO at the last (bit i is 1 when Gi
  is below VDD / 2: active-low gates), and G3 must cross VDD / 2 skew_ps after the other
  switching gates (within SKEW_AGREE); a case whose gates say otherwise fails;
- the first edge starts at the last sample before any gate leaves its first level (by more than
  EDGE_START of VDD); before it VVDD must stay within FLAT of its first sample (the run starts
  at the DC operating point of code FROM);
- V_initial is VVDD at the first sample; V_final is its time-weighted mean over the last
  FINAL_WINDOW of the run, over which VVDD must stay within SETTLED of that mean and the gates
  must not move;
- the step is |V_final - V_initial|; the excursion is the largest distance by which VVDD leaves
  the interval between V_initial and V_final at or after the first edge's start, and its side is
  -1 below the interval, +1 above it, 0 when VVDD never leaves it.

Every case of one step must give the same step within STEP_AGREE. On 7 -> 8, skew_max_ps is the
largest skew of G3, late or early, whichever is smaller, that keeps the excursion within the
step: for each direction the excursions at skew 0 (aligned) and at every skew run are
interpolated (scipy's PCHIP, which adds no extremum between samples) and the first crossing of
the step is found by scipy's brentq. A direction that never crosses within the skews run is
given as the largest skew run, a lower bound, and said so on standard error. When the aligned
edges already exceed the step, skew_max_ps = 0 and aligned_within_step = 0.

Prints, with the unit in each name: step_cFF_cTT_uv for each step; exc_CASE_uv for each case;
side_CASE; skew_max_late_ps and skew_max_early_ps; skew_max_ps and aligned_within_step. Run as
the bench's post script with SIGNOFF_DIR set to the run's folder, or with the folder as argument.
"""

import os
import sys

import numpy as np
from scipy.integrate import trapezoid
from scipy.interpolate import PchipInterpolator, interp1d
from scipy.optimize import brentq

from rhogate.spice import RawError, print_figures, read_raw as ngspice_raw

TRACES = ["v(vdd)", "v(vvdd)", "v(g0)", "v(g1)", "v(g2)", "v(g3)"]
BITS = 4
SKEWED_BIT = 3

# The steps and the skews of G3 run on each (ps), in the deck's order; every case must be there
STEPS = {(7, 8): (10, 25, 50, 75, 100, 150, 200, 500, 1000),
         (15, 0): (500, 1000)}
# The step whose excursion sets skew_max_ps
SKEW_STEP = (7, 8)

FINAL_WINDOW = 1e-9   # V_final: mean over the last 1 ns of the run
# VVDD must stay this close to its mean over the final window, and to its first sample before
# the first edge: 1 uV, ten times the deck's vntol (0.1 uV) and under 1% of the smallest step
SETTLED = 1e-6
FLAT = 1e-6
# Cases of one step share their end points, V_initial (the same DC operating point) and
# V_final (the same settled code): they agree within the solver's noise, far under 1 uV
STEP_AGREE = 1e-6
# A gate has left its first level when it is more than 1 ppm of VDD from it: the deck's sources
# hold their level exactly until their ramp starts, so the first edge starts at the last sample
# before any gate moves at all (the solver puts a time point at the ramp's corner)
EDGE_START = 1e-6
# No gate may move by more than 1% of VDD in the final window
GATE_STILL = 0.01
# G3's crossing of VDD / 2 must come skew_ps after the others' within 2 ps, and the other
# switching gates must cross within 1 ps of each other: the deck's sources are exact ramps,
# and the solver puts a time point at each of their corners
SKEW_AGREE = 2e-12
EDGE_AGREE = 1e-12
MIN_POINTS = 50


class SkewError(Exception):
    """A raw file or a case from which the excursion cannot be measured."""


def case_name(code_from, code_to, skew_ps):
    """CASE of a step and a skew of G3 in ps: above zero late, below zero early, 0 aligned."""
    step = f"c{code_from:02d}_c{code_to:02d}"
    if skew_ps == 0:
        return f"{step}_aligned"
    return f"{step}_g3_{'late' if skew_ps > 0 else 'early'}_{abs(skew_ps)}ps"


def cases():
    """Every case of the bench as (name, code_from, code_to, skew_ps), in the deck's order."""
    found = []
    for (code_from, code_to), skews in STEPS.items():
        found.append((case_name(code_from, code_to, 0), code_from, code_to, 0))
        for skew in skews:
            for signed in (skew, -skew):
                found.append((case_name(code_from, code_to, signed), code_from, code_to, signed))
    return found


def read_raw(path):
    """time and TRACES of a binary raw file that ngspice wrote, as numpy arrays by name. The
    file must hold every trace, at least MIN_POINTS samples, finite values and a rising time."""
    try:
        waves = ngspice_raw(path, TRACES)
    except RawError as error:
        raise SkewError(str(error)) from None
    waves["time"] = np.abs(waves.pop("axis"))
    time = waves["time"]
    if len(time) < MIN_POINTS:
        raise SkewError(f"{path}: {len(time)} samples, fewer than {MIN_POINTS}")
    for name, wave in waves.items():
        if len(wave) != len(time):
            raise SkewError(f"{path}: {name} has {len(wave)} samples, time {len(time)}")
        if not np.all(np.isfinite(wave)):
            raise SkewError(f"{path}: {name} holds a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise SkewError(f"{path}: time does not rise at every sample")
    return waves


def code_of(levels, vdd):
    """The code that gate levels G0..G3 give: bit i is 1 when Gi is below VDD / 2."""
    return sum(1 << bit for bit, level in enumerate(levels) if level < vdd / 2)


def crossing(time, wave, level, where):
    """The one time at which wave crosses level, by scipy's brentq on the linear interpolant;
    a wave that crosses it other than once fails."""
    above = wave > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        raise SkewError(f"{where}: crosses {level:g} V {len(changes)} times, expected once")
    k = changes[0]
    line = interp1d(time[k:k + 2], wave[k:k + 2] - level)
    # brentq's default xtol, 2e-12, is in the unit of time here: 2 ps, as large as SKEW_AGREE
    return brentq(line, time[k], time[k + 1], xtol=1e-18)


def check_gates(waves, code_from, code_to, skew_ps, where):
    """VDD, and the index of the last sample before the first edge; fails when the gates do not
    hold code_from at the start and code_to at the end, or G3 does not cross VDD / 2 skew_ps
    after the other switching gates."""
    time = waves["time"]
    vdd = float(np.mean(waves["v(vdd)"]))
    gates = [waves[f"v(g{bit})"] for bit in range(BITS)]
    first = code_of([gate[0] for gate in gates], vdd)
    last = code_of([gate[-1] for gate in gates], vdd)
    if (first, last) != (code_from, code_to):
        raise SkewError(f"{where}: the gates step {first} -> {last}, not {code_from} -> {code_to}")
    switching = [bit for bit in range(BITS) if (code_from ^ code_to) >> bit & 1]
    if SKEWED_BIT not in switching or len(switching) < 2:
        raise SkewError(f"{where}: the step {code_from} -> {code_to} does not switch G{SKEWED_BIT} "
                        "and another gate")
    edges = {bit: crossing(time, gates[bit], vdd / 2, f"{where}: G{bit}") for bit in switching}
    others = [edges[bit] for bit in switching if bit != SKEWED_BIT]
    if max(others) - min(others) > EDGE_AGREE:
        raise SkewError(f"{where}: the gates other than G{SKEWED_BIT} cross VDD / 2 "
                        f"{(max(others) - min(others)) * 1e12:.3g} ps apart")
    skew = edges[SKEWED_BIT] - float(np.mean(others))
    if abs(skew - skew_ps * 1e-12) > SKEW_AGREE:
        raise SkewError(f"{where}: G{SKEWED_BIT} crosses VDD / 2 {skew * 1e12:.4g} ps after the other "
                        f"gates, not {skew_ps} ps")
    moved = np.zeros(len(time), dtype=bool)
    for gate in gates:
        moved |= np.abs(gate - gate[0]) > EDGE_START * vdd
    start = int(np.argmax(moved)) - 1
    return vdd, start


def excursion(time, vvdd, start):
    """V_initial, V_final, the step, the excursion beyond it and its side, in V, from the
    samples of VVDD and the index of the sample that starts the first edge."""
    where_final = time >= time[-1] - FINAL_WINDOW
    v_final = trapezoid(vvdd[where_final], time[where_final]) / (time[-1] - time[where_final][0])
    spread = float(np.max(np.abs(vvdd[where_final] - v_final)))
    if spread > SETTLED:
        raise SkewError(f"VVDD has not settled: it moves {spread * 1e6:.4g} uV from its mean over the "
                        f"last {FINAL_WINDOW * 1e9:g} ns")
    v_initial = vvdd[0]
    before = float(np.max(np.abs(vvdd[:start + 1] - v_initial)))
    if before > FLAT:
        raise SkewError(f"VVDD moves {before * 1e6:.4g} uV before the first edge: the run does not "
                        "start at its DC operating point")
    low, high = min(v_initial, v_final), max(v_initial, v_final)
    below = float(np.max(low - vvdd[start:]))
    above = float(np.max(vvdd[start:] - high))
    exc = max(below, above, 0.0)
    side = 0 if exc == 0 else (-1 if below >= above else 1)
    return v_initial, v_final, abs(v_final - v_initial), exc, side


def measure_case(folder, name, code_from, code_to, skew_ps):
    """(step, excursion, side) of one case, in V, from FOLDER/NAME.raw."""
    path = os.path.join(folder, f"{name}.raw")
    waves = read_raw(path)
    vdd, start = check_gates(waves, code_from, code_to, skew_ps, path)
    time = waves["time"]
    where_final = time >= time[-1] - FINAL_WINDOW
    for bit in range(BITS):
        gate = waves[f"v(g{bit})"][where_final]
        if np.max(np.abs(gate - gate[-1])) > GATE_STILL * vdd:
            raise SkewError(f"{path}: G{bit} moves in the last {FINAL_WINDOW * 1e9:g} ns")
    try:
        _, _, step, exc, side = excursion(time, waves["v(vvdd)"], start)
    except SkewError as error:
        raise SkewError(f"{path}: {error}") from None
    return float(step), float(exc), int(side)


def first_crossing(skews_ps, exc, step):
    """The least skew in ps at which the excursion reaches the step, interpolated; 0 when the
    first (aligned) excursion already exceeds it; None when no skew run reaches it. skews_ps
    rises from 0."""
    margin = np.asarray(exc, dtype=float) - step
    if margin[0] > 0:
        return 0.0
    curve = PchipInterpolator(np.asarray(skews_ps, dtype=float), margin)
    for k in range(len(margin) - 1):
        if margin[k] <= 0 < margin[k + 1]:
            return float(brentq(curve, skews_ps[k], skews_ps[k + 1]))
    return None


def skew_max(step, aligned, late, early):
    """skew_max_ps, the late and the early bound in ps, aligned_within_step, and the directions
    that never reach the step, from the step and the aligned excursion (V) and the excursions
    of late and early G3 by skew in ps, as {skew_ps: excursion}. A direction that never reaches
    the step is given as the largest skew run, a lower bound."""
    bounds, open_ended = [], []
    for direction, found in (("late", late), ("early", early)):
        skews = sorted(found)
        bound = first_crossing([0] + skews, [aligned] + [found[s] for s in skews], step)
        if bound is None:
            open_ended.append(direction)
            bound = float(skews[-1])
        bounds.append(bound)
    within = 1 if aligned <= step else 0
    return min(bounds), bounds[0], bounds[1], within, open_ended


def figures(measured):
    """The printed figures, as (name, value), from {case name: (step, excursion, side)} in V."""
    lines, steps = [], {}
    for (code_from, code_to) in STEPS:
        names = [name for name, a, b, _ in cases() if (a, b) == (code_from, code_to)]
        found = [measured[name][0] for name in names]
        if max(found) - min(found) > STEP_AGREE:
            raise SkewError(f"the cases of {code_from} -> {code_to} give steps from {min(found) * 1e6:.4g} "
                            f"to {max(found) * 1e6:.4g} uV, more than {STEP_AGREE * 1e6:g} uV apart")
        steps[code_from, code_to] = measured[case_name(code_from, code_to, 0)][0]
        lines.append((f"step_c{code_from:02d}_c{code_to:02d}_uv", steps[code_from, code_to] * 1e6))
    contract = [case_name(a, b, 0) for a, b in STEPS]
    contract += [case_name(a, b, s) for a, b in STEPS for s in (500, 1000, -500, -1000)]
    rest = [name for name, _, _, _ in cases() if name not in contract]
    lines += [(f"exc_{name}_uv", measured[name][1] * 1e6) for name in contract + rest]
    lines += [(f"side_{name}", measured[name][2]) for name, _, _, _ in cases()]
    code_from, code_to = SKEW_STEP
    late = {s: measured[case_name(code_from, code_to, s)][1] for s in STEPS[SKEW_STEP]}
    early = {s: measured[case_name(code_from, code_to, -s)][1] for s in STEPS[SKEW_STEP]}
    aligned = measured[case_name(code_from, code_to, 0)][1]
    worst, late_ps, early_ps, within, open_ended = skew_max(steps[SKEW_STEP], aligned, late, early)
    for direction in open_ended:
        print(f"skew: G3 {direction} by every skew run keeps the excursion within the step; "
              f"skew_max_{direction}_ps is the largest skew run, a lower bound", file=sys.stderr)
    lines += [("skew_max_late_ps", late_ps), ("skew_max_early_ps", early_ps),
              ("skew_max_ps", worst), ("aligned_within_step", within)]
    return lines


def measure(folder):
    """{case name: (step, excursion, side)} in V for every case of the bench in folder."""
    return {name: measure_case(folder, name, a, b, s) for name, a, b, s in cases()}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or len(argv) > 2:
        print("usage: python3 -m rhogate.measure.skew [RUN_FOLDER] (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    try:
        lines = figures(measure(folder))
    except SkewError as error:
        print(f"skew: FAIL {error}", file=sys.stderr)
        return 1
    return 1 if print_figures(lines, "skew", digits=10) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
