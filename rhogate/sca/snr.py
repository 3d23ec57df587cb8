"""Mangard's SNR of a feature of the VDD current, by cells of the data transition (architecture,
section 12)

Each simulated cycle n has a cell cells[n] in 0 .. C - 1. The study's cells are the pairs (r, f)
of the 8-bit transition x_prev -> x, r = HW(x_prev & ~x) the rising inverter outputs and
f = HW(~x_prev & x) the falling ones, 45 cells with their probabilities under uniform
independent data, cell_prob[c] = 8! / (r! f! s!) (1/4)^r (1/4)^f (1/2)^s, s = 8 - r - f. The
designed sequence has every cell about equally often, not in proportion to its probability, so
the estimate weights cells by cell_prob, never by their counts. Each cell belongs to a class of
the leak, cell_class[c]: r for the leak of rising outputs, r + f for the specification's
HW(x xor x_prev).

From the cycles of cell c: the mean m_c and the unbiased within-cell variance v_c (ddof = 1).
With P_k the sum of p_c over the cells of class k, m_k = sum over c in k of p_c m_c / P_k and
M = sum over k of P_k m_k:

    signal = sum_k P_k (m_k - M)^2
    noise  = sum_c p_c [v_c + (m_c - m_k(c))^2] + noise_sd^2
    SNR    = signal / noise

The spread of the cells inside a class is noise to an attacker of that leak. noise_sd is the
attacker's Gaussian noise, added analytically (the study's traces are noiseless). For a 2-D y
(cycles x time samples) everything is per column. cell_prob is scaled to sum to exactly 1 once
it has passed its check (within PROB_TOL of 1). The estimate takes no bias off its signal term:
the class means' own sampling variance stays in it, which floor() shows as the SNR of the same
traces with the labels shuffled.

The standard error is the delete-one jackknife's over cycles, computed from each cell's count,
mean and sum of squared deviations (a deletion changes one cell only), so every deletion of
every column comes from one set of array operations. The known-code attacker (e) is the SNR of
y less its fitted code terms (known_code_residual).

Every function fails with ValueError and a message naming what is wrong: a class none of whose
cells has a cycle, a cell of probability > 0 with too few cycles (by index and class), a value
of y that is not a finite number, a shape that does not match, a cell id out of range,
cell_prob negative or not summing to 1, noise_sd below 0, and a column with no spread at all
(signal and noise both 0 when noise_sd is 0), whose SNR is undefined.
"""

import numpy as np

PROB_TOL = 1e-9          # cell_prob must sum to 1 within this
FLOOR_SEED = 1           # the floor's fixed seed for the shuffle of the cell labels
CODE_BITS = 4            # rhogate_k4's code width: codes 0 .. 15
CODES = 1 << CODE_BITS


# -- inputs ---------------------------------------------------------------------------------

def _trace(y):
    """y as a float array of shape (cycles,) or (cycles, samples), every value finite."""
    try:
        values = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"y is not an array of numbers: {error}") from None
    if values.ndim not in (1, 2):
        raise ValueError(f"y has {values.ndim} dimensions (shape {values.shape}); "
                         "expected (cycles,) or (cycles, samples)")
    if values.size == 0:
        raise ValueError(f"y is empty (shape {values.shape})")
    bad = np.argwhere(~np.isfinite(values))
    if len(bad):
        where = f"cycle {bad[0][0]}" + (f", sample {bad[0][1]}" if values.ndim == 2 else "")
        raise ValueError(f"y is not finite at {where}: {values[tuple(bad[0])]}")
    return values


def _labels(values, name, length):
    """A 1-D array of whole numbers of the given length, as int64."""
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not an array: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} has shape {array.shape}; expected a 1-D array of {length}")
    if array.dtype.kind == "f" and np.all(np.isfinite(array)) and np.all(array == np.round(array)):
        array = array.astype(np.int64)
    if array.dtype.kind not in "iu":
        raise ValueError(f"{name} must be whole numbers, not {array.dtype} ({array[:3]!r} ...)")
    if len(array) != length:
        raise ValueError(f"{name} has {len(array)} entries; expected {length}")
    return array.astype(np.int64)


def _probabilities(cell_prob):
    """cell_prob as floats, each at least 0, summing to 1 within PROB_TOL, scaled to sum to 1."""
    try:
        p = np.asarray(cell_prob, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"cell_prob is not an array of numbers: {error}") from None
    if p.ndim != 1 or p.size == 0:
        raise ValueError(f"cell_prob has shape {p.shape}; expected one probability a cell")
    if not np.all(np.isfinite(p)):
        raise ValueError(f"cell_prob of cell {np.flatnonzero(~np.isfinite(p))[0]} is not finite")
    if np.any(p < 0):
        c = np.flatnonzero(p < 0)[0]
        raise ValueError(f"cell_prob of cell {c} is negative: {p[c]}")
    if abs(p.sum() - 1.0) > PROB_TOL:
        raise ValueError(f"cell_prob sums to {p.sum():.12g}, not 1 within {PROB_TOL:g}")
    return p / p.sum()


def _noise_sd(noise_sd):
    try:
        value = float(noise_sd)
    except (TypeError, ValueError):
        value = np.nan
    if not np.isfinite(value) or value < 0:
        raise ValueError(f"noise_sd must be a finite number at least 0, not {noise_sd}")
    return value


def _cells(y, cells, cell_prob, cell_class, fewest, why):
    """The checked inputs: y as (cycles, columns), whether y was 1-D, the cell ids, the scaled
    probabilities and the classes. Every class of a cell with p > 0 must have a cycle, and
    every cell with p > 0 at least `fewest` cycles (`why` says what for)."""
    values = _trace(y)
    p = _probabilities(cell_prob)
    classes = _labels(cell_class, "cell_class", len(p))
    ids = _labels(cells, "cells (one cell id a cycle of y)", values.shape[0])
    outside = np.flatnonzero((ids < 0) | (ids >= len(p)))
    if len(outside):
        n = outside[0]
        raise ValueError(f"cells[{n}] = {ids[n]} is not a cell id 0..{len(p) - 1}")
    counts = np.bincount(ids, minlength=len(p))
    active = p > 0
    for k in np.unique(classes[active]):
        members = np.flatnonzero(active & (classes == k))
        if counts[members].sum() == 0:
            raise ValueError(f"class {k} never occurs: none of its cells "
                             f"{', '.join(str(c) for c in members)} has a cycle")
    short = np.flatnonzero(active & (counts < fewest))
    if len(short):
        c = short[0]
        raise ValueError(f"cell {c} (class {classes[c]}) has {counts[c]} cycle(s); {why} needs at "
                         f"least {fewest} in every cell of probability > 0")
    return values.reshape(values.shape[0], -1), values.ndim == 1, ids, p, classes


# -- statistics of the cells ----------------------------------------------------------------

def _statistics(values, ids, p, classes):
    """Per cell of probability > 0 (its local index a): count, mean and sum of squared
    deviations, from y less its column means (the SNR does not see a shift); each kept cycle's
    local cell; the cells' probabilities and local class indices; the class probabilities."""
    cell = np.flatnonzero(p > 0)
    local = np.full(len(p), -1)
    local[cell] = np.arange(len(cell))
    of_cycle = local[ids]
    kept = of_cycle >= 0
    of_cycle = of_cycle[kept]
    centred = values[kept] - values[kept].mean(axis=0)
    member = np.zeros((len(of_cycle), len(cell)))
    member[np.arange(len(of_cycle)), of_cycle] = 1.0
    counts = member.sum(axis=0)
    means = member.T @ centred / counts[:, None]
    squares = member.T @ (centred - means[of_cycle]) ** 2
    _, class_of = np.unique(classes[cell], return_inverse=True)
    class_prob = np.bincount(class_of, weights=p[cell])
    return {"counts": counts, "means": means, "squares": squares, "cycle_cell": of_cycle,
            "centred": centred, "kept": kept, "prob": p[cell], "class_of": class_of,
            "class_prob": class_prob}


def _class_means(stats):
    """m_k, per class and column, weighted by the cells' probabilities."""
    weighted = stats["prob"][:, None] * stats["means"]
    sums = np.zeros((len(stats["class_prob"]), weighted.shape[1]))
    np.add.at(sums, stats["class_of"], weighted)
    return sums / stats["class_prob"][:, None]


def _signal_noise(stats, noise_sd):
    """signal and noise per column, with m_k and M for the jackknife."""
    p, P, class_of = stats["prob"], stats["class_prob"], stats["class_of"]
    variance = stats["squares"] / (stats["counts"] - 1)[:, None]
    class_means = _class_means(stats)
    grand = P @ class_means
    signal = P @ (class_means - grand) ** 2
    noise = p @ (variance + (stats["means"] - class_means[class_of]) ** 2) + noise_sd ** 2
    return signal, noise, variance, class_means, grand


def _ratio(signal, noise):
    """signal / noise; a column with noise 0 has no SNR."""
    empty = np.argwhere(noise <= 0)
    if len(empty):
        where = tuple(empty[0])
        raise ValueError(f"column {where[-1]} has no spread at all (noise 0, signal "
                         f"{np.broadcast_to(signal, noise.shape)[where]:g}): its SNR is "
                         "undefined; pass noise_sd > 0")
    return signal / noise


# -- the estimator --------------------------------------------------------------------------

def snr(y, cells, cell_prob, cell_class, noise_sd=0.0):
    """Mangard's SNR of y (cycles,) or (cycles, samples) by the classes of the cells, weighted
    by the cells' probabilities: a float for 1-D y, one value a column for 2-D y."""
    sd = _noise_sd(noise_sd)
    values, flat, ids, p, classes = _cells(y, cells, cell_prob, cell_class, 2,
                                           "the within-cell variance")
    signal, noise, *_ = _signal_noise(_statistics(values, ids, p, classes), sd)
    result = _ratio(signal, noise)
    return float(result[0]) if flat else result


def class_step(y, cells, cell_prob, cell_class):
    """The mean step per class of a feature, for the U set-up: the slope of the class means m_k
    against the class k by least squares weighted by P_k (numpy.polyfit, w = sqrt(P_k)); a float
    for 1-D y, one slope a column for 2-D y.

    An attacker at noise level sigma has noise_sd = sigma * |step|, with the step of U's
    feature. For the time-sample attacker (c) the study passes the largest |step| over the
    sample times: one stationary noise amplitude for every sample time, not a step of each."""
    values, flat, ids, p, classes = _cells(y, cells, cell_prob, cell_class, 1, "a class mean")
    stats = _statistics(values, ids, p, classes)
    levels = np.unique(classes[p > 0]).astype(float)
    if len(levels) < 2:
        raise ValueError(f"one class only ({levels[0]:g}): no step per class")
    slope = np.polyfit(levels, _class_means(stats), 1, w=np.sqrt(stats["class_prob"]))[0]
    return float(slope[0]) if flat else slope


def jackknife_se(y, cells, cell_prob, cell_class, noise_sd=0.0, best=False):
    """The delete-one jackknife's standard error over cycles of the SNR,
    SE = sqrt((N - 1) / N * sum_i (theta_i - mean theta)^2): a float for 1-D y, one a column for
    2-D y; with best=True (2-D y only) theta is the largest SNR over the columns (the best fixed
    time), and each deletion takes its own largest.

    Deleting cycle i changes its cell c only: with d = y_i - m_c, n = n_c,
    delta = m_c' - m_c = -d / (n - 1), v_c' = (S_c - d^2 n / (n - 1)) / (n - 2) (S_c the sum of
    squared deviations), and, in the cell's class k,
        signal' = signal + 2 p_c delta (m_k - M) + (p_c delta)^2 (1 / P_k - 1)
        noise'  = noise + p_c (v_c' - v_c) + p_c delta^2 (1 - p_c / P_k) + 2 p_c delta (m_c - m_k)
    (cell_prob scaled to sum to 1). A cycle of a cell of probability 0 leaves the SNR as it is.
    Every cell of probability > 0 needs 3 cycles, so that a deletion leaves 2.

    The largest SNR over columns does not move smoothly with the data: where many columns leak
    alike with noise apart in each, this jackknife overstated the spread over seeds about 1.7x
    (tests/test_sca_snr.py, a listed miss); with one column leaking most it held within 1.4x."""
    sd = _noise_sd(noise_sd)
    values, flat, ids, p, classes = _cells(y, cells, cell_prob, cell_class, 3,
                                           "a deletion of the jackknife (it leaves 2)")
    if best and flat:
        raise ValueError("best=True takes the largest SNR over columns: y must be 2-D")
    stats = _statistics(values, ids, p, classes)
    signal, noise, variance, class_means, grand = _signal_noise(stats, sd)
    c = stats["cycle_cell"]
    k = stats["class_of"][c]
    n = stats["counts"][c][:, None]
    pc = stats["prob"][c][:, None]
    Pk = stats["class_prob"][k][:, None]
    d = stats["centred"] - stats["means"][c]
    delta = -d / (n - 1)
    variance_left = np.maximum(stats["squares"][c] - d ** 2 * n / (n - 1), 0.0) / (n - 2)
    signal_left = signal + 2 * pc * delta * (class_means[k] - grand) + (pc * delta) ** 2 * (1 / Pk - 1)
    noise_left = (noise + pc * (variance_left - variance[c]) + pc * delta ** 2 * (1 - pc / Pk)
                  + 2 * pc * delta * (stats["means"][c] - class_means[k]))
    left_out = _ratio(signal_left, noise_left)
    whole = _ratio(signal, noise)
    # cycles of cells of probability 0 leave the estimate unchanged
    theta = np.broadcast_to(whole, (len(ids), len(whole))).copy()
    theta[stats["kept"]] = left_out
    if best:
        theta = theta.max(axis=1)
    total = len(ids)
    spread = theta - theta.mean(axis=0)
    error = np.sqrt((total - 1) / total * (spread ** 2).sum(axis=0))
    if best:
        return float(error)
    return float(error[0]) if flat else error


def floor(y, cells, cell_prob, cell_class, noise_sd=0.0, seed=FLOOR_SEED, best=False):
    """The estimator's floor: the SNR of the same y with the cell labels shuffled among the
    cycles (numpy.random.default_rng(seed).permutation), so that no class can leak; with
    best=True (2-D y) the largest over the columns. The shuffle keeps each cell's count. One
    shuffle is one draw: at 16 cycles a cell and no leak its spread over seeds is about as
    large as its mean (tests/test_sca_snr.py: mean 0.013, spread 0.009)."""
    _cells(y, cells, cell_prob, cell_class, 2, "the within-cell variance")
    ids = np.asarray(cells).astype(np.int64)
    shuffled = ids[np.random.default_rng(seed).permutation(len(ids))]
    result = snr(y, shuffled, cell_prob, cell_class, noise_sd)
    if best:
        if np.ndim(result) == 0:
            raise ValueError("best=True takes the largest SNR over columns: y must be 2-D")
        return float(np.max(result))
    return result


# -- attacker (e) ---------------------------------------------------------------------------

def _codes(values, name, length):
    array = _labels(values, name, length)
    outside = np.flatnonzero((array < 0) | (array >= CODES))
    if len(outside):
        n = outside[0]
        raise ValueError(f"{name}[{n}] = {array[n]} is not a code 0..{CODES - 1}")
    return array


def _one_hot(labels):
    """One column per value that occurs but the first (the reference level)."""
    levels = np.unique(labels)
    return (labels[:, None] == levels[None, 1:]).astype(float)


def known_code_residual(y, cells, codes, prev_codes):
    """Attacker (e), who knows every cycle's code and previous code: y (per column) less its
    code terms, fitted by least squares (numpy.linalg.lstsq) together with the cell terms.

    The fit's columns: one-hot cell (every cell that occurs); one-hot code and one-hot previous
    code (each level that occurs but the first, so that the constant stays with the cells); and
    the products b'_i b_i of the previous and the current code's bits i = 0..3 (the gate drivers'
    charge depends on which legs turn off, not only on the code difference). The result is y
    less the fitted code terms, the cell terms kept, so that snr() of it is the known-code
    attacker's SNR. Where the code terms hold a constant (one code only: every b'_i b_i is the
    same) the least-norm fit may move a constant between them and the cells, which no SNR sees.
    Code terms that the cells could stand for beyond a constant (codes confounded with cells)
    are refused."""
    values = _trace(y)
    ids = _labels(cells, "cells (one cell id a cycle of y)", values.shape[0])
    if np.any(ids < 0):
        n = np.flatnonzero(ids < 0)[0]
        raise ValueError(f"cells[{n}] = {ids[n]} is not a cell id")
    code = _codes(codes, "codes", len(ids))
    previous = _codes(prev_codes, "prev_codes", len(ids))
    bits = np.arange(CODE_BITS)
    products = (((previous[:, None] >> bits) & 1) * ((code[:, None] >> bits) & 1)).astype(float)
    cell_terms = (ids[:, None] == np.unique(ids)[None, :]).astype(float)
    code_terms = np.hstack([_one_hot(code), _one_hot(previous), products])
    varying = code_terms - code_terms.mean(axis=0)
    both = np.linalg.matrix_rank(np.hstack([cell_terms, varying]))
    apart = np.linalg.matrix_rank(cell_terms) + np.linalg.matrix_rank(varying)
    if both < apart:
        raise ValueError(f"the codes are confounded with the cells ({apart - both} code "
                         "combination(s) the cells stand for): the code terms cannot be fitted apart")
    design = np.hstack([cell_terms, code_terms])
    coefficients = np.linalg.lstsq(design, values, rcond=None)[0]
    return values - code_terms @ coefficients[cell_terms.shape[1]:]
