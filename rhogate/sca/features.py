"""Per-cycle figures of one set-up from its pieces' raw files (architecture, section 12).

Each piece's current drawn from VDD (-i(vdd)) is resampled onto the study's uniform grid of
step TSTEP as bin averages: the sample at t_j is the exact charge of ngspice's piecewise-linear
waveform over t_j - dt/2 .. t_j + dt/2 (half a bin at the trace's two ends), divided by the bin's
length, so that no structure narrower than a bin is lost or counted twice and the charge of a
cycle is the waveform's own (a probe of 1 / TSTEP samples a second that integrates each sample;
point samples of the waveform missed up to 14 fC a cycle at edges that ngspice resolves in
steps of a few ps, in the convergence probe of docs/circuit-leakage-study.md). The trace is then
run through the 200 MHz filter from its start (rhogate.sca.attackers.lowpass_200mhz) and cut into
cycles; the warm-up cycles are dropped. Through the header, the end-of-cycle VVDD (V_end) and the code that the gates show at
mid-cycle are read too, and the gates must show the code the piece was given.
"""

import numpy as np

from rhogate.sca import attackers, decks, pieces
from rhogate.sca.run import RunError, read_traces

KINDS = ("raw", "filtered")


def charge_at(t, i, times):
    """The exact charge of the piecewise-linear waveform (t, i) from t[0] to each of `times`
    (inside t[0] .. t[-1]): the trapezoid up to the segment, and the segment's own share."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
    k = np.clip(np.searchsorted(t, times, side="right") - 1, 0, len(t) - 2)
    h = t[k + 1] - t[k]
    u = np.asarray(times, float) - t[k]
    return cumulative[k] + i[k] * u + (i[k + 1] - i[k]) * u ** 2 / (2 * h)


def _grid(t, values, tstop, dt):
    """The bin averages of values on the uniform grid 0 .. tstop of step dt; a trace that starts
    late, ends early or runs past tstop (a piece of other cycles than its codes) is refused."""
    if t[0] > dt * 1e-3 or abs(t[-1] - tstop) > tstop * 1e-9:
        raise RunError(f"the trace runs from {t[0] * 1e9:.6g} ns to {t[-1] * 1e9:.6g} ns, "
                       f"not 0 to {tstop * 1e9:.6g} ns")
    grid = np.arange(int(round(tstop / dt)) + 1) * dt
    low = np.clip(grid - dt / 2, t[0], t[-1])
    high = np.clip(grid + dt / 2, t[0], t[-1])
    charge = charge_at(t, values, np.concatenate([low, high]))
    return grid, (charge[len(grid):] - charge[:len(grid)]) / (high - low)


def gate_codes(t, gates, starts, period, vdd):
    """The code that G0 .. G3 show at mid-cycle of each cycle (a gate below vdd / 2 is a 1)."""
    mid = np.asarray(starts) + period / 2
    code = np.zeros(len(mid), int)
    for b, g in enumerate(gates):
        code |= (np.interp(mid, t, g) < vdd / 2).astype(int) << b
    return code


def piece_figures(raw, setup, codes, period, vdd, warmup=pieces.WARMUP, dt=decks.TSTEP):
    """The figures of the measured cycles of one piece: {"raw": {...}, "filtered": {...}}
    (rhogate.sca.attackers.features), "v_end" and "gate_code" (through the header)."""
    k = len(codes)
    tstop = k * period
    names = ["i(vdd)"] if setup == "U" else ["i(vdd)", "v(vvdd)", "v(g0)", "v(g1)", "v(g2)",
                                              "v(g3)"]
    tr = read_traces(raw, names)
    grid, current = _grid(tr["time"], -tr["i(vdd)"], tstop, dt)
    starts = grid[0] + np.arange(warmup, k) * period
    out = {}
    for kind, trace in (("raw", current), ("filtered", attackers.lowpass_200mhz(current, dt))):
        out[kind] = attackers.features(attackers.cut_cycles(grid, trace, starts, period, dt), dt)
    if setup != "U":
        ends = starts + period
        out["v_end"] = np.interp(ends, tr["time"], tr["v(vvdd)"])
        shown = gate_codes(tr["time"], [tr[f"v(g{b})"] for b in range(4)],
                           np.arange(k) * period, period, vdd)
        want = np.asarray(codes)
        judged = want != pieces.UNKNOWN
        # cycle 0 holds the initial code: its gates are those of the operating point
        bad = np.flatnonzero(judged & (shown != want))
        if len(bad):
            j = bad[0]
            raise RunError(f"{raw}: cycle {j} of the piece shows code {shown[j]} at its gates, "
                           f"the piece was to have {want[j]}")
        out["gate_code"] = shown[warmup:]
    return out


def join(parts):
    """One set-up's figures from its pieces' figures, in order of the pieces."""
    out = {}
    for kind in KINDS:
        out[kind] = {name: np.concatenate([p[kind][name] for p in parts])
                     for name in parts[0][kind]}
    for name in ("v_end", "gate_code"):
        if name in parts[0]:
            out[name] = np.concatenate([p[name] for p in parts])
    return out
