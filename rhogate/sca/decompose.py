"""The charge attacker by decomposition (architecture, section 12; design review, round 3, R3).

The charge drawn from VDD in a cycle of cell s at code c after code c' is

    Q = Q0(s, c) + T(c', c),   the plan's form T = C_eff (V_end(c) - V_end(c')) + g (c - c')

Q0(s, c) and V_end(c) come from one simulated cycle per cell and code at a held code (the
decomposition's runs: a chain of the 45 cells at each code, so that c' = c); C_eff and g are
fitted by least squares (numpy.linalg.lstsq) to the randomized transient's charges less Q0.
Attacker (a)'s SNR then follows in closed form over the true law of code pairs: independent
uniform codes (256 pairs, each 1/256) or the LFSR's transitions (15 pairs, each 1/15): for each
cell the exact mean and variance of Q over the pairs, the classes weighted by the cells'
probabilities, plus the attacker's noise. Beside the plan's two terms, pair_table() takes T as
each pair's mean residual in the transient itself, which assumes no form (and is therefore no
independent check of that transient).
"""

import numpy as np

from rhogate.sca import stimulus

CODES = stimulus.CODES


def tables(runs, chain_cells):
    """Q0 (cells x codes) and V_end (codes) from the held-code runs: runs[c] is the figures of
    the chain at code c (rhogate.sca.features), chain_cells its cells. V_end(c) is the mean of
    the chain's end-of-cycle VVDD; its spread over the chain is returned too."""
    q0 = np.full((len(stimulus.CELLS), CODES), np.nan)
    v_end = np.zeros(CODES)
    v_spread = np.zeros(CODES)
    for c in range(CODES):
        q = runs[c]["raw"]["charge"]
        if len(q) != len(chain_cells):
            raise ValueError(f"code {c}: {len(q)} cycles, the chain has {len(chain_cells)}")
        q0[chain_cells, c] = q
        v_end[c] = np.mean(runs[c]["v_end"])
        v_spread[c] = np.ptp(runs[c]["v_end"])
    if np.isnan(q0).any():
        raise ValueError("the chain does not hold every cell")
    return q0, v_end, v_spread


def fit(charge, cells, codes, prev, q0, v_end):
    """C_eff (F), g (C per unit of code), the fit's constant (C) and the residual's RMS (C) of
    charge - Q0(cell, code) = C_eff (V_end(c) - V_end(c')) + g (c - c') + constant."""
    y = np.asarray(charge) - q0[cells, codes]
    dv = v_end[codes] - v_end[prev]
    dc = np.asarray(codes, float) - np.asarray(prev, float)
    design = np.column_stack([dv, dc, np.ones(len(y))])
    coef, *_ = np.linalg.lstsq(design, y, rcond=None)
    resid = y - design @ coef
    return {"c_eff": float(coef[0]), "g": float(coef[1]), "constant": float(coef[2]),
            "rms": float(np.sqrt(np.mean(resid ** 2))), "predicted": q0[cells, codes] + design @ coef}


def uniform_pairs():
    """Independent uniform codes: every (c', c) with probability 1/256."""
    return [(a, b, 1.0 / CODES ** 2) for a in range(CODES) for b in range(CODES)]


def lfsr_pairs(stream):
    """The LFSR's transitions (c', next code) of its period, each equally likely."""
    stream = list(stream)
    pairs = sorted({(stream[i - 1], stream[i]) for i in range(1, len(stream))})
    return [(a, b, 1.0 / len(pairs)) for a, b in pairs]


def two_term_table(v_end, c_eff, g, constant=0.0):
    """The plan's transition term as a table over (c', c): C_eff (V_end(c) - V_end(c')) +
    g (c - c') + the fit's constant."""
    codes = np.arange(CODES)
    return (c_eff * (v_end[None, :] - v_end[:, None]) + g * (codes[None, :] - codes[:, None])
            + constant)


def pair_table(charge, cells, codes, prev, q0):
    """The transition term as the mean, over the cycles of each ordered pair (c', c), of the
    charge less Q0(cell, c): no form assumed. Every pair must occur (the full design has each
    2 or 3 times); this table comes from the same transient that it is then compared with."""
    y = np.asarray(charge) - q0[cells, codes]
    table = np.full((CODES, CODES), np.nan)
    for a in range(CODES):
        for b in range(CODES):
            mask = (np.asarray(prev) == a) & (np.asarray(codes) == b)
            if mask.any():
                table[a, b] = y[mask].mean()
    if np.isnan(table).any():
        raise ValueError(f"{int(np.isnan(table).sum())} ordered code pairs never occur")
    return table


def closed_form_snr(q0, transition, pairs, leak, noise_sd):
    """Attacker (a)'s SNR from the decomposition Q = Q0(s, c) + T(c', c) over the law of code
    pairs: for each cell the exact mean and variance over the pairs, the classes weighted by
    the cells' probabilities, plus the attacker's noise."""
    prob = stimulus.cell_prob()
    cls = stimulus.cell_class(leak)
    a = np.array([p[0] for p in pairs])
    b = np.array([p[1] for p in pairs])
    w = np.array([p[2] for p in pairs])
    w = w / w.sum()
    q = q0[:, b] + np.asarray(transition)[a, b][None, :]               # cells x pairs
    m = q @ w
    v = ((q - m[:, None]) ** 2) @ w
    classes = np.unique(cls)
    pk = np.array([prob[cls == k].sum() for k in classes])
    mk = np.array([(prob[cls == k] * m[cls == k]).sum() for k in classes]) / pk
    grand = (pk * mk).sum()
    signal = (pk * (mk - grand) ** 2).sum()
    within = sum(prob[i] * (v[i] + (m[i] - mk[classes == cls[i]][0]) ** 2)
                 for i in range(len(prob)))
    return float(signal / (within + noise_sd ** 2))


def hand_charge(cells, codes, prev, vdd, sink_charge, v_end, c_eff, g, cload=1e-12):
    """The second computation: the load's switched charge, 1 pF x VDD per rising output, plus
    the sink's charge a cycle, plus C_eff dV_end and g dcode."""
    r = stimulus.cell_class("rising")[cells]
    return (r * cload * vdd + sink_charge + c_eff * (v_end[codes] - v_end[prev])
            + g * (np.asarray(codes, float) - np.asarray(prev, float)))
