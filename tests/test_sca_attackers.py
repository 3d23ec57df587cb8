"""The attackers' features, rhogate/sca/attackers.py (architecture, section 12): the 200 MHz
low-pass against its closed form on steps of both senses, the cutting of a trace into cycles
with the limits of its grid, and each feature against a pulse of known area and spikes of
known height in both orders. Traces that must fail: cut short, on an uneven grid, garbled.

All traces are made here; no file is read.
"""

import numpy as np
import pytest

from rhogate.sca.attackers import (F3DB_HZ, GRID_RTOL, ON_GRID, cut_cycles, features,
                                   lowpass_200mhz)

DT = 10e-12                      # 10 ps, a step of the study's traces
TAU_PLAN = 0.796e-9              # 1 / (2 pi 200 MHz), as the plan gives it
PERIOD = 10e-9                   # 100 MHz
SAMPLES = int(round(PERIOD / DT))


def grid(cycles, extra=0):
    """t on a uniform grid covering `cycles` periods and `extra` samples more."""
    return np.arange(cycles * SAMPLES + 1 + extra) * DT


# -- the low-pass ---------------------------------------------------------------------------

def step_response(before, after, lead=50, length=800):
    x = np.concatenate([np.full(lead, before), np.full(length, after)])
    return lowpass_200mhz(x, DT), lead, np.arange(length) * DT


def test_rising_step_against_the_closed_form():
    """A step from 0 to 1 at sample 50: k samples later the output is 1 - exp(-k dt / tau)
    (the zero-order hold is exact for an input held over each step), within 1e-12; before it,
    0 exactly. tau = 1 / (2 pi 200 MHz)."""
    y, lead, t = step_response(0.0, 1.0)
    tau = 1.0 / (2 * np.pi * F3DB_HZ)
    assert np.all(y[:lead + 1] == 0.0)
    assert np.max(np.abs(y[lead:] - (1 - np.exp(-t / tau)))) < 1e-12


def test_time_constant():
    """tau from the response itself, -t / ln(1 - y) at t = 80 samples (0.8 ns), against the
    plan's 0.796 ns within 0.1%: a filter at 100 MHz (1.59 ns) or at 2 pi x 200 MHz
    (0.127 ns) is far out."""
    y, lead, t = step_response(0.0, 1.0)
    k = 80
    assert -t[k] / np.log(1 - y[lead + k]) == pytest.approx(TAU_PLAN, rel=1e-3, abs=0)


def test_falling_step():
    """A step from 1 mA down to 0: exp(-k dt / tau) of 1 mA k samples later, within 1e-15 A."""
    y, lead, t = step_response(1e-3, 0.0)
    tau = 1.0 / (2 * np.pi * F3DB_HZ)
    assert np.all(y[:lead + 1] == pytest.approx(1e-3, rel=1e-14, abs=0))
    assert np.max(np.abs(y[lead:] - 1e-3 * np.exp(-t / tau))) < 1e-15


def test_constant_passes_unchanged():
    """The filter starts in the steady state of x[0]: a constant trace passes unchanged."""
    x = np.full(1000, 3.7e-3)
    assert lowpass_200mhz(x, DT) == pytest.approx(x, rel=1e-14, abs=0)


def test_rows_filtered_apart():
    """A 2-D x is one trace a row, each from the steady state of its own first sample."""
    x = np.vstack([np.concatenate([np.zeros(50), np.ones(800)]), np.linspace(2e-3, -1e-3, 850)])
    together = lowpass_200mhz(x, DT)
    for row in range(2):
        assert together[row] == pytest.approx(lowpass_200mhz(x[row], DT), rel=1e-14, abs=1e-18)


def test_filtered_charge_is_kept():
    """The filter's gain at DC is 1: a triangle pulse's charge in a 10 ns cycle comes through it
    but for the tail left past the cycle's end, exp(-7 ns / 0.796 ns) = 1.5e-4 of the pulse;
    held within 3e-4."""
    t = grid(1)
    x = triangle(t, 1e-9, 2e-9, 3e-9, 2e-3)
    raw = features(cut_cycles(t, x, [0.0], PERIOD, DT), DT)["charge"][0]
    filtered = features(cut_cycles(t, lowpass_200mhz(x, DT), [0.0], PERIOD, DT), DT)["charge"][0]
    assert filtered == pytest.approx(raw, rel=3e-4, abs=0)
    assert filtered < raw


@pytest.mark.parametrize("x, dt, message", [
    (np.ones(10), 0.0, r"dt must be a finite number above 0"),
    (np.ones(10), -DT, r"dt must be a finite number above 0"),
    (np.ones(10), np.nan, r"dt must be a finite number above 0"),
    (np.array([1.0, np.nan, 1.0]), DT, r"x is not finite at index \(1,\)"),
    (np.ones((2, 2, 2)), DT, r"x has shape \(2, 2, 2\)"),
    (["1", "a"], DT, r"x is not an array of numbers"),
])
def test_lowpass_refuses(x, dt, message):
    with pytest.raises(ValueError, match=message):
        lowpass_200mhz(x, dt)


# -- cutting into cycles --------------------------------------------------------------------

def test_cycles_hold_both_ends():
    """x = its own sample index: cycle n holds samples n S .. (n + 1) S, S + 1 of them."""
    t = grid(3)
    cycles = cut_cycles(t, np.arange(len(t), dtype=float), [0.0, PERIOD, 2 * PERIOD], PERIOD, DT)
    assert cycles.shape == (3, SAMPLES + 1)
    for n in range(3):
        assert cycles[n, 0] == n * SAMPLES and cycles[n, -1] == (n + 1) * SAMPLES


def test_trace_cut_short():
    """The last cycle needs the sample at 30 ns: with it the trace passes, one sample short it
    fails and says where the trace ends and what the cycle needs."""
    starts = [0.0, PERIOD, 2 * PERIOD]
    t = grid(3)
    cut_cycles(t, np.zeros(len(t)), starts, PERIOD, DT)
    with pytest.raises(ValueError, match=r"trace cut short at 29.99 ns, cycle 2 needs 30 ns"):
        cut_cycles(t[:-1], np.zeros(len(t) - 1), starts, PERIOD, DT)


def test_uneven_grid():
    """A step 1e-5 longer than dt (past GRID_RTOL, 1e-6) fails, named by its place; one 0.5e-6
    longer passes."""
    t = grid(1)
    uneven = t.copy()
    uneven[401:] += 1e-5 * DT
    with pytest.raises(ValueError, match=r"not uniform: step 400, from 4 ns to 4.0100001 ns"):
        cut_cycles(uneven, np.zeros(len(t)), [0.0], PERIOD, DT)
    near = t.copy()
    near[401:] += 0.5 * GRID_RTOL * DT
    assert cut_cycles(near, np.zeros(len(t)), [0.0], PERIOD, DT).shape == (1, SAMPLES + 1)


def test_start_off_the_grid():
    """A start half a step off, or 2 ON_GRID of a step, fails; half ON_GRID off passes."""
    t = grid(2)
    x = np.zeros(len(t))
    for off in (0.5, 2 * ON_GRID):
        with pytest.raises(ValueError, match=r"cycle 0 starts at .* not on the grid"):
            cut_cycles(t, x, [(3 + off) * DT], PERIOD, DT)
    cut_cycles(t, x, [(3 + 0.5 * ON_GRID) * DT], PERIOD, DT)
    with pytest.raises(ValueError, match=r"cycle 1 starts at -0.01 ns, before the trace's first"):
        cut_cycles(t, x, [0.0, -DT], PERIOD, DT)


@pytest.mark.parametrize("change, message", [
    (lambda c: {**c, "x": np.where(np.arange(len(c["x"])) == 17, np.nan, c["x"])},
     r"x is not finite at index \(17,\)"),
    (lambda c: {**c, "x": c["x"][:-3]}, r"x has 998 samples but t has 1001"),
    (lambda c: {**c, "x": np.array(["garbled"] * len(c["x"]))}, r"x is not an array of numbers"),
    (lambda c: {**c, "t": np.where(np.arange(len(c["t"])) == 5, np.inf, c["t"])},
     r"t is not finite at index \(5,\)"),
    (lambda c: {**c, "period": PERIOD + 0.5 * DT}, r"period 10.005 ns is not a whole number of steps"),
    (lambda c: {**c, "dt": 0.0}, r"dt must be a finite number above 0"),
])
def test_garbled_trace(change, message):
    t = grid(1)
    case = change({"t": t, "x": np.ones(len(t)), "starts": [0.0], "period": PERIOD, "dt": DT})
    with pytest.raises(ValueError, match=message):
        cut_cycles(**case)


# -- the features ---------------------------------------------------------------------------

def triangle(t, begin, top, end, height):
    """A triangle current pulse: 0 before begin and after end, height at top, straight between."""
    return np.interp(t, [begin, top, end], [0.0, height, 0.0], left=0.0, right=0.0)


def test_charge_of_a_triangle():
    """0.5 mA held for the 10 ns cycle (5 pC) and a triangle of 2 mA on a 2 ns base (2 mA x
    2 ns / 2 = 2 pC): 7 pC. The triangle's corners fall on samples, so the trapezoid rule is
    exact: within 1e-12."""
    t = grid(1)
    x = 0.5e-3 + triangle(t, 1e-9, 2e-9, 3e-9, 2e-3)
    charge = features(cut_cycles(t, x, [0.0], PERIOD, DT), DT)["charge"]
    assert charge == pytest.approx([7e-12], rel=1e-12, abs=0)


def spikes(t, first, second):
    """0.5 mA with a spike of `first` at 2 ns and one of `second` at 6 ns (1 ns bases)."""
    return 0.5e-3 + triangle(t, 1.5e-9, 2e-9, 2.5e-9, first) + triangle(t, 5.5e-9, 6e-9, 6.5e-9, second)


def test_peak_and_minimum_in_both_orders():
    """Cycle 0 has its larger spike first, cycle 1 second; the same for dips below the 0.5 mA
    base. Peak and minimum are picked whichever comes first."""
    t = grid(2)
    base = np.arange(len(t)) < SAMPLES
    peaks = np.where(base, spikes(t, 3e-3, 2e-3), spikes(t - PERIOD, 2.5e-3, 4e-3))
    dips = np.where(base, spikes(t, -1.2e-3, -0.8e-3), spikes(t - PERIOD, -0.7e-3, -1.1e-3))
    found = features(cut_cycles(t, peaks, [0.0, PERIOD], PERIOD, DT), DT)
    assert found["peak"] == pytest.approx([3.5e-3, 4.5e-3], rel=1e-12, abs=0)
    assert found["minimum"] == pytest.approx([0.5e-3, 0.5e-3], rel=1e-12, abs=0)
    found = features(cut_cycles(t, dips, [0.0, PERIOD], PERIOD, DT), DT)
    assert found["minimum"] == pytest.approx([-0.7e-3, -0.6e-3], rel=1e-12, abs=0)
    assert found["peak"] == pytest.approx([0.5e-3, 0.5e-3], rel=1e-12, abs=0)


def test_time_feature_is_the_samples():
    t = grid(2)
    samples = cut_cycles(t, np.sin(t / 1e-9), [0.0, PERIOD], PERIOD, DT)
    assert np.array_equal(features(samples, DT)["time"], samples)


@pytest.mark.parametrize("samples, message", [
    (np.ones(5), r"samples has shape \(5,\)"),
    (np.ones((3, 1)), r"samples has 1 sample a cycle"),
    (np.array([[1.0, np.nan], [1.0, 1.0]]), r"samples is not finite at index \(0, 1\)"),
])
def test_features_refuse(samples, message):
    with pytest.raises(ValueError, match=message):
        features(samples, DT)
