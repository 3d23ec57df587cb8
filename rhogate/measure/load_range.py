"""Load range of rhogate_k4: the DC load at which the rail drop reaches the rail_drop limit

The load_range bench (benches/load_range.sp) sweeps a DC sink from VVDD to VSS at code 0 and at
code 15 and writes each sweep to a binary raw file in the run's folder, load_range_c00.raw and
load_range_c15.raw, with the sweep (the sink current, i(i-sweep)), v(vdd) and v(vvdd). For each
code this script reads the file with spicelib's RawRead (dialect "ngspice"), takes the drop
VDD - VVDD against the load, and interpolates it with scipy's PCHIP interpolant (monotone
between the samples wherever the samples are). It prints:

- i_limit_cNN_ma: the load in mA at which the drop reaches the specification's rail_drop limit
  (its max, read from the locked limits, 100 mV), the root of drop(I) - limit by brentq;
- vdrop_2ma_cNN_mv: the drop in mV at a 2 mA load.

It fails (exit 1, "load_range: FAIL ..." on standard error, no figure of that code printed) on
a missing or garbled raw file, a trace that is missing or holds a value that is not finite, a
sweep whose load does not rise from point to point, a drop that does not rise with the load
(not monotone), a sweep that never reaches the limit or starts at or past it, a 2 mA load
outside the sweep, and on a figure that is not a finite number. Run as the bench's post script,
in the project's root with SIGNOFF_DIR set to the run's folder, or with the folder as argument.
"""

import os
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from rhogate.spice import RawError, print_figures, read_raw as ngspice_raw

ROOT = Path(__file__).resolve().parents[2]
LIMITS = "signoff/rhogate.limits.toml"
LIMIT_ROW = "rail_drop"          # the row whose max sets the load range
LIMIT_UNIT = "mV"

CODES = (0, 15)
RAW = "load_range_c{code:02d}.raw"
SWEEP = "i(i-sweep)"             # ngspice's name for the swept current source in a DC sweep
VDD = "v(vdd)"
VVDD = "v(vvdd)"
LOAD_POINT_A = 2e-3              # the drop at this load: vdrop_2ma_cNN_mv
MIN_POINTS = 4                   # fewer samples make no interpolant worth a figure
DIGITS = 10


class LoadRangeError(Exception):
    """A sweep or a limit from which the load range cannot be measured."""


def drop_limit_v(path=ROOT / LIMITS):
    """The rail_drop row's max of the locked specification, in V."""
    try:
        with open(path, "rb") as handle:
            specification = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LoadRangeError(f"{path}: cannot read the specification ({error})") from None
    rows = [row for row in specification.get("spec", []) if row.get("name") == LIMIT_ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise LoadRangeError(f"{path}: no one row {LIMIT_ROW} with a max")
    if rows[0].get("unit") != LIMIT_UNIT:
        raise LoadRangeError(f"{path}: row {LIMIT_ROW} is in {rows[0].get('unit')!r}, not {LIMIT_UNIT}")
    return rows[0]["max"] / 1000


def read_sweep(path):
    """Load in A and drop VDD - VVDD in V of one sweep's raw file, as numpy arrays. The file must be
    there and readable as an ngspice raw file, with the sweep, v(vdd) and v(vvdd) of equal length,
    at least MIN_POINTS points, every value finite, and the load rising from point to point."""
    try:
        columns = ngspice_raw(path, (SWEEP, VDD, VVDD))
    except RawError as error:
        raise LoadRangeError(str(error)) from None
    load, vdd, vvdd = (columns[name] for name in (SWEEP, VDD, VVDD))
    if len(load) < MIN_POINTS:
        raise LoadRangeError(f"{path}: {len(load)} points, fewer than {MIN_POINTS}")
    for name, values in ((SWEEP, load), (VDD, vdd), (VVDD, vvdd)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise LoadRangeError(f"{path}: {name} is not finite at point {bad[0]} ({values[bad[0]]!r})")
    falls = np.flatnonzero(np.diff(load) <= 0)
    if falls.size:
        point = falls[0]
        raise LoadRangeError(f"{path}: the load does not rise from point {point} to {point + 1} "
                             f"({load[point]!r} A then {load[point + 1]!r} A)")
    return load, vdd - vvdd


def rising(load, drop, where):
    """Fails unless the drop rises with the load at every step of the sweep (monotone)."""
    flat = np.flatnonzero(np.diff(drop) <= 0)
    if flat.size:
        point = flat[0]
        raise LoadRangeError(f"{where}: the drop does not rise with the load (not monotone): "
                             f"{1000 * drop[point]:.9g} mV at {1000 * load[point]:.9g} mA, then "
                             f"{1000 * drop[point + 1]:.9g} mV at {1000 * load[point + 1]:.9g} mA")


def load_at(load, drop, level, where):
    """The load in A at which the drop reaches level (V): the root of the interpolant less level."""
    if drop[-1] < level:
        raise LoadRangeError(f"{where}: the sweep never reaches {1000 * level:g} mV: the drop is "
                             f"{1000 * drop[-1]:.9g} mV at its last load, {1000 * load[-1]:.9g} mA")
    if drop[0] >= level:
        raise LoadRangeError(f"{where}: the drop is {1000 * drop[0]:.9g} mV at the sweep's first load, "
                             f"{1000 * load[0]:.9g} mA, already at or past {1000 * level:g} mV")
    curve = PchipInterpolator(load, drop)
    if drop[-1] == level:
        return float(load[-1])
    return brentq(lambda current: float(curve(current)) - level, load[0], load[-1], xtol=1e-15, rtol=1e-12)


def drop_at(load, drop, current, where):
    """The drop in V at the load current (A), from the interpolant."""
    if not load[0] <= current <= load[-1]:
        raise LoadRangeError(f"{where}: a load of {1000 * current:g} mA lies outside the sweep, "
                             f"{1000 * load[0]:.9g} to {1000 * load[-1]:.9g} mA")
    return float(PchipInterpolator(load, drop)(current))


def code_figures(path, code, level):
    """The two figures of one code's sweep, as (name, value) in mA and mV."""
    load, drop = read_sweep(path)
    rising(load, drop, path)
    return [(f"i_limit_c{code:02d}_ma", 1000 * load_at(load, drop, level, path)),
            (f"vdrop_{1000 * LOAD_POINT_A:g}ma_c{code:02d}_mv", 1000 * drop_at(load, drop, LOAD_POINT_A, path))]


def measure(folder, limits=ROOT / LIMITS):
    """The figures of every code whose sweep can be measured, in print order, and the FAIL lines
    of those that cannot."""
    level = drop_limit_v(limits)
    figures, problems = [], []
    for code in CODES:
        try:
            figures += code_figures(os.path.join(folder, RAW.format(code=code)), code, level)
        except LoadRangeError as error:
            problems.append(str(error))
    return figures, problems


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("load_range: FAIL no run folder: give it as the argument or set SIGNOFF_DIR "
              "(usage: python3 -m rhogate.measure.load_range [RUN_FOLDER])", file=sys.stderr)
        return 2
    try:
        figures, problems = measure(folder)
    except LoadRangeError as error:
        print(f"load_range: FAIL {error}", file=sys.stderr)
        return 1
    # print_figures names on standard error any figure that is not a finite number
    unprinted = print_figures(figures, "load_range", DIGITS)
    for problem in problems:
        print(f"load_range: FAIL {problem}", file=sys.stderr)
    return 1 if problems or unprinted else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
