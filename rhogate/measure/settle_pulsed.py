"""Settling of VVDD after each code step into a pulsed load, judged stroboscopically

The settle_pulsed bench (benches/settle_pulsed.sp) writes VDD, VVDD and the four gates to the
binary raw file settle_pulsed.raw and prints the clocks in run.log: code_period_ns and
code_periods (read by the settle bench's clock()), load_period_ns and packet_base_ns. A load
packet starts at every multiple of the load period; a code clock edge comes at k * code_period
for k = 1 .. code_periods - 1. For each such step:

- the strobes are VVDD at the end of every packet, m * load_period + packet_base, read from
  the raw file by numpy's interp (the end of a packet is a breakpoint of the deck's load source,
  so a time point of the solver: the value read is the solver's own);
- the gate edge is the first time after the clock edge at which a gate crosses VDD / 2 (the
  settle bench's gate_edge);
- V_initial and V_final, the periodic steady states of the two codes, are the strobes of the
  last load cycle of the code periods before and after the edge; the step is their difference,
  and a step of under the settle bench's MIN_STEP (10 uV) fails, as there;
- t_settle runs from the gate edge to the first strobe after it from which every strobe of the
  period stays within 1% of the step of V_final. When the strobe before the last is outside
  the band, the step has not settled and reads the whole time from the gate edge to the
  period's end, as in the settle bench. Its resolution is one load cycle. The step also keeps
  (not printed) its spread: the largest distance of those strobes from V_final, in the band.

Prints each step's figures and the worst step's as the settle bench's post script names them
(its figures()), then droop_peak_mv, the largest VDD - VVDD of the run, and resolution_ns, one
load period. Run as the bench's post script, in the run's folder ($SIGNOFF_DIR) with
SIGNOFF_VDD set, or with the folder and VDD as arguments.
"""

import os
import sys

import numpy as np

from rhogate.measure import settle
from rhogate.spice import FigureError, RawError, print_figures, read_figures, read_raw as ngspice_raw

RAW = "settle_pulsed.raw"
TRACES = ["v(vdd)", "v(vvdd)", "v(g0)", "v(g1)", "v(g2)", "v(g3)"]
LOAD_FIGURES = ("load_period_ns", "packet_base_ns")


class PulsedError(Exception):
    """Waveforms or figures from which the pulsed settling cannot be measured."""


def read_raw(path):
    """time and TRACES of an ngspice binary raw file, by name, as numpy arrays. Every trace must
    be there with finite values, time must never fall, and of samples at the same time the last
    stands."""
    try:
        columns = ngspice_raw(path, TRACES)
    except RawError as error:
        raise PulsedError(str(error)) from None
    columns["time"] = columns.pop("axis")
    time = columns["time"]
    if len(time) < 2:
        raise PulsedError(f"{path}: fewer than two samples")
    for name, values in columns.items():
        if len(values) != len(time) or not np.all(np.isfinite(values)):
            raise PulsedError(f"{path}: {name} holds a value that is not a finite number, "
                              "or fewer samples than time")
    if np.any(np.diff(time) < 0):
        raise PulsedError(f"{path}: time falls")
    # two time points at the same time (the solver at a breakpoint): the later one stands
    keep = np.append(np.diff(time) > 0, True)
    return {name: values[keep] for name, values in columns.items()}


def load_clock(folder):
    """load_period (s) and packet_base (s) from the figures the deck printed in run.log."""
    path = os.path.join(folder, settle.LOG)
    if not os.path.isfile(path):
        raise PulsedError(f"{path}: no such file")
    with open(path) as handle:
        printed = read_figures(handle.read(), path)
    missing = [name for name in LOAD_FIGURES if name not in printed]
    if missing:
        raise PulsedError(f"{path}: the deck printed no {', '.join(missing)}")
    period, base = printed["load_period_ns"] * 1e-9, printed["packet_base_ns"] * 1e-9
    if not 0 < base < period:
        raise PulsedError(f"{path}: load_period_ns {period * 1e9:g} and packet_base_ns "
                          f"{base * 1e9:g} do not make a packet train")
    return period, base


def strobe_times(start, stop, load_period, packet_base):
    """The ends of the packets, m * load_period + packet_base, in (start, stop]."""
    first = int(np.floor((start - packet_base) / load_period)) + 1
    times = (first + np.arange(int((stop - start) / load_period) + 2)) * load_period + packet_base
    # the last packet end of the run may fall a rounding after the last sample
    return times[(times > start) & (times <= stop * (1 + 1e-12))]


def strobes(columns, times):
    """VVDD at the given times, between samples by numpy's interp."""
    return np.interp(times, columns["time"], columns["v(vvdd)"])


def step_at(columns, k, period, load, vdd):
    """The code step at the k-th clock edge, k * period, as a dict in the settle bench's shape:
    period k, codes, V_initial, V_final, step, band, gate edge and t_settle (seconds and volts),
    with the number of strobes judged."""
    time = columns["time"]
    load_period, packet_base = load
    clock_edge, stop = k * period, min((k + 1) * period, time[-1])
    before = strobe_times(clock_edge - period, clock_edge, load_period, packet_base)
    if len(before) == 0:
        raise PulsedError(f"step {k}: no strobe in the code period before the edge")
    v_initial = strobes(columns, before[-1:])[0]
    # time and gates as lists for the settle bench's gate_edge and code_at
    listed = time.tolist()
    gates = [columns[f"v(g{bit})"].tolist() for bit in range(4)]
    try:
        edge = settle.gate_edge(listed, gates, clock_edge, vdd)
    except settle.SettleError as error:
        raise PulsedError(f"step {k}: {error}") from None
    after = strobe_times(edge, stop, load_period, packet_base)
    if len(after) < 2:
        raise PulsedError(f"step {k}: {len(after)} strobes between the gate edge and the period's end, "
                          "at least two are needed")
    values = strobes(columns, after)
    v_final = values[-1]
    step = v_final - v_initial
    if abs(step) < settle.MIN_STEP:
        raise PulsedError(f"step {k}: |V_final - V_initial| = {abs(step) * 1e6:.4g} uV, under the "
                          f"{settle.MIN_STEP * 1e6:g} uV whose 1% band the solver resolves: no settling "
                          "time can be read in it")
    band = settle.BAND * abs(step)
    distance = np.abs(values - v_final) / band
    outside = np.flatnonzero(distance > 1)
    if len(outside) and outside[-1] == len(values) - 2:
        # the strobe before the last is outside the band: not settled within the period
        t_settle, first_in = stop - edge, len(values) - 2
    else:
        first_in = outside[-1] + 1 if len(outside) else 0
        t_settle = after[first_in] - edge
    return {
        "period": k,
        "from": settle.code_at(listed, gates, clock_edge - settle.CODE_READ, vdd),
        "to": settle.code_at(listed, gates, stop - settle.CODE_READ, vdd),
        "v_initial": v_initial, "v_final": v_final, "step": step, "band": band,
        "edge": edge, "t_settle": t_settle, "strobes": len(after),
        # how deep in the band the strobes lie from the one t_settle names to the one before the
        # last, as the largest distance from V_final over the band (over 1 when not settled)
        "spread": float(np.max(distance[first_in:-1])),
    }


def steps(columns, period, periods, load, vdd):
    """Each code step of the run, in order."""
    time = columns["time"]
    if periods < 2:
        raise PulsedError(f"{periods} code periods: at least two are needed for a step")
    if time[-1] < periods * period * (1 - 1e-9):
        raise PulsedError(f"the waveform ends at {time[-1] * 1e9:g} ns, before the end of "
                          f"{periods} code periods of {period * 1e9:g} ns")
    if period < 2 * load[0]:
        raise PulsedError(f"a code period of {period * 1e9:g} ns holds fewer than two load cycles "
                          f"of {load[0] * 1e9:g} ns")
    return [step_at(columns, k, period, load, vdd) for k in range(1, periods)]


def droop_peak(columns):
    """The largest VDD - VVDD of the run, in V."""
    return float(np.max(columns["v(vdd)"] - columns["v(vvdd)"]))


def measure(folder, vdd):
    """Every step of the run in folder, the peak droop (V) and the load period (s)."""
    try:
        period, periods = settle.clock(folder)
    except settle.SettleError as error:
        raise PulsedError(str(error)) from None
    load = load_clock(folder)
    columns = read_raw(os.path.join(folder, RAW))
    return steps(columns, period, periods, load, vdd), droop_peak(columns), load[0]


def figures(found, droop, load_period):
    """The printed figures, as (name, value): the settle bench's (each step's, then the worst
    step's), the peak droop in mV and the resolution, one load period, in ns."""
    return settle.figures(found) + [("droop_peak_mv", droop * 1e3), ("resolution_ns", load_period * 1e9)]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    vdd_text = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_VDD", "")
    if not folder or not vdd_text:
        print("usage: python3 -m rhogate.measure.settle_pulsed [RUN_FOLDER VDD] "
              "(or SIGNOFF_DIR and SIGNOFF_VDD set)", file=sys.stderr)
        return 2
    try:
        vdd = float(vdd_text)
    except ValueError:
        print(f"settle_pulsed: FAIL VDD {vdd_text!r} is not a number", file=sys.stderr)
        return 1
    try:
        found, droop, load_period = measure(folder, vdd)
    except (PulsedError, FigureError) as error:
        print(f"settle_pulsed: FAIL {error}", file=sys.stderr)
        return 1
    return 1 if print_figures(figures(found, droop, load_period), "settle_pulsed") else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
