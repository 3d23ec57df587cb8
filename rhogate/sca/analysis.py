"""The study's SNR tables (architecture, section 12): each attacker's SNR in the unprotected
set-up U and in a protected one (F, R, L), at every noise level, with the standard error, the
floor and the ratio SNR_U / SNR_X.

Attackers (rhogate.sca.attackers): (a) charge, (b) peak, (c) the best fixed time, (d) the
minimum, each raw and through the 200 MHz filter; (e) the same features less their fitted code
terms (rhogate.sca.snr.known_code_residual), reported, not judged. The noise of an attacker is
its own: sigma times the mean step per class of its feature in U (for the time attacker, the
largest step over the samples), added to the within-class variance as a number.
"""

import numpy as np

from rhogate.sca import snr as est
from rhogate.sca import stimulus

SIGMAS = tuple(float(s) for s in np.logspace(-3, 1, 9))   # 1e-3 .. 1e1, the model's grid
ROW_SIGMA = 1e-3          # the specification's lowest noise, the row's level
FLOOR_SEEDS = range(1, 11)   # the floor: mean over ten fixed shuffles of the cell labels
FLOOR_SE = 3              # an attacker within 3 standard errors of its floor is not judged
ATTACKERS = (("a", "charge"), ("b", "peak"), ("c", "time"), ("d", "minimum"))
KINDS = ("raw", "filtered")


def _snr(y, cells, prob, cls, sd, best):
    value = est.snr(y, cells, prob, cls, sd)
    return float(np.max(value)) if best else float(value)


def _floor(y, cells, prob, cls, sd, best):
    return float(np.mean([est.floor(y, cells, prob, cls, sd, seed=s, best=best)
                          for s in FLOOR_SEEDS]))


def noise_scale(y_u, cells, prob, cls, best):
    """The attacker's step per class in U (the largest |step| over samples for the time
    attacker): noise_sd = sigma x this."""
    step = est.class_step(y_u, cells, prob, cls)
    return float(np.max(np.abs(step))) if best else abs(float(step))


def compare(u, x, design, leak, setup, codes=None, sigmas=SIGMAS):
    """Rows of the table of set-up x against U for one leak: for each attacker and kind, SNR_U
    and SNR_X at every sigma, and at ROW_SIGMA the standard errors, U's floor, the ratio and
    whether the attacker is judged. `codes` (codes, prev_codes) adds attacker (e) on x."""
    cells = design["cells"]
    prob = stimulus.cell_prob()
    cls = stimulus.cell_class(leak)
    rows = []
    for letter, name in ATTACKERS:
        best = name == "time"
        for kind in KINDS:
            yu, yx = u[kind][name], x[kind][name]
            scale = noise_scale(yu, cells, prob, cls, best)
            row = {"attacker": letter, "feature": name, "kind": kind, "leak": leak,
                   "setup": setup, "scale": scale,
                   "snr_u": [_snr(yu, cells, prob, cls, s * scale, best) for s in sigmas],
                   "snr_x": [_snr(yx, cells, prob, cls, s * scale, best) for s in sigmas]}
            sd = ROW_SIGMA * scale
            row["u"] = _snr(yu, cells, prob, cls, sd, best)
            row["x"] = _snr(yx, cells, prob, cls, sd, best)
            row["se_u"] = est.jackknife_se(yu, cells, prob, cls, sd, best=best)
            row["se_x"] = est.jackknife_se(yx, cells, prob, cls, sd, best=best)
            row["floor_u"] = _floor(yu, cells, prob, cls, sd, best)
            row["floor_x"] = _floor(yx, cells, prob, cls, sd, best)
            row["ratio"] = row["u"] / row["x"]
            row["judged"] = bool(row["u"] - row["floor_u"] > FLOOR_SE * row["se_u"])
            if codes is not None:
                ye = est.known_code_residual(yx, cells, codes[0], codes[1])
                row["e"] = _snr(ye, cells, prob, cls, sd, best)
                row["se_e"] = est.jackknife_se(ye, cells, prob, cls, sd, best=best)
                row["ratio_e"] = row["u"] / row["e"]
                row["snr_e"] = [_snr(ye, cells, prob, cls, s * scale, best) for s in sigmas]
            rows.append(row)
    return rows


def least(rows):
    """The least ratio over the judged attackers (a) to (d), raw and filtered, and its row;
    a ValueError when no attacker is judged."""
    judged = [r for r in rows if r["judged"]]
    if not judged:
        raise ValueError("no attacker is judged: every unprotected SNR lies within "
                         f"{FLOOR_SE} standard errors of its floor")
    worst = min(judged, key=lambda r: r["ratio"])
    return worst["ratio"], worst


def figure_name(row, what):
    """The printed name of a row's figure, as `what_attacker_kind` (kind raw or filt)."""
    kind = "raw" if row["kind"] == "raw" else "filt"
    return f"{what}_{row['attacker']}_{row['feature']}_{kind}"
