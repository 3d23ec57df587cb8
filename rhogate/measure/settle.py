"""Settling of VVDD after each code step, from the settle bench's waveforms

The settle bench (benches/settle.sp) writes settle.dat with `wrdata` (one time column,
then v(vvdd) and the four gates) and prints code_period_ns and code_periods. A code
clock edge comes at k * code_period for k = 1 .. code_periods - 1. For each such step:

- the gate edge is the first time after the clock edge at which a gate crosses VDD / 2;
- V_initial and V_final are the time-weighted means of VVDD over the last 10 ns of the
  code periods before and after the edge;
- a step of under MIN_STEP (10 uV) fails: its band would be narrower than the solver resolves;
- t_settle is the last time after the gate edge at which |VVDD - V_final| is more than
  1% of |V_final - V_initial|, found between samples by linear interpolation and given
  from the gate edge. A step still outside the band at the end of its period reads the
  whole time from the gate edge to the period's end.

The code of a period is read from the gates 1 ns before its end: bit i is 1 when Gi is
below VDD / 2 (active-low gates). Prints each step's figures, then t_settle_ns (the worst
step) and that step's codes. Run as the bench's post script, in the run's folder
($SIGNOFF_DIR) with SIGNOFF_VDD set, or with the folder and VDD as arguments.
"""

import math
import os
import sys

from rhogate.spice import FigureError, print_figures, read_figures

DATA = "settle.dat"
LOG = "run.log"
COLUMNS = ["time", "v(vvdd)", "v(g0)", "v(g1)", "v(g2)", "v(g3)"]
WINDOW = 10e-9        # V_final: mean over the last 10 ns of the code period (plan, section 4)
BAND = 0.01           # settled: within 1% of the step
CODE_READ = 1e-9      # the code of a period is read this long before its end
EDGE_SEARCH = 5e-9    # the gate edge must follow the clock edge within this time
# The least step that can be measured: its 1% band, 0.1 uV, is then no narrower than the
# settle deck's vntol. The header's smallest step, one LSB at 0.5 mA, is about 100 uV at ff;
# a step under this is a leg that did not switch, and no settling time can be read in it.
MIN_STEP = 10e-6


class SettleError(Exception):
    """Waveforms or figures from which settling cannot be measured."""


def read_waveforms(path, wanted=COLUMNS):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.
    Every column of wanted (by default the settle bench's COLUMNS; time first) must be there,
    every value a finite number, and time must never fall; of rows printed with the same time,
    the last stands."""
    if not os.path.isfile(path):
        raise SettleError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise SettleError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in wanted if name not in names]
    if missing:
        raise SettleError(f"{path}: no column {', '.join(missing)} in the header {lines[0].strip()!r}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise SettleError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SettleError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SettleError(f"{path}:{number}: a value that is not finite: {line.strip()!r}")
        time = columns["time"]
        if time and values[0] < time[-1]:
            raise SettleError(f"{path}:{number}: time falls ({time[-1]!r} then {values[0]!r})")
        if time and values[0] == time[-1]:
            # two time points closer than the file prints (the solver's steps at a breakpoint):
            # the later sample stands for both
            for name in names:
                columns[name].pop()
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise SettleError(f"{path}: fewer than two samples")
    return columns


def value_at(time, values, when):
    """values at time `when`, linear between samples; `when` must lie within the samples."""
    if when < time[0] or when > time[-1]:
        raise SettleError(f"no sample at {when:g} s: the waveform runs from {time[0]:g} to {time[-1]:g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return values[low] + (values[high] - values[low]) * (when - time[low]) / span


def mean_over(time, values, start, stop):
    """Time-weighted mean of values over [start, stop] (trapezoids, ends interpolated)."""
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def gate_edge(time, gates, clock_edge, vdd):
    """First time after clock_edge, within EDGE_SEARCH, at which a gate crosses VDD / 2."""
    half = vdd / 2
    first = None
    for values in gates:
        start = next(i for i, t in enumerate(time) if t >= clock_edge)
        for index in range(max(start, 1), len(time)):
            if time[index - 1] > clock_edge + EDGE_SEARCH:
                break
            before, after = values[index - 1] - half, values[index] - half
            if before * after < 0 or (after == 0 and before != 0):
                cross = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
                if cross >= clock_edge and (first is None or cross < first):
                    first = cross
                break
    if first is None:
        raise SettleError(f"no gate crosses VDD / 2 within {EDGE_SEARCH * 1e9:g} ns of the clock edge "
                          f"at {clock_edge * 1e9:g} ns: the code did not change")
    return first


def code_at(time, gates, when, vdd):
    """The code that the gates hold at `when`: bit i is 1 when Gi is below VDD / 2."""
    return sum(1 << bit for bit, values in enumerate(gates) if value_at(time, values, when) < vdd / 2)


def settle_time(time, vvdd, edge, stop, v_final, band):
    """Time from edge to the last crossing out of |v - v_final| <= band before stop."""
    inside = [index for index, t in enumerate(time) if edge <= t <= stop]
    if not inside:
        raise SettleError(f"no sample between {edge:g} and {stop:g} s")
    last_out = None
    for index in inside:
        if abs(vvdd[index] - v_final) > band:
            last_out = index
    if last_out is None:
        return 0.0
    if last_out == inside[-1]:
        return stop - edge
    t0, t1 = time[last_out], time[last_out + 1]
    e0, e1 = abs(vvdd[last_out] - v_final) - band, abs(vvdd[last_out + 1] - v_final) - band
    # e0 > 0 >= e1: where the distance from V_final falls to the band, on the line between
    return t0 + (t1 - t0) * e0 / (e0 - e1) - edge


def steps(columns, period, periods, vdd):
    """Each code step of the run as a dict: period k, codes, V_initial, V_final, step, band
    and t_settle (seconds and volts)."""
    time = columns["time"]
    if periods < 2:
        raise SettleError(f"{periods} code periods: at least two are needed for a step")
    if time[-1] < periods * period * (1 - 1e-9):
        raise SettleError(f"the waveform ends at {time[-1] * 1e9:g} ns, before the end of "
                          f"{periods} code periods of {period * 1e9:g} ns")
    return [step_at(columns, k, period, vdd) for k in range(1, periods)]


def step_at(columns, k, period, vdd):
    """The code step at the k-th clock edge, k * period, as a dict: period k, codes,
    V_initial, V_final, step, band, gate edge and t_settle (seconds and volts). The waveform
    must hold the last WINDOW of the periods before and after the edge."""
    time, vvdd = columns["time"], columns["v(vvdd)"]
    gates = [columns[f"v(g{bit})"] for bit in range(4)]
    # the last period ends at the last sample, which ngspice may put a rounding short of it
    clock_edge, stop = k * period, min((k + 1) * period, time[-1])
    v_initial = mean_over(time, vvdd, clock_edge - WINDOW, clock_edge)
    v_final = mean_over(time, vvdd, stop - WINDOW, stop)
    step = v_final - v_initial
    if abs(step) < MIN_STEP:
        raise SettleError(f"step {k}: |V_final - V_initial| = {abs(step) * 1e6:.4g} uV, under the "
                          f"{MIN_STEP * 1e6:g} uV whose 1% band the solver resolves: no settling "
                          "time can be read in it")
    band = BAND * abs(step)
    edge = gate_edge(time, gates, clock_edge, vdd)
    return {
        "period": k,
        "from": code_at(time, gates, clock_edge - CODE_READ, vdd),
        "to": code_at(time, gates, stop - CODE_READ, vdd),
        "v_initial": v_initial, "v_final": v_final, "step": step, "band": band,
        "edge": edge, "t_settle": settle_time(time, vvdd, edge, stop, v_final, band),
    }


def worst(found):
    """The step with the longest t_settle; the earliest of equal ones."""
    if not found:
        raise SettleError("no steps")
    best = found[0]
    for step in found[1:]:
        if step["t_settle"] > best["t_settle"]:
            best = step
    return best


def figures(found):
    """The printed figures, as (name, value): each step's, then the worst's."""
    lines = []
    for step in found:
        name = f"s{step['period']:02d}_c{step['from']:02d}_c{step['to']:02d}"
        lines += [(f"{name}_dv_uv", step["step"] * 1e6),
                  (f"{name}_band_uv", step["band"] * 1e6),
                  (f"{name}_t_settle_ns", step["t_settle"] * 1e9)]
    slowest = worst(found)
    lines += [("t_settle_ns", slowest["t_settle"] * 1e9),
              ("worst_step_from", slowest["from"]),
              ("worst_step_to", slowest["to"]),
              ("worst_step_period", slowest["period"]),
              ("worst_step_band_uv", slowest["band"] * 1e6)]
    return lines


def clock(folder):
    """code_period (s) and code_periods from the figures the deck printed in run.log."""
    path = os.path.join(folder, LOG)
    if not os.path.isfile(path):
        raise SettleError(f"{path}: no such file")
    with open(path) as handle:
        printed = read_figures(handle.read(), path)
    missing = [name for name in ("code_period_ns", "code_periods") if name not in printed]
    if missing:
        raise SettleError(f"{path}: the deck printed no {', '.join(missing)}")
    periods = printed["code_periods"]
    if periods != int(periods) or printed["code_period_ns"] <= 0:
        raise SettleError(f"{path}: code_periods {periods:g} and code_period_ns "
                          f"{printed['code_period_ns']:g} do not make a clock")
    return printed["code_period_ns"] * 1e-9, int(periods)


def measure(folder, vdd):
    """Every step of the run in folder, from its settle.dat and run.log."""
    period, periods = clock(folder)
    return steps(read_waveforms(os.path.join(folder, DATA)), period, periods, vdd)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    vdd_text = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_VDD", "")
    if not folder or not vdd_text:
        print("usage: python3 -m rhogate.measure.settle [RUN_FOLDER VDD] "
              "(or SIGNOFF_DIR and SIGNOFF_VDD set)", file=sys.stderr)
        return 2
    try:
        vdd = float(vdd_text)
        found = measure(folder, vdd)
    except ValueError:
        print(f"settle: FAIL VDD {vdd_text!r} is not a number", file=sys.stderr)
        return 1
    except (SettleError, FigureError) as error:
        print(f"settle: FAIL {error}", file=sys.stderr)
        return 1
    return 1 if print_figures(figures(found), "settle") else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
