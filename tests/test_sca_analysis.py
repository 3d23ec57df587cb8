"""The study's SNR tables, rhogate/sca/analysis.py (architecture, section 12): compare() on
synthetic figures whose SNRs in U and X are known in closed form, in both orders of the set-ups;
the rule that leaves out an attacker whose U SNR lies within 3 standard errors of its floor, just
either side of it; least() on unequal ratios in both orders; attacker (e); the noise scale.

The figures are made here on the cells of CI's short form (180 cycles, each cell 4 times), from
fixed seeds; no file is read. With the rising leak, U's feature is scale x r of its cell, with no
spread; X adds +d, -d, +d, -d x scale to the four cycles of each cell (mean 0, unbiased variance
4 d^2 / 3). r is Binomial(8, 1/4) under the cells' probabilities, variance 1.5, and the class
step of U is the scale, so at noise sigma x scale

    SNR_U = 1.5 / sigma^2,  SNR_X = 1.5 / (4 d^2 / 3 + sigma^2),  U / X = 1 + 4 d^2 / (3 sigma^2).
"""

import numpy as np
import pytest
from scipy.optimize import brentq

from rhogate.sca import analysis, stimulus
from rhogate.sca import snr as est

DESIGN = stimulus.short_design()
CELLS = DESIGN["cells"]
R = stimulus.cell_class("rising")[CELLS].astype(float)
PROB = stimulus.cell_prob()
RISING = stimulus.cell_class("rising")
SIGMAS = np.array(analysis.SIGMAS)
# occurrence of each cycle within its cell: +1, -1, +1, -1
SIGN = np.empty(len(CELLS))
for _cell in range(len(stimulus.CELLS)):
    _at = np.flatnonzero(CELLS == _cell)
    SIGN[_at] = [1, -1, 1, -1]

# per attacker and kind: the feature's scale and X's spread d
SPREAD = {("charge", "raw"): (1.2e-12, 0.01), ("peak", "raw"): (1e-3, 0.002),
          ("minimum", "raw"): (-1e-3, 0.005),
          ("charge", "filtered"): (1.2e-12, 0.02), ("peak", "filtered"): (1e-3, 0.003),
          ("minimum", "filtered"): (-1e-3, 0.001)}
# the time attacker: U's columns r and w r (w = 0.5 raw, 0.8 filtered); X's first column spread
# by d = 0.01, its second as U's. At sigma = 1e-3 X's best column is the second (w^2 1.5 /
# sigma^2 against 1.5 / 1.34e-4), so U / X = 1 / w^2: 4 raw, 1.5625 filtered.
TIME_W = {"raw": 0.5, "filtered": 0.8}
TIME_D = 0.01


def ratio_closed(d, sigma):
    return 1 + 4 * d ** 2 / (3 * sigma ** 2)


def time_closed(kind, sigma):
    w = TIME_W[kind]
    u = 1.5 / sigma ** 2
    x = max(1.5 / (4 * TIME_D ** 2 / 3 + sigma ** 2), w ** 2 * 1.5 / sigma ** 2)
    return u, x


def synthetic(offset=0.0):
    """U and X figures as the header above gives them (offset, in units of each feature's scale,
    moves every value; the SNR does not see it)."""
    u, x = {}, {}
    for kind in analysis.KINDS:
        u[kind], x[kind] = {}, {}
        for (name, k), (scale, d) in SPREAD.items():
            if k == kind:
                u[kind][name] = scale * (R + offset)
                x[kind][name] = scale * (R + d * SIGN + offset)
        w = TIME_W[kind]
        u[kind]["time"] = 1e-3 * (np.column_stack([R, w * R, np.ones_like(R)]) + offset)
        x[kind]["time"] = 1e-3 * (np.column_stack([R + TIME_D * SIGN, w * R, np.ones_like(R)
                                                   + 0.5 * SIGN]) + offset)
    return u, x


def row_of(rows, feature, kind):
    return next(r for r in rows if r["feature"] == feature and r["kind"] == kind)


# -- known SNRs -----------------------------------------------------------------------------

def test_known_snrs_and_ratios():
    """Every row's SNR_U and SNR_X at each sigma and its ratio at sigma = 1e-3 against the closed
    forms, within 1e-9 (the figures have no sampling noise: the cells' spreads are exact)."""
    u, x = synthetic()
    rows = analysis.compare(u, x, DESIGN, "rising", "R")
    assert len(rows) == 8
    assert [(r["attacker"], r["kind"]) for r in rows] == [
        (a, k) for a, _ in analysis.ATTACKERS for k in analysis.KINDS]
    for row in rows:
        kind, name = row["kind"], row["feature"]
        if name == "time":
            want = [time_closed(kind, s) for s in SIGMAS]
            assert row["scale"] == pytest.approx(1e-3, rel=1e-12)
            assert row["snr_u"] == pytest.approx([w[0] for w in want], rel=1e-9)
            assert row["snr_x"] == pytest.approx([w[1] for w in want], rel=1e-9)
            assert row["ratio"] == pytest.approx(1 / TIME_W[kind] ** 2, rel=1e-9)
        else:
            scale, d = SPREAD[(name, kind)]
            assert row["scale"] == pytest.approx(abs(scale), rel=1e-12)
            assert row["snr_u"] == pytest.approx(1.5 / SIGMAS ** 2, rel=1e-9)
            assert row["snr_x"] == pytest.approx(1.5 / (4 * d ** 2 / 3 + SIGMAS ** 2), rel=1e-9)
            assert row["ratio"] == pytest.approx(ratio_closed(d, 1e-3), rel=1e-9)
        assert row["u"] == pytest.approx(row["snr_u"][0], rel=1e-12)
        assert row["judged"]
        assert row["leak"] == "rising" and row["setup"] == "R"


def test_ratios_in_both_orders():
    """U and X swapped: every ratio is the inverse (X's class step is U's, so the noise scale
    is the same), within 1e-9."""
    u, x = synthetic()
    forward = analysis.compare(u, x, DESIGN, "rising", "R")
    backward = analysis.compare(x, u, DESIGN, "rising", "R")
    for f, b in zip(forward, backward):
        assert b["ratio"] == pytest.approx(1 / f["ratio"], rel=1e-9)
        assert b["ratio"] < 1 < f["ratio"]


def test_a_shift_changes_nothing():
    u, x = synthetic()
    us, xs = synthetic(offset=37.0)
    for a, b in zip(analysis.compare(u, x, DESIGN, "rising", "R"),
                    analysis.compare(us, xs, DESIGN, "rising", "R")):
        assert b["ratio"] == pytest.approx(a["ratio"], rel=1e-9)


def test_hd_leak_of_rising_outputs():
    """U's charge is r, but the leak is HW(x xor x_prev) = r + f = k: E[r | k] = k / 2, so the
    signal is Var(k) / 4 = 2 / 4 = 0.5 and the cells of a class add E[Var(r | k)] = E[k] / 4 = 1
    of noise; the class step is 1 / 2 of the scale. SNR_U = 0.5 / (1 + sigma^2 / 4); X adds
    4 d^2 / 3 to the noise."""
    u, x = synthetic()
    row = row_of(analysis.compare(u, x, DESIGN, "hd", "R"), "charge", "raw")
    d = SPREAD[("charge", "raw")][1]
    assert row["scale"] == pytest.approx(0.5 * 1.2e-12, rel=1e-12)
    assert row["snr_u"] == pytest.approx(0.5 / (1 + SIGMAS ** 2 / 4), rel=1e-9)
    assert row["snr_x"] == pytest.approx(0.5 / (1 + 4 * d ** 2 / 3 + SIGMAS ** 2 / 4), rel=1e-9)


# -- the floor rule -------------------------------------------------------------------------

NOISE = np.random.default_rng(11).normal(size=len(CELLS))


def with_peak(eps):
    """U's raw peak = (eps r + unit Gaussian noise) mA; everything else as synthetic()."""
    u, x = synthetic()
    u["raw"]["peak"] = 1e-3 * (eps * R + NOISE)
    return u, x


def margin(eps):
    """(SNR_U - floor_U) / SE_U - 3 of U's raw peak, from rhogate.sca.snr directly: the floor the
    mean over the ten fixed shuffles, the noise sigma = 1e-3 times U's class step."""
    y = with_peak(eps)[0]["raw"]["peak"]
    sd = analysis.ROW_SIGMA * abs(est.class_step(y, CELLS, PROB, RISING))
    u = est.snr(y, CELLS, PROB, RISING, sd)
    floor = np.mean([est.floor(y, CELLS, PROB, RISING, sd, seed=s) for s in analysis.FLOOR_SEEDS])
    se = est.jackknife_se(y, CELLS, PROB, RISING, sd)
    return (u - floor) / se - analysis.FLOOR_SE, (u, floor, se)


def test_attacker_at_its_floor_is_not_judged():
    """Noise only (eps = 0): U's SNR is a draw of the estimator's floor; the attacker is printed,
    not judged, and least() passes over it."""
    u, x = with_peak(0.0)
    rows = analysis.compare(u, x, DESIGN, "rising", "R")
    peak = row_of(rows, "peak", "raw")
    assert not peak["judged"]
    assert abs(peak["u"] - peak["floor_u"]) <= 3 * peak["se_u"]
    assert analysis.least(rows)[1] is not peak


def test_just_either_side_of_three_standard_errors():
    """The leak eps at which U's SNR stands exactly 3 standard errors above its floor, found by
    scipy's brentq on the rule computed from rhogate.sca.snr; 2% more leak is judged, 2% less is
    not, and compare()'s SNR_U, floor and SE are the ones computed here."""
    eps = brentq(lambda e: margin(e)[0], 0.0, 1.0, xtol=1e-12)
    for factor, judged in ((1.02, True), (0.98, False)):
        e = eps * factor
        m, (u_snr, floor, se) = margin(e)
        assert (m > 0) == judged
        rows = analysis.compare(*with_peak(e), DESIGN, "rising", "R")
        peak = row_of(rows, "peak", "raw")
        assert peak["judged"] == judged
        assert peak["u"] == pytest.approx(u_snr, rel=1e-12)
        assert peak["floor_u"] == pytest.approx(floor, rel=1e-12)
        assert peak["se_u"] == pytest.approx(se, rel=1e-12)
        print(f"\neps {e:.6g}: SNR_U {u_snr:.6g}, floor {floor:.6g}, SE {se:.6g}, "
              f"{(u_snr - floor) / se:.4f} SE above the floor, judged {peak['judged']}")


# -- least() --------------------------------------------------------------------------------

def rows_of(*pairs):
    return [{"ratio": ratio, "judged": judged, "attacker": a}
            for a, (ratio, judged) in zip("abcdefgh", pairs)]


@pytest.mark.parametrize("pairs, least, attacker", [
    (((40.0, True), (12.5, True), (3.0, False), (80.0, True)), 12.5, "b"),
    (((80.0, True), (3.0, False), (12.5, True), (40.0, True)), 12.5, "c"),
    (((12.5, True), (12.6, True)), 12.5, "a"),
    (((12.6, True), (12.5, True)), 12.5, "b"),
    (((0.5, True),), 0.5, "a"),
])
def test_least_picks_the_least_judged_ratio(pairs, least, attacker):
    """Unequal ratios in both orders; an unjudged row below them all is passed over."""
    ratio, row = analysis.least(rows_of(*pairs))
    assert ratio == least and row["attacker"] == attacker


def test_least_of_the_synthetic_table():
    """Of the closed forms above the least is the filtered time attacker's, 1 / 0.8^2 = 1.5625
    (the filtered minimum, 1 + 4 x 0.001^2 / 3e-6 = 2.33, comes next)."""
    rows = analysis.compare(*synthetic(), DESIGN, "rising", "R")
    ratio, row = analysis.least(rows)
    assert ratio == pytest.approx(1.5625, rel=1e-9)
    assert (row["feature"], row["kind"]) == ("time", "filtered")


def test_least_fails_when_none_is_judged():
    with pytest.raises(ValueError, match=r"no attacker is judged: every unprotected SNR lies "
                                         r"within 3 standard errors of its floor"):
        analysis.least(rows_of((5.0, False), (1.0, False)))
    with pytest.raises(ValueError, match=r"no attacker is judged"):
        analysis.least([])


# -- attacker (e) and the names -------------------------------------------------------------

def test_known_code_attacker_takes_the_code_term_off():
    """X = U + 1e-3 x scale x (code - previous code): the known-code attacker's residual is U
    again, so its ratio is 1 (within 1e-6), while the plain ratio is far above it. Without
    codes, no (e) figures."""
    u, _ = synthetic()
    dc = DESIGN["codes"] - DESIGN["prev_codes"]
    x = {kind: {name: (v + 0.2 * np.abs(v).max() * (dc[:, None] if v.ndim == 2 else dc) / 15)
                for name, v in u[kind].items()} for kind in analysis.KINDS}
    rows = analysis.compare(u, x, DESIGN, "rising", "R",
                            codes=(DESIGN["codes"], DESIGN["prev_codes"]))
    for row in rows:
        assert row["ratio_e"] == pytest.approx(1.0, rel=1e-6)
        assert row["ratio"] > 10
        assert len(row["snr_e"]) == len(SIGMAS)
    plain = analysis.compare(u, x, DESIGN, "rising", "R")
    assert all("e" not in row and "ratio_e" not in row for row in plain)


def test_figure_names():
    rows = analysis.compare(*synthetic(), DESIGN, "rising", "R")
    assert analysis.figure_name(rows[0], "ratio") == "ratio_a_charge_raw"
    assert analysis.figure_name(rows[5], "u") == "u_c_time_filt"


@pytest.mark.parametrize("steps", [(1.0, -3.0, 2.0), (-3.0, 1.0, 2.0), (2.0, 1.0, -3.0)])
def test_noise_scale_takes_the_largest_step(steps):
    """The time attacker's noise scale is the largest |step| over its columns, wherever that
    column stands and whatever its sign: 3 in each order."""
    y = np.column_stack([s * R for s in steps])
    assert analysis.noise_scale(y, CELLS, PROB, RISING, best=True) == pytest.approx(3.0, rel=1e-12)
    assert analysis.noise_scale(-2.5 * R, CELLS, PROB, RISING, best=False) == pytest.approx(2.5, rel=1e-12)
