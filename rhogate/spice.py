"""SPICE netlist and ngspice figure reading"""

import math
import os
import re
import sys

# SPICE scale suffixes
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?")


# A figure line of an ngspice run, as the decks print it: name = number
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")


class NetlistError(Exception):
    """A netlist that cannot be read."""


class FigureError(Exception):
    """An ngspice log whose figure lines cannot be read."""


class RawError(Exception):
    """An ngspice raw file that cannot be read."""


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


def read_figures(text, where):
    """Every `name = number` line of an ngspice log, by name. A figure line whose value is
    not a finite number, or a name printed twice, raises FigureError naming where and the line."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value_text = match.groups()
        value = spice_number(value_text)
        if value is None or not math.isfinite(value):
            raise FigureError(f"{where}:{number}: garbled figure line {line.strip()!r}")
        if name in figures:
            raise FigureError(f"{where}:{number}: {name} printed twice")
        figures[name] = value
    return figures


def print_figures(figures, who, digits=6):
    """Print each (name, value) as `name = number`, with digits significant digits. A value that
    is not a finite number is never printed as a figure: it is named on standard error under who,
    and returned in the list of problems, which is empty when every figure was printed."""
    problems = []
    for name, value in figures:
        if math.isfinite(value):
            print(f"{name} = {value:.{digits}g}")
        else:
            problems.append(f"{name} is {value}")
            print(f"{who}: FAIL {name} is {value}", file=sys.stderr)
    return problems


def read_raw(path, traces):
    """The axis (time, or a DC sweep's source) and the named traces of a binary raw file that
    ngspice wrote, read by spicelib's RawRead with dialect "ngspice", as numpy float arrays by name,
    the axis under "axis". A missing file, a file that spicelib cannot read, a missing trace, or a
    trace of another length than the axis raises RawError naming the path. The callers judge the
    values (finite, rising) themselves, each by its own rules."""
    import numpy as np
    from spicelib import RawRead

    if not os.path.isfile(path):
        raise RawError(f"{path}: no such file")
    try:
        # the traces are named, since without traces_to_read spicelib 1.6.4 finds no axis
        raw = RawRead(str(path), traces_to_read=list(traces), dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        if not names:
            raise RawError(f"{path}: not readable as an ngspice raw file (no trace in it)")
        missing = [name for name in traces if name not in names]
        if missing:
            raise RawError(f"{path}: no trace {', '.join(missing)} among {', '.join(names)}")
        columns = {"axis": np.asarray(raw.get_axis(), dtype=float)}
        for name in traces:
            columns[name] = np.asarray(raw.get_trace(name).get_wave(), dtype=float)
    except RawError:
        raise
    except Exception as error:  # spicelib raises many kinds on a damaged file; each is a failure
        raise RawError(f"{path}: not readable as an ngspice raw file ({type(error).__name__}: {error})") from None
    for name, values in columns.items():
        if len(values) != len(columns["axis"]):
            raise RawError(f"{path}: {name} has {len(values)} points, the axis {len(columns['axis'])}")
    return columns
