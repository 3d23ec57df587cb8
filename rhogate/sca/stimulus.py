"""The designed stimulus of the transistor-level leakage study (architecture, section 12;
design review, round 3, R3): one data sequence for every set-up, and the codes of the
randomized set-up R.

A cycle's data transition x_prev -> x of the 8 load inverters falls in a cell (r, f):
r = HW(x_prev & ~x), the inputs that fall (the outputs that rise and draw their charge from
VDD, the leak the load really has), and f = HW(~x_prev & x), the inputs that rise. The 45
cells (r + f <= 8) carry both leaks of the study: the rising count r and the specification's
HW(x xor x_prev) = r + f. Under uniform independent data a cell has the multinomial
probability 8! / (r! f! s!) (1/4)^r (1/4)^f (1/2)^s, s = 8 - r - f; the SNR code weights
the cells by it, so the sequence needs every cell, not cells in proportion.

The design, for CODES = 16 codes:
- codes: CODES x 45 = 720 cycles; two Euler circuits of the complete code graph (every ordered
  pair of codes, the pair (c, c) included, once each) and one of its 13-regular circulant part
  (the shifts 0..12), joined at code 0: each code 45 times, every ordered pair of consecutive
  codes 2 or 3 times, the sequence closed (the last code leads to the first);
- data: each cell meets each code exactly once (so each class of either leak meets every code
  equally often); the cell of cycle n is drawn from the cells not yet given the code of cycle n
  and possible from the popcount of x_prev, the cells with the narrowest popcount range first,
  ties by the seed; a search bounded by a count of steps, seeds tried in order from SEED;
- words: the bits that fall or rise in a cycle are chosen by the seed among the ones or zeros of
  x_prev.

Everything is fixed by the seeds; `python3 -m rhogate.sca.stimulus` prints the design's counts.
"""

import sys
from math import factorial

import numpy as np

BITS = 8            # load inverters, one a data bit
CODES = 16          # codes of rhogate_k4 (k = 4)
SEED = 1            # first seed of the design's search
SEARCH_STEPS = 2_000_000   # steps of the cell search for one seed
SEARCH_SEEDS = 20          # seeds tried before the design gives up
WORD_SEED = 7              # the choice of bits inside each cycle's popcounts

CELLS = tuple((r, f) for r in range(BITS + 1) for f in range(BITS + 1 - r))


class StimulusError(Exception):
    """A design that cannot be built or that breaks its own balance."""


def cell_prob(bits=BITS):
    """Probability of each cell (r, f) of CELLS under uniform independent 8-bit data."""
    probs = []
    for r, f in CELLS:
        s = bits - r - f
        ways = factorial(bits) // (factorial(r) * factorial(f) * factorial(s))
        probs.append(ways * 0.25 ** r * 0.25 ** f * 0.5 ** s)
    return np.array(probs)


def cell_class(leak):
    """Class of each cell for a leak: "rising" (r) or "hd" (HW(x xor x_prev) = r + f)."""
    if leak == "rising":
        return np.array([r for r, f in CELLS])
    if leak == "hd":
        return np.array([r + f for r, f in CELLS])
    raise StimulusError(f"unknown leak {leak!r}: rising or hd")


def _euler_circuit(successors, start, rng):
    """Hierholzer's circuit through every edge of a graph given as successor lists."""
    adj = {u: list(v) for u, v in successors.items()}
    for u in adj:
        rng.shuffle(adj[u])
    stack, path = [start], []
    while stack:
        u = stack[-1]
        if adj[u]:
            stack.append(adj[u].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def code_sequence(rng, codes=CODES, cells=len(CELLS)):
    """Codes of the cycles: each code `cells` times, every ordered pair 2 or 3 times, closed."""
    full, rest = divmod(cells, codes)
    parts = []
    for _ in range(full):
        parts.append({u: [(u + s) % codes for s in range(codes)] for u in range(codes)})
    if rest:
        parts.append({u: [(u + s) % codes for s in range(rest)] for u in range(codes)})
    seq = []
    for succ in parts:
        circuit = _euler_circuit(succ, 0, rng)
        seq.extend(circuit[:-1])
    return np.array(seq)


def _assign(codes, bags, item_rf, rng, steps):
    """One item a cycle, chained through the popcount of the data: cycle n takes an item of
    bags[codes[n]] (each item once) whose (r, f) the popcount of x_prev allows, the items with
    the narrowest popcount range first, ties by the seed; a depth-first search with an explicit
    stack, bounded by `steps` choices. None when the bound is reached or no order exists."""
    bags = {c: list(items) for c, items in bags.items()}
    span = [BITS - r - f for r, f in item_rf]      # popcounts an item can start from, minus 1
    chosen = [0] * len(codes)
    count = 0
    popcount = BITS // 2
    frames = []          # per cycle: the candidates left and the popcount it started from
    n = 0
    while n < len(codes):
        if len(frames) == n:
            bag = bags[codes[n]]
            cand = [i for i in bag
                    if item_rf[i][0] <= popcount and item_rf[i][1] <= BITS - popcount]
            keys = rng.random(len(cand))
            order = sorted(range(len(cand)), key=lambda j: (span[cand[j]], keys[j]))
            frames.append(([cand[j] for j in order][::-1], popcount))
        todo, p0 = frames[n]
        if not todo:
            frames.pop()
            n -= 1
            if n < 0:
                return None
            bags[codes[n]].append(chosen[n])     # undo cycle n's choice
            popcount = frames[n][1]
            continue
        count += 1
        if count > steps:
            return None
        item = todo.pop()
        bags[codes[n]].remove(item)
        chosen[n] = item
        r, f = item_rf[item]
        popcount = p0 - r + f
        n += 1
    return np.array(chosen)


def _assign_cells(codes, rng, steps):
    """Every cell once with each code (bags of all 45 cells a code)."""
    return _assign(codes, {c: range(len(CELLS)) for c in range(CODES)}, CELLS, rng, steps)


def _words(cells, rng, start_popcount=BITS // 2, item_rf=CELLS):
    """Data words x_0 .. x_N: cycle n goes from x_n to x_{n+1} with its item's r and f."""
    x = (1 << start_popcount) - 1
    words = [x]
    for c in cells:
        r, f = item_rf[c]
        ones = [b for b in range(BITS) if x >> b & 1]
        zeros = [b for b in range(BITS) if not x >> b & 1]
        fall = rng.choice(ones, size=r, replace=False) if r else []
        rise = rng.choice(zeros, size=f, replace=False) if f else []
        for b in fall:
            x &= ~(1 << int(b))
        for b in rise:
            x |= 1 << int(b)
        words.append(x)
    return np.array(words)


def design(seed=SEED):
    """The designed sequence: a dict of cells, codes, prev_codes (closed: cycle 0's previous
    code is the last), words (N + 1 data words), the seed that built it and its search steps."""
    for s in range(seed, seed + SEARCH_SEEDS):
        rng = np.random.default_rng(s)
        codes = code_sequence(rng)
        cells = _assign_cells(codes, rng, SEARCH_STEPS)
        if cells is not None:
            break
    else:
        raise StimulusError(f"no design within {SEARCH_STEPS} steps for seeds {seed} to {s}")
    words = _words(cells, np.random.default_rng(WORD_SEED))
    d = {"cells": cells, "codes": codes, "prev_codes": np.roll(codes, 1), "words": words,
         "seed": s}
    check(d)
    return d


def chain(seed=SEED):
    """The decomposition's data chain: every cell once, in 45 cycles at one code (one simulated
    cycle per cell and code, architecture section 12): a dict of cells and words (46)."""
    for s in range(seed, seed + SEARCH_SEEDS):
        rng = np.random.default_rng(s)
        cells = _assign_cells(np.zeros(len(CELLS), int), rng, SEARCH_STEPS)
        if cells is not None:
            break
    else:
        raise StimulusError(f"no chain within {SEARCH_STEPS} steps for seeds {seed} to {s}")
    words = _words(cells, np.random.default_rng(WORD_SEED))
    if sorted(cells) != list(range(len(CELLS))):
        raise StimulusError("the chain does not hold every cell once")
    return {"cells": cells, "words": words, "seed": s}


SHORT_CODES = 4     # codes a cell meets in CI's short form


def _short_codes(rng, per_cell):
    """Each cell's `per_cell` distinct codes, dealt from a shuffled pool of every code 12 times:
    each code 10 to 12 times in all (the 12 codes left in the pool need not be distinct:
    at SEED, codes 3, 4, 6 and 14 are dealt 10 times), and no code a function of the cell
    beyond chance."""
    for _ in range(SEARCH_SEEDS):
        pool = list(rng.permutation(np.repeat(np.arange(CODES), 12)))
        out = []
        for c in range(len(CELLS)):
            mine = []
            for code in list(pool):
                if code not in mine:
                    mine.append(code)
                    pool.remove(code)
                if len(mine) == per_cell:
                    break
            out.append(mine)
        if all(len(m) == per_cell for m in out):
            return out
    raise StimulusError("no deal of distinct codes to the cells")


def short_design(seed=SEED, per_cell=SHORT_CODES):
    """CI's short form (architecture, section 12, Budget): each of the 45 cells meets
    `per_cell` = 4 distinct codes, 180 cycles. The codes are dealt to the cells from a shuffled
    pool (every code 10 to 12 times in all), so that the cells of a class meet the codes about
    equally and no code is tied to a cell (attacker (e) fits code terms beside the cells); the
    cycles are ordered by the popcount search of the full design over the 180 (cell, code)
    items, so code pairs fall as the order falls (not balanced: the full form balances them).
    Equal counts of every cell keep the totals of rising and falling inputs equal, as a closed
    data sequence must: a design with equal counts of each rising class r cannot close (its
    rising total, 16 x 36, would exceed its falling total). A dict as design() gives."""
    dealt = _short_codes(np.random.default_rng(seed), per_cell)
    items = [(c, int(code)) for c in range(len(CELLS)) for code in dealt[c]]
    item_rf = [CELLS[c] for c, code in items]
    order = None
    for s in range(seed, seed + SEARCH_SEEDS):
        rng = np.random.default_rng(s)
        order = _assign(np.zeros(len(items), int), {0: range(len(items))}, item_rf, rng,
                        SEARCH_STEPS)
        if order is not None:
            break
    if order is None:
        raise StimulusError(f"no short design within {SEARCH_STEPS} steps for seeds {seed} to {s}")
    cells = np.array([items[i][0] for i in order])
    codes = np.array([items[i][1] for i in order])
    words = _words(cells, np.random.default_rng(WORD_SEED))
    d = {"cells": cells, "codes": codes, "prev_codes": np.roll(codes, 1), "words": words,
         "seed": s}
    check(d, per_cell=per_cell)
    return d


def popcount(v):
    return bin(int(v)).count("1")


def check(d, per_cell=CODES):
    """The design's own balance; a StimulusError on any break of it. The full design
    (per_cell = 16): each cell meets each code once and every ordered code pair occurs; the
    short form: each cell meets per_cell distinct codes once each."""
    cells, codes, prev, words = d["cells"], d["codes"], d["prev_codes"], d["words"]
    n = len(cells)
    if len(codes) != n or len(prev) != n or len(words) != n + 1:
        raise StimulusError("lengths of cells, codes, previous codes and words disagree")
    wrong = np.flatnonzero(np.asarray(prev) != np.roll(codes, 1))
    if len(wrong):
        i = wrong[0]
        raise StimulusError(f"cycle {i}: previous code {prev[i]}, but cycle {(i - 1) % n} has "
                            f"code {codes[i - 1]} (the sequence is closed)")
    for i in range(n):
        a, b = int(words[i]), int(words[i + 1])
        r, f = popcount(a & ~b & 0xFF), popcount(~a & b & 0xFF)
        if (r, f) != CELLS[cells[i]]:
            raise StimulusError(f"cycle {i}: words {a:08b} -> {b:08b} are cell {(r, f)}, "
                                f"the design says {CELLS[cells[i]]}")
    table = np.zeros((len(CELLS), CODES), int)
    np.add.at(table, (cells, codes), 1)
    if table.max() != 1 or not np.all(table.sum(axis=1) == per_cell):
        raise StimulusError(f"cells meet codes 0 to {table.max()} times, not each of "
                            f"{per_cell} codes once")
    pairs = np.zeros((CODES, CODES), int)
    np.add.at(pairs, (prev, codes), 1)
    if per_cell == CODES and pairs.min() < 1:
        raise StimulusError(f"{int((pairs == 0).sum())} ordered code pairs never occur")
    return table, pairs


def main(argv):
    d = design()
    table, pairs = check(d)
    print(f"design_seed = {d['seed']}")
    print(f"cycles = {len(d['cells'])}")
    print(f"cells = {len(CELLS)}")
    print(f"cell_code_meetings = {table.min()}")
    print(f"code_pair_min = {pairs.min()}")
    print(f"code_pair_max = {pairs.max()}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
