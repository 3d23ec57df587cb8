"""Per-cycle figures of one set-up from its pieces' raw files (architecture, section 12).

Each piece's current drawn from VDD (-i(vdd)) is resampled onto the study's uniform grid
(TSTEP, numpy.interp between ngspice's own time points), run through the 200 MHz filter from its
start (rhogate.sca.attackers.lowpass_200mhz), and cut into cycles; the warm-up cycles are
dropped. Through the header, the end-of-cycle VVDD (V_end) and the code that the gates show at
mid-cycle are read too, and the gates must show the code the piece was given.
"""

import numpy as np

from rhogate.sca import attackers, decks, pieces
from rhogate.sca.run import RunError, read_traces

KINDS = ("raw", "filtered")


def _grid(t, values, tstop, dt):
    """values on the uniform grid 0 .. tstop of step dt; a trace that starts late, ends early or
    runs past tstop (a piece of other cycles than its codes) is refused."""
    if t[0] > dt * 1e-3 or abs(t[-1] - tstop) > tstop * 1e-9:
        raise RunError(f"the trace runs from {t[0] * 1e9:.6g} ns to {t[-1] * 1e9:.6g} ns, "
                       f"not 0 to {tstop * 1e9:.6g} ns")
    grid = np.arange(int(round(tstop / dt)) + 1) * dt
    return grid, np.interp(grid, t, values)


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
