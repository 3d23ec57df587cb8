"""The charge attacker by decomposition, rhogate/sca/decompose.py (architecture, section 12;
design review, round 3, R3): closed_form_snr against a brute-force count over every cell and code
pair and against SNRs worked out here, fit() on synthetic charges of known C_eff and g, the laws
of code pairs, tables() from per-code runs, and the hand count of the charge.

The tables are made here from fixed seeds; no file is read. Units: C, V, F.
"""

import numpy as np
import pytest

from rhogate.sca import decompose, pieces, stimulus

CODES = stimulus.CODES
NCELLS = len(stimulus.CELLS)
PROB = stimulus.cell_prob()
RISING = stimulus.cell_class("rising")
VDD = 1.2
Q_OUT = 1.2e-12          # 1 pF x 1.2 V, the charge of one rising output
Q_SINK = 5e-12           # 0.5 mA x 10 ns
C_EFF = 20e-12
G = 1.7e-15              # C a unit of code (design review, round 3, R3)
GC = 32.515e-3 + 0.5169e-3 * np.arange(CODES)      # the cond bench's G(c) at tt, in S
V_HELD = VDD - 0.5e-3 / GC                          # V_end with the held 0.5 mA sink
V_PACKETS = VDD - 1.2e-6 * np.linspace(0, 1, CODES) ** 2   # within 1.2 uV over codes
# the LFSR's period from its reset seed and the squares of its 15 steps c - c'
# (1, 2, 5, -6, 3, 7, -3, -5, 6, -4, 8, -1, -2, -4, -7): sum 0, sum of squares 344
LFSR = [1, 2, 4, 9, 3, 6, 13, 10, 5, 11, 7, 15, 14, 12, 8]
LFSR_STEP_SQUARES = 344


def table(seed=3, spread=20e-15):
    """Q0 of each cell at each code: the rising outputs' charge and the sink's, a code term of a
    few fC and a spread of each (cell, code) of `spread`."""
    rng = np.random.default_rng(seed)
    base = RISING * Q_OUT + Q_SINK
    return base[:, None] + 3e-15 * np.arange(CODES)[None, :] / 15 \
        + rng.normal(0, spread, (NCELLS, CODES))


def brute_force(q0, v_end, c_eff, g, pairs, classes, noise_sd):
    """The SNR of Q = Q0(s, c) + C_eff (V_end(c) - V_end(c')) + g (c - c') counted over every cell
    s and pair (c', c) with weight p_s w, in plain loops: each class's mean, the spread of the
    class means, and every value's distance from its class mean."""
    values = []                      # (class, weight, charge)
    for s in range(NCELLS):
        for a, b, w in pairs:
            q = q0[s, b] + c_eff * (v_end[b] - v_end[a]) + g * (b - a)
            values.append((classes[s], PROB[s] * w, q))
    total = sum(w for _, w, _ in values)
    means, weights = {}, {}
    for k in set(classes.tolist()):
        inside = [(w, q) for c, w, q in values if c == k]
        weights[k] = sum(w for w, _ in inside) / total
        means[k] = sum(w * q for w, q in inside) / sum(w for w, _ in inside)
    grand = sum(weights[k] * means[k] for k in means)
    signal = sum(weights[k] * (means[k] - grand) ** 2 for k in means)
    noise = sum(w * (q - means[c]) ** 2 for c, w, q in values) / total
    return signal / (noise + noise_sd ** 2)


# -- closed_form_snr ------------------------------------------------------------------------

@pytest.mark.parametrize("leak", ["rising", "hd"])
@pytest.mark.parametrize("law", ["uniform", "lfsr"])
@pytest.mark.parametrize("noise_sd", [0.0, 30e-15])
def test_closed_form_against_brute_force(leak, law, noise_sd):
    """On a table with a spread of 20 fC a cell and code, the held sink's V_end, C_eff = 20 pF
    and g = 1.7 fC: the closed form and the count over all 45 x 256 (or 45 x 15) cases agree
    within 1e-9."""
    q0 = table()
    pairs = decompose.uniform_pairs() if law == "uniform" else decompose.lfsr_pairs(LFSR + [1])
    classes = stimulus.cell_class(leak)
    table_t = decompose.two_term_table(V_HELD, C_EFF, G)
    closed = decompose.closed_form_snr(q0, table_t, pairs, leak, noise_sd)
    counted = brute_force(q0, V_HELD, C_EFF, G, pairs, classes, noise_sd)
    assert closed == pytest.approx(counted, rel=1e-9)


def hand_table():
    """Q0 = r x 1.2 pC + 5 pC at every code: the rising leak's signal is Var(r) (1.2 pC)^2 =
    1.5 x 1.44e-24 C^2 = 2.16e-24 C^2, and nothing else varies within a class."""
    return np.tile((RISING * Q_OUT + Q_SINK)[:, None], (1, CODES))


def test_g_term_over_uniform_codes_by_hand():
    """Only g (c - c') varies within a class. Independent uniform codes: c - c' has mean 0 and
    variance 2 x (16^2 - 1) / 12 = 42.5, so SNR = 2.16e-24 / (42.5 g^2) = 17,586 at g = 1.7 fC;
    with noise of 10 fC, 2.16e-24 / (42.5 x 2.89e-30 + 1e-28) = 9,693."""
    flat = np.full(CODES, 1.19)
    snr = decompose.closed_form_snr(hand_table(), decompose.two_term_table(flat, C_EFF, G),
                                    decompose.uniform_pairs(),
                                    "rising", 0.0)
    assert snr == pytest.approx(2.16e-24 / (42.5 * G ** 2), rel=1e-9)
    assert snr == pytest.approx(17586, rel=1e-4)
    noisy = decompose.closed_form_snr(hand_table(), decompose.two_term_table(flat, C_EFF, G),
                                      decompose.uniform_pairs(),
                                      "rising", 10e-15)
    assert noisy == pytest.approx(2.16e-24 / (42.5 * G ** 2 + 1e-28), rel=1e-9)


def test_g_term_over_the_lfsr_pairs_by_hand():
    """The LFSR's 15 steps have mean 0 and mean square 344 / 15 = 22.93 (listed above):
    SNR = 2.16e-24 / (22.93 g^2), 1.85 times the uniform codes' (42.5 / 22.93)."""
    flat = np.full(CODES, 1.19)
    snr = decompose.closed_form_snr(hand_table(), decompose.two_term_table(flat, C_EFF, G),
                                    decompose.lfsr_pairs(LFSR + [1]), "rising", 0.0)
    assert snr == pytest.approx(2.16e-24 / (LFSR_STEP_SQUARES / 15 * G ** 2), rel=1e-9)


def test_v_end_term_by_hand():
    """g = 0 and V_end rising by 2.96 mV / 15 a code (the held sink's spread, design review,
    round 3, R3): C_eff dV_end = 20 pF x 0.1973 mV = 3.947 fC a unit of code change, so
    SNR = 2.16e-24 / (42.5 x (3.947 fC)^2) = 3,262 over uniform codes."""
    v_end = 1.18 + 2.96e-3 / 15 * np.arange(CODES)
    snr = decompose.closed_form_snr(hand_table(), decompose.two_term_table(v_end, C_EFF, 0.0),
                                    decompose.uniform_pairs(),
                                    "rising", 0.0)
    step = C_EFF * 2.96e-3 / 15
    assert snr == pytest.approx(2.16e-24 / (42.5 * step ** 2), rel=1e-9)
    assert snr == pytest.approx(3262, rel=1e-3)


def test_held_code_gives_back_the_load():
    """Pairs (c, c) only: no term of the header varies, and the rising leak's SNR is the
    table's own, infinite without noise; with 1 fC of noise 2.16e-24 / 1e-30."""
    held = [(c, c, 1 / CODES) for c in range(CODES)]
    snr = decompose.closed_form_snr(hand_table(), decompose.two_term_table(V_HELD, C_EFF, G), held,
                                    "rising", 1e-15)
    assert snr == pytest.approx(2.16e-24 / 1e-30, rel=1e-9)


# -- the laws of code pairs -----------------------------------------------------------------

def test_uniform_pairs():
    pairs = decompose.uniform_pairs()
    assert len(pairs) == 256 and len({(a, b) for a, b, _ in pairs}) == 256
    assert all(w == 1 / 256 for _, _, w in pairs)


@pytest.mark.parametrize("length", [16, 31, 46])
def test_lfsr_pairs_of_the_stream(length):
    """The stream from the reset seed over one period and back to its start (16 codes), or
    longer: its 15 transitions, each 1/15, each code once as the previous one and once as the
    next, code 0 never."""
    stream = pieces.lfsr_codes(length)
    pairs = decompose.lfsr_pairs(stream)
    assert len(pairs) == 15
    assert all(w == pytest.approx(1 / 15, rel=1e-15) for _, _, w in pairs)
    steps = {(a, b) for a, b, _ in pairs}
    assert steps == {(LFSR[i], LFSR[(i + 1) % 15]) for i in range(15)}
    assert sorted(a for a, _ in steps) == list(range(1, 16))
    assert sorted(b for _, b in steps) == list(range(1, 16))


# -- fit() ----------------------------------------------------------------------------------

def synthetic_charge(design, q0, v_end, c_eff, g, constant=0.0, noise=0.0, seed=2):
    cells, codes, prev = design["cells"], design["codes"], design["prev_codes"]
    rng = np.random.default_rng(seed)
    return (q0[cells, codes] + c_eff * (v_end[codes] - v_end[prev]) + g * (codes - prev)
            + constant + rng.normal(0, noise, len(cells)))


@pytest.fixture(scope="module")
def short():
    return stimulus.short_design()


@pytest.mark.parametrize("v_end", [V_HELD, V_PACKETS], ids=["held", "packets"])
@pytest.mark.parametrize("c_eff, g", [(C_EFF, G), (C_EFF, -G), (5e-12, 4e-15)])
def test_fit_recovers_c_eff_and_g(short, v_end, c_eff, g):
    """Charges made from the table, V_end, C_eff, g and a constant of 7 fC, with no residual:
    fit() gives them back within 1e-6 (C_eff of the packets' V_end, whose term is under 0.03 fC,
    within 1e-3), a residual RMS under 1e-21 C and the charges as its prediction."""
    q0 = table()
    charge = synthetic_charge(short, q0, v_end, c_eff, g, constant=7e-15)
    fitted = decompose.fit(charge, short["cells"], short["codes"], short["prev_codes"], q0, v_end)
    tight = 1e-6 if v_end is V_HELD else 1e-3
    assert fitted["c_eff"] == pytest.approx(c_eff, rel=tight)
    assert fitted["g"] == pytest.approx(g, rel=1e-6)
    assert fitted["constant"] == pytest.approx(7e-15, rel=1e-6)
    assert fitted["rms"] < 1e-21
    assert fitted["predicted"] == pytest.approx(charge, rel=1e-12)


def test_fit_sign_of_c_eff(short):
    """The decap draws C_eff (V_end(c) - V_end(c')) from VDD when V_end rises: charges built with
    the opposite difference fit a C_eff of -20 pF, not +20 pF."""
    q0 = table()
    cells, codes, prev = short["cells"], short["codes"], short["prev_codes"]
    charge = q0[cells, codes] + C_EFF * (V_HELD[prev] - V_HELD[codes])
    fitted = decompose.fit(charge, cells, codes, prev, q0, V_HELD)
    assert fitted["c_eff"] == pytest.approx(-C_EFF, rel=1e-6)


def test_fit_of_the_held_sink_under_a_residual(short):
    """With the held sink, V_end(c) = VDD - 0.5 mA / G(c) is nearly straight in c, so its
    difference and the code difference are nearly the same column (correlation 0.998 over the
    short form's pairs). Charges with a Gaussian residual of 1 fC RMS (seed 2): C_eff within 10%
    and g within 20%, and the fitted header terms together within 0.5 fC RMS of the true ones."""
    q0 = table()
    cells, codes, prev = short["cells"], short["codes"], short["prev_codes"]
    dv = V_HELD[codes] - V_HELD[prev]
    assert np.corrcoef(dv, codes - prev)[0, 1] > 0.99
    charge = synthetic_charge(short, q0, V_HELD, C_EFF, G, noise=1e-15)
    fitted = decompose.fit(charge, cells, codes, prev, q0, V_HELD)
    print(f"\nC_eff {fitted['c_eff'] * 1e12:.4g} pF, g {fitted['g'] * 1e15:.4g} fC")
    assert fitted["c_eff"] == pytest.approx(C_EFF, rel=0.10)
    assert fitted["g"] == pytest.approx(G, rel=0.20)
    true = C_EFF * dv + G * (codes - prev)
    got = fitted["c_eff"] * dv + fitted["g"] * (codes - prev)
    assert np.sqrt(np.mean((got - true) ** 2)) < 0.5e-15


@pytest.mark.xfail(strict=True, reason="listed miss: with the packet load V_end moves by about a "
                   "microvolt over codes, so fit() cannot tell C_eff from a residual: at 1 fC "
                   "RMS it gives C_eff = 233 pF against 20 pF, and the report prints that figure")
def test_fit_of_the_packets_under_a_residual(short):
    """The same residual with the packets' V_end (within 1.2 uV over codes): C_eff within 50%."""
    q0 = table()
    charge = synthetic_charge(short, q0, V_PACKETS, C_EFF, G, noise=1e-15)
    fitted = decompose.fit(charge, short["cells"], short["codes"], short["prev_codes"], q0,
                           V_PACKETS)
    print(f"\nC_eff {fitted['c_eff'] * 1e12:.4g} pF, g {fitted['g'] * 1e15:.4g} fC")
    assert fitted["c_eff"] == pytest.approx(C_EFF, rel=0.5)


# -- tables() -------------------------------------------------------------------------------

def chain_runs(chain_cells, q0, v_by_code):
    """The figures that the chain's held-code runs give: the chain's charges at each code and
    its end-of-cycle VVDD."""
    return {c: {"raw": {"charge": q0[chain_cells, c]}, "v_end": v_by_code[c]}
            for c in range(CODES)}


def test_tables_from_the_chain():
    """Q0 back in cell order from the chain's order; V_end the mean of each code's chain, its
    spread the greatest less the least, for values rising or falling over the chain."""
    ch = stimulus.chain()
    q0 = table()
    n = len(ch["cells"])
    ramp = np.linspace(0, 1e-6, n)
    v_by_code = {c: V_HELD[c] + (ramp if c % 2 else ramp[::-1]) for c in range(CODES)}
    got_q0, v_end, spread = decompose.tables(chain_runs(ch["cells"], q0, v_by_code), ch["cells"])
    assert np.array_equal(got_q0, q0)
    assert v_end == pytest.approx(V_HELD + 0.5e-6, rel=1e-12)
    assert spread == pytest.approx(np.full(CODES, 1e-6), rel=1e-6)


def test_tables_fail_on_a_chain_missing_a_cell():
    """A chain with cell 7 in place of cell 12 (so 7 twice, 12 never)."""
    ch = stimulus.chain()
    cells = ch["cells"].copy()
    cells[cells == 12] = 7
    runs = chain_runs(cells, table(), {c: np.full(len(cells), V_HELD[c]) for c in range(CODES)})
    with pytest.raises(ValueError, match=r"the chain does not hold every cell"):
        decompose.tables(runs, cells)


def test_tables_fail_on_a_run_of_other_length():
    ch = stimulus.chain()
    runs = chain_runs(ch["cells"], table(), {c: np.full(NCELLS, V_HELD[c]) for c in range(CODES)})
    runs[3]["raw"]["charge"] = runs[3]["raw"]["charge"][:-1]
    with pytest.raises(ValueError, match=r"code 3: 44 cycles, the chain has 45"):
        decompose.tables(runs, ch["cells"])


# -- the hand count -------------------------------------------------------------------------

def test_hand_charge():
    """Cell (3, 1) at code 5 after 2, and cell (0, 8) at code 0 after 15: 3 x 1.2 pC + 5 pC +
    20 pF x (V_end(5) - V_end(2)) + 1.7 fC x 3, and 5 pC + 20 pF x (V_end(0) - V_end(15)) -
    1.7 fC x 15."""
    cells = np.array([stimulus.CELLS.index((3, 1)), stimulus.CELLS.index((0, 8))])
    codes, prev = np.array([5, 0]), np.array([2, 15])
    got = decompose.hand_charge(cells, codes, prev, VDD, Q_SINK, V_HELD, C_EFF, G)
    want = [3 * Q_OUT + Q_SINK + C_EFF * (V_HELD[5] - V_HELD[2]) + 3 * G,
            Q_SINK + C_EFF * (V_HELD[0] - V_HELD[15]) - 15 * G]
    assert got == pytest.approx(want, rel=1e-12)
    assert want[1] < Q_SINK - 59e-15           # the held sink's 2.96 mV x 20 pF, and g x 15


def test_pair_table_takes_each_pairs_mean_and_needs_every_pair():
    """pair_table: T(c', c) is the mean residual of the cycles of each pair; with one pair
    missing it fails."""
    q0 = hand_table()
    codes = np.tile(np.arange(CODES), CODES)
    prev = np.repeat(np.arange(CODES), CODES)
    cells = np.zeros(len(codes), int)
    t = np.add.outer(np.arange(CODES) * 1e-15, np.arange(CODES) * 3e-15)   # prev, code
    charge = q0[cells, codes] + t[prev, codes]
    table = decompose.pair_table(charge, cells, codes, prev, q0)
    assert np.allclose(table, t, rtol=0, atol=1e-27)
    with pytest.raises(ValueError, match="never occur"):
        decompose.pair_table(charge[1:], cells[1:], codes[1:], prev[1:], q0)


def test_two_term_table_sign():
    """T(c', c) = C_eff (V(c) - V(c')) + g (c - c'): a step up in code with V_end rising draws
    charge (positive), the step down gives it back."""
    v_end = 1.18 + 1e-4 * np.arange(CODES)
    t = decompose.two_term_table(v_end, 20e-12, 1.7e-15)
    assert t[0, 15] == pytest.approx(20e-12 * 15e-4 + 1.7e-15 * 15)
    assert t[15, 0] == pytest.approx(-t[0, 15])
    assert t[3, 3] == 0
