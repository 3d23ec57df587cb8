"""Pieces of the study's long transients, rhogate/sca/pieces.py (architecture, section 12,
Budget): the spans cover every cycle once, the warm-up rule (WARMUP cycles that hold x_{n0} and
c_{n0 - 1}, cycle 0's previous code the last), L's seed and its UNKNOWN warm-up codes, the
LFSR's stream from its reset seed, and pieces outside the sequence.

Sequences are made here; the LFSR's stream is read from rtl/rg_lfsr.v by rhogate.model.lfsr.
"""

import numpy as np
import pytest

from rhogate.sca import pieces
from rhogate.sca.pieces import PIECE, UNKNOWN, WARMUP

# The LFSR's first codes from its reset seed 1 (WIDTH 4, taps 4 and 3: the state shifts toward
# the MSB and bit 0 takes q3 xor q2): 0001, 0010, 0100, 1001, 0011, 0110, 1101, 1010, 0101,
# 1011, 0111, 1111, 1110, 1100, 1000, then 0001 again
LFSR_PERIOD = [1, 2, 4, 9, 3, 6, 13, 10, 5, 11, 7, 15, 14, 12, 8]


def sequence(n):
    """Words 100, 101, ... (n + 1 of them) and codes 0, 1, 2, ... mod 16: every value tells
    its cycle."""
    return np.arange(100, 100 + n + 1), np.arange(n) % 16


# -- spans ----------------------------------------------------------------------------------

@pytest.mark.parametrize("n, piece, count", [(720, PIECE, 8), (180, PIECE, 2), (181, PIECE, 3),
                                             (179, PIECE, 2), (45, PIECE, 1), (1, PIECE, 1),
                                             (7, 1, 7)])
def test_spans_cover_every_cycle_once(n, piece, count):
    """Every cycle in exactly one piece, in order, none longer than `piece`; 181 cycles, one
    past two whole pieces, take a third piece of one cycle."""
    spans = pieces.spans(n, piece)
    assert len(spans) == count
    covered = [c for n0, n1 in spans for c in range(n0, n1)]
    assert covered == list(range(n))
    assert all(0 < n1 - n0 <= piece for n0, n1 in spans)


@pytest.mark.parametrize("n, piece", [(0, PIECE), (-3, PIECE), (10, 0)])
def test_spans_refuse_nothing_to_cut(n, piece):
    with pytest.raises(ValueError, match=r"at least one cycle"):
        pieces.spans(n, piece)


# -- the warm-up rule -----------------------------------------------------------------------

@pytest.mark.parametrize("setup", ["U", "F", "R"])
def test_warm_up_holds_the_previous_word_and_code(setup):
    """Piece of cycles 90 .. 179 of 300: WARMUP cycles at word x_90 (the word cycle 89 left)
    and code c_89; then cycle WARMUP + j holds x_{91 + j} (designed cycle 90 + j goes from
    x_{90 + j} to x_{91 + j}) at code c_{90 + j}."""
    words, codes = sequence(300)
    w, c, seed = pieces.stimulus(setup, words, codes, 90, 180)
    assert len(w) == len(c) == WARMUP + 90
    assert w[:WARMUP] == [190] * WARMUP
    assert c[:WARMUP] == [89 % 16] * WARMUP
    assert w[WARMUP:] == list(range(191, 281))
    assert c[WARMUP:] == [n % 16 for n in range(90, 180)]
    assert seed is None


def test_first_piece_takes_the_last_code():
    """The sequence is closed: cycle 0's previous code is the last one, c_299 = 299 mod 16 = 11,
    not c_0 (0) or c_1 (1)."""
    words, codes = sequence(300)
    w, c, _ = pieces.stimulus("R", words, codes, 0, 90)
    assert c[:WARMUP] == [11] * WARMUP
    assert w[:WARMUP] == [100] * WARMUP
    assert w[WARMUP] == 101 and c[WARMUP] == 0


def test_last_piece_ends_on_the_last_word():
    words, codes = sequence(181)
    w, c, _ = pieces.stimulus("R", words, codes, 180, 181)
    assert w == [280] * WARMUP + [281]
    assert c == [179 % 16] * WARMUP + [180 % 16]


def test_l_seed_and_unknown_warm_up():
    """L loads c_{n0 - 1} as its seed; its first WARMUP - 1 codes are the code register's start,
    UNKNOWN, and the last warm-up cycle shows the seed."""
    codes = pieces.lfsr_codes(45)
    words = np.arange(46)
    w, c, seed = pieces.stimulus("L", words, codes, 30, 45)
    assert seed == codes[29] == LFSR_PERIOD[29 % 15]
    assert c[:WARMUP - 1] == [UNKNOWN] * (WARMUP - 1)
    assert c[WARMUP - 1] == seed
    assert c[WARMUP:] == list(codes[30:45])
    w0, c0, seed0 = pieces.stimulus("L", words, codes, 0, 15)
    assert seed0 == codes[-1] == 8       # closed: the state before 1 in the period
    assert c0[WARMUP:WARMUP + 3] == [1, 2, 4]


# -- the LFSR's stream ----------------------------------------------------------------------

def test_lfsr_codes_from_the_reset_seed():
    """1, 2, 4, 9, 3 first; the 15 codes of the period above, each once, 0 never; period 15."""
    codes = pieces.lfsr_codes(46)
    assert list(codes[:5]) == [1, 2, 4, 9, 3]
    assert list(codes[:15]) == LFSR_PERIOD
    assert sorted(codes[:15]) == list(range(1, 16))
    assert np.array_equal(codes[15:30], codes[:15]) and np.array_equal(codes[30:45], codes[:15])
    assert all(not np.array_equal(codes[p:p + 15], codes[:15]) for p in range(1, 15))


def test_lfsr_codes_from_another_seed():
    codes = pieces.lfsr_codes(4, seed=9)
    assert list(codes) == [9, 3, 6, 13]


# -- pieces outside the sequence ------------------------------------------------------------

@pytest.mark.parametrize("n0, n1", [(-1, 10), (10, 10), (20, 10), (0, 301), (300, 301)])
def test_piece_outside_the_sequence_fails(n0, n1):
    words, codes = sequence(300)
    with pytest.raises(ValueError, match=rf"piece {n0}..{n1} outside a sequence of 300 cycles"):
        pieces.stimulus("R", words, codes, n0, n1)


def test_words_of_another_length_fail():
    """A sequence of N cycles has N + 1 words; N words (the last one missing) fail."""
    words, codes = sequence(300)
    with pytest.raises(ValueError, match=r"outside a sequence of 300 cycles"):
        pieces.stimulus("R", words[:-1], codes, 0, 90)
