"""Second computation of the hot off current: the leak bench at tt and 125 C against one unit leg

The row leak_hot runs the leak deck (every gate at VDD, VVDD held at 0 V) at 125 C at every
process corner; its temperature is the row's `at` in signoff/rhogate.toml. At tt and that
temperature, the block's off current (leak.i_off_na of spec/leak/tt_temp_125/run.log) is held to
the off units times one unit's off current, as the bench report does at 27 C: the same unit deck
(rhogate.reports.benches.unit_run on Magic's extracted rg_pmos_unit, gate at VDD, VVDD at 0 V),
now at the row's temperature, the same count of off units (benches.off_units: the 79 header legs
and the 2 fillers' middle fingers, also counted in the extracted block of the run), and the same
comparison and tolerance (benches.i_off_check, 0.95 to 1.05: the same model, bias and
temperature in both decks; a factor of 2 or a count of the bias leg alone, 81 / 64, fails).

check(folders) gives the figures, named leak_hot_..., and the failures; run as a module it prints
the figures as `name = number` and exits non-zero on a failure, a missing or garbled log, or a
unit run that fails.
"""

import sys
import tomllib

from rhogate.primitives.rg_pmos_unit import CELL as UNIT
from rhogate.reports.benches import extracted_off_units, figure, i_off_check, unit_leg, unit_run
from rhogate.reports.wiring import EXTRACTED, ROOT, TYPICAL, ReportError, read_netlist, typical_corner
from rhogate.spice import NetlistError, print_figures

RUNS = "build/signoff/rhogate"
CONFIG = "signoff/rhogate.toml"
ROW = "leak_hot"


def hot_temp(path=ROOT / CONFIG):
    """Temperature in C of the row leak_hot: its runs sit in the folders CORNER_temp_T."""
    try:
        with open(path, "rb") as handle:
            configuration = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: cannot read the configuration ({error})") from None
    rows = [row for row in configuration.get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1:
        raise ReportError(f"{path}: {len(rows)} rows {ROW}, expected one")
    temp = rows[0].get("at", {}).get("temp")
    if not isinstance(temp, (int, float)) or isinstance(temp, bool):
        raise ReportError(f"{path}: the row {ROW} names no one temperature (at = {{temp = ...}})")
    return temp


def unit_off(temp, netlist_path=ROOT / EXTRACTED.format(cell=UNIT)):
    """The unit leg's off current at tt and temp, from the bench report's unit deck: its width in
    um, its m and the current from VDD in A."""
    netlist = read_netlist(netlist_path)
    leg = unit_leg(netlist)
    corner = typical_corner()
    vdd = float(corner["vdd"])
    off = unit_run(f"{UNIT}_off_{temp:g}c", netlist, leg, {"VDD": vdd, "VVDD": 0.0, "G": vdd},
                   dict(corner, temp=temp), "off current with VDD across it")
    return {"w_um": leg["w"] * 1e6, "m": leg["m"], "i_off_a": off["i_vdd_a"]}


def compare(block_na, unit, extracted, temp):
    """The bench report's off-current check on the hot figures, its names and failures marked
    leak_hot: (figures, failures)."""
    found, failed = i_off_check({"i_off_na": block_na}, unit, extracted)
    figures = [("leak_hot_temp_c", temp)] + [(f"leak_hot_{name.removeprefix('i_off_')}", value)
                                             for name, value in found]
    return figures, [f"leak_hot at {temp:g} C: {failure}" for failure in failed]


def check(folders, netlist_path=ROOT / EXTRACTED.format(cell=UNIT)):
    """The off current at tt and the row's temperature against the off units times one unit's:
    (figures, failures)."""
    temp = hot_temp()
    block_na = figure(folders, "leak", f"{TYPICAL}_temp_{temp:g}", "i_off_na")
    extracted = extracted_off_units(folders, temp)
    return compare(block_na, unit_off(temp, netlist_path), extracted, temp)


def main(arguments):
    folders = arguments or [RUNS]
    try:
        figures, failures = check(folders)
    except (NetlistError, ReportError, OSError) as error:
        print(f"leak_hot report: FAIL {error}", file=sys.stderr)
        return 1
    failures += print_figures(figures, "leak_hot report")
    for failure in failures:
        print(f"leak_hot report: FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
