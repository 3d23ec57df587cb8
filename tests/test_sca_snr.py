"""Mangard's SNR by cells, rhogate/sca/snr.py (architecture, section 12): synthetic traces with
a known SNR in both orders of classes and of set-ups, the weighting by cells worked out in the
test, the jackknife against a direct delete-one loop and against the spread over seeds, the
floor, the class step, attacker (e), and inputs that must fail.

All traces are made here from fixed seeds; no file is read.
"""

import time
from math import factorial

import numpy as np
import pytest

from rhogate.sca.snr import (class_step, floor, jackknife_se, known_code_residual, snr)

# The study's 45 cells (r, f) of an 8-bit transition and their probabilities under uniform
# independent data: each bit rises, falls or stays with 1/4, 1/4, 1/2
CELLS = [(r, f) for r in range(9) for f in range(9 - r)]
PROB = np.array([factorial(8) / (factorial(r) * factorial(f) * factorial(8 - r - f))
                 * 0.25 ** r * 0.25 ** f * 0.5 ** (8 - r - f) for r, f in CELLS])
RISING = np.array([r for r, _ in CELLS])          # class of the leak of rising outputs
HAMMING = np.array([r + f for r, f in CELLS])     # class of HW(x xor x_prev)
VAR_RISING = 8 * 0.25 * 0.75                      # r is binomial(8, 1/4): variance 1.5
STUDY_CYCLES = 16                                 # the designed sequence: about 16 a cell


def designed(per_cell, seed=0):
    """Cell ids with per_cell cycles of every cell, in a shuffled order."""
    ids = np.repeat(np.arange(len(CELLS)), per_cell)
    np.random.default_rng(seed).shuffle(ids)
    return ids


def leaking(ids, spread, seed):
    """y = r + N(0, spread^2): class means r, every cell of a class alike, Gaussian spread."""
    return RISING[ids] + np.random.default_rng(seed).normal(0.0, spread, len(ids))


def within(estimate, expected, error, count=3.0):
    return abs(estimate - expected) <= count * error


# -- synthetic traces with a known SNR ------------------------------------------------------

def test_cell_probabilities():
    """45 cells whose probabilities sum to 1; r has variance 8 x 1/4 x 3/4 = 1.5 under them."""
    assert len(CELLS) == 45
    assert PROB.sum() == pytest.approx(1.0, abs=1e-15)
    mean = PROB @ RISING
    assert (mean, PROB @ (RISING - mean) ** 2) == (pytest.approx(2.0), pytest.approx(VAR_RISING))


def test_known_snr():
    """Class means r and spread 2: SNR = Var(r) / 4 = 0.375 in closed form. 200 cycles a cell
    (9,000 in all); the estimate is held within 3 of its jackknife standard errors (about 0.018;
    the spread over 40 seeds was 0.016). The estimator's bias, the class means' sampling
    variance in the signal term, is about Var / 200 x 0.5 = 0.01 on a noise of 4, 0.0025 in the
    SNR, well inside; a factor 2 (0.19 or 0.75) is 10 standard errors out."""
    ids = designed(200)
    y = leaking(ids, 2.0, seed=1)
    estimate = snr(y, ids, PROB, RISING)
    error = jackknife_se(y, ids, PROB, RISING)
    assert 0.012 < error < 0.025
    assert within(estimate, VAR_RISING / 4.0, error)


def test_noise_sd_adds_to_the_noise():
    """noise_sd enters as noise_sd^2: the hand case of test_weighting_by_cells (signal 0.49,
    noise 0.34) with noise_sd = 0.3 has noise 0.34 + 0.09 = 0.43 (0.64 if it were added as
    noise_sd)."""
    y, ids, prob, classes = small_case()
    assert snr(y, ids, prob, classes, noise_sd=0.3) == pytest.approx(0.49 / 0.43, rel=1e-12, abs=0)


def test_cell_order_does_not_matter():
    """The same traces with the cell ids renumbered (probabilities and classes moved along)
    give the same SNR, and so do the classes numbered the other way (8 - r)."""
    ids = designed(STUDY_CYCLES)
    y = leaking(ids, 1.0, seed=2)
    reference = snr(y, ids, PROB, RISING)
    order = np.random.default_rng(3).permutation(len(CELLS))
    prob, rising = np.empty_like(PROB), np.empty_like(RISING)
    prob[order], rising[order] = PROB, RISING
    assert snr(y, order[ids], prob, rising) == pytest.approx(reference, rel=1e-12, abs=0)
    assert snr(y, ids, PROB, 8 - RISING) == pytest.approx(reference, rel=1e-12, abs=0)


@pytest.mark.parametrize("spread_u, spread_r", [(0.5, 3.0), (3.0, 0.5)])
def test_setups_in_both_orders(spread_u, spread_r):
    """A "U" and an "R" with the same class means r and Gaussian spreads: the closed ratio
    SNR_U / SNR_R is (spread_r / spread_u)^2, 36 one way and 1/36 swapped. The estimated ratio
    is held within 3 of its standard errors, the two relative jackknife errors added in
    quadrature (about 3.5% each at 200 cycles a cell)."""
    ids = designed(200)
    u, r = leaking(ids, spread_u, seed=4), leaking(ids, spread_r, seed=5)
    snr_u, snr_r = snr(u, ids, PROB, RISING), snr(r, ids, PROB, RISING)
    ratio = snr_u / snr_r
    closed = (spread_r / spread_u) ** 2
    relative = np.hypot(jackknife_se(u, ids, PROB, RISING) / snr_u,
                        jackknife_se(r, ids, PROB, RISING) / snr_r)
    assert (ratio > 1) == (closed > 1)
    assert within(ratio / closed, 1.0, relative)
    assert within(snr_u, VAR_RISING / spread_u ** 2, jackknife_se(u, ids, PROB, RISING))
    assert within(snr_r, VAR_RISING / spread_r ** 2, jackknife_se(r, ids, PROB, RISING))


def test_weighting_by_cells():
    """Class 0 is cell 0 (p = 0.5, mean 0); class 1 is cell 1 (p = 0.4, mean 1) and cell 2
    (p = 0.1, mean 3); each cell has two cycles, mean -+ 0.1, so v_c = 0.02. Worked out here:
    m_1 = (0.4 x 1 + 0.1 x 3) / 0.5 = 1.4, M = 0.7, signal = 0.5 x 0.49 + 0.5 x 0.49 = 0.49;
    noise = 0.02 + 0.4 x 0.4^2 + 0.1 x 1.6^2 = 0.02 + 0.064 + 0.256 = 0.34; SNR = 0.49 / 0.34.
    Equal weights of the cells (m_1 = 2) would give signal 1 and noise 0.52."""
    ids = np.array([0, 0, 1, 1, 2, 2])
    y = np.array([-0.1, 0.1, 0.9, 1.1, 2.9, 3.1])
    prob, classes = [0.5, 0.4, 0.1], [0, 1, 1]
    assert snr(y, ids, prob, classes) == pytest.approx(0.49 / 0.34, rel=1e-12, abs=0)
    assert snr(y, ids, prob, classes) != pytest.approx(1.0 / 0.52, rel=0.1, abs=0)


def test_two_dimensional_is_per_column():
    """A 2-D y gives each column's SNR, the same as the column alone."""
    ids = designed(STUDY_CYCLES)
    columns = np.column_stack([leaking(ids, spread, seed) for seed, spread in ((6, 0.5), (7, 2.0))])
    together = snr(columns, ids, PROB, HAMMING)
    assert together.shape == (2,)
    for j in range(2):
        assert together[j] == pytest.approx(snr(columns[:, j], ids, PROB, HAMMING), rel=1e-12, abs=0)


def test_a_cell_of_probability_zero_is_left_out():
    """A cell of probability 0 may have one cycle or none; its cycles weigh nothing."""
    ids = np.array([0, 0, 1, 1, 2, 2, 3])
    y = np.array([-0.1, 0.1, 0.9, 1.1, 2.9, 3.1, 100.0])
    assert snr(y, ids, [0.5, 0.4, 0.1, 0.0], [0, 1, 1, 1]) == pytest.approx(0.49 / 0.34, rel=1e-12, abs=0)


# -- inputs that must fail ------------------------------------------------------------------

def small_case():
    ids = np.array([0, 0, 1, 1, 2, 2])
    return np.array([-0.1, 0.1, 0.9, 1.1, 2.9, 3.1]), ids, [0.5, 0.4, 0.1], [0, 1, 1]


def test_a_class_that_never_occurs():
    """Neither cell of class 1 has a cycle: the message names the class and its cells."""
    y, ids, prob, classes = small_case()
    with pytest.raises(ValueError, match=r"class 1 never occurs: none of its cells 1, 2 has a cycle"):
        snr(y[:2], ids[:2], prob, classes)


def test_a_cell_with_one_cycle():
    y, ids, prob, classes = small_case()
    with pytest.raises(ValueError, match=r"cell 2 \(class 1\) has 1 cycle"):
        snr(y[:5], ids[:5], prob, classes)


@pytest.mark.parametrize("bad, message", [
    (np.nan, r"y is not finite at cycle 3: nan"),
    (np.inf, r"y is not finite at cycle 3: inf"),
])
def test_not_finite(bad, message):
    y, ids, prob, classes = small_case()
    y[3] = bad
    with pytest.raises(ValueError, match=message):
        snr(y, ids, prob, classes)


def test_nan_in_a_column():
    y, ids, prob, classes = small_case()
    columns = np.column_stack([y, y])
    columns[4, 1] = np.nan
    with pytest.raises(ValueError, match=r"cycle 4, sample 1"):
        snr(columns, ids, prob, classes)


@pytest.mark.parametrize("change, message", [
    (lambda c: {**c, "y": ["0.1", "x", "1", "1", "3", "3"]}, r"y is not an array of numbers"),
    (lambda c: {**c, "y": [[0.1], [0.2, 0.3]]}, r"y is not an array of numbers"),
    (lambda c: {**c, "y": np.zeros((6, 2, 2))}, r"y has 3 dimensions"),
    (lambda c: {**c, "y": np.zeros((0,))}, r"y is empty"),
    (lambda c: {**c, "y": c["y"][:5]}, r"cells .* has 6 entries; expected 5"),
    (lambda c: {**c, "cells": [0, 0, 1, 1, 2, 2.5]}, r"cells .* must be whole numbers"),
    (lambda c: {**c, "cells": ["0", "0", "1", "1", "2", "2"]}, r"cells .* must be whole numbers"),
    (lambda c: {**c, "cells": [0, 0, 1, 1, 2, 3]}, r"cells\[5\] = 3 is not a cell id 0..2"),
    (lambda c: {**c, "cells": [0, 0, 1, 1, -1, 2]}, r"cells\[4\] = -1 is not a cell id"),
    (lambda c: {**c, "cell_class": [0, 1]}, r"cell_class has 2 entries; expected 3"),
    (lambda c: {**c, "cell_prob": [0.5, 0.4, 0.1 + 2e-9]}, r"cell_prob sums to 1.000000002"),
    (lambda c: {**c, "cell_prob": [0.6, 0.5, -0.1]}, r"cell_prob of cell 2 is negative"),
    (lambda c: {**c, "cell_prob": [0.5, np.nan, 0.1]}, r"cell_prob of cell 1 is not finite"),
    (lambda c: {**c, "noise_sd": -1e-12}, r"noise_sd must be a finite number at least 0"),
    (lambda c: {**c, "noise_sd": "0.1 mA"}, r"noise_sd must be a finite number at least 0"),
])
def test_garbled_inputs(change, message):
    y, ids, prob, classes = small_case()
    case = change({"y": y, "cells": ids, "cell_prob": prob, "cell_class": classes})
    with pytest.raises(ValueError, match=message):
        snr(**case)


def test_probabilities_just_inside_their_limit():
    """cell_prob summing to 1 + 0.5e-9 passes (the limit is 1e-9) and is scaled to 1."""
    y, ids, _, classes = small_case()
    assert snr(y, ids, [0.5, 0.4, 0.1 + 0.5e-9], classes) == pytest.approx(0.49 / 0.34, rel=1e-8, abs=0)


def test_no_spread_at_all():
    """A constant y has neither signal nor noise: refused, unless noise_sd is given."""
    _, ids, prob, classes = small_case()
    with pytest.raises(ValueError, match=r"column 0 has no spread at all"):
        snr(np.full(6, 1e-3), ids, prob, classes)
    assert snr(np.full(6, 1e-3), ids, prob, classes, noise_sd=1e-6) == 0.0


# -- the jackknife --------------------------------------------------------------------------

def jackknife_loop(y, ids, prob, classes, noise_sd=0.0, best=False):
    """The delete-one jackknife, one snr() call a deletion."""
    theta = []
    for i in range(len(ids)):
        value = snr(np.delete(y, i, axis=0), np.delete(ids, i), prob, classes, noise_sd)
        theta.append(np.max(value) if best else value)
    theta = np.array(theta)
    spread = theta - theta.mean(axis=0)
    return np.sqrt((len(ids) - 1) / len(ids) * (spread ** 2).sum(axis=0))


def loop_case(columns):
    """Six cells in three classes, a seventh of probability 0 with one cycle; 3 to 5 cycles a
    cell; class means 0, 1, 2 with spread, one column leaking more than the next."""
    rng = np.random.default_rng(8)
    ids = np.concatenate([np.full(n, c) for c, n in enumerate([3, 4, 5, 3, 4, 5, 1])])
    rng.shuffle(ids)
    prob = [0.1, 0.15, 0.2, 0.25, 0.2, 0.1, 0.0]
    classes = [0, 0, 1, 1, 2, 2, 2]
    leak = np.linspace(1.0, 0.2, columns)
    y = np.array(classes)[ids][:, None] * leak + rng.normal(0.0, 0.7, (len(ids), columns))
    return y, ids, prob, classes


@pytest.mark.parametrize("noise_sd", [0.0, 0.3])
def test_jackknife_against_the_loop(noise_sd):
    y, ids, prob, classes = loop_case(5)
    fast = jackknife_se(y, ids, prob, classes, noise_sd)
    assert fast == pytest.approx(jackknife_loop(y, ids, prob, classes, noise_sd), rel=1e-12, abs=0)
    single = jackknife_se(y[:, 2], ids, prob, classes, noise_sd)
    assert isinstance(single, float)
    assert single == pytest.approx(jackknife_loop(y[:, 2], ids, prob, classes, noise_sd), rel=1e-12, abs=0)


@pytest.mark.parametrize("noise_sd", [0.0, 1e-8])
def test_jackknife_against_the_loop_at_the_study_scale(noise_sd):
    """Currents of 1 mA with class steps of 10 uA, a spread of 1 nA and noise_sd 10 nA (sigma
    1e-3 of the step): SNRs of 2e4 to 8e7, where the updates of the fast form are smallest
    against the sums they update. (Run at writing: within 7.2e-13.)"""
    y, ids, prob, classes = loop_case(5)
    spread = np.random.default_rng(12).normal(0.0, 1e-4, y.shape)
    current = 1e-3 + 1e-5 * (np.array(classes)[ids][:, None] * np.linspace(1.0, 0.2, 5) + spread)
    fast = jackknife_se(current, ids, prob, classes, noise_sd)
    assert fast == pytest.approx(jackknife_loop(current, ids, prob, classes, noise_sd), rel=1e-12, abs=0)


def test_jackknife_of_the_best_column_against_the_loop():
    """With best=True each deletion takes its own largest column; the columns' SNRs are close
    enough here that some deletions pick another column than the whole sample does."""
    y, ids, prob, classes = loop_case(40)
    picks = {int(np.argmax(snr(np.delete(y, i, axis=0), np.delete(ids, i), prob, classes)))
             for i in range(len(ids))}
    assert len(picks) > 1
    fast = jackknife_se(y, ids, prob, classes, 0.1, best=True)
    assert fast == pytest.approx(jackknife_loop(y, ids, prob, classes, 0.1, best=True), rel=1e-12, abs=0)


def test_jackknife_against_the_spread_over_seeds():
    """The second computation of the standard error: at the study's 16 cycles a cell, the mean
    jackknife SE over 40 seeds against the standard deviation of the 40 estimates. The latter
    has a relative error of 1 / sqrt(2 x 39) = 11%; 0.7 to 1.4 is 3 of those and refuses a
    factor of 2 either way. (Run at writing: 0.0638 against 0.0591.)"""
    ids = designed(STUDY_CYCLES)
    estimates, errors = [], []
    for seed in range(40):
        y = leaking(ids, 2.0, seed=100 + seed)
        estimates.append(snr(y, ids, PROB, RISING))
        errors.append(jackknife_se(y, ids, PROB, RISING))
    assert 0.7 < np.mean(errors) / np.std(estimates, ddof=1) < 1.4


PEAKED = np.exp(-((np.arange(50) - 25) / 5.0) ** 2)   # a leak that peaks at one sample time
FLAT = np.ones(50)                                     # the same leak at every sample time


@pytest.mark.parametrize("leak", [
    PEAKED,
    pytest.param(FLAT, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the delete-one jackknife of a largest SNR over many columns that leak "
        "alike, with noise apart in each column, overstates its spread over seeds about 1.7x "
        "(run at writing: 0.083 against 0.047); the largest is a statistic that does not move "
        "smoothly with the data, where the jackknife is known to be poor"))),
], ids=["peaked", "flat"])
def test_jackknife_of_the_best_column_against_the_spread_over_seeds(leak):
    """The second computation of the best column's standard error: 50 sample times, class
    means r times the leak's shape, noise of 2 apart at each time, 16 cycles a cell; the mean
    jackknife SE with best=True over 40 seeds against the standard deviation of the 40 largest
    SNRs, held to 0.7 to 1.4 as in the test above. (Run at writing, peaked: 0.067 against
    0.059.)"""
    ids = designed(STUDY_CYCLES)
    estimates, errors = [], []
    for seed in range(40):
        y = RISING[ids][:, None] * leak + np.random.default_rng(500 + seed).normal(0.0, 2.0, (len(ids), 50))
        estimates.append(snr(y, ids, PROB, RISING).max())
        errors.append(jackknife_se(y, ids, PROB, RISING, best=True))
    assert 0.7 < np.mean(errors) / np.std(estimates, ddof=1) < 1.4


def test_jackknife_timing():
    """N = 720 cycles, T = 1000 samples, 45 cells, best=True: well under 10 s."""
    ids = designed(STUDY_CYCLES)
    y = RISING[ids][:, None] * np.linspace(0.0, 1.0, 1000) + \
        np.random.default_rng(9).normal(0.0, 1.0, (len(ids), 1000))
    begin = time.perf_counter()
    error = jackknife_se(y, ids, PROB, RISING, 0.1, best=True)
    assert time.perf_counter() - begin < 10.0
    assert np.isfinite(error) and error > 0


def test_jackknife_needs_three_cycles_a_cell():
    y, ids, prob, classes = small_case()
    with pytest.raises(ValueError, match=r"cell 0 \(class 0\) has 2 cycle\(s\); a deletion"):
        jackknife_se(y, ids, prob, classes)


def test_best_needs_columns():
    y, ids, prob, classes = loop_case(1)
    with pytest.raises(ValueError, match=r"y must be 2-D"):
        jackknife_se(y[:, 0], ids, prob, classes, best=True)
    with pytest.raises(ValueError, match=r"y must be 2-D"):
        floor(y[:, 0], ids, prob, classes, best=True)


# -- the floor ------------------------------------------------------------------------------

def floor_expected(per_cell):
    """The estimator's mean on y without class dependence, unit spread, per_cell cycles a cell,
    to first order (ratio of the means): the signal term holds the class means' sampling
    variance, sum_k sum_{c in k} p_c^2 / (P_k n) - sum_c p_c^2 / n; the noise term is
    1 + sum_c p_c Var(m_c - m_k) with Var(m_c - m_k) = [(1 - p_c / P_k)^2
    + sum_{c' in k, c' != c} (p_c' / P_k)^2] / n."""
    class_prob = np.bincount(RISING, weights=PROB)
    share = PROB / class_prob[RISING]
    same = RISING[:, None] == RISING[None, :]
    signal = (PROB ** 2 / class_prob[RISING]).sum() - (PROB ** 2).sum()
    spread = (1 - share) ** 2 + (same * share[None, :] ** 2).sum(axis=1) - share ** 2
    return (signal / per_cell) / (1 + (PROB @ spread) / per_cell)


def test_floor_against_its_expectation():
    """The second computation of the floor: its mean over 50 seeds of y and of the shuffle
    against floor_expected (0.0113 at 16 cycles a cell). The floor's spread over seeds is about
    0.009, so the mean of 50 is known within 0.0013; 4 of those (0.005) refuses a factor 2
    (0.0057 or 0.023). (Run at writing: mean 0.0129.)"""
    ids = designed(STUDY_CYCLES)
    floors = [floor(np.random.default_rng(200 + seed).normal(0.0, 1.0, len(ids)), ids, PROB,
                    RISING, seed=300 + seed) for seed in range(50)]
    expected = floor_expected(STUDY_CYCLES)
    assert 0.010 < expected < 0.013
    assert abs(np.mean(floors) - expected) < 4 * np.std(floors, ddof=1) / np.sqrt(50)


def test_floor_without_and_with_a_leak():
    """y without class dependence: its SNR and its floor are two draws of the same estimator,
    so their difference is held within 3 of the two jackknife errors added in quadrature. A
    strong leak (y = r + N(0, 1), SNR 1.5) is far above: 3 such errors and 50 floors up."""
    ids = designed(STUDY_CYCLES)
    noise = np.random.default_rng(10).normal(0.0, 1.0, len(ids))
    for y, leaks in ((noise, False), (RISING[ids] + noise, True)):
        estimate, low = snr(y, ids, PROB, RISING), floor(y, ids, PROB, RISING)
        shuffled = ids[np.random.default_rng(1).permutation(len(ids))]
        error = np.hypot(jackknife_se(y, ids, PROB, RISING), jackknife_se(y, shuffled, PROB, RISING))
        if leaks:
            assert estimate > low + 3 * error and estimate > 50 * low
        else:
            assert abs(estimate - low) < 3 * error


def test_floor_is_the_shuffled_snr():
    """floor() is snr() with the labels permuted by default_rng(seed); best takes the largest."""
    y, ids, prob, classes = loop_case(6)
    shuffled = ids[np.random.default_rng(5).permutation(len(ids))]
    expected = snr(y, shuffled, prob, classes, 0.2)
    assert floor(y, ids, prob, classes, 0.2, seed=5) == pytest.approx(expected, rel=1e-15, abs=0)
    assert floor(y, ids, prob, classes, 0.2, seed=5, best=True) == pytest.approx(expected.max(), rel=1e-15, abs=0)


# -- the class step -------------------------------------------------------------------------

def test_class_step_weighted_by_class():
    """Cells whose means are r^2 (class r): the slope of m_k = k^2 on k, weighted by P_k
    (binomial(8, 1/4): mean 2, variance 1.5, third central moment 8 x 1/4 x 3/4 x 1/2 = 0.75),
    is Cov(k, k^2) / Var(k) = (0.75 + 2 x 2 x 1.5) / 1.5 = 4.5; equal weights over k = 0..8
    would give 2 x mean(k) = 8. A falling leak, -2 k, gives -2 (the sign is kept), and a 2-D y
    gives one slope a column."""
    ids = designed(3)
    y = np.column_stack([RISING[ids] ** 2, -2.0 * RISING[ids]]).astype(float)
    assert class_step(y[:, 0], ids, PROB, RISING) == pytest.approx(4.5, rel=1e-9, abs=0)
    assert class_step(y, ids, PROB, RISING) == pytest.approx([4.5, -2.0], rel=1e-9, abs=0)


def test_class_step_needs_two_classes():
    with pytest.raises(ValueError, match=r"one class only"):
        class_step([1.0, 2.0], [0, 1], [0.5, 0.5], [3, 3])


# -- attacker (e) ---------------------------------------------------------------------------

def code_case(seed=11, per_cell=64):
    """A class term r, a code term, a previous-code term and a bit-product term, Gaussian noise
    of 0.5; codes uniform a cycle, each cycle's previous code the cycle before's."""
    rng = np.random.default_rng(seed)
    ids = designed(per_cell, seed)
    codes = rng.integers(0, 16, len(ids) + 1)
    code, previous = codes[1:], codes[:-1]
    bits = np.arange(4)
    products = ((previous[:, None] >> bits) & 1) * ((code[:, None] >> bits) & 1)
    noise = rng.normal(0.0, 0.5, len(ids))
    terms = (rng.normal(0.0, 2.0, 16)[code] + rng.normal(0.0, 2.0, 16)[previous]
             + products @ np.array([1.0, -2.0, 3.0, 0.5]))
    return RISING[ids] + noise, terms, ids, code, previous


def test_known_code_residual():
    """The residual's SNR against the SNR of the class term and the same noise alone. The fit
    takes 35 code terms (15 codes, 15 previous codes, 4 bit products, all but the reference
    levels) out of the 2,880 - 45 within-cell degrees of freedom, so the residual keeps
    1 - 35 / 2,835 of the noise and its SNR is higher by about 1.2%. Over seeds 11 to 40 (run
    at writing) the ratio was 1.0127 on average with a spread of 0.0057; it is held within 0.02
    (3.5 of that spread) of 1 + 35 / 2,835. The raw SNR, with the code terms in, is many times
    lower (0.165 against 6.1 at writing)."""
    clean, terms, ids, code, previous = code_case()
    residual = known_code_residual(clean + terms, ids, code, previous)
    alone = snr(clean, ids, PROB, RISING)
    ratio = snr(residual, ids, PROB, RISING) / alone
    assert abs(ratio - (1 + 35 / (len(ids) - len(CELLS)))) < 0.02
    assert snr(clean + terms, ids, PROB, RISING) < alone / 5


def test_known_code_residual_per_column():
    clean, terms, ids, code, previous = code_case()
    columns = np.column_stack([clean + terms, clean - 2 * terms])
    residual = known_code_residual(columns, ids, code, previous)
    assert residual.shape == columns.shape
    for j in range(2):
        assert residual[:, j] == pytest.approx(known_code_residual(columns[:, j], ids, code, previous),
                                               rel=1e-9, abs=1e-9)


def test_known_code_residual_of_one_code():
    """A fixed code (F): nothing to fit but a constant, which the SNR does not see."""
    clean, _, ids, _, _ = code_case()
    fixed = np.full(len(ids), 15)
    residual = known_code_residual(clean, ids, fixed, fixed)
    assert snr(residual, ids, PROB, RISING) == pytest.approx(snr(clean, ids, PROB, RISING), rel=1e-9, abs=0)


@pytest.mark.parametrize("change, message", [
    (lambda c: {**c, "codes": np.where(np.arange(len(c["codes"])) == 7, 16, c["codes"])},
     r"codes\[7\] = 16 is not a code 0..15"),
    (lambda c: {**c, "prev_codes": np.where(np.arange(len(c["codes"])) == 3, -1, c["prev_codes"])},
     r"prev_codes\[3\] = -1 is not a code 0..15"),
    (lambda c: {**c, "codes": c["codes"][:-1]}, r"codes has 2879 entries; expected 2880"),
    (lambda c: {**c, "prev_codes": c["prev_codes"] + 0.5}, r"prev_codes must be whole numbers"),
    (lambda c: {**c, "codes": c["cells"] % 16}, r"the codes are confounded with the cells"),
    (lambda c: {**c, "y": np.where(np.arange(len(c["y"])) == 9, np.nan, c["y"])}, r"not finite at cycle 9"),
])
def test_known_code_residual_refuses(change, message):
    clean, terms, ids, code, previous = code_case()
    case = change({"y": clean + terms, "cells": ids, "codes": code, "prev_codes": previous})
    with pytest.raises(ValueError, match=message):
        known_code_residual(**case)
