"""Pieces of the study's long transients (architecture, section 12, Budget): ngspice stopped near
10 us with "timestep too small" in the probe, so a set-up's cycles run as pieces of at most
PIECE cycles, each led by WARMUP cycles that hold the previous cycle's data and code.

A piece of cycles n0 .. n1 - 1 of the designed sequence is K = WARMUP + (n1 - n0) cycles:
warm-up cycles 0 .. WARMUP - 1 hold the data word x_{n0} (the word that cycle n0 - 1 left)
and the code c_{n0 - 1} (cycle n0's previous code; the sequence is closed, so cycle 0's is
the last code); cycle WARMUP + j is the designed cycle n0 + j, from x_{n0 + j} to
x_{n0 + j + 1} at code c_{n0 + j}. In L the LFSR loads c_{n0 - 1} at the first warm-up edge,
so its code register shows it in the last warm-up cycle (rhogate.sca.decks); the first two
warm-up codes of L are the code register's start, 0.
"""

import numpy as np

WARMUP = 3      # cycles; the decap settles in about 0.6 ns (tau = R C), the filter in 0.8 ns
PIECE = 90      # measured cycles a piece at most: 0.93 us of transient at 100 MHz
UNKNOWN = -1    # a warm-up code of L that the study does not judge


def spans(n_cycles, piece=PIECE):
    """(n0, n1) of each piece, in order, covering 0 .. n_cycles - 1."""
    if n_cycles < 1 or piece < 1:
        raise ValueError("a set-up needs at least one cycle and a piece at least one")
    return [(n0, min(n0 + piece, n_cycles)) for n0 in range(0, n_cycles, piece)]


def lfsr_codes(n_cycles, seed=1):
    """The LFSR's code of each cycle from its reset seed: cycle n has state n of the model
    (rhogate.model.lfsr), 1, 2, 4, 9, ... at WIDTH 4."""
    from rhogate.model import lfsr as model
    return np.array(model.sequence(seed, n_cycles, model.read_lfsr()))


def stimulus(setup, words, codes, n0, n1):
    """words (K) and codes (K) of the piece of cycles n0 .. n1 - 1, and L's seed.
    `codes` is the set-up's code of every designed cycle (closed: cycle 0's previous code is
    codes[-1]); for U any codes (the deck has no header)."""
    n = len(codes)
    if not 0 <= n0 < n1 <= n or len(words) != n + 1:
        raise ValueError(f"piece {n0}..{n1} outside a sequence of {n} cycles")
    prev = int(codes[n0 - 1])      # closed sequence: n0 = 0 takes the last code
    w = [int(words[n0])] * WARMUP + [int(x) for x in words[n0 + 1:n1 + 1]]
    c = [prev] * WARMUP + [int(x) for x in codes[n0:n1]]
    seed = None
    if setup == "L":
        seed = prev
        c[:WARMUP - 1] = [UNKNOWN] * (WARMUP - 1)
    return w, c, seed
