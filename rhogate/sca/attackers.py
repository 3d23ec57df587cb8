"""The attackers' features of the VDD current (architecture, section 12)

The trace x is the current drawn from VDD, in A, positive when drawn (ngspice's i(Vdd) of a
source from VDD to ground is negative while it supplies current: negate it first), on a uniform
time grid of step dt, in s. Each attacker sees it raw or through lowpass_200mhz, a first-order
low-pass at F3DB_HZ. cut_cycles cuts the trace into cycles of S + 1 samples, both ends
included, and features gives each cycle's figures:

- (a) "charge": the charge drawn in the cycle, scipy.integrate.trapezoid over the S + 1
  samples, in C;
- (b) "peak": the largest sample of the cycle, in A;
- (c) "time": every sample of the cycle, N x (S + 1), in A, for the best fixed time after the
  clock edge (the paper's max over t of the SNR);
- (d) "minimum": the least sample of the cycle, in A (the paper's leak).

Attacker (e), who knows every cycle's code, is rhogate.sca.snr.known_code_residual.
"""

import numpy as np
from scipy import integrate, signal

F3DB_HZ = 200e6          # the attackers' probe filter (architecture, section 12)
GRID_RTOL = 1e-6         # every step of a trace equal to dt within this, relative
# A start lies on the grid when it is within this fraction of a step of a sample. The times
# of a uniform ngspice grid carry rounding of about 1e-16 of the time itself (1e-21 s at 10 us,
# 1e-10 of a 10 ps step), far below; a start half a step off, or 0.1% of a step, is refused.
ON_GRID = 1e-3
ATTACKERS = {"charge": "a", "peak": "b", "time": "c", "minimum": "d"}


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = np.nan
    if not np.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be a finite number above 0, not {value}")
    return number


def _finite(x, name, dims):
    """x as a float array of one of the dimensions dims, non-empty, every value finite."""
    try:
        values = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not an array of numbers: {error}") from None
    if values.ndim not in dims or values.size == 0:
        raise ValueError(f"{name} has shape {values.shape}; expected "
                         f"{' or '.join(f'{d}-D' for d in dims)} and not empty")
    bad = np.argwhere(~np.isfinite(values))
    if len(bad):
        raise ValueError(f"{name} is not finite at index {tuple(int(i) for i in bad[0])}: "
                         f"{values[tuple(bad[0])]}")
    return values


def lowpass_200mhz(x, dt, f3db=F3DB_HZ):
    """x through the first-order low-pass 1 / (1 + s tau), tau = 1 / (2 pi f3db) (0.796 ns at
    200 MHz), along its last axis (one trace, or one trace a row).

    The filter is discretised at the trace's step with scipy.signal.cont2discrete (method
    "zoh"): exact for an input held over each step, y[n + 1] = a y[n] + (1 - a) x[n] with
    a = exp(-dt / tau), so the output lags the input by one sample. It runs with
    scipy.signal.lfilter from the steady state of x[0] (lfilter_zi scaled by x[0]): a constant
    trace passes unchanged, and a step after the first sample gives 1 - exp(-k dt / tau) k
    samples after it."""
    step = _positive(dt, "dt")
    corner = _positive(f3db, "f3db")
    values = _finite(x, "x", (1, 2))
    tau = 1.0 / (2.0 * np.pi * corner)
    numerator, denominator, _ = signal.cont2discrete(([1.0], [tau, 1.0]), step, method="zoh")
    b = np.ravel(numerator)
    a = np.ravel(denominator)
    state = np.multiply.outer(values[..., 0], signal.lfilter_zi(b, a))
    return signal.lfilter(b, a, values, axis=-1, zi=state)[0]


def cut_cycles(t, x, starts, period, dt):
    """The samples of x at start + k dt, k = 0 .. S, S = round(period / dt), for each start
    time: an array of cycles x (S + 1) samples, both ends of each cycle included.

    t must be a uniform grid: every step equal to dt within GRID_RTOL (relative), else the
    first step that is not is named; period must be a whole number of steps (within
    GRID_RTOL); each start must lie on the grid (within ON_GRID of a step of a sample) and its
    cycle inside the trace ("trace cut short at ... ns, cycle n needs ... ns")."""
    step = _positive(dt, "dt")
    length = _positive(period, "period")
    times = _finite(t, "t", (1,))
    values = _finite(x, "x", (1,))
    begins = _finite(starts, "starts", (1,))
    if len(values) != len(times):
        raise ValueError(f"x has {len(values)} samples but t has {len(times)}")
    if len(times) < 2:
        raise ValueError("t has one sample: no grid")
    steps = np.diff(times)
    bad = np.flatnonzero(np.abs(steps - step) > GRID_RTOL * step)
    if len(bad):
        i = bad[0]
        raise ValueError(f"the time grid is not uniform: step {i}, from {times[i] * 1e9:.9g} ns to "
                         f"{times[i + 1] * 1e9:.9g} ns, is {steps[i] * 1e9:.9g} ns, not "
                         f"dt = {step * 1e9:.9g} ns")
    samples = int(round(length / step))
    if samples < 1 or abs(length / step - samples) > GRID_RTOL * samples:
        raise ValueError(f"period {length * 1e9:.9g} ns is not a whole number of steps of "
                         f"{step * 1e9:.9g} ns")
    cycles = np.empty((len(begins), samples + 1))
    for n, start in enumerate(begins):
        if start < times[0] - ON_GRID * step:
            raise ValueError(f"cycle {n} starts at {start * 1e9:.9g} ns, before the trace's first "
                             f"sample at {times[0] * 1e9:.9g} ns")
        first = int(np.searchsorted(times, start))
        nearest = min((j for j in (first - 1, first) if 0 <= j < len(times)),
                      key=lambda j: abs(times[j] - start))
        if abs(times[nearest] - start) > ON_GRID * step:
            raise ValueError(f"cycle {n} starts at {start * 1e9:.9g} ns, not on the grid (nearest "
                             f"sample at {times[nearest] * 1e9:.9g} ns)")
        if nearest + samples >= len(times):
            raise ValueError(f"trace cut short at {times[-1] * 1e9:.9g} ns, cycle {n} needs "
                             f"{(times[nearest] + samples * step) * 1e9:.9g} ns")
        cycles[n] = values[nearest:nearest + samples + 1]
    return cycles


def features(samples, dt):
    """Each cycle's features from cut_cycles' samples (cycles x (S + 1), in A) at step dt (s):
    "charge" (C, attacker a), "peak" (A, b), "time" (the samples themselves, c) and
    "minimum" (A, d)."""
    step = _positive(dt, "dt")
    values = _finite(samples, "samples", (2,))
    if values.shape[1] < 2:
        raise ValueError(f"samples has {values.shape[1]} sample a cycle; a cycle needs both ends")
    return {"charge": integrate.trapezoid(values, dx=step, axis=1),
            "peak": values.max(axis=1),
            "time": values,
            "minimum": values.min(axis=1)}
