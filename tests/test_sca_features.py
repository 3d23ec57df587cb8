"""Per-cycle figures of a piece, rhogate/sca/features.py (architecture, section 12), on raw files
that ngspice writes at test time from tests/cases/sca/known_piece.sp: six cycles of 10 ns whose
current from VDD, VVDD and gates are ideal sources with known answers (its header gives them).

The known piece gives the measured cycles' charge, peak, minimum, V_end and gate codes, the
warm-up dropped. Pieces that must fail with RunError naming what is wrong: a trace cut short, a
trace that starts late or holds fewer cycles than the piece (its warm-up missing) or more, a
missing trace, a garbled or missing raw file, and gate codes other than the piece's. join()
keeps the pieces' order.
"""

import re

import numpy as np
import pytest

from conftest import ROOT
from rhogate.sca import features, pieces, run
from rhogate.sca.run import RunError

CASES = ROOT / "tests" / "cases" / "sca"
T = 10e-9
VDD = 1.2
CODES = [9, 9, 9, 3, 12, 6]        # the known piece's codes, its warm-up at the previous code 9
# the known piece's measured cycles 3, 4, 5 (its header)
CHARGE = [7.0e-12, 7.5e-12, 8.0e-12]
PEAK = [4.5e-3, 5.5e-3, 6.5e-3]
V_END = [1.183, 1.184, 1.185]


def variant(tran=None, save=None):
    text = (CASES / "known_piece.sp").read_text()
    if tran:
        text = re.sub(r"^\.tran .*$", tran, text, flags=re.M)
    if save:
        text = re.sub(r"^\.save .*$", save, text, flags=re.M)
    return text


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    """The known piece and its variants, run once by spicelib's runner, two at a time."""
    decks = {
        "known": variant(),
        # one 10 ps step short of the piece's 60 ns, and ten steps short
        "short_step": variant(tran=".tran 10p 59.99n 0 100p"),
        "short": variant(tran=".tran 10p 59.9n 0 100p"),
        # saved from one step late (ngspice's tstart), and from 30 ns: the warm-up missing
        "late_step": variant(tran=".tran 10p 60n 10p 100p"),
        "late": variant(tran=".tran 10p 60n 30n 100p"),
        # three cycles only, and seven
        "fewer": variant(tran=".tran 10p 30n 0 100p"),
        "more": variant(tran=".tran 10p 70n 0 100p"),
        "no_g3": variant(save=".save i(vdd) v(vvdd) v(g0) v(g1) v(g2)"),
    }
    return run.run_decks(decks, tmp_path_factory.mktemp("sca_features") / "runs", parallel=2)


# -- the known piece ------------------------------------------------------------------------

def test_known_piece(raws):
    """The measured cycles 3, 4, 5, not the warm-up: charge 7.0, 7.5 and 8.0 pC (bin averages of
    ngspice's piecewise-linear waveform, so within 1e-9), peak 4.5, 5.5 and 6.5 mA less the bin
    average's share at the apex, minimum 0.5 mA,
    V_end 1.183, 1.184 and 1.185 V (the cycle's end, not its start: 1.182 V for cycle 3), gate
    codes 3, 12 and 6, and 1001 samples a cycle for the time attacker. The current is drawn
    from VDD: ngspice's i(vdd) is negative, so a sign left as ngspice gives it reads -7 pC."""
    fig = features.piece_figures(raws["known"], "R", CODES, T, VDD)
    assert fig["raw"]["charge"] == pytest.approx(CHARGE, rel=1e-9, abs=0)
    # the sample at the apex is the bin average over 10 ps around it: a triangle of height
    # P - 0.5 mA rising over 0.5 ns loses its slope x dt / 4 there, 20 uA for 4 mA
    binned = [p - (p - 0.5e-3) / 0.5e-9 * 10e-12 / 4 for p in PEAK]
    assert fig["raw"]["peak"] == pytest.approx(binned, rel=1e-9, abs=0)
    assert fig["raw"]["minimum"] == pytest.approx([0.5e-3] * 3, rel=1e-9, abs=0)
    assert fig["raw"]["time"].shape == (3, 1001)
    assert fig["v_end"] == pytest.approx(V_END, rel=0, abs=1e-9)
    assert list(fig["gate_code"]) == [3, 12, 6]


def test_filtered_figures(raws):
    """Through the 200 MHz filter (tau = 0.796 ns) the charge is kept but for the tails across
    the cycle's ends, exp(-8 ns / 0.796 ns) = 4e-5 of a triangle (within 1e-4); the peak is
    lower than the raw one (a 1 ns triangle against a 0.8 ns time constant) and the minimum is
    0.5 mA within the tail of the cycle before."""
    fig = features.piece_figures(raws["known"], "R", CODES, T, VDD)
    assert fig["filtered"]["charge"] == pytest.approx(CHARGE, rel=1e-4, abs=0)
    assert np.all(fig["filtered"]["peak"] < 0.7 * np.array(PEAK))
    assert np.all(fig["filtered"]["peak"] > 0.5e-3)
    assert fig["filtered"]["minimum"] == pytest.approx([0.5e-3] * 3, rel=1e-3, abs=0)


def test_u_reads_the_current_only(raws):
    fig = features.piece_figures(raws["no_g3"], "U", CODES, T, VDD)
    assert set(fig) == {"raw", "filtered"}
    assert fig["raw"]["charge"] == pytest.approx(CHARGE, rel=1e-9, abs=0)


def test_unknown_warm_up_codes_are_not_judged(raws):
    """L's first warm-up codes are UNKNOWN: any gate code passes there."""
    codes = [pieces.UNKNOWN, pieces.UNKNOWN] + CODES[2:]
    fig = features.piece_figures(raws["known"], "L", codes, T, VDD)
    assert list(fig["gate_code"]) == [3, 12, 6]


# -- pieces that must fail ------------------------------------------------------------------

@pytest.mark.parametrize("codes, message", [
    ([9, 9, 9, 3, 13, 6], r"cycle 4 of the piece shows code 12 at its gates, the piece was to have 13"),
    ([9, 9, 8, 3, 12, 6], r"cycle 2 of the piece shows code 9 at its gates, the piece was to have 8"),
    ([15 - c for c in CODES], r"cycle 0 of the piece shows code 9 at its gates, the piece was to have 6"),
    ([9, 9, 9, 12, 3, 6], r"cycle 3 of the piece shows code 3 at its gates, the piece was to have 12"),
])
def test_gate_codes_other_than_the_piece_fail(raws, codes, message):
    """One measured code off by one, one warm-up code off, every code inverted (a gate sense
    swapped), and two codes swapped."""
    with pytest.raises(RunError, match=message):
        features.piece_figures(raws["known"], "R", codes, T, VDD)


@pytest.mark.parametrize("name, message", [
    ("short_step", r"runs from 0 ns to 59.99 ns, not 0 to 60 ns"),
    ("short", r"runs from 0 ns to 59.9 ns, not 0 to 60 ns"),
    ("late_step", r"runs from 0\.01\d* ns to 60 ns, not 0 to 60 ns"),
    ("late", r"runs from 30\.\d+ ns to 60 ns, not 0 to 60 ns"),
    ("fewer", r"runs from 0 ns to 30 ns, not 0 to 60 ns"),
    ("more", r"runs from 0 ns to 70 ns, not 0 to 60 ns"),
])
@pytest.mark.parametrize("setup", ["U", "R"])
def test_trace_other_than_the_piece_fails(raws, name, message, setup):
    """The trace must run from 0 to the piece's K periods: one step short or one step late (the
    limits; ngspice saves from its first point at or after tstart, 12.8 ps here), cut short,
    the warm-up missing (saved from 30 ns, or three cycles where the piece has six), or a trace
    of seven cycles for a piece of six."""
    with pytest.raises(RunError, match=message):
        features.piece_figures(raws[name], setup, CODES, T, VDD)


def test_piece_without_its_warm_up_codes_fails(raws):
    """The measured codes alone (the warm-up's left out of the piece) against the whole trace:
    the trace holds three cycles more than the piece."""
    with pytest.raises(RunError, match=r"runs from 0 ns to 60 ns, not 0 to 30 ns"):
        features.piece_figures(raws["known"], "U", CODES[pieces.WARMUP:], T, VDD)


def test_missing_trace_fails(raws):
    with pytest.raises(RunError, match=r"no trace v\(g3\) among"):
        features.piece_figures(raws["no_g3"], "R", CODES, T, VDD)


def test_garbled_raw_fails(raws, tmp_path):
    """The known raw file cut to half its bytes, and a text file in its place."""
    data = raws["known"].read_bytes()
    half = tmp_path / "half.raw"
    half.write_bytes(data[:len(data) // 2])
    with pytest.raises(RunError, match=r"half.raw: not readable as an ngspice raw file"):
        features.piece_figures(half, "R", CODES, T, VDD)
    text = tmp_path / "text.raw"
    text.write_text("Title: not a raw file\nthis is text\n")
    with pytest.raises(RunError, match=r"text.raw: not readable as an ngspice raw file"):
        features.piece_figures(text, "R", CODES, T, VDD)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RunError, match=r"nothere.raw: no such file"):
        features.piece_figures(tmp_path / "nothere.raw", "U", CODES, T, VDD)


# -- joining pieces -------------------------------------------------------------------------

def part(first, n, header=True):
    """Figures of a piece of n cycles whose values count up from `first`."""
    values = np.arange(first, first + n, dtype=float)
    kinds = {kind: {"charge": values * 1e-12, "peak": values * 1e-3, "minimum": -values * 1e-3,
                    "time": np.column_stack([values, 2 * values])} for kind in features.KINDS}
    if header:
        kinds["v_end"] = 1.18 + values * 1e-4
        kinds["gate_code"] = values.astype(int) % 16
    return kinds


@pytest.mark.parametrize("header", [True, False])
def test_join_keeps_the_pieces_order(header):
    """Pieces of unequal values joined in either order come out in that order, every figure and
    V_end and gate codes with them."""
    a, b, c = part(0, 3, header), part(10, 2, header), part(20, 4, header)
    for order in ((a, b, c), (c, b, a)):
        joined = features.join(list(order))
        want = np.concatenate([p["raw"]["charge"] for p in order])
        for kind in features.KINDS:
            assert np.array_equal(joined[kind]["charge"], want)
            assert joined[kind]["peak"] == pytest.approx(want * 1e9, rel=1e-12, abs=0)
            assert joined[kind]["time"].shape == (9, 2)
            assert joined[kind]["time"][:, 0] == pytest.approx(want * 1e12, rel=1e-12, abs=0)
        if header:
            assert np.array_equal(joined["gate_code"], np.concatenate([p["gate_code"] for p in order]))
            assert np.array_equal(joined["v_end"], np.concatenate([p["v_end"] for p in order]))
        else:
            assert "v_end" not in joined and "gate_code" not in joined


def test_join_of_real_pieces(raws):
    """Two pieces read from raw files, joined: six cycles, the first piece's first."""
    one = features.piece_figures(raws["known"], "R", CODES, T, VDD)
    joined = features.join([one, one])
    assert joined["raw"]["charge"] == pytest.approx(CHARGE * 2, rel=1e-9, abs=0)
    assert list(joined["gate_code"]) == [3, 12, 6, 3, 12, 6]


def test_bin_averages_keep_a_narrow_spike_s_charge():
    """A 4 ps wide spike of 1 mA between two 10 ps grid points: a point sample of the waveform
    would read nothing at the grid points; the bin averages keep its 2 fC (1 mA x 4 ps / 2)."""
    t = np.array([0.0, 13e-12, 15e-12, 17e-12, 100e-12])
    i = np.array([0.0, 0.0, 1e-3, 0.0, 0.0])
    grid, x = features._grid(t, i, 100e-12, 10e-12)
    assert np.trapezoid(x, grid) == pytest.approx(2e-15, rel=1e-9)
    assert np.interp(grid, t, i).sum() == 0.0


def test_charge_at_is_exact_inside_a_segment():
    """charge_at on a ramp from 0 to 1 mA over 1 ns: 0.5 x 1 mA x (t / 1 ns)^2 x 1 ns."""
    t = np.array([0.0, 1e-9])
    i = np.array([0.0, 1e-3])
    q = features.charge_at(t, i, np.array([0.25e-9, 0.5e-9, 1e-9]))
    assert q == pytest.approx([0.5e-3 * 0.25e-9 * 0.25, 0.5e-3 * 0.5e-9 * 0.5, 0.5e-12], rel=1e-12)
