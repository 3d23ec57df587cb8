"""Behavioural model of the LFSR rg_lfsr and its sweep: period, per-bit balance and the
histogram of the code stream (architecture, section 5).

WIDTH and TAPS are read from the RTL's two parameter lines, the one source of truth. The
recurrence is the RTL's: fb = XOR of the state bits set in TAPS; the state shifts toward the
MSB and fb enters bit 0. The code register takes the state at every clock, so the code stream
after loading a seed is the state sequence from that seed, one clock later.

    python3 -m rhogate.model.lfsr [RTL]          the sweep from seed 0...01, as name = number
    python3 -m rhogate.model.lfsr --width [RTL]  WIDTH alone, for make lfsr-check
"""

import os
import re
import sys
from collections import namedtuple

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL = os.path.join(ROOT, "rtl", "rg_lfsr.v")
MODULE = "rg_lfsr"

# The two parameter lines, one a line, as the RTL writes them: a decimal WIDTH and a sized
# binary TAPS mask, each with an optional trailing comma and comment
WIDTH_LINE = re.compile(r"parameter\s+WIDTH\s*=\s*(\d+)\s*,?")
TAPS_LINE = re.compile(r"parameter\s+\[\s*WIDTH\s*-\s*1\s*:\s*0\s*\]\s+TAPS\s*=\s*(\d+)'[bB]([01_]+)\s*,?")
PARAMETER_NAME = re.compile(r"\bparameter\b\s*(?:\[[^\]]*\]\s*)?(\w*)")
WIDTH_RANGE = (2, 30)   # widths the Icarus bench runs: its counts are 32-bit integers

Lfsr = namedtuple("Lfsr", "width taps source")


class LfsrError(Exception):
    """An RTL file, a mask or a seed the model cannot take."""


def read_lfsr(path=RTL):
    """WIDTH and TAPS from the RTL's parameter lines. A missing file or module, a missing,
    repeated or garbled parameter line, or a value out of range raises LfsrError."""
    if not os.path.isfile(path):
        raise LfsrError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not any(re.match(rf"\s*module\s+{MODULE}\b", line) for line in lines):
        raise LfsrError(f"{path}: no module {MODULE}")
    found = {}
    for number, line in enumerate(lines, 1):
        code = line.split("//")[0].strip()
        match = PARAMETER_NAME.search(code)
        if not match:
            continue
        name = match.group(1)
        pattern = {"WIDTH": WIDTH_LINE, "TAPS": TAPS_LINE}.get(name)
        if pattern is None:
            raise LfsrError(f"{path}:{number}: garbled parameter line {line.strip()!r}: "
                            f"{MODULE} has the parameters WIDTH and TAPS only, one a line")
        value = pattern.fullmatch(code)
        if not value:
            raise LfsrError(f"{path}:{number}: garbled parameter line for {name}: {line.strip()!r}; "
                            f"expected e.g. 'parameter WIDTH = 4,' or "
                            f"'parameter [WIDTH-1:0] TAPS = 4'b1100'")
        if name in found:
            raise LfsrError(f"{path}:{number}: parameter {name} given twice")
        found[name] = (number, value.groups())
    for name in ("WIDTH", "TAPS"):
        if name not in found:
            raise LfsrError(f"{path}: no parameter line for {name}")
    width = int(found["WIDTH"][1][0])
    if not WIDTH_RANGE[0] <= width <= WIDTH_RANGE[1]:
        raise LfsrError(f"{path}:{found['WIDTH'][0]}: WIDTH {width} is outside "
                        f"{WIDTH_RANGE[0]} to {WIDTH_RANGE[1]}")
    number, (size, digits) = found["TAPS"]
    digits = digits.replace("_", "")
    if int(size) != width or len(digits) != width:
        raise LfsrError(f"{path}:{number}: TAPS {size}'b{digits} is not {width} bits wide, as WIDTH is")
    taps = int(digits, 2)
    if taps == 0:
        raise LfsrError(f"{path}:{number}: TAPS has no tap")
    return Lfsr(width, taps, path)


def mask_text(lfsr):
    """The TAPS mask as the RTL writes it, e.g. 4'b1100."""
    return f"{lfsr.width}'b{lfsr.taps:0{lfsr.width}b}"


def tap_numbers(lfsr):
    """The taps, highest first: bit t-1 of the mask set for tap t."""
    return [bit + 1 for bit in reversed(range(lfsr.width)) if lfsr.taps >> bit & 1]


def check_state(state, lfsr):
    """A state the LFSR can hold: nonzero and no wider than WIDTH."""
    if not isinstance(state, int) or isinstance(state, bool):
        raise LfsrError(f"state {state!r} is not an integer")
    if state == 0:
        raise LfsrError("state 0 is the all-zero state, which an LFSR never leaves; "
                        "the RTL loads 0...01 in place of an all-zero seed")
    if not 0 < state < 1 << lfsr.width:
        raise LfsrError(f"state {state} does not fit in WIDTH {lfsr.width} bits")


def step(state, lfsr=None):
    """The state after one clock: fb = XOR of the tapped bits, shifted in at bit 0."""
    lfsr = lfsr or read_lfsr()
    check_state(state, lfsr)
    fb = bin(state & lfsr.taps).count("1") & 1
    return (state << 1 | fb) & ((1 << lfsr.width) - 1)


def sequence(seed, n, lfsr=None):
    """n states from the seed, the seed first: the code stream after loading the seed."""
    lfsr = lfsr or read_lfsr()
    if not isinstance(n, int) or n < 0:
        raise LfsrError(f"{n!r} states asked for: a count of 0 or more")
    check_state(seed, lfsr)
    states = [seed]
    while len(states) < n:
        states.append(step(states[-1], lfsr))
    return states[:n]


def period(seed, lfsr):
    """Clocks until the seed is back, searched for at most 2^WIDTH + 1 clocks (review L2);
    None when it has not come back by then. A state reaching zero stays there."""
    state = seed
    check_state(seed, lfsr)
    for clocks in range(1, (1 << lfsr.width) + 2):
        state = step(state, lfsr) if state else 0
        if state == seed:
            return clocks
    return None


def bit_ones(codes, width):
    """How many of the codes have each bit set, bit 0 first."""
    return [sum(code >> bit & 1 for code in codes) for bit in range(width)]


def histogram(codes, width):
    """How often each code 0 .. 2^WIDTH - 1 occurs."""
    counts = [0] * (1 << width)
    for code in codes:
        counts[code] += 1
    return counts


def balance_problems(codes, width):
    """A FAIL balance line for each bit that is not 1 in exactly 2^(WIDTH-1) of the codes."""
    half = 1 << (width - 1)
    return [f"FAIL balance: code bit {bit} is 1 in {ones} of {len(codes)} states, not {half}"
            for bit, ones in enumerate(bit_ones(codes, width)) if ones != half]


def sweep(lfsr, seed=1):
    """The code stream from the seed over one period: period in clocks (None when the seed
    does not come back within 2^WIDTH + 1 clocks), per-bit ones, the histogram, and the
    problems, a FAIL line each; a maximal LFSR has period 2^WIDTH - 1 and no problem."""
    full = (1 << lfsr.width) - 1
    clocks = period(seed, lfsr)
    result = {"period": clocks, "codes": [], "ones": None, "histogram": None, "problems": []}
    if clocks is None:
        result["problems"].append(f"FAIL period: the seed {seed:0{lfsr.width}b} has not come back "
                                  f"within {full + 2} clocks (2^{lfsr.width} + 1); a maximal LFSR "
                                  f"takes {full}")
        return result
    codes = sequence(seed, clocks, lfsr)
    result.update(codes=codes, ones=bit_ones(codes, lfsr.width), histogram=histogram(codes, lfsr.width))
    if clocks != full:
        result["problems"].append(f"FAIL period: the seed {seed:0{lfsr.width}b} came back after "
                                  f"{clocks} clocks; a maximal LFSR takes {full}")
    else:
        result["problems"] += balance_problems(codes, lfsr.width)
    return result


def report(lfsr, seed=1):
    """The sweep as lines: name = number figures, what they mean, and FAIL lines."""
    result = sweep(lfsr, seed)
    lines = [f"rg_lfsr model: WIDTH {lfsr.width}, TAPS {mask_text(lfsr)} "
             f"(taps {', '.join(map(str, tap_numbers(lfsr)))}), seed {seed:0{lfsr.width}b}"]
    if result["period"] is not None:
        lines.append(f"period_clocks = {result['period']}")
        lines += [f"bit{bit}_ones = {ones}" for bit, ones in enumerate(result["ones"])]
        digits = len(str((1 << lfsr.width) - 1))
        lines += [f"code_{code:0{digits}d}_count = {count}" for code, count in enumerate(result["histogram"])]
        if result["histogram"][0] == 0:
            lines.append(f"code 0 never occurs in the sequence: the lowest code is {min(result['codes'])}")
        else:
            result["problems"].append("FAIL code 0 occurs in the sequence")
    lines += result["problems"]
    return lines, result["problems"]


def main(argv):
    args = argv[1:]
    try:
        if args[:1] == ["--width"]:
            if len(args) > 2:
                raise LfsrError("usage: python3 -m rhogate.model.lfsr --width [RTL]")
            print(read_lfsr(*args[1:]).width)
            return 0
        if len(args) > 1 or any(arg.startswith("-") for arg in args):
            raise LfsrError("usage: python3 -m rhogate.model.lfsr [--width] [RTL]")
        lines, problems = report(read_lfsr(*args))
    except LfsrError as error:
        print(f"rg_lfsr model: FAIL {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
