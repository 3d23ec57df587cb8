"""SPICE netlist reading"""

import os
import re

# SPICE scale suffixes
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?")


class NetlistError(Exception):
    """A netlist that cannot be read."""


def spice_number(text):
    """A SPICE number such as 1u, 0.13u, 1e15 or 1meg, or None when it is not one."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def statements(path):
    """Lines of a SPICE file with their numbers, comments and blank lines dropped and
    continuation lines joined."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    found = []
    for number, line in enumerate(lines, 1):
        text = line.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            found[-1][1] += " " + text[1:]
            continue
        found.append([number, text])
    return found
