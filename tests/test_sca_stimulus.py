"""The designed stimulus of the transistor-level study, rhogate/sca/stimulus.py (architecture,
section 12; design review, round 3, R3): the full design's balance (every cell meets every code
once, every ordered code pair 2 or 3 times), the cells' probabilities against the binomial laws
worked out here, check() on designs broken in one place, CI's short form, the decomposition's
chain, and the search's bound as a count of steps.

Everything is built here from the module's fixed seeds; no file is read.
"""

from math import comb

import numpy as np
import pytest

from rhogate.sca import snr, stimulus
from rhogate.sca.stimulus import CELLS, CODES, StimulusError

# r = HW(x_prev & ~x) of uniform 8-bit data: each bit falls with 1/4, so r is Binomial(8, 1/4):
# P(r = k) = C(8, k) 3^(8 - k) / 4^8, here as whole counts of 4^8 = 65,536
RISING_COUNTS = [6561, 17496, 20412, 13608, 5670, 1512, 252, 24, 1]
# r + f = HW(x xor x_prev): each bit changes with 1/2, Binomial(8, 1/2), counts of 2^8 = 256
HD_COUNTS = [1, 8, 28, 56, 70, 56, 28, 8, 1]


@pytest.fixture(scope="module")
def design():
    """The full design, built once (about 2 s of search)."""
    return stimulus.design()


def cell_of(a, b):
    """(r, f) of the transition a -> b of two 8-bit words, counted bit by bit."""
    r = sum(1 for i in range(8) if (a >> i) & 1 and not (b >> i) & 1)
    f = sum(1 for i in range(8) if not (a >> i) & 1 and (b >> i) & 1)
    return r, f


# -- the full design ------------------------------------------------------------------------

def test_design_passes_its_check(design):
    table, pairs = stimulus.check(design)
    assert len(design["cells"]) == CODES * len(CELLS) == 720
    assert len(design["words"]) == 721


def test_every_cell_meets_every_code_once(design):
    """The (cell, code) table counted here, not by check(): 45 x 16 ones."""
    table = np.zeros((len(CELLS), CODES), int)
    for cell, code in zip(design["cells"], design["codes"]):
        table[cell, code] += 1
    assert np.all(table == 1)


def test_words_make_the_cells(design):
    """Each cycle's words give its cell, counted bit by bit here."""
    words = [int(w) for w in design["words"]]
    assert all(0 <= w < 256 for w in words)
    for n, cell in enumerate(design["cells"]):
        assert cell_of(words[n], words[n + 1]) == CELLS[cell]


def test_every_ordered_code_pair_two_or_three_times(design):
    """The sequence is closed (cycle 0's previous code is the last code), and each of the 256
    ordered pairs (previous code, code) occurs 2 or 3 times: 720 = 2 x 256 + 208, two Euler
    circuits of the complete graph and one of its 13 shifts, so 208 pairs 3 times and 48
    pairs 2 times."""
    codes, prev = design["codes"], design["prev_codes"]
    assert prev[0] == codes[-1]
    assert np.array_equal(prev[1:], codes[:-1])
    pairs = np.zeros((CODES, CODES), int)
    for a, b in zip(prev, codes):
        pairs[a, b] += 1
    assert pairs.min() == 2 and pairs.max() == 3
    assert (pairs == 3).sum() == 208 and (pairs == 2).sum() == 48


def test_each_code_45_times(design):
    assert np.all(np.bincount(design["codes"], minlength=CODES) == len(CELLS))


# -- the cells' probabilities ---------------------------------------------------------------

def test_cell_prob_sums_to_one():
    prob = stimulus.cell_prob()
    assert len(prob) == len(CELLS) == 45
    assert prob.sum() == pytest.approx(1.0, abs=1e-15)
    assert np.all(prob > 0)


@pytest.mark.parametrize("leak, counts, whole", [("rising", RISING_COUNTS, 4 ** 8),
                                                 ("hd", HD_COUNTS, 2 ** 8)])
def test_marginals_against_the_binomial_counts(leak, counts, whole):
    """The class marginals of cell_prob against the binomial laws as whole counts written above
    (the rising class r is Binomial(8, 1/4), HW(x xor x_prev) is Binomial(8, 1/2)), within
    1e-15. A class taken for the other leak (r for r + f) misses by far more."""
    assert sum(counts) == whole
    for k, count in enumerate(counts):
        assert count == comb(8, k) * (3 ** (8 - k) if leak == "rising" else 1)
    prob = stimulus.cell_prob()
    cls = stimulus.cell_class(leak)
    marginal = np.array([prob[cls == k].sum() for k in range(9)])
    assert marginal == pytest.approx(np.array(counts) / whole, rel=0, abs=1e-15)
    other = stimulus.cell_class("hd" if leak == "rising" else "rising")
    assert np.abs(np.array([prob[other == k].sum() for k in range(9)])
                  - np.array(counts) / whole).max() > 0.05


def test_one_cell_worked_out():
    """Cell (2, 1): 8! / (2! 1! 5!) = 168 ways, each (1/4)^2 (1/4) (1/2)^5 = 1 / 2048:
    168 / 2048 = 0.08203125."""
    prob = stimulus.cell_prob()
    assert prob[CELLS.index((2, 1))] == pytest.approx(168 / 2048, rel=1e-15, abs=0)


def test_unknown_leak_fails():
    with pytest.raises(StimulusError, match=r"unknown leak 'xor': rising or hd"):
        stimulus.cell_class("xor")


# -- check() on broken designs --------------------------------------------------------------

def copy(d):
    return {key: (np.array(value) if isinstance(value, np.ndarray) else value)
            for key, value in d.items()}


@pytest.mark.parametrize("n", [0, 359, 719])
def test_one_word_changed_is_refused(design, n):
    """Bit 0 of one word flipped: the transition into it changes cell (a bit that stayed now
    changes, or one that changed now stays), and check() names the cycle."""
    d = copy(design)
    d["words"][n + 1] ^= 1
    with pytest.raises(StimulusError, match=rf"cycle {n}: words .* are cell .*, the design says"):
        stimulus.check(d)


def test_two_codes_swapped_is_refused(design):
    """Two cycles of other cells and other codes swap their codes: each cell now meets a code
    it already met elsewhere, twice."""
    d = copy(design)
    i = 10
    j = next(j for j in range(11, 720) if d["cells"][j] != d["cells"][i]
             and d["codes"][j] != d["codes"][i])
    d["codes"][[i, j]] = d["codes"][[j, i]]
    d["prev_codes"] = np.roll(d["codes"], 1)
    with pytest.raises(StimulusError, match=r"cells meet codes 0 to 2 times, not each of 16"):
        stimulus.check(d)


@pytest.mark.parametrize("key, change", [
    ("codes", lambda v: v[:-1]),
    ("prev_codes", lambda v: np.append(v, 0)),
    ("words", lambda v: v[:-1]),
    ("cells", lambda v: v[1:]),
])
def test_lengths_that_disagree_are_refused(design, key, change):
    d = copy(design)
    d[key] = change(d[key])
    with pytest.raises(StimulusError, match=r"lengths of cells, codes, previous codes and words"):
        stimulus.check(d)


@pytest.mark.parametrize("prev", [
    lambda codes, prev: np.roll(codes, -1),          # the next code taken for the previous
    lambda codes, prev: np.where(np.arange(len(prev)) == 100, (prev + 1) % CODES, prev),
])
def test_previous_codes_not_one_cycle_earlier_are_refused(design, prev):
    """The previous codes must be the codes one cycle earlier, closed: the next codes in their
    place (every pair still occurs), or one previous code changed, are refused."""
    d = copy(design)
    d["prev_codes"] = prev(d["codes"], d["prev_codes"])
    with pytest.raises(StimulusError, match=r"previous code"):
        stimulus.check(d)


# -- CI's short form ------------------------------------------------------------------------

def test_short_design():
    """180 cycles; each cell 4 times, at 4 distinct codes; each code 10 to 12 times (dealt from
    a pool of 12 of each, 12 left over, which need not be distinct codes); the words make the
    cells; closed."""
    d = stimulus.short_design()
    stimulus.check(d, per_cell=4)
    assert len(d["cells"]) == 180 and len(d["words"]) == 181
    for cell in range(len(CELLS)):
        codes = d["codes"][d["cells"] == cell]
        assert len(codes) == 4 and len(set(codes.tolist())) == 4
    counts = np.bincount(d["codes"], minlength=CODES)
    assert counts.min() >= 10 and counts.max() <= 12 and counts.sum() == 180
    words = [int(w) for w in d["words"]]
    for n, cell in enumerate(d["cells"]):
        assert cell_of(words[n], words[n + 1]) == CELLS[cell]
    assert np.array_equal(d["prev_codes"], np.roll(d["codes"], 1))


def test_short_design_codes_not_confounded_with_cells():
    """Attacker (e) fits code terms beside the cells: known_code_residual refuses codes that
    the cells stand for, and runs on the short form. On y = cell term + 1e-3 (code - previous
    code) it takes the code term off exactly (within 1e-12)."""
    d = stimulus.short_design()
    cell_term = np.random.default_rng(5).normal(size=len(CELLS))[d["cells"]]
    y = cell_term + 1e-3 * (d["codes"] - d["prev_codes"])
    left = snr.known_code_residual(y, d["cells"], d["codes"], d["prev_codes"])
    shift = left - cell_term
    assert np.ptp(shift) < 1e-12


# -- the decomposition's chain --------------------------------------------------------------

def test_chain_holds_every_cell_once():
    ch = stimulus.chain()
    assert sorted(ch["cells"].tolist()) == list(range(len(CELLS)))
    assert len(ch["words"]) == len(CELLS) + 1
    words = [int(w) for w in ch["words"]]
    for n, cell in enumerate(ch["cells"]):
        assert cell_of(words[n], words[n + 1]) == CELLS[cell]


# -- the search's bound ---------------------------------------------------------------------

@pytest.mark.parametrize("build", [stimulus.design, stimulus.short_design, stimulus.chain])
def test_search_bound_is_a_count(monkeypatch, build):
    """With a bound of 1 step the search gives up on every seed and says so, whatever the
    time: the bound is a count, never seconds."""
    monkeypatch.setattr(stimulus, "SEARCH_STEPS", 1)
    with pytest.raises(StimulusError, match=r"within 1 steps for seeds 1 to 20"):
        build()


def test_assign_stops_at_its_bound():
    """_assign returns None at its bound and an order of every item within it."""
    codes = np.zeros(len(CELLS), int)
    bags = {0: range(len(CELLS))}
    assert stimulus._assign(codes, bags, CELLS, np.random.default_rng(1), 1) is None
    order = stimulus._assign(codes, bags, CELLS, np.random.default_rng(1), stimulus.SEARCH_STEPS)
    assert sorted(order.tolist()) == list(range(len(CELLS)))
