"""Writes run/spec/settle/tt/settle.dat, a made-up waveform of one code step for
tests/test_datasheet.py (run from the repository's root: python3 tests/cases/datasheet/write_settle.py).

Not a simulation: it holds the figures that the copied post.log gives for the worst step at tt
of the run it stands in for (period 2, code 15 -> 0, clock edge at 200 ns): V_initial, V_final,
the gate edge at 201.178 ns and t_settle = 3.09308 ns after it. VVDD is flat at V_initial before
the gate edge, then falls to V_final as one exponential whose |VVDD - V_final| meets 1% of the
step at that t_settle; the four gates ramp from 0 V to VDD over 100 ps centred on the gate edge.
Rows cover the two 10 ns windows whose means give V_initial and V_final (189.8 to 200 ns, 289.8
to 300 ns) and the first 10 ns after the clock edge, in the columns and number format of wrdata.
"""

import math
import os

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "run", "spec", "settle", "tt", "settle.dat")
VDD = 1.2
V_INITIAL = 1.187683769674      # VVDD with code 15, as the run's waveform held it
V_FINAL = 1.184779064326        # VVDD with code 0
EDGE = 201.178e-9               # the gate edge: 1 ns bridge delay and the register's 178 ps
T_SETTLE = 3.09308e-9           # from the gate edge, as post.log prints it
TAU = T_SETTLE / math.log(100)  # 1% of the step is left T_SETTLE after the edge
RAMP = 100e-12                  # the gates' dac_bridge edges


def vvdd(t):
    if t <= EDGE:
        return V_INITIAL
    return V_FINAL + (V_INITIAL - V_FINAL) * math.exp(-(t - EDGE) / TAU)


def gate(t):
    start = EDGE - RAMP / 2
    return min(VDD, max(0.0, (t - start) / RAMP * VDD))


def times():
    """Sample times in ps, as integers so that the grids join exactly."""
    found = set(range(189800, 200001, 100))                  # V_initial's window
    found |= set(range(200000, 210001, 100))                 # the step
    found |= set(range(201128, 201229, 10))                  # the gate ramp
    settle_ps = round((EDGE + T_SETTLE) * 1e12)
    found |= set(range(settle_ps - 40, settle_ps + 41, 1))   # about the band crossing
    found |= set(range(289800, 300001, 100))                 # V_final's window
    return sorted(found)


def main():
    rows = [" time                v(vvdd)             v(g0)               v(g1)               "
            "v(g2)               v(g3)              "]
    for ps in times():
        t = ps * 1e-12
        values = [t, vvdd(t)] + [gate(t)] * 4
        rows.append("".join(f" {value:.12e} " for value in values))
    with open(OUT, "w") as handle:
        handle.write("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
