"""The datasheet of rhogate_k4, docs/datasheet.md and its plots, from the folder of one
`signoff run` (architecture, section 7)

    python3 -m rhogate.views.datasheet RUN_FOLDER RUN_NAME [--out docs/datasheet.md]
        [--img docs/img] [--config signoff/rhogate.toml] [--snr-report docs/leakage/snr-1e7.txt]
        [--snr-plot docs/img/snr_sigma.png] [--rtl rtl/rg_lfsr.v]
        [--pulsed-report docs/settle/pulsed-full.txt] [--pending signoff/pending]

RUN_NAME is the words by which the datasheet names the run, such as "signoff run in bash
.ci/run of 2026-12-20 on commit d98c7d1"; the folder's own path is never written.

From the run folder it reads report.json (signoff's verdict, its worst figure of each row and
its judgement of each binding row), spec/values.csv (every row's value at each corner, mismatch
sample and condition) and the run logs spec/BENCH/CASE/run.log and post.log: the cond table at
each corner and in each mismatch sample, the off current, the settle bench's steps and its
settle.dat at tt, the snr bench's figures, the decap, each bench's load from its deck (run.sp),
and the benches of the integrator's figures of architecture, section 11: load_range, the
leak deck at 125 C, gate_cap, settle_pulsed, wake and skew; and spec/sca/tt/command.log, the
circuit-level SNR of the command bench sca (architecture, section 12: every attacker's figures,
the least ratio and the attacker that sets it, the attackers left out). From the project it
reads the configuration and its included locked limits (corners, rows, benches, the block's
ports), the leakage study's 1e7 report, the committed report of `make settle-pulsed`,
signoff/pending, the LFSR's RTL through the behavioural model, the leg weights and unit size
from the generators, and the circuit-level study's load (benches/sca/load.sp) and constants
(rhogate.sca).

The circuit-level row snr_reduction_circuit is judged on values.csv as every row is; while it is
unmet signoff/pending must hold its row stretch:snr_reduction_circuit, which the datasheet
quotes, and once it is met signoff/pending must not hold it.

Every value of values.csv must be the figure that its bench printed in the run folder, and
signoff's worst figure and judgement in report.json must agree with the datasheet's own; a row
of the specification with no value in the run is written "not measured" (but for
snr_reduction_circuit, whose value the SNR section needs: it fails). A missing file, row,
column or figure, a garbled line or a disagreement fails with exit 1 and writes nothing.
"""

import argparse
import csv
import itertools
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from rhogate.blocks.rhogate_k4 import CELL as BLOCK
from rhogate.blocks.rhogate_k4 import PORTS, TILES
from rhogate.measure import settle
from rhogate.model import lfsr as lfsr_model
from rhogate.placement import BIAS, weight_names
from rhogate.primitives.rg_leg_array_k4 import BITS
from rhogate.primitives.rg_pmos_unit import MODEL, UNIT_LENGTH, UNIT_WIDTH
from rhogate.sca import analysis as sca_analysis
from rhogate.sca import attackers as sca_attackers
from rhogate.sca import decks as sca_decks
from rhogate.spice import FigureError, NetlistError, read_figures, spice_number, statements
from rhogate.studies import snr_plot
from rhogate.views import datasheet_plots as plots

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/rhogate.toml"
OUT = "docs/datasheet.md"
IMG = "docs/img"
SNR_REPORT = "docs/leakage/snr-1e7.txt"
SNR_PLOT = "docs/img/snr_sigma.png"
RTL = "rtl/rg_lfsr.v"
COMMAND = "make datasheet"
MODULE = "python3 -m rhogate.views.datasheet"

# The plots this generator draws, in the image folder
G_PLOT = "datasheet_g_code.png"
SETTLE_PLOT = "datasheet_settle_tt.png"

TYPICAL = "tt"
VALUES = "spec/values.csv"
REPORT = "report.json"
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")
# A figure read twice, from values.csv and from the bench's log, or signoff's worst and the
# datasheet's, is the same number: both are printed with 13 digits, or both with the post
# script's 6
SAME = 1e-9
# The settling plot's own measurement of the worst step against the post script's, which prints
# t_settle with 6 significant digits (3.09308 ns: 0.01 ps) and the band likewise
SETTLE_SAME_NS = 1e-3
BAND_SAME = 1e-4
LSEED = 1                       # the LFSR's sequence is given from seed 0...01
LOAD_LINE = re.compile(r"\.param\s+iload\s*=\s*(\S+)\s*$", re.IGNORECASE)
STEP_FIGURE = re.compile(r"s(\d+)_c(\d+)_c(\d+)_(dv_uv|band_uv|t_settle_ns)")
RULE_LINE = re.compile(r"rule (falls|meet) (literal|paper) (closed form|sampled): (met|not met)\b(.*)")
# The committed report of `make settle-pulsed` (the integrator's figures of architecture, section 11) and the
# project's open items, where the circuit-level SNR row stands
PULSED_REPORT = "docs/settle/pulsed-full.txt"
PENDING = "signoff/pending"
SNR_CIRCUIT_KEY = "stretch:snr_reduction_circuit"
# The circuit-level SNR row (architecture, section 12): its figure, printed by the command bench
# sca into command.log (a command bench writes no run.log and no post.log), and the figures it
# prints for each attacker and kind, as rhogate.sca.analysis.figure_name names them: SNR of U and
# of R, their jackknife standard errors, U's floor, the ratio, whether the attacker is judged
# (1 or 0) and the ratio of the known-code attacker (e)
SNR_CIRCUIT_FIGURE = "sca.ratio_least"
COMMAND_LOG = "command.log"
SCA_FIGURES = ("u", "x", "se_u", "se_x", "floor_u", "ratio", "judged", "ratio_e")
SCA_LOAD = "benches/sca/load.sp"
# Where the row's figure does not hold: the study's decks put the code and data edges together
# (sca_decks.EDGE_DELAY after the clock edge), and transient runs of set-up R at tt with the code
# edges moved, runs that are not among the project's benches, read a least ratio below the row's
# limit at these phases, set by attacker (d), the minimum of the current
SCA_EDGES_APART = "the code edge 0.3 ns before the data edge, or half a cycle after it"
SCA_CIRCUIT_NAME = "sca_load8"
SET_BY_START = "least ratio set by"
SET_BY_LINE = re.compile(r"least ratio set by attacker (\([a-z]\) \w+ \w+)")
NOT_JUDGED_START = "not judged"
NOT_JUDGED_LINE = re.compile(r"not judged \(unprotected SNR within (\d+) standard errors of its floor\): (.+)")
ATTACKER_WORDS = re.compile(r"\(([a-z])\) (\w+) (\w+)")
# The study prints every figure with 6 significant digits (%.6g), each within 5e-6 of its value,
# relative. The ratio is printed from u / x before rounding, so u / x of the printed u and x is
# within about 1e-5 of it, the printed ratio within 5e-6 more: 2e-5 holds that and still refuses
# a ratio that is not u / x beyond the rounding of its last digits (u and x swapped, a factor of
# 2, a dropped digit: 1e4 times wider and more)
PRINTED_6 = 2e-5
REPORT_HEADER = re.compile(r"#\s*(generator|command|run|date)\s*[:=]\s*(.+)", re.IGNORECASE)
FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
# The rows of the integrator's figures of architecture, section 11 and their figures
CONTRACT_ROWS = {"load_range": "load_range.i_limit_c00_ma", "leak_hot": "leak.i_off_na",
                 "gate_cap": "gate_cap.c_gb_0v_ff", "settling_pulsed": "settle_pulsed.t_settle_ns",
                 "wake": "wake.i_peak_fast_off_ma", "skew": "skew.exc_c07_c08_g3_late_1000ps_uv"}
LOAD_RANGE_FIGURES = ("i_limit_c00_ma", "i_limit_c15_ma", "vdrop_2ma_c00_mv", "vdrop_2ma_c15_mv")
GATE_STATES = ("0v", "vdd")
WAKE_EDGES = ("fast", "slow")
WAKE_CASES = ("off", "on")        # G0..G3 held at VDD; G0..G3 falling with GB (code 15)
SKEW_STEPS = ("c07_c08", "c15_c00")
SKEW_CASES = ("aligned", "g3_late_500ps", "g3_late_1000ps", "g3_early_500ps", "g3_early_1000ps")
STATE_WORDS = {"0v": "gate at 0 V", "vdd": "gate at VDD"}
WAKE_CASE_WORDS = {"off": "legs off", "on": "code 15"}
SKEW_CASE_WORDS = {"aligned": "aligned", "g3_late_500ps": "G3 500 ps late", "g3_late_1000ps": "G3 1000 ps late",
                   "g3_early_500ps": "G3 500 ps early", "g3_early_1000ps": "G3 1000 ps early"}
# A t_settle of a whole number of load cycles, printed with 6 digits, is that many cycles and
# not one more
CYCLE_SLACK = 1e-6
# A path of this machine, which no committed file holds
MACHINE_PATH = re.compile(r"(?<![\w.~-])/(?:work|tmp|root|home|opt|usr|var|mnt|srv|media)\b")


class DatasheetError(Exception):
    """A run folder, configuration or report from which the datasheet cannot be written."""


# -- numbers --------------------------------------------------------------------------------

def fmt(value, digits=4):
    """A figure with `digits` significant digits, no exponent; a whole number as it is."""
    if value == int(value) and abs(value) < 1e7:
        return str(int(value))
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def with_unit(value, unit, digits=4):
    return f"{fmt(value, digits)} {unit}".strip()


def same(a, b, relative=SAME):
    return abs(a - b) <= relative * max(abs(a), abs(b))


def limit_text(row):
    if row["figure_row"]:
        return "none (figure row)"
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row["unit"] else "")


# -- the configuration ----------------------------------------------------------------------

def load_toml(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{display(path)}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{display(path)}: not readable as TOML ({error})") from None


def read_config(path):
    """Corners, rows, benches and the block's ports of the configuration and its includes. The
    rows of an included (locked) file come first, then the project's own rows."""
    config = load_toml(path)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else list(includes)
    files = [(ROOT / name, False) for name in includes] + [(Path(path), True)]
    corners, rows = [], []
    for file, own in files:
        data = config if own else load_toml(file)
        corners += data.get("corner", [])
        for spec in data.get("spec", []):
            rows.append(read_row(spec, own, file))
    if not corners:
        raise DatasheetError(f"{display(path)}: no [[corner]] in it or its includes")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise DatasheetError(f"{display(path)}: a [[corner]] has no {key}")
    names = [corner["name"] for corner in corners]
    if TYPICAL not in names:
        raise DatasheetError(f"{display(path)}: no corner {TYPICAL}")
    seen = set()
    for row in rows:
        if row["name"] in seen:
            raise DatasheetError(f"{display(path)}: the row {row['name']} is given twice")
        seen.add(row["name"])
        unknown = [name for name in row.get("corners", []) if name not in names]
        if unknown:
            raise DatasheetError(f"{display(path)}: the row {row['name']} names the corners "
                                 f"{', '.join(unknown)}, which are not the specification's")
    cells = {cell.get("name"): cell for cell in config.get("cell", [])}
    if BLOCK not in cells or "ports" not in cells[BLOCK]:
        raise DatasheetError(f"{display(path)}: no [[cell]] {BLOCK} with its ports")
    benches = [bench.get("name") for bench in config.get("bench", [])]
    posts = {bench.get("name") for bench in config.get("bench", []) if "post" in bench}
    commands = {bench.get("name"): bench["command"] for bench in config.get("bench", []) if "command" in bench}
    return {"corners": corners, "rows": rows, "cells": set(cells), "benches": benches, "posts": posts,
            "commands": commands,
            "parasitics": cells[BLOCK].get("parasitics", "none"),
            "ports": cells[BLOCK]["ports"].split(), "path": path}


def read_row(spec, own, file):
    """One [[spec]] row as a dict with its name, figure, limits, unit and conditions."""
    name = spec.get("name")
    if not name or "figure" not in spec:
        raise DatasheetError(f"{display(file)}: a [[spec]] row has no name or no figure")
    if "min" not in spec and "max" not in spec and not spec.get("stretch", False):
        raise DatasheetError(f"{display(file)}: the binding row {name} has no limit")
    if "statistic" in spec:
        raise DatasheetError(f"{display(file)}: the row {name} judges a statistic over its "
                             "samples, which this datasheet does not read")
    if "." not in spec["figure"]:
        raise DatasheetError(f"{display(file)}: the row {name}'s figure {spec['figure']} is not BENCH.NAME")
    row = dict(spec)
    # a figure row: stretch with neither min nor max, printed as measured and judged nowhere
    figure_row = "min" not in spec and "max" not in spec
    row.update(unit=spec.get("unit", ""), own=own, stretch=bool(spec.get("stretch", False)),
               figure_row=figure_row, source=display(file))
    return row


def display(path):
    """A path as the datasheet and its errors name it: inside the project, from its root;
    elsewhere, its name alone."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return path.name


# -- values.csv and the cases of each row ---------------------------------------------------

def read_values(run):
    """values.csv as {row: [(where, value, unit, netlist)]} in the file's order."""
    path = os.path.join(run, VALUES)
    if not os.path.isfile(path):
        raise DatasheetError(f"run folder: {VALUES}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise DatasheetError(f"run folder: {VALUES}: empty")
        missing = [name for name in VALUES_COLUMNS if name not in header]
        if missing:
            raise DatasheetError(f"run folder: {VALUES}: no column {', '.join(missing)} in the header "
                                 f"{','.join(header)}")
        index = {name: header.index(name) for name in VALUES_COLUMNS}
        found = {}
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(header):
                raise DatasheetError(f"run folder: {VALUES}:{number}: {len(fields)} fields where the "
                                     f"header has {len(header)}")
            text = fields[index["value"]]
            value = spice_number(text)
            if value is None or not math.isfinite(value):
                raise DatasheetError(f"run folder: {VALUES}:{number}: value {text!r} is not a number")
            found.setdefault(fields[index["row"]], []).append(
                (fields[index["where"]], value, fields[index["unit"]], fields[index["netlist"]], number))
    return found


def parse_where(where, corners):
    """A bench row's `where` as a case (corner, sample, conditions): "tt", "tt sample 3" or
    "tt temp=27"; None when it reads as none of these."""
    words = where.split()
    if not words or words[0] not in corners:
        return None
    corner, rest = words[0], words[1:]
    if len(rest) == 2 and rest[0] == "sample" and rest[1].isdigit():
        return (corner, int(rest[1]), ())
    conditions = []
    for word in rest:
        key, equals, text = word.partition("=")
        value = spice_number(text) if equals else None
        if value is None:
            return None
        conditions.append((key, value))
    return (corner, None, tuple(sorted(conditions)))


def case_text(case):
    corner, sample, conditions = case
    if sample is not None:
        return f"{corner} sample {sample}"
    return " ".join([corner] + [f"{key}={value:g}" for key, value in conditions])


def case_folder(case):
    """The run's folder of a case, under spec/BENCH/: tt, tt_sample_3, tt_temp_27."""
    corner, sample, conditions = case
    if sample is not None:
        return f"{corner}_sample_{sample}"
    return corner + "".join(f"_{key}_{value:g}" for key, value in conditions)


def is_layout(row, config):
    cell, name = row["figure"].split(".", 1)
    return cell in config["cells"] and name in LAYOUT_FIGURES


def expected_cases(row, config):
    """Every case at which signoff runs a bench row: each corner of the row (all by default);
    with samples, each sample at the typical corner; with `at`, each combination."""
    names = row.get("corners") or [corner["name"] for corner in config["corners"]]
    if "samples" in row:
        return [(TYPICAL, sample, ()) for sample in range(1, row["samples"] + 1)]
    at = row.get("at", {})
    keys = sorted(at)
    choices = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    combos = [tuple(zip(keys, (float(spice_number(str(v)) if isinstance(v, str) else v)
                               for v in combo)))
              for combo in itertools.product(*choices)]
    return [(name, None, combo) for name in names for combo in combos]


def row_values(row, config, values):
    """The row's values as [(case or None, where, value, netlist)] and its cases with no value.
    A value at a case the row does not run, given twice, or in another unit fails."""
    lines = values.get(row["name"], [])
    corners = [corner["name"] for corner in config["corners"]]
    for where, _, unit, _, number in lines:
        if unit != row["unit"]:
            raise DatasheetError(f"run folder: {VALUES}:{number}: the row {row['name']} in {unit!r}; "
                                 f"the specification gives it in {row['unit']!r}")
    if is_layout(row, config):
        if len(lines) > 1:
            raise DatasheetError(f"run folder: {VALUES}: the layout row {row['name']} has "
                                 f"{len(lines)} values, not one")
        return [(None, where, value, netlist) for where, value, _, netlist, _ in lines], []
    cases = expected_cases(row, config)
    found, seen = [], set()
    for where, value, _, netlist, number in lines:
        case = parse_where(where, corners)
        if case is None or case not in cases:
            raise DatasheetError(f"run folder: {VALUES}:{number}: the row {row['name']} has a value at "
                                 f"{where!r}, where the specification runs it at "
                                 f"{', '.join(case_text(case) for case in cases)}")
        if case in seen:
            raise DatasheetError(f"run folder: {VALUES}:{number}: the row {row['name']} at {where!r} "
                                 "given twice")
        seen.add(case)
        found.append((case, where, value, netlist))
    return found, [case for case in cases if case not in seen]


def judge(row, found):
    """Least, greatest and worst value with their wheres, the margin (the least distance to a
    limit, in the row's unit, negative when past it) and whether every value holds. Of equal
    values the first in the file stands. A row with no limit (a figure row) has no worst, no
    margin and is neither met nor not met: worst, margin and met are None."""
    least = greatest = found[0]
    for entry in found[1:]:
        if entry[2] < least[2]:
            least = entry
        if entry[2] > greatest[2]:
            greatest = entry
    if "min" not in row and "max" not in row:
        return {"least": least, "greatest": greatest, "worst": None, "margin": None, "met": None}
    margins = []
    if "max" in row:
        margins.append((row["max"] - greatest[2], greatest))
    if "min" in row:
        margins.append((least[2] - row["min"], least))
    margin, worst = min(margins, key=lambda pair: pair[0])
    return {"least": least, "greatest": greatest, "worst": worst, "margin": margin,
            "met": margin >= 0}


def typical_value(row, found):
    """The typical figure: the value at tt (for a layout row, its one value); for a sampled row
    the mean of its samples at tt. Returns (value, words) or None."""
    if not found:
        return None
    if found[0][0] is None:
        return found[0][2], ""
    at_tt = [entry for entry in found if entry[0][0] == TYPICAL]
    if "samples" in row:
        if not at_tt:
            return None
        return sum(entry[2] for entry in at_tt) / len(at_tt), f"mean of {len(at_tt)}"
    if len(at_tt) != 1:
        return None
    return at_tt[0][2], ""


# -- the run's logs -------------------------------------------------------------------------

def log_figures(run, bench, folder, config):
    """Every figure printed in spec/BENCH/FOLDER: run.log and, when the bench has a post script,
    post.log; for a command bench (a command in place of a deck), command.log. A name printed in
    both run.log and post.log fails."""
    base = f"spec/{bench}/{folder}"
    if bench in config["commands"]:
        return read_log(run, f"{base}/{COMMAND_LOG}")
    figures = read_log(run, f"{base}/run.log")
    if bench in config["posts"]:
        printed = read_log(run, f"{base}/post.log")
        both = sorted(set(printed) & set(figures))
        if both:
            raise DatasheetError(f"run folder: {base}: {', '.join(both)} printed in both run.log and post.log")
        figures.update(printed)
    return figures


def log_text(run, name):
    """The text of a log of the run folder; a missing file fails."""
    path = os.path.join(run, name)
    if not os.path.isfile(path):
        raise DatasheetError(f"run folder: {name}: no such file")
    with open(path, errors="replace") as handle:
        return handle.read()


def log_text_figures(run, name):
    """The text of a log of the run folder and every figure printed in it."""
    text = log_text(run, name)
    try:
        return text, read_figures(text, f"run folder: {name}")
    except FigureError as error:
        raise DatasheetError(str(error)) from None


def read_log(run, name):
    return log_text_figures(run, name)[1]


def need(figures, names, where):
    """The named figures, or an error naming those missing."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"run folder: {where}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def check_logged(row, found, run, config):
    """Every value of a bench row is the figure its bench printed at that case."""
    bench, name = row["figure"].split(".", 1)
    for case, where, value, _ in found:
        folder = case_folder(case)
        printed = log_figures(run, bench, folder, config)
        (logged,) = need(printed, [name], f"spec/{bench}/{folder}")
        if not same(value, logged):
            raise DatasheetError(f"run folder: {VALUES} gives {row['name']} at {where!r} as {value!r}, "
                                 f"spec/{bench}/{folder} printed {name} = {logged!r}")


def read_report(run):
    """report.json: signoff's version and verdict, its figures, and the status of each item of
    its spec check."""
    path = os.path.join(run, REPORT)
    if not os.path.isfile(path):
        raise DatasheetError(f"run folder: {REPORT}: no such file")
    try:
        with open(path) as handle:
            report = json.load(handle)
        items = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
        return {"version": report["version"], "verdict": report["verdict"],
                "figures": report["figures"], "items": items}
    except json.JSONDecodeError as error:
        raise DatasheetError(f"run folder: {REPORT}: not readable as JSON ({error})") from None
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"run folder: {REPORT}: no {error} where signoff writes its "
                             "version, verdict, figures and spec items") from None


def check_report(row, summary, report):
    """signoff's worst figure of the row and, for a binding row, its judgement agree with the
    datasheet's. A row measured nowhere has no figure in the report either."""
    key = f"spec.{row['name']}"
    if summary["state"] == "not measured":
        if key in report["figures"]:
            raise DatasheetError(f"run folder: {REPORT} has {key} = {report['figures'][key]!r}, "
                                 f"but {VALUES} has no value of {row['name']}")
        return
    if summary["state"] != "measured":
        return
    if row["figure_row"]:
        # signoff prints a figure row as measured and judges no worst of it; where report.json
        # holds a figure of the row, it must be one of the row's values
        if key in report["figures"] and not any(same(report["figures"][key], entry[2])
                                                for entry in summary["found"]):
            raise DatasheetError(f"run folder: {REPORT} gives {key} = {report['figures'][key]!r}, which is "
                                 f"no value of {row['name']} in {VALUES}")
        return
    if key not in report["figures"]:
        raise DatasheetError(f"run folder: {REPORT}: no figure {key}, though {VALUES} has the row")
    worst = summary["judged"]["worst"][2]
    if ("min" in row) != ("max" in row) and not same(report["figures"][key], worst):
        raise DatasheetError(f"run folder: {REPORT} gives {key} = {report['figures'][key]!r}; the worst "
                             f"value of {row['name']} in {VALUES} is {worst!r}")
    if not row["stretch"]:
        status = report["items"].get(row["name"])
        if status not in ("pass", "fail"):
            raise DatasheetError(f"run folder: {REPORT}: the spec check has no passed or failed item "
                                 f"{row['name']}")
        if (status == "pass") != summary["judged"]["met"]:
            raise DatasheetError(f"run folder: {REPORT}: signoff judged {row['name']} {status}; the "
                                 f"datasheet reads it as {'met' if summary['judged']['met'] else 'not met'}")


def summarize(row, config, values, run, report):
    found, missing = row_values(row, config, values)
    if found and not is_layout(row, config):
        check_logged(row, found, run, config)
    if found and is_layout(row, config):
        key = row["figure"]
        if key not in report["figures"] or not same(report["figures"][key], found[0][2]):
            raise DatasheetError(f"run folder: {VALUES} gives {row['name']} as {found[0][2]!r}; "
                                 f"{REPORT} gives {key} = {report['figures'].get(key)!r}")
    state = "not measured" if not found else ("measured" if not missing else "partly measured")
    summary = {"found": found, "missing": missing, "state": state,
               "judged": judge(row, found) if found else None,
               "typical": typical_value(row, found)}
    check_report(row, summary, report)
    return summary


# -- the benches' figures -------------------------------------------------------------------

def rows_of(config, figure, want=lambda row: True):
    rows = [row for row in config["rows"] if row["figure"] == figure and want(row)]
    if len(rows) != 1:
        raise DatasheetError(f"{display(config['path'])}: {len(rows)} rows of {figure}, expected one")
    return rows[0]


def row_corners(row, config):
    return row.get("corners") or [corner["name"] for corner in config["corners"]]


def cond_tables(run, corners, config):
    """The cond table at each corner: G(c) in mS, the signed DNL of each step in LSB, lsb_ms,
    inl_max_lsb and min_step_lsb. Every corner must print the same number of codes, a power
    of two, which is 2^BITS."""
    tables = {}
    for corner in corners:
        where = f"spec/cond/{corner}"
        printed = log_figures(run, "cond", corner, config)
        tables[corner] = table_of(printed, where)
    counts = {len(table["g"]) for table in tables.values()}
    if counts != {1 << BITS}:
        raise DatasheetError(f"run folder: the cond tables hold {', '.join(map(str, sorted(counts)))} codes; "
                             f"the block has {BITS} bits, {1 << BITS} codes")
    return tables


def table_of(printed, where):
    codes = sum(1 for name in printed if re.fullmatch(r"g_c\d+_ms", name))
    if codes < 2:
        raise DatasheetError(f"run folder: {where}/run.log: no table g_c00_ms ..")
    g = need(printed, [f"g_c{code:02d}_ms" for code in range(codes)], f"{where}/run.log")
    dnl = need(printed, [f"dnl_c{code:02d}_lsb" for code in range(codes - 1)], f"{where}/run.log")
    lsb, inl, min_step, monotonic, dnl_max, worst_step = need(
        printed, ["lsb_ms", "inl_max_lsb", "min_step_lsb", "monotonic", "dnl_max_lsb", "dnl_worst_step"],
        f"{where}/run.log")
    return {"g": g, "dnl": dnl, "lsb": lsb, "inl": inl, "min_step": min_step, "monotonic": monotonic,
            "dnl_max": dnl_max, "worst_step": int(worst_step)}


def mismatch(run, samples, config):
    """The cond table of each mismatch sample at tt, by sample number."""
    return {sample: table_of(log_figures(run, "cond", f"{TYPICAL}_sample_{sample}", config),
                             f"spec/cond/{TYPICAL}_sample_{sample}")
            for sample in range(1, samples + 1)}


def spread(values):
    """Mean and sample standard deviation (n - 1)."""
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, sigma


def leak_figures(run, corners, temp, config):
    return {corner: dict(zip(("i_off", "i_vvdd"),
                             need(log_figures(run, "leak", f"{corner}_temp_{temp:g}", config),
                                  ["i_off_na", "i_vvdd_na"], f"spec/leak/{corner}_temp_{temp:g}")))
            for corner in corners}


def settle_steps(run, corner):
    """The settle post script's steps at a corner, {(period, from, to): {dv_uv, band_uv,
    t_settle_ns}}, and its worst step. The worst must be the slowest of the steps."""
    where = f"spec/settle/{corner}/post.log"
    printed = read_log(run, where)
    steps = step_table(printed, f"run folder: {where}")
    t_settle, start, end, period, band = need(
        printed, ["t_settle_ns", "worst_step_from", "worst_step_to", "worst_step_period", "worst_step_band_uv"],
        where)
    worst = (int(period), int(start), int(end))
    slowest = max(sorted(steps), key=lambda key: steps[key]["t_settle_ns"])
    if worst not in steps or steps[worst]["t_settle_ns"] != t_settle or \
            steps[slowest]["t_settle_ns"] != t_settle:
        raise DatasheetError(f"run folder: {where}: the worst step, period {worst[0]} {worst[1]} -> {worst[2]} "
                             f"at {t_settle:g} ns, is not the slowest of its steps")
    if steps[worst]["band_uv"] != band:
        raise DatasheetError(f"run folder: {where}: worst_step_band_uv {band:g} is not the band of its step")
    return steps, worst


def step_table(printed, where):
    """The steps of a settle post script's figures, {(step, from, to): {dv_uv, band_uv,
    t_settle_ns}}; a step without one of the three fails."""
    steps = {}
    for name, value in printed.items():
        match = STEP_FIGURE.fullmatch(name)
        if match:
            key = tuple(int(group) for group in match.groups()[:3])
            steps.setdefault(key, {})[match.group(4)] = value
    if not steps:
        raise DatasheetError(f"{where}: no step figures sNN_cFF_cTT_...")
    for key, figures in steps.items():
        missing = [name for name in ("dv_uv", "band_uv", "t_settle_ns") if name not in figures]
        if missing:
            raise DatasheetError(f"{where}: step {step_name(key)} has no {', '.join(missing)}")
    return steps


def step_name(key):
    return f"s{key[0]:02d}_c{key[1]:02d}_c{key[2]:02d}"


def settle_waveform(run, worst, post, vdd):
    """The worst step at tt measured again from settle.dat, with the post script's own
    functions, for its plot; it must give the post script's codes, band and t_settle."""
    folder = os.path.join(run, "spec", "settle", TYPICAL)
    where = f"spec/settle/{TYPICAL}"
    try:
        period, _ = settle.clock(folder)
        columns = settle.read_waveforms(os.path.join(folder, settle.DATA))
        end = (worst[0] + 1) * period
        if columns["time"][-1] < end * (1 - SAME):
            raise DatasheetError(f"run folder: {where}/{settle.DATA} ends at {columns['time'][-1] * 1e9:.5g} ns, "
                                 f"before the end of period {worst[0]} at {end * 1e9:g} ns")
        step = settle.step_at(columns, worst[0], period, vdd)
    except settle.SettleError as error:
        said = str(error).replace(str(folder), where)
        raise DatasheetError(f"run folder: {said if said.startswith(where) else where + ': ' + said}") from None
    except FigureError as error:
        raise DatasheetError(f"run folder: {str(error).replace(str(folder), where)}") from None
    if (step["from"], step["to"]) != worst[1:]:
        raise DatasheetError(f"run folder: {where}/settle.dat: period {worst[0]} steps {step['from']} -> "
                             f"{step['to']}; post.log names {worst[1]} -> {worst[2]}")
    if abs(step["t_settle"] * 1e9 - post["t_settle_ns"]) > SETTLE_SAME_NS or \
            not same(step["band"] * 1e6, post["band_uv"], BAND_SAME):
        raise DatasheetError(f"run folder: {where}/settle.dat gives the worst step t_settle "
                             f"{step['t_settle'] * 1e9:.5f} ns and band {step['band'] * 1e6:.5g} uV; "
                             f"post.log {post['t_settle_ns']:g} ns and {post['band_uv']:g} uV")
    return columns, step, period


def loads(run, config):
    """Each bench's DC load from VVDD, from `.param iload` in its deck at tt as the run wrote it
    (run.sp): {bench: amps, None (no such line), "command" (a command bench, which writes its
    own decks) or "not run"}."""
    found = {}
    for bench in config["benches"]:
        folder = os.path.join(run, "spec", bench)
        cases = sorted(name for name in os.listdir(folder)
                       if name == TYPICAL or name.startswith(TYPICAL + "_")) if os.path.isdir(folder) else []
        cases = [name for name in cases if "_sample_" not in name]
        if not cases:
            found[bench] = "not run"
            continue
        if bench in config["commands"]:
            found[bench] = "command"
            continue
        deck = f"spec/{bench}/{cases[0]}/run.sp"
        if not os.path.isfile(os.path.join(run, deck)):
            raise DatasheetError(f"run folder: {deck}: no such file")
        with open(os.path.join(run, deck)) as handle:
            lines = [LOAD_LINE.fullmatch(line.strip()) for line in handle]
        values = [match.group(1) for match in lines if match]
        if len(values) > 1:
            raise DatasheetError(f"run folder: {deck}: .param iload given {len(values)} times")
        amps = spice_number(values[0]) if values else None
        if values and amps is None:
            raise DatasheetError(f"run folder: {deck}: .param iload = {values[0]} is not a number")
        found[bench] = amps
    return found


# -- the integrator's figures (architecture, section 11) ---

def contract_row(config, name):
    """The contract's row of that name, which must have the contract's figure."""
    rows = [row for row in config["rows"] if row["name"] == name]
    if len(rows) != 1 or rows[0]["figure"] != CONTRACT_ROWS[name]:
        raise DatasheetError(f"{display(config['path'])}: no row {name} of figure {CONTRACT_ROWS[name]} "
                             "(the integrator's figures of architecture, section 11)")
    return rows[0]


def bench_figures(run, bench, corners, names, config):
    """The named figures of a bench at each corner, {corner: {name: value}}, from its run.log
    and, for a bench with a post script, its post.log."""
    return {corner: dict(zip(names, need(log_figures(run, bench, corner, config), names, f"spec/{bench}/{corner}")))
            for corner in corners}


def same_everywhere(figures, name, where):
    """A figure that a deck prints as a constant of its stimulus, the same at every corner."""
    values = {corner: found[name] for corner, found in figures.items()}
    if len(set(values.values())) != 1:
        raise DatasheetError(f"run folder: {where}: {name} differs between corners ("
                             f"{', '.join(f'{value:g} at {corner}' for corner, value in values.items())})")
    return next(iter(values.values()))


def whole(value, name, where):
    """A figure that counts something (a code, a flag), printed as a whole number."""
    if value != int(value):
        raise DatasheetError(f"{where}: {name} = {value:g} is not a whole number")
    return int(value)


def gate_figure(pin, state):
    return f"c_{pin.lower()}_{state}_ff"


def wake_figures(run, corners, config):
    """The wake bench at each corner; the fall times and the in-rush limit are the deck's own
    and must be the same at every corner, the fast edge faster than the slow, and at no corner
    may the slow edge draw more than the fast one (a swapped edge)."""
    names = [f"{kind}_{edge}_{case}_{unit}" for edge in WAKE_EDGES for case in WAKE_CASES
             for kind, unit in (("i_peak", "ma"), ("t99", "ns"))]
    names += [f"t_fall_{edge}_ns" for edge in WAKE_EDGES] + ["c_load_pf", "i_rush_limit_ma"]
    figures = bench_figures(run, "wake", corners, names, config)
    fall = {edge: same_everywhere(figures, f"t_fall_{edge}_ns", "spec/wake") for edge in WAKE_EDGES}
    limit = same_everywhere(figures, "i_rush_limit_ma", "spec/wake")
    if not fall["fast"] < fall["slow"]:
        raise DatasheetError(f"run folder: spec/wake: the fast GB edge, t_fall_fast_ns = {fall['fast']:g}, is "
                             f"not faster than the slow one, t_fall_slow_ns = {fall['slow']:g}")
    for corner, found in figures.items():
        for case in WAKE_CASES:
            fast, slow = found[f"i_peak_fast_{case}_ma"], found[f"i_peak_slow_{case}_ma"]
            if slow > fast:
                raise DatasheetError(f"run folder: spec/wake/{corner}: i_peak_slow_{case}_ma = {slow:g} exceeds "
                                     f"i_peak_fast_{case}_ma = {fast:g}; a slower GB edge draws less")
    return {"figures": figures, "fall": fall, "limit": limit}


def skew_figures(run, corner, config):
    names = [f"step_{step}_uv" for step in SKEW_STEPS]
    names += [f"exc_{step}_{case}_uv" for step in SKEW_STEPS for case in SKEW_CASES]
    names += ["skew_max_ps", "aligned_within_step"]
    where = f"run folder: spec/skew/{corner}/post.log"
    figures = bench_figures(run, "skew", [corner], names, config)[corner]
    if figures["aligned_within_step"] not in (0, 1):
        raise DatasheetError(f"{where}: aligned_within_step = {figures['aligned_within_step']:g}, not 1 or 0")
    if figures["skew_max_ps"] < 0:
        raise DatasheetError(f"{where}: skew_max_ps = {figures['skew_max_ps']:g} is below zero")
    return figures


def pulsed_worst(steps, printed, where):
    """The worst step of a pulsed settling run, as its figures name it: t_settle_ns must be
    the slowest of the steps and worst_step_from -> worst_step_to a step that takes that long
    (in whole load cycles steps may tie; any of the tied ones may be named)."""
    names = ["t_settle_ns", "worst_step_from", "worst_step_to", "droop_peak_mv", "resolution_ns"]
    missing = [name for name in names if name not in printed]
    if missing:
        raise DatasheetError(f"{where}: no figure {', '.join(missing)}")
    t_settle, start, end, droop, resolution = (printed[name] for name in names)
    codes = (whole(start, "worst_step_from", where), whole(end, "worst_step_to", where))
    slowest = max(figures["t_settle_ns"] for figures in steps.values())
    named = [key for key in sorted(steps) if key[1:] == codes and steps[key]["t_settle_ns"] == t_settle]
    if t_settle != slowest or not named:
        raise DatasheetError(f"{where}: the worst step, {codes[0]} -> {codes[1]} at {t_settle:g} ns, is not the "
                             f"slowest of its steps ({slowest:g} ns)")
    if resolution <= 0:
        raise DatasheetError(f"{where}: resolution_ns = {resolution:g} is not above zero")
    return {"t_settle": t_settle, "step": named[0], "droop": droop, "resolution": resolution}


def pulsed_run(run, corners, config):
    """The settle_pulsed bench's short form in the run, at each corner of its row."""
    found = {}
    for corner in corners:
        where = f"run folder: spec/settle_pulsed/{corner}"
        printed = log_figures(run, "settle_pulsed", corner, config)
        steps = step_table(printed, where)
        found[corner] = {"steps": steps, **pulsed_worst(steps, printed, where)}
    return found


def pulsed_report(path, corners):
    """The committed report of `make settle-pulsed`: its header comments (the run it names is
    the line `# run: ...`, and `# command: ...`, `# date: ...`, `# generator: ...` where
    given), then CORNER_NAME = number for every corner of the specification, then the
    convergence run's lines conv_..., free form. Any other line fails."""
    name = display(path)
    if not os.path.isfile(path):
        raise DatasheetError(f"{name}: no such file (the report of make settle-pulsed)")
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    header, printed, conv, body = {}, {}, 0, False
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("#"):
            match = REPORT_HEADER.fullmatch(text)
            if match and not body:
                header.setdefault(match.group(1).lower(), match.group(2).strip())
            continue
        if not text:
            continue
        body = True
        if text.startswith("conv_"):
            conv += 1
            continue
        match = FIGURE_LINE.fullmatch(text)
        value = spice_number(match.group(2)) if match else None
        if value is None or not math.isfinite(value):
            raise DatasheetError(f"{name}:{number}: garbled line {text!r}")
        corner, _, figure = match.group(1).partition("_")
        if corner not in corners or not figure:
            raise DatasheetError(f"{name}:{number}: {match.group(1)} does not start with a corner "
                                 f"({', '.join(corners)})")
        if figure in printed.setdefault(corner, {}):
            raise DatasheetError(f"{name}:{number}: {match.group(1)} given twice")
        printed[corner][figure] = value
    if "run" not in header:
        raise DatasheetError(f"{name}: its header names no run (no line '# run: ...')")
    missing = [corner for corner in corners if corner not in printed]
    if missing:
        raise DatasheetError(f"{name}: no figures of {', '.join(missing)}")
    if not conv:
        raise DatasheetError(f"{name}: no line of the convergence run (conv_...)")
    found = {}
    for corner in corners:
        where = f"{name}: {corner}"
        steps = step_table(printed[corner], where)
        found[corner] = {"steps": steps, **pulsed_worst(steps, printed[corner], where)}
    keys = {tuple(sorted(entry["steps"])) for entry in found.values()}
    if len(keys) != 1:
        raise DatasheetError(f"{name}: the steps differ between corners")
    resolutions = {entry["resolution"] for entry in found.values()}
    if len(resolutions) != 1:
        raise DatasheetError(f"{name}: resolution_ns differs between corners")
    return {"header": header, "corners": found, "conv": conv, "path": path}


def code_clock(report):
    """The slowest step over the report's corners and steps (of equal ones, the first corner in
    the specification's order, then the first step), and the whole load cycles it needs."""
    slowest = None
    for corner, entry in report["corners"].items():
        for key in sorted(entry["steps"]):
            t_settle = entry["steps"][key]["t_settle_ns"]
            if slowest is None or t_settle > slowest[0]:
                slowest = (t_settle, corner, key)
    resolution = next(iter(report["corners"].values()))["resolution"]
    cycles = max(1, math.ceil(slowest[0] / resolution - CYCLE_SLACK))
    return {"t_settle": slowest[0], "corner": slowest[1], "step": slowest[2], "resolution": resolution,
            "cycles": cycles}


def pending_row(path, key):
    """The line of signoff/pending that holds key, as its words after the key; None when no
    line holds it. A key on two lines fails."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{display(path)}: no such file (the project's open items)")
    found = []
    with open(path) as handle:
        for line in handle:
            words = line.split(None, 1)
            if words and words[0] == key:
                found.append(words[1].strip() if len(words) > 1 else "")
    if len(found) > 1:
        raise DatasheetError(f"{display(path)}: the row {key} is given {len(found)} times")
    return found[0] if found else None


# -- the circuit-level SNR (architecture, section 12) ---------------------------------------

def sca_attackers_of():
    """The attackers (a) to (d) and their kinds in the study's order: [(letter, feature, kind)]."""
    return [(letter, feature, kind) for letter, feature in sca_analysis.ATTACKERS for kind in sca_analysis.KINDS]


def attacker_words(key):
    return f"({key[0]}) {key[1]} {key[2]}"


def attacker_of(text, where, number, line):
    """An attacker as the study's lines name it, "(d) minimum filtered", as its key."""
    match = ATTACKER_WORDS.fullmatch(text)
    key = tuple(match.groups()) if match else None
    if key not in sca_attackers_of():
        raise DatasheetError(f"run folder: {where}:{number}: garbled line {line!r} (no attacker {text!r})")
    return key


def sca_lines(text, where):
    """The study's two lines of words: the attacker that sets the least ratio, and the floor's
    count of standard errors with the attackers left out. Each must be there once and parse."""
    set_by, not_judged = [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith(SET_BY_START):
            match = SET_BY_LINE.fullmatch(line)
            if not match:
                raise DatasheetError(f"run folder: {where}:{number}: garbled line {line!r}")
            set_by.append(attacker_of(match.group(1), where, number, line))
        elif line.startswith(NOT_JUDGED_START):
            match = NOT_JUDGED_LINE.fullmatch(line)
            if not match:
                raise DatasheetError(f"run folder: {where}:{number}: garbled line {line!r}")
            names = match.group(2).strip()
            left = [] if names == "none" else [attacker_of(name.strip(), where, number, line)
                                               for name in names.split(",")]
            if len(set(left)) != len(left):
                raise DatasheetError(f"run folder: {where}:{number}: an attacker named twice in {line!r}")
            not_judged.append((int(match.group(1)), left))
    for found, words in ((set_by, "least ratio set by attacker (X) NAME KIND"),
                         (not_judged, "not judged (unprotected SNR within N standard errors of its floor): ...")):
        if not found:
            raise DatasheetError(f"run folder: {where}: no line '{words}'")
        if len(found) > 1:
            raise DatasheetError(f"run folder: {where}: the line '{words}' is given {len(found)} times")
    return set_by[0], not_judged[0]


def sca_log(run, bench):
    """The circuit-level SNR figures of the bench's command.log at tt: for each attacker (a) to (d)
    and kind, SNR_U and SNR_R with their standard errors, U's floor, the ratio, judged and the
    known-code ratio; the least ratio, the attacker that sets it, those left out and the cycles.
    Every figure must be there, each ratio must be u / x, each judged flag the floor's rule, the
    least ratio the least of the judged attackers' ratios and its attacker one of them."""
    where = f"spec/{bench}/{TYPICAL}/{COMMAND_LOG}"
    text, printed = log_text_figures(run, where)
    keys = sca_attackers_of()
    name = lambda key, what: sca_analysis.figure_name(   # noqa: E731
        {"attacker": key[0], "feature": key[1], "kind": key[2]}, what)
    need(printed, [name(key, what) for key in keys for what in SCA_FIGURES] + ["cycles", "ratio_least"], where)
    set_by, (floor_se, left_out) = sca_lines(text, where)
    cycles = whole(printed["cycles"], "cycles", f"run folder: {where}")
    if cycles < 1:
        raise DatasheetError(f"run folder: {where}: cycles = {cycles} is not above zero")
    rows = {}
    for key in keys:
        row = {what: printed[name(key, what)] for what in SCA_FIGURES}
        judged = name(key, "judged")
        if row["judged"] not in (0, 1):
            raise DatasheetError(f"run folder: {where}: {judged} = {row['judged']:g}, not 1 or 0")
        if row["x"] <= 0 or row["u"] <= 0:
            raise DatasheetError(f"run folder: {where}: {name(key, 'u')} = {row['u']:g}, {name(key, 'x')} = "
                                 f"{row['x']:g}: an SNR is not above zero")
        if not same(row["ratio"], row["u"] / row["x"], PRINTED_6):
            raise DatasheetError(f"run folder: {where}: {name(key, 'ratio')} = {row['ratio']:g} is not "
                                 f"{name(key, 'u')} / {name(key, 'x')} = {row['u'] / row['x']:.6g}")
        # the study's rule: judged when SNR_U lies more than floor_se standard errors above the
        # floor. A margin within twice the rounding of the printed figures may read either way
        margin = row["u"] - row["floor_u"] - floor_se * row["se_u"]
        rounding = 5e-6 * (abs(row["u"]) + abs(row["floor_u"]) + floor_se * abs(row["se_u"]))
        if abs(margin) > 2 * rounding and (margin > 0) != (row["judged"] == 1):
            raise DatasheetError(f"run folder: {where}: {judged} = {row['judged']:g}, but {name(key, 'u')} - "
                                 f"{name(key, 'floor_u')} = {row['u'] - row['floor_u']:.6g} is "
                                 f"{'above' if margin > 0 else 'within'} {floor_se} x {name(key, 'se_u')} = "
                                 f"{floor_se * row['se_u']:.6g}")
        rows[key] = row
    flagged = [key for key in keys if rows[key]["judged"] == 0]
    if sorted(flagged) != sorted(left_out):
        raise DatasheetError(f"run folder: {where}: the line 'not judged ...' names "
                             f"{', '.join(map(attacker_words, left_out)) or 'none'}; the judged figures leave out "
                             f"{', '.join(map(attacker_words, flagged)) or 'none'}")
    judged = [key for key in keys if rows[key]["judged"] == 1]
    if not judged:
        raise DatasheetError(f"run folder: {where}: no attacker is judged, yet the log gives ratio_least")
    least = min(judged, key=lambda key: rows[key]["ratio"])
    ratio_least = printed["ratio_least"]
    if not same(ratio_least, rows[least]["ratio"]):
        raise DatasheetError(f"run folder: {where}: ratio_least = {ratio_least:g} is not the least ratio of the "
                             f"judged attackers, {rows[least]['ratio']:g} of {attacker_words(least)}")
    if set_by not in judged or not same(rows[set_by]["ratio"], ratio_least):
        raise DatasheetError(f"run folder: {where}: the least ratio is set by {attacker_words(set_by)}, whose "
                             f"ratio is {rows[set_by]['ratio']:g}{'' if set_by in judged else ', not judged'}; "
                             f"ratio_least = {ratio_least:g}")
    return {"rows": rows, "ratio_least": ratio_least, "set_by": set_by, "left_out": flagged,
            "floor_se": floor_se, "cycles": cycles, "where": where}


def sca_load(path):
    """The study's load from its subcircuit: the count of inverters and the one capacitance each
    drives, in F."""
    try:
        lines = statements(path)
    except NetlistError as error:
        raise DatasheetError(str(error).replace(str(path), display(path))) from None
    inside, inverters, caps = False, 0, []
    for number, text in lines:
        words = text.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1] == SCA_CIRCUIT_NAME
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            inverters += 1
        elif inside and words[0][0] in "Cc":
            value = spice_number(words[-1]) if len(words) == 4 else None
            if value is None:
                raise DatasheetError(f"{display(path)}:{number}: garbled capacitor {text!r}")
            caps.append(value)
    if not inverters or len(caps) != inverters or len(set(caps)) != 1:
        raise DatasheetError(f"{display(path)}: {SCA_CIRCUIT_NAME} holds {inverters} inverters and "
                             f"{len(caps)} capacitors ({', '.join(f'{c:g}' for c in sorted(set(caps)))} F), "
                             "not one equal capacitor an inverter")
    return inverters, caps[0]


def gather_circuit(run, config, summaries, pending_path):
    """The circuit-level SNR row, its bench's log at tt, its value and judgement from values.csv
    and report.json (as for every row), and its line of signoff/pending: an unmet row must stand
    there, a met one must not."""
    row = rows_of(config, SNR_CIRCUIT_FIGURE)
    bench = row["figure"].split(".", 1)[0]
    if bench not in config["commands"]:
        raise DatasheetError(f"{display(config['path'])}: the row {row['name']}'s bench {bench} is no command "
                             "bench, whose command.log the SNR section reads")
    if row_corners(row, config) != [TYPICAL] or "min" not in row:
        raise DatasheetError(f"{display(config['path'])}: the row {row['name']} is not judged at {TYPICAL} alone "
                             "against a least value, which the SNR section is written for")
    log = sca_log(run, bench)
    summary = summaries[row["name"]]
    if summary["state"] != "measured":
        raise DatasheetError(f"run folder: {VALUES}: no value of the row {row['name']} at {TYPICAL}, though "
                             f"{log['where']} gives ratio_least = {log['ratio_least']:g}")
    met = summary["judged"]["met"]
    held = pending_row(pending_path, SNR_CIRCUIT_KEY)
    value = f"{row['name']} = {summary['judged']['worst'][2]:g} (at least {row['min']:g})"
    if met and held is not None:
        raise DatasheetError(f"{display(pending_path)}: the row {row['name']} is met in the run ({value}), but "
                             f"{display(pending_path)} still holds {SNR_CIRCUIT_KEY}: drop the row")
    if not met and held is None:
        raise DatasheetError(f"{display(pending_path)}: the row is unmet and {display(pending_path)} lacks its row "
                             f"{SNR_CIRCUIT_KEY} ({value} in the run)")
    return {"sca_row": row, "sca": log, "sca_summary": summary, "sca_load": sca_load(ROOT / SCA_LOAD),
            "snr_pending": held, "pending_path": pending_path}


# -- the leakage study's report -------------------------------------------------------------

def study(path, cond_tt):
    """The 1e7 report: header, points and rules; and whether its table is the run's cond table
    at tt."""
    try:
        header, points = snr_plot.read_report(path)
    except snr_plot.ReportError as error:
        raise DatasheetError(f"{display(path)}: {str(error).replace(str(path), '').lstrip(': ')}") from None
    with open(path) as handle:
        rules = {}
        for line in handle:
            match = RULE_LINE.match(line.strip())
            if match:
                rules[match.groups()[:3]] = (match.group(4), match.group(5))
    wanted = [(rule, form, source) for rule in ("falls", "meet") for form in ("literal", "paper")
              for source in ("closed form", "sampled")]
    missing = [" ".join(key) for key in wanted if key not in rules]
    if missing:
        raise DatasheetError(f"{display(path)}: no rule line of {', '.join(missing)}")
    if "g_ms" not in header:
        raise DatasheetError(f"{display(path)}: no g_ms line in the header")
    try:
        g = [float(text) for text in header["g_ms"].split()]
    except ValueError:
        raise DatasheetError(f"{display(path)}: g_ms {header['g_ms']!r} is not a list of numbers") from None
    low = min(sigma for sigma, *_ in points["unprotected"])
    needed = ["unprotected", "literal k=4 uniform", "paper k=4 uniform"]
    lowest = {name: next(row for row in rows if row[0] == low) for name, rows in points.items()}
    for name in needed:
        if name not in lowest:
            raise DatasheetError(f"{display(path)}: no curve {name}")
    same_table = len(g) == len(cond_tt) and all(same(a, b) for a, b in zip(g, cond_tt))
    return {"header": header, "points": points, "rules": rules, "sigma": low, "lowest": lowest,
            "same_table": same_table}


# -- the datasheet --------------------------------------------------------------------------

def one_temperature(row, config):
    temps = {value for key, value in row.get("at", {}).items() if key == "temp"}
    if len(temps) != 1 or not isinstance(next(iter(temps)), (int, float)):
        raise DatasheetError(f"{display(config['path'])}: the row {row['name']} names no one temperature")
    return next(iter(temps))


def gather_release(run, config, pulsed_path):
    """The figures of the contract's benches (load_range, leak at 125 C, gate_cap,
    settle_pulsed and its committed report, wake, skew)."""
    rows = {name: contract_row(config, name) for name in CONTRACT_ROWS}
    corners = lambda name: row_corners(rows[name], config)   # noqa: E731
    pins = list(weight_names(BITS))
    hot_temp = one_temperature(rows["leak_hot"], config)
    skew_corners = corners("skew")
    if TYPICAL not in skew_corners:
        raise DatasheetError(f"{display(config['path'])}: the row skew does not run at {TYPICAL}")
    return {"contract_rows": rows,
            "load_range": bench_figures(run, "load_range", corners("load_range"), LOAD_RANGE_FIGURES, config),
            "hot": leak_figures(run, corners("leak_hot"), hot_temp, config), "hot_temp": hot_temp,
            "gate_pins": pins,
            "gate_cap": bench_figures(run, "gate_cap", corners("gate_cap"),
                                      [gate_figure(pin, state) for pin in pins for state in GATE_STATES], config),
            "pulsed": pulsed_run(run, corners("settling_pulsed"), config),
            "pulsed_report": pulsed_report(pulsed_path, [corner["name"] for corner in config["corners"]]),
            "wake": wake_figures(run, corners("wake"), config),
            "skew": skew_figures(run, TYPICAL, config)}


def gather(run, config, report_path, rtl, pulsed_path=None, pending_path=None):
    """Everything the datasheet says, read from the run folder and the project."""
    report = read_report(run)
    values = read_values(run)
    known = {row["name"] for row in config["rows"]}
    stray = [name for name in values if name not in known]
    if stray:
        raise DatasheetError(f"run folder: {VALUES}: the rows {', '.join(stray)} are no rows of "
                             f"{display(config['path'])} or its includes")
    ports = config["ports"]
    if sorted(ports) != sorted(PORTS):
        raise DatasheetError(f"{display(config['path'])}: {BLOCK}'s ports {' '.join(ports)}; its "
                             f"generator draws {' '.join(PORTS)}")
    for name in CONTRACT_ROWS:
        contract_row(config, name)
    summaries = {row["name"]: summarize(row, config, values, run, report) for row in config["rows"]}
    corners = [corner["name"] for corner in config["corners"]]
    monotonic = rows_of(config, "cond.monotonic")
    mc_row = rows_of(config, "cond.dnl_max_lsb", lambda row: "samples" in row)
    leak_row = rows_of(config, "leak.i_off_na", lambda row: not row["figure_row"])
    settle_row = rows_of(config, "settle.t_settle_ns")
    snr_row = rows_of(config, "snr.ratio_low_noise")
    temp = one_temperature(leak_row, config)
    tables = cond_tables(run, row_corners(monotonic, config), config)
    samples = mismatch(run, mc_row["samples"], config)
    steps, worsts = {}, {}
    for corner in row_corners(settle_row, config):
        steps[corner], worsts[corner] = settle_steps(run, corner)
    keys = {tuple(sorted(found)) for found in steps.values()}
    if len(keys) != 1:
        raise DatasheetError("run folder: the settle bench's steps differ between corners")
    vdd = {corner["name"]: corner["vdd"] for corner in config["corners"]}
    columns, step, period = settle_waveform(run, worsts[TYPICAL], steps[TYPICAL][worsts[TYPICAL]],
                                            vdd[TYPICAL])
    snr_bench = {corner: dict(zip(("ratio", "ratio_closed", "randomized", "randomized_stderr",
                                   "randomized_closed", "unprotected_closed"),
                                  need(log_figures(run, "snr", corner, config),
                                       ["ratio_low_noise", "ratio_low_noise_closed", "snr_randomized",
                                        "snr_randomized_stderr", "snr_randomized_closed",
                                        "snr_unprotected_closed"], f"spec/snr/{corner}")))
                 for corner in row_corners(snr_row, config)}
    (decap,) = need(log_figures(run, "decap", TYPICAL, config), ["c_decap_pf"], f"spec/decap/{TYPICAL}")
    areas = {}
    for cell in (BLOCK, "rg_leg_array_k4", "rg_decap_tile"):
        key = f"{cell}.area_um2"
        if key not in report["figures"]:
            raise DatasheetError(f"run folder: {REPORT}: no figure {key}")
        areas[cell] = report["figures"][key]
    try:
        lfsr = lfsr_model.read_lfsr(str(rtl))
        clocks = lfsr_model.period(LSEED, lfsr)
        if clocks is None:
            raise DatasheetError(f"{display(rtl)}: the seed does not come back within 2^WIDTH + 1 clocks")
        codes = lfsr_model.sequence(LSEED, clocks, lfsr)
    except lfsr_model.LfsrError as error:
        raise DatasheetError(str(error).replace(str(rtl), display(rtl))) from None
    found_loads = loads(run, config)
    for bench in ("cond", "drop", "settle"):
        if not isinstance(found_loads.get(bench), float):
            raise DatasheetError(f"run folder: spec/{bench}: the {bench} deck at {TYPICAL} gives no .param iload")
    release = gather_release(run, config, pulsed_path or ROOT / PULSED_REPORT)
    circuit = gather_circuit(run, config, summaries, pending_path or ROOT / PENDING)
    return {**release, **circuit, "config": config, "report": report, "summaries": summaries, "corners": corners,
            "vdd": vdd, "tables": tables, "samples": samples, "mc_row": mc_row,
            "leak": leak_figures(run, row_corners(leak_row, config), temp, config), "leak_row": leak_row,
            "temp": temp, "steps": steps, "worsts": worsts, "settle_row": settle_row,
            "waveform": (columns, step, period), "snr_bench": snr_bench, "snr_row": snr_row,
            "study": study(report_path, tables[TYPICAL]["g"]), "decap": decap, "areas": areas,
            "loads": found_loads, "lfsr": (lfsr, clocks, codes)}


def row_conditions(row, config, summary):
    """Where a row is judged, in words."""
    if is_layout(row, config):
        where = summary["found"][0][1] if summary["found"] else row["figure"]
        return f"layout: {where}"
    names = row_corners(row, config)
    if "samples" in row:
        words = f"{row['samples']} mismatch samples at {TYPICAL}"
    elif "at" in row:
        conditions = ", ".join(f"{key} {value:g}" + (" C" if key == "temp" else "")
                               for key, value in sorted(row["at"].items()))
        words = f"{', '.join(names)}, each at {conditions}"
    elif len(names) == 1:
        words = f"{names[0]} only"
    else:
        words = ", ".join(names)
    if row["figure"] == SNR_CIRCUIT_FIGURE:
        words += f"; {sca_edges_words()}"
    schematic = {entry[3] for entry in summary["found"]} - {"layout"}
    if schematic:
        words += f" (netlist: {', '.join(sorted(schematic))})"
    return words


def spec_table(data):
    config = data["config"]
    lines = ["| row | figure | conditions | min | typ (tt) | max | limit | margin | status | kind |",
             "|-----|--------|------------|-----|----------|-----|-------|--------|--------|------|"]
    for row in config["rows"]:
        summary = data["summaries"][row["name"]]
        unit = row["unit"]
        kind = ("stretch" if row["stretch"] else "binding") + (", the project's own row" if row["own"] else "")
        cells = [row["name"], f"`{row['figure']}`", row_conditions(row, config, summary)]
        if summary["state"] == "not measured":
            cells += ["not measured"] * 3 + [limit_text(row), "not measured", "not measured", kind]
        else:
            judged = summary["judged"]
            typical = summary["typical"]
            typ = "not measured" if typical is None else (
                with_unit(typical[0], unit) + (f" ({typical[1]})" if typical[1] else ""))
            least, greatest = judged["least"], judged["greatest"]
            if judged["met"] is None:
                status = "measured"
            else:
                status = "met" if judged["met"] else "**not met**"
            if summary["missing"]:
                status = f"not measured at {', '.join(case_text(case) for case in summary['missing'])}" + \
                         ("" if judged["met"] is not False else "; **not met** where measured")
            margin = "none" if judged["margin"] is None else with_unit(judged["margin"], unit)
            cells += [with_unit(least[2], unit) + where_of(least, row, config),
                      typ,
                      with_unit(greatest[2], unit) + where_of(greatest, row, config),
                      limit_text(row), margin, status, kind]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def where_of(entry, row, config):
    """Where a least or greatest value was found, when the row has more than one case."""
    if entry[0] is None or len(expected_cases(row, config)) == 1:
        return ""
    case = entry[0]
    return f" ({case_text((case[0], case[1], ())) if case[1] is not None else case[0]})"


def write(data, run_name, out, img, snr_plot_path):
    """The datasheet's text."""
    config, corners = data["config"], data["corners"]
    summaries, report = data["summaries"], data["report"]
    tables, samples = data["tables"], data["samples"]
    link = lambda path: link_to(path, out)   # noqa: E731
    weights = weight_names(BITS)
    legs = [units for name, units in weights.items() if name != BIAS]
    corner_of = {corner["name"]: corner for corner in config["corners"]}
    drop = rows_of(config, "drop.vdrop_mv")
    drop_summary = summaries[drop["name"]]
    lines = [
        f"# {BLOCK} datasheet",
        "",
        f"Generated by `{COMMAND}` (`{MODULE}`) from the folder of one `signoff run`. The run: "
        f"{run_name}. Do not edit: run `{COMMAND} DATASHEET_RUN=FOLDER DATASHEET_RUN_NAME=\"...\"` "
        f"again. signoff {report['version']} ended that run with the verdict {report['verdict']} (its "
        f"{REPORT}). Every figure below is of that run, on the extracted layout ({BLOCK} with "
        f"parasitics {config['parasitics']}), read from the files of the run folder that each section "
        "names, unless the section names another source.",
        "",
        "## Function",
        "",
        f"{BLOCK} is a leakage-randomizing supply header for a crypto coprocessor tile on IHP SG13G2, "
        f"built with the 1.2 V core devices only. Between VDD and the protected block's virtual rail "
        f"VVDD it holds {BITS} binary-weighted {MODEL} header legs of "
        f"{', '.join(map(str, legs[:-1]))} and {legs[-1]} unit legs (one unit: W = {UNIT_WIDTH:g} um, "
        f"L = {UNIT_LENGTH:g} um) in parallel with an always-on bias leg of {weights[BIAS]} units, and "
        f"{TILES} cap_cmim decap tiles from VVDD to VSS. Code bit i = 1 drives Gi low and turns the "
        f"2^i-unit leg on, so the header's conductance is G(c) = G_B + sum over i of c_i G_i; an LFSR "
        f"outside the block loads a new {BITS}-bit code every cycle, so the supply resistance that the "
        "protected block sees changes from cycle to cycle. The circuit is the binary-weighted "
        "randomized power gate of *Fully-Digital Randomization Based Side-Channel Security*, "
        "section II-A (Fig. 1b); the plan is *rhogate-primitives: architecture*, sections 1 to 7.",
        "",
        "## Pins",
        "",
    ]
    lines += pin_table(data, corner_of, drop, drop_summary)
    lines += ["", "## Gate pins: input capacitance", ""]
    lines += gate_cap_section(data)
    lines += ["", "## Operating conditions", ""]
    lines += corner_table(config)
    lines += [""] + load_table(data)
    lines += ["", "## Specification", ""]
    lines += spec_section(data)
    lines += ["", "## Conductance of each code", ""]
    lines += conductance_section(data, link(os.path.join(img, G_PLOT)), run_name)
    lines += ["", "## Load range", ""]
    lines += load_range_section(data)
    lines += ["", f"## Mismatch: {len(samples)} samples at {TYPICAL}", ""]
    lines += mismatch_section(data)
    lines += ["", f"## Off-state leakage at {data['temp']:g} C", ""]
    lines += leak_section(data)
    lines += ["", f"## Hot leakage at {data['hot_temp']:g} C", ""]
    lines += hot_leak_section(data)
    lines += ["", "## Settling", ""]
    lines += settle_section(data, link(os.path.join(img, SETTLE_PLOT)))
    lines += ["", "## Pulsed-load settling and peak droop", ""]
    lines += pulsed_section(data)
    lines += ["", "## Wake-up", ""]
    lines += wake_section(data)
    lines += ["", "## Code skew", ""]
    lines += skew_section(data)
    lines += ["", "## SNR reduction", ""]
    lines += snr_section(data, link(snr_plot_path))
    lines += ["", "## Area and decap", ""]
    lines += area_section(data)
    lines += ["", "## LFSR code sequence", ""]
    lines += lfsr_section(data)
    lines += ["", "## LFSR hook-up", ""]
    lines += hookup_section(data)
    lines += ["", "## Files read", ""]
    lines += sources_section(data)
    return "\n".join(lines) + "\n"


def link_to(path, out):
    """A path as the datasheet at out links it: relative to out's folder when both lie in the
    project or the path lies under that folder, else as display() names it."""
    folder = Path(out).resolve().parent
    target = Path(path).resolve()
    inside = lambda place: place == ROOT or ROOT in place.parents   # noqa: E731
    if folder in target.parents or (inside(folder) and inside(target)):
        return os.path.relpath(target, folder)
    return display(target)


def pin_table(data, corner_of, drop, drop_summary):
    corners = data["corners"]
    supply = ", ".join(f"{corner_of[name]['vdd']:g} V at {name}" for name in corners)
    if drop_summary["judged"]:
        least, greatest = drop_summary["judged"]["least"], drop_summary["judged"]["greatest"]
        under = (f"VDD less the header's drop: {with_unit(least[2], drop['unit'])} ({least[1]}) to "
                 f"{with_unit(greatest[2], drop['unit'])} ({greatest[1]}) at {data['loads']['drop'] * 1e3:g} mA "
                 f"and code 0 (row {drop['name']})")
    else:
        under = f"VDD less the header's drop (row {drop['name']}: not measured)"
    gate = "0 V: leg on; VDD: leg off (full-swing CMOS levels of the VDD domain)"
    described = {
        "VDD": ("inout", "supply; sources and n-wells of every leg", supply),
        "VVDD": ("inout", "virtual rail of the protected block; drains of every leg, decap top plates",
                 under),
        "VSS": ("inout", "ground; decap bottom plates, p-tap guard ring", "0 V"),
        BIAS: ("input", f"gate of the {weight_names(BITS)[BIAS]}-unit bias leg",
               "VSS in use (bias leg always on); VDD for the off state"),
    }
    for name, units in weight_names(BITS).items():
        if name != BIAS:
            described[name] = ("input", f"active-low gate of the {units}-unit leg (code bit {name[1:]})", gate)
    lines = ["| pin | direction | function | level |", "|-----|-----------|----------|-------|"]
    for port in data["config"]["ports"]:
        if port not in described:
            raise DatasheetError(f"{BLOCK}'s port {port} has no line in the datasheet's pin table")
        lines.append(f"| {port} | " + " | ".join(described[port]) + " |")
    lines += ["", f"Pins in the order of {BLOCK}'s ports in {display(data['config']['path'])}; "
              f"supply levels from the corners of the specification, the VVDD level from the run."]
    return lines


def corner_table(config):
    lines = ["Corners of the specification (*rhogate-primitives: architecture*, section 3; "
             f"{', '.join(sorted({row['source'] for row in config['rows'] if not row['own']}))}), "
             "the kit's standard-cell corners:", "",
             "| corner | process | VDD | temperature | resistors | capacitors |",
             "|--------|---------|-----|-------------|-----------|------------|"]
    for corner in config["corners"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")
    return lines


def load_table(data):
    config = data["config"]
    rows_by_bench = {}
    for row in config["rows"]:
        rows_by_bench.setdefault(row["figure"].split(".", 1)[0], []).append(row["name"])
    lines = ["Load on VVDD in each bench, from `.param iload` of its deck as the run wrote it "
             f"(spec/BENCH/{TYPICAL}.../run.sp):", "",
             "| bench | DC load from VVDD | rows |", "|-------|-------------------|------|"]
    currents = []
    for bench in config["benches"]:
        amps = data["loads"][bench]
        if amps == "not run":
            text = "not in this run"
        elif amps == "command":
            text = "no deck of its own (a command bench, which writes its own decks; its section says what it draws)"
        elif amps is None:
            text = "no fixed DC load (no .param iload in its deck; its section says what it draws)"
        else:
            text = f"{amps * 1e3:g} mA"
            currents.append(amps)
        lines.append(f"| {bench} | {text} | {', '.join(rows_by_bench.get(bench, [])) or 'none'} |")
    if currents:
        lines += ["", f"The benches load VVDD with {min(currents) * 1e3:g} to {max(currents) * 1e3:g} mA DC."]
    return lines


def spec_section(data):
    config = data["config"]
    lines = [f"Every row of {display(config['path'])} and its included locked limits, judged here on "
             f"the values of the run's {VALUES} at each corner: min and max over the row's cases, "
             "typ at tt, the margin to the nearer limit in the row's unit (negative past it). "
             "A row with no value in the run is written not measured.", ""]
    lines += spec_table(data)
    notes = [row for row in config["rows"] if row.get("reason")]
    lines += [""]
    for row in notes:
        lines.append(f"- {row['name']} runs at {', '.join(row_corners(row, config))} only: {row['reason']}.")
    lines.append(f"- {data['sca_row']['name']} runs with {sca_edges_words()}. {sca_edges_apart(data)}")
    lines += ["- A stretch row is judged and printed but gates nothing; a binding row gates the sign-off. A figure "
              "row is a stretch row with no limit: printed as measured, judged nowhere, and reported in its "
              "section below (*rhogate-primitives: architecture*, section 11).",
              f"- signoff's own worst figure of each measured row and its pass or fail of each binding "
              f"row, in {REPORT}, agree with this table."]
    return lines


def conductance_section(data, plot_link, run_name):
    tables = data["tables"]
    corners = list(tables)
    lines = [f"The cond bench: G(c) = I / (VDD - VVDD) at a DC load I = {data['loads']['cond'] * 1e3:g} mA, "
             "by one DC operating point a code, read from "
             f"spec/cond/CORNER/run.log of the run.", "",
             "| code | " + " | ".join(f"G at {c} (mS)" for c in corners) + " | " +
             " | ".join(f"DNL c -> c+1 at {c} (LSB)" for c in corners) + " |",
             "|------|" + "------|" * (2 * len(corners))]
    codes = len(tables[corners[0]]["g"])
    for code in range(codes):
        g = [f"{tables[c]['g'][code]:.3f}" for c in corners]
        dnl = [f"{tables[c]['dnl'][code]:+.4f}" if code < codes - 1 else "" for c in corners]
        lines.append(f"| {code} | " + " | ".join(g + dnl) + " |")
    lines += ["", "| figure | " + " | ".join(corners) + " |", "|--------|" + "----|" * len(corners)]
    for label, key, digits in (("LSB = (G(15) - G(0)) / 15 (mS)", "lsb", 4),
                               ("largest abs DNL (LSB)", "dnl_max", 4),
                               ("its step c -> c+1, c =", "worst_step", 0),
                               ("largest abs INL (LSB)", "inl", 4),
                               ("least step (LSB)", "min_step", 4),
                               ("monotonic (1: every step rises)", "monotonic", 0)):
        lines.append(f"| {label} | " + " | ".join(fmt(tables[c][key], digits) if digits else
                                                  str(int(tables[c][key])) for c in corners) + " |")
    lines += ["", f"![G against code at each corner]({plot_link})", "",
              f"{plot_link}: G against code at {', '.join(corners)}, and the signed DNL of each step "
              f"at each corner with the {len(data['samples'])} mismatch samples at {TYPICAL}, drawn by "
              f"{MODULE} from the cond run logs of {run_name}."]
    return lines


def mismatch_section(data):
    samples = data["samples"]
    row = data["mc_row"]
    count = len(samples)
    lines = [f"The cond bench at {TYPICAL} with the kit's mismatch and a fixed seed a sample, samples 1 "
             f"to {count} (row {row['name']}), read from spec/cond/{TYPICAL}_sample_N/run.log of the run.", "",
             "| figure | least | greatest | mean | standard deviation |",
             "|--------|-------|----------|------|--------------------|"]
    for label, key in (("largest abs DNL, dnl_max_lsb (LSB)", "dnl_max"),
                       ("largest abs INL, inl_max_lsb (LSB)", "inl"),
                       ("least step, min_step_lsb (LSB)", "min_step"),
                       ("LSB, lsb_ms (mS)", "lsb")):
        values = {sample: table[key] for sample, table in samples.items()}
        low = min(values, key=lambda s: (values[s], s))
        high = max(values, key=lambda s: (values[s], -s))
        mean, sigma = spread(list(values.values()))
        lines.append(f"| {label} | {fmt(values[low])} (sample {low}) | {fmt(values[high])} (sample {high}) | "
                     f"{fmt(mean)} | {fmt(sigma)} |")
    worst_steps = {}
    for sample, table in samples.items():
        worst_steps.setdefault(table["worst_step"], []).append(sample)
    monotonic = sum(1 for table in samples.values() if table["monotonic"] == 1)
    limit = limit_text(row)
    greatest = max(table["dnl_max"] for table in samples.values())
    ranked = sorted(worst_steps.items(), key=lambda item: (-len(item[1]), item[0]))
    lines += ["", f"{monotonic} of {count} samples are monotonic. A sample's step c -> c+1 with the largest "
              "abs DNL is " + ", ".join(f"c = {step} in {len(found)} samples" for step, found in ranked) + ".",
              f"The greatest, {fmt(greatest)} LSB, against the row's limit of {limit} in each sample, "
              f"leaves {fmt(row['max'] - greatest)} LSB." if "max" in row else ""]
    return [line for line in lines if line is not None]


def leak_section(data):
    row = data["leak_row"]
    lines = [f"Off state: G0..G3 and GB at VDD, VVDD held at 0 V, at {data['temp']:g} C with each corner's "
             f"process and supply (row {row['name']}, {'stretch' if row['stretch'] else 'binding'}), read "
             f"from spec/leak/CORNER_temp_{data['temp']:g}/run.log of the run.", "",
             "| corner | VDD | i_off_na, from VDD (nA) | i_vvdd_na, into VVDD's 0 V source (nA) | limit | margin |",
             "|--------|-----|------------------------|-----------------------------------|-------|--------|"]
    for corner, figures in data["leak"].items():
        margin = row["max"] - figures["i_off"] if "max" in row else None
        lines.append(f"| {corner} | {data['vdd'][corner]:g} V | {fmt(figures['i_off'])} | {fmt(figures['i_vvdd'])} | "
                     f"{limit_text(row)} | {with_unit(margin, row['unit']) if margin is not None else ''} |")
    return lines


def settle_section(data, plot_link):
    row = data["settle_row"]
    steps, worsts = data["steps"], data["worsts"]
    corners = list(steps)
    lines = [f"The settle bench: VVDD after each code step at a {data['loads']['settle'] * 1e3:g} mA "
             f"DC load with the block's decap; t_settle is the last time after the gate edge at which VVDD "
             "is outside 1% of the step from its final value (row "
             f"{row['name']}). Read from spec/settle/CORNER/post.log of the run, the settle post script's "
             "figures.", "",
             "| corner | worst step | period | step dv (uV) | 1% band (uV) | t_settle (ns) | limit | margin |",
             "|--------|------------|--------|--------------|--------------|---------------|-------|--------|"]
    for corner in corners:
        worst = worsts[corner]
        figures = steps[corner][worst]
        margin = with_unit(row["max"] - figures["t_settle_ns"], row["unit"]) if "max" in row else ""
        lines.append(f"| {corner} | {worst[1]} -> {worst[2]} | {worst[0]} | {figures['dv_uv']:+.1f} | "
                     f"{fmt(figures['band_uv'])} | {fmt(figures['t_settle_ns'])} | {limit_text(row)} | "
                     f"{margin} |")
    lines += ["", "Every step of the run:", "",
              "| period | step | " + " | ".join(f"dv {c} (uV) | t_settle {c} (ns)" for c in corners) + " |",
              "|--------|------|" + "------|------|" * len(corners)]
    for key in sorted(steps[corners[0]]):
        cells = []
        for corner in corners:
            figures = steps[corner][key]
            cells += [f"{figures['dv_uv']:+.1f}", fmt(figures["t_settle_ns"])]
        lines.append(f"| {key[0]} | {key[1]} -> {key[2]} | " + " | ".join(cells) + " |")
    columns, step, period = data["waveform"]
    worst = worsts[TYPICAL]
    lines += ["", f"![Settling of the worst step at {TYPICAL}]({plot_link})", "",
              f"{plot_link}: VVDD through the worst step at {TYPICAL}, {worst[1]} -> {worst[2]} in period "
              f"{worst[0]} (clock edge at {worst[0] * period * 1e9:g} ns), from "
              f"spec/settle/{TYPICAL}/settle.dat of the run, drawn by {MODULE}. The plot measures the step "
              f"again with the post script's functions: t_settle {step['t_settle'] * 1e9:.3f} ns from the "
              f"gate edge, band {fmt(step['band'] * 1e6)} uV, as post.log gives them."]
    return lines


def snr_section(data, snr_link):
    row, bench, found = data["snr_row"], data["snr_bench"], data["study"]
    lines = [f"The row {row['name']} is the behavioural model's figure (*rhogate-primitives: architecture*, "
             "section 6): the leakage model scales the leak by the header's resistance from the extracted "
             "conductance table and leaves the decap out. The row "
             f"{data['sca_row']['name']} is the circuit-level figure (*rhogate-primitives: architecture*, "
             "section 12): the SNR reduction of the extracted block with its decap under a real load, from "
             "transient simulation. The model's part comes first, then the circuit's.", "",
             "### The behavioural model", "",
             f"The snr bench (row {row['name']}, {'stretch' if row['stretch'] else 'binding'}): the cond deck "
             "with the leakage model as its post script, Mangard's SNR at sigma = 1e-3 with 1e5 samples, "
             "unprotected over the literal form at k = 4, l = HW(x) R(r) / R_ref + n, fed by the corner's "
             "own table. Read from spec/snr/CORNER/post.log of the run.", "",
             "| corner | ratio_low_noise | closed form | snr_randomized +- standard error | its closed form | limit "
             "| margin |",
             "|--------|-----------------|-------------|----------------|-----------------|-------|--------|"]
    for corner, figures in bench.items():
        margin = figures["ratio"] - row["min"] if "min" in row else None
        lines.append(f"| {corner} | {fmt(figures['ratio'], 6)} | {fmt(figures['ratio_closed'], 6)} | "
                     f"{fmt(figures['randomized'])} +- {fmt(figures['randomized_stderr'], 2)} | "
                     f"{fmt(figures['randomized_closed'])} | {limit_text(row)} | "
                     f"{fmt(margin, 6) if margin is not None else ''} |")
    header, lowest, sigma = found["header"], found["lowest"], found["sigma"]
    report_name = display(data["snr_report"])
    table_words = ("its table is this run's cond table at tt, to every printed digit" if found["same_table"]
                   else "its table is NOT this run's cond table at tt")
    samples = snr_plot.samples_text(int(header["samples"]))
    lines += ["", f"The leakage study (docs/leakage-study.md), from its committed report {report_name} "
              f"(`make snr-full`, {samples} samples a sigma, seed {header['seed']}; {table_words}). At "
              f"sigma = {sigma:g}, closed form and, in brackets, sampled:", "",
              "| curve | SNR |", "|-------|-----|"]
    for name in ("unprotected", "literal k=4 uniform", "literal k=4 lfsr", "paper k=4 uniform", "paper k=4 lfsr"):
        if name in lowest:
            point = lowest[name]
            lines.append(f"| {name} | {fmt(point[1], 6)} ({fmt(point[2], 6)}) |")
    paper = [lowest[f"paper k={k} uniform"][1] for k in snr_plot.K_VALUES]
    falls = [low / high for low, high in zip(paper, paper[1:])]
    lines += ["", f"The paper form at sigma = {sigma:g}, closed form, for k = {snr_plot.K_VALUES[0]}.."
              f"{snr_plot.K_VALUES[-1]}: {', '.join(fmt(value) for value in paper)}; each added bit divides "
              f"it by {fmt(min(falls), 2)} to {fmt(max(falls), 2)}.", "",
              "| trend rule | form | closed form | sampled |", "|------------|------|-------------|---------|"]
    for rule in ("falls", "meet"):
        for form in ("literal", "paper"):
            verdicts = [found["rules"][(rule, form, source)][0] for source in ("closed form", "sampled")]
            lines.append(f"| {rule} | {form} | " + " | ".join(verdicts) + " |")
    lines += ["", "\"falls\" is SNR(k+1) < SNR(k) for k = 2..5 at sigma = 1e-3, \"meet\" is max / min of SNR "
              "over k at sigma = 1e1 at most 1.10 (*rhogate-primitives: architecture*, section 6). The literal "
              "form's \"falls\" is the study's listed miss, which the plan predicted: with the bias leg at "
              "2^(k+2) units the relative spread of R is nearly the same for every k.", "",
              f"![SNR against sigma]({snr_link})", "",
              f"{snr_link}: drawn by `make snr-full` (python3 -m rhogate.studies.snr_plot) from {report_name}; "
              "its caption names the report and the table it was made from."]
    lines += ["", "### The circuit level", ""]
    lines += circuit_snr_part(data)
    return lines


def sca_edge_time():
    """When the sca bench's code and data edges fall in a cycle, in words."""
    return f"{sca_decks.EDGE_DELAY * 1e12:g} ps after the clock edge"


def sca_edges_words():
    """Where the sca bench's code and data edges fall, in words."""
    return f"the code and data edges together, {sca_edge_time()}"


def sca_edges_apart(data):
    """What the circuit-level row reads with the code edges away from the data edges, in words."""
    row = data["sca_row"]
    said = f"With {SCA_EDGES_APART}, the least ratio falls below {row['min']:g}, set by attacker (d), the minimum"
    met = data["sca_summary"]["judged"]["met"]
    return said + (", so the row is met only with aligned edges." if met else ".")


def circuit_snr_part(data):
    """The circuit-level SNR: what the sca bench measured, its table at tt, the row's line and its
    line of signoff/pending."""
    row, log, summary = data["sca_row"], data["sca"], data["sca_summary"]
    bench = row["figure"].split(".", 1)[0]
    inverters, cap = data["sca_load"]
    kind = "stretch" if row["stretch"] else "binding"
    own = ", the project's own row" if row["own"] else ""
    sigma = f"{sca_analysis.ROW_SIGMA:.0e}".replace("e-0", "e-").replace("e+0", "e")   # 1e-3
    command = data["config"]["commands"][bench]
    lines = [f"The {bench} bench (row {row['name']}, {kind}{own}; a command bench, `{command}`), at {TYPICAL} "
             f"and {1e-6 / sca_decks.PERIOD:g} MHz, on CI's short form of the designed stimulus, "
             f"{log['cycles']} designed cycles: {inverters} inverters of core devices, each "
             f"into {cap * 1e12:g} pF, with a held {sca_decks.SINK * 1e3:g} mA sink beside them. In set-up R "
             f"the load sits on VVDD of the extracted {BLOCK}, a random code each cycle reaching "
             f"{', '.join(name for name in weight_names(BITS) if name != BIAS)} through gate drivers fed from the "
             "same VDD; in set-up U the same load and data sit on VDD with no header. In set-up R the code "
             f"edges fall with the data edges, {sca_edge_time()}. The "
             "attacker sees the current drawn from VDD; the leak is the count of rising outputs, HW(x_prev and "
             "not x). Attackers: (a) the charge over the cycle, (b) the peak, (c) the best fixed time after the "
             "clock edge, (d) the minimum in the cycle, each raw and through a first-order "
             f"{sca_attackers.F3DB_HZ / 1e6:g} MHz filter. Each attacker's noise is sigma = {sigma} of its own "
             "class step in U. SNR +- its standard error (jackknife over cycles); floor_U is the SNR of U's "
             f"traces with the classes shuffled; an attacker whose SNR_U lies within {log['floor_se']} standard "
             "errors of floor_U is left out of the least ratio. The known-code ratio is SNR_U over the SNR of "
             "attacker (e), who knows every cycle's code, on the same figure: reported, not judged, until the "
             "codes are unpredictable (*rhogate-primitives: architecture*, section 13). "
             f"Read from {log['where']} of the run.", "",
             "| attacker | kind | SNR_U +- SE | floor_U | SNR_R +- SE | ratio SNR_U / SNR_R | judged | known-code "
             "ratio |",
             "|----------|------|-------------|---------|-------------|---------------------|--------|-----------|"]
    for key, figures in log["rows"].items():
        judged = "yes" if figures["judged"] == 1 else f"no: within {log['floor_se']} SE of its floor"
        lines.append(f"| ({key[0]}) {key[1]} | {key[2]} | {fmt(figures['u'])} +- {fmt(figures['se_u'], 2)} | "
                     f"{fmt(figures['floor_u'])} | {fmt(figures['x'])} +- {fmt(figures['se_x'], 2)} | "
                     f"{fmt(figures['ratio'])} | {judged} | {fmt(figures['ratio_e'])} |")
    left = ", ".join(map(attacker_words, log["left_out"])) or "none"
    judged = summary["judged"]
    least = f"{log['ratio_least']:.6g}"      # as the study prints it
    lines += ["", f"Left out of the least ratio (SNR_U within {log['floor_se']} standard errors of floor_U): {left}.",
              ""]
    said = (f"Row {row['name']}: the least ratio SNR_U / SNR_R over the judged attackers is {least} "
            f"(ratio_least), set by attacker {attacker_words(log['set_by'])}; the limit is {limit_text(row)}: ")
    pending = display(data["pending_path"])
    if judged["met"]:
        lines.append(said + f"met, margin {fmt(judged['margin'])}. {pending} holds no row of it.")
    else:
        lines.append(said + f"**not met**, short by {fmt(-judged['margin'])}. The row stands in {pending} as "
                     f"`{SNR_CIRCUIT_KEY}` (\"{data['snr_pending']}\"), and no release is cut while it is there.")
    lines += ["", sca_edges_apart(data)]
    lines += ["", "This is CI's short form of U and R alone. The full form, `make sca-full` (the circuit-level "
              "leakage study, docs/circuit-leakage-study.md), adds the set-ups F (a fixed code) and L (the LFSR's "
              "stream), the packet load, 500 MHz and the decomposition of the charge per cycle."]
    return lines


def least_of(values):
    """The least (key, value) of {key: value}; of equal values the first stands."""
    found = None
    for key, value in values.items():
        if found is None or value < found[1]:
            found = (key, value)
    return found


def greatest_of(values):
    """The greatest (key, value) of {key: value}; of equal values the first stands."""
    found = None
    for key, value in values.items():
        if found is None or value > found[1]:
            found = (key, value)
    return found


def figure_row_words(row):
    return "binding" if not row["stretch"] else ("a figure row" if row["figure_row"] else "stretch")


def gate_cap_section(data):
    row = data["contract_rows"]["gate_cap"]
    figures, pins = data["gate_cap"], data["gate_pins"]
    corners = list(figures)
    units = weight_names(BITS)
    lines = [f"The gate_cap bench (row {row['name']}, {figure_row_words(row)}): the input capacitance of each "
             "gate pin with its gate at 0 V (its leg on) and at VDD (its leg off), read from "
             "spec/gate_cap/CORNER/run.log of the run.", "",
             "| pin (leg) | " + " | ".join(f"0 V at {c} (fF) | VDD at {c} (fF)" for c in corners) + " |",
             "|-----------|" + "------|------|" * len(corners)]
    for pin in pins:
        cells = [fmt(figures[c][gate_figure(pin, state)]) for c in corners for state in GATE_STATES]
        lines.append(f"| {pin} ({units[pin]} unit{'s' if units[pin] > 1 else ''}) | " + " | ".join(cells) + " |")
    sizing, liberty = [], []
    for pin in pins:
        every = {(c, state): figures[c][gate_figure(pin, state)] for c in corners for state in GATE_STATES}
        (corner, state), value = greatest_of(every)
        sizing.append(f"{pin} {with_unit(value, 'fF')} ({corner}, {STATE_WORDS[state]})")
        if TYPICAL in figures:
            (state, value) = greatest_of({state: figures[TYPICAL][gate_figure(pin, state)] for state in GATE_STATES})
            liberty.append(f"{pin} {with_unit(value, 'fF')} ({STATE_WORDS[state]})")
    lines += ["", "For the driver's sizing, the largest of each pin over the corners and both gate states: "
              + ", ".join(sizing) + "."]
    if liberty:
        lines += ["", f"For the pin capacitance of the Liberty view (views/liberty/rhogate_k4.lib, docs/views.md) at {TYPICAL}, the larger of the two gate "
                  "states at " + f"{TYPICAL}: " + ", ".join(liberty) + "."]
    return lines


def load_range_section(data):
    row = data["contract_rows"]["load_range"]
    drop = rows_of(data["config"], "drop.vdrop_mv")
    limit_mv = drop["max"]
    cond_ma = data["loads"]["cond"] * 1e3
    figures = data["load_range"]
    lines = [f"The load_range bench (row {row['name']}, {figure_row_words(row)}): the DC load from VVDD at which "
             f"VDD - VVDD reaches {limit_mv:g} mV, the limit of the row {drop['name']}, at code 0 (the bias leg "
             "alone) and at code 15, and the drop at a 2 mA DC load, read from spec/load_range/CORNER/post.log of "
             f"the run. Beside them, {limit_mv:g} mV times G(0) of the cond table at {cond_ma:g} mA.", "",
             "| corner | VDD | i_limit_c00_ma (mA) | i_limit_c15_ma (mA) | vdrop_2ma_c00_mv (mV) | "
             f"vdrop_2ma_c15_mv (mV) | {limit_mv:g} mV x G(0) (mA) |",
             "|--------|-----|------|------|------|------|------|"]
    for corner, found in figures.items():
        table = data["tables"].get(corner)
        estimate = fmt(limit_mv * table["g"][0] / 1e3) if table else "no cond table"
        lines.append(f"| {corner} | {data['vdd'][corner]:g} V | " +
                     " | ".join(fmt(found[name]) for name in LOAD_RANGE_FIGURES) + f" | {estimate} |")
    corner, least = least_of({corner: found["i_limit_c00_ma"] for corner, found in figures.items()})
    lines += ["", f"At code 0 a DC load of at most {with_unit(least, 'mA')} ({corner}) keeps VDD - VVDD within "
              f"{limit_mv:g} mV at every corner of the run.", "",
              "The behavioural views (Verilog and Verilog-A) hold only up to the load range: they are the DC "
              f"conductances of the cond bench at {cond_ma:g} mA."]
    return lines


def hot_leak_section(data):
    row = data["contract_rows"]["leak_hot"]
    hot, cold, temp = data["hot"], data["leak"], data["hot_temp"]
    corner_of = {corner["name"]: corner for corner in data["config"]["corners"]}
    lines = [f"The leak deck at {temp:g} C for every process corner, each at its corner's supply (row "
             f"{row['name']}, {figure_row_words(row)}; design review R4): G0..G3 and GB at VDD, VVDD held at 0 V, "
             f"read from spec/leak/CORNER_temp_{temp:g}/run.log of the run. Beside it the off current of the row "
             f"{data['leak_row']['name']} at {data['temp']:g} C from the same run.", "",
             f"| corner | VDD | i_off_na at {temp:g} C (nA) | i_vvdd_na at {temp:g} C (nA) | "
             f"i_off_na at {data['temp']:g} C (nA) | {temp:g} C over {data['temp']:g} C |",
             "|--------|-----|------|------|------|------|"]
    for corner, found in hot.items():
        cool = cold.get(corner)
        lines.append(f"| {corner} | {data['vdd'][corner]:g} V | {fmt(found['i_off'])} | {fmt(found['i_vvdd'])} | "
                     f"{fmt(cool['i_off']) if cool else 'not run'} | "
                     f"{fmt(found['i_off'] / cool['i_off'], 3) if cool and cool['i_off'] else ''} |")
    corner, largest = greatest_of({corner: found["i_off"] for corner, found in hot.items()})
    held = corner_of[corner]["temp"] == temp
    lines += ["", f"The largest off current at {temp:g} C: {with_unit(largest, 'nA')} "
              f"({with_unit(largest / 1e3, 'uA', 3)}) at {corner}, {temp:g} C. " +
              (f"The specification's corner {corner} is at {temp:g} C and holds this case."
               if held else f"No corner of the specification holds it: its corner {corner} is at "
               f"{corner_of[corner]['temp']:g} C.")]
    return lines


def pulsed_step_rows(entry, row):
    lines = []
    for key in sorted(entry["steps"]):
        figures = entry["steps"][key]
        margin = with_unit(row["max"] - figures["t_settle_ns"], row["unit"]) if "max" in row else ""
        lines.append(f"| {key[0]} | {key[1]} -> {key[2]} | {figures['dv_uv']:+.1f} | {fmt(figures['band_uv'])} | "
                     f"{fmt(figures['t_settle_ns'])} | {limit_text(row)} | {margin} |")
    return lines


def pulsed_section(data):
    row = data["contract_rows"]["settling_pulsed"]
    run, report = data["pulsed"], data["pulsed_report"]
    header = report["header"]
    lines = [f"The settle_pulsed bench (row {row['name']}, {figure_row_words(row)}, at "
             f"{', '.join(run)} only: {row.get('reason', 'no reason given')}): {row.get('about', '')}.", ""]
    for corner, entry in run.items():
        worst = entry["step"]
        lines += [f"The CI short form at {corner}, from spec/settle_pulsed/{corner}/post.log of the run: the worst "
                  f"step {worst[1]} -> {worst[2]} settles in {with_unit(entry['t_settle'], 'ns')}; the peak droop "
                  f"(the largest VDD - VVDD of the run) is {with_unit(entry['droop'], 'mV')}; the resolution of "
                  f"t_settle is one load cycle, {with_unit(entry['resolution'], 'ns')}.", "",
                  "| step | codes | dv (uV) | 1% band (uV) | t_settle (ns) | limit | margin |",
                  "|------|-------|---------|--------------|---------------|-------|--------|"]
        lines += pulsed_step_rows(entry, row) + [""]
    corners = list(report["corners"])
    said = [f"its run: {header['run']}"] + [f"its {key}: {header[key]}" for key in ("command", "date") if key in header]
    lines += [f"Every corner and step, from the committed report {display(report['path'])}, generated by "
              f"`make settle-pulsed` ({'; '.join(said)}). The report also holds its convergence run "
              f"({report['conv']} lines conv_...).", "",
              "| step | codes | " + " | ".join(f"dv {c} (uV) | t_settle {c} (ns)" for c in corners) + " |",
              "|------|-------|" + "------|------|" * len(corners)]
    first = report["corners"][corners[0]]["steps"]
    for key in sorted(first):
        cells = []
        for corner in corners:
            figures = report["corners"][corner]["steps"][key]
            cells += [f"{figures['dv_uv']:+.1f}", fmt(figures["t_settle_ns"])]
        lines.append(f"| {key[0]} | {key[1]} -> {key[2]} | " + " | ".join(cells) + " |")
    lines += ["", "| corner | t_settle (ns) | worst step | against the row's limit | peak droop (mV) |",
              "|--------|---------------|------------|-------------------------|-----------------|"]
    for corner in corners:
        entry = report["corners"][corner]
        margin = with_unit(row["max"] - entry["t_settle"], row["unit"]) + " left" if "max" in row else ""
        lines.append(f"| {corner} | {fmt(entry['t_settle'])} | {entry['step'][1]} -> {entry['step'][2]} | {margin} | "
                     f"{fmt(entry['droop'])} |")
    resolution = report["corners"][corners[0]]["resolution"]
    lines += ["", f"t_settle is counted from the gate edge to a strobe of the load cycle: its resolution is one "
              f"load cycle, {with_unit(resolution, 'ns')} (resolution_ns). The row {row['name']} binds the run's "
              f"short form at {', '.join(run)}; the report's other corners and steps are printed, not judged."]
    return lines


def wake_section(data):
    row = data["contract_rows"]["wake"]
    wake = data["wake"]
    figures, fall, limit = wake["figures"], wake["fall"], wake["limit"]
    lines = [f"The wake bench (row {row['name']}, {figure_row_words(row)}): GB falls with VVDD at 0 V; legs off: "
             "G0..G3 stay at VDD; code 15: G0..G3 fall with GB. The peak in-rush current from VDD (i_peak) and the "
             "time to 99% of the final VVDD (t99) for a fast GB fall of "
             f"{fall['fast']:g} ns and a slow one of {fall['slow']:g} ns (t_fall_fast_ns, "
             "t_fall_slow_ns), with the load capacitance that the deck gives (c_load_pf), read from "
             "spec/wake/CORNER/run.log of the run.", "",
             "| corner | c_load (pF) | " + " | ".join(
                 f"{edge}, {WAKE_CASE_WORDS[case]}: i_peak (mA) | t99 (ns)"
                 for edge in WAKE_EDGES for case in WAKE_CASES) + " |",
             "|--------|------|" + "------|------|" * (len(WAKE_EDGES) * len(WAKE_CASES))]
    for corner, found in figures.items():
        cells = [fmt(found["c_load_pf"])]
        for edge in WAKE_EDGES:
            for case in WAKE_CASES:
                cells += [fmt(found[f"i_peak_{edge}_{case}_ma"], 3), fmt(found[f"t99_{edge}_{case}_ns"], 3)]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    peaks = {}
    for edge in WAKE_EDGES:
        every = {(corner, case): found[f"i_peak_{edge}_{case}_ma"]
                 for corner, found in figures.items() for case in WAKE_CASES}
        peaks[edge] = greatest_of(every)
    said = lambda edge: (f"{with_unit(peaks[edge][1], 'mA', 3)} at {peaks[edge][0][0]}, "   # noqa: E731
                         f"{WAKE_CASE_WORDS[peaks[edge][0][1]]}")
    under = [edge for edge in WAKE_EDGES if peaks[edge][1] < limit]
    lines += [""]
    limit_words = f"i_rush_limit_ma = {limit:g} mA"
    if "fast" in under:
        lines.append(f"GB fall time: {fall['fast']:g} ns, the bench's fast edge, keeps the peak in-rush under "
                     f"{limit_words} at every corner, legs off and code 15 (at most {said('fast')}).")
    elif "slow" in under:
        lines.append(f"GB fall time: {fall['slow']:g} ns, the bench's slow edge, keeps the peak in-rush under "
                     f"{limit_words} at every corner, legs off and code 15 (at most {said('slow')}). The fast edge "
                     f"of {fall['fast']:g} ns does not: {said('fast')}. No fall time between the two was simulated.")
    else:
        lines.append(f"Neither GB edge of the bench keeps the peak in-rush under {limit_words}: the slow edge of "
                     f"{fall['slow']:g} ns gives {said('slow')}. A GB fall time that keeps it under the limit is "
                     "not measured.")
    return lines


def skew_section(data):
    row = data["contract_rows"]["skew"]
    found = data["skew"]
    lines = [f"The skew bench at {TYPICAL} (row {row['name']}, {figure_row_words(row)}, at "
             f"{', '.join(row_corners(row, data['config']))} only: {row.get('reason', 'no reason given')}): the "
             "excursion of VVDD on a code step with the four gate edges aligned, and with G3 late or early "
             f"against the others, read from spec/skew/{TYPICAL}/post.log of the run.", "",
             "| codes | one step (uV) | " + " | ".join(f"{SKEW_CASE_WORDS[case]} (uV)" for case in SKEW_CASES) + " |",
             "|-------|------|" + "------|" * len(SKEW_CASES)]
    for step in SKEW_STEPS:
        start, end = (int(code[1:]) for code in step.split("_"))
        lines.append(f"| {start} -> {end} | {fmt(found[f'step_{step}_uv'])} | " +
                     " | ".join(fmt(found[f"exc_{step}_{case}_uv"]) for case in SKEW_CASES) + " |")
    lines += [""]
    if found["aligned_within_step"] == 1:
        lines.append(f"A driver must hold the bit-to-bit skew of the gate edges within "
                     f"{with_unit(found['skew_max_ps'], 'ps')} (skew_max_ps: the largest G3 skew on 7 -> 8, late or "
                     "early, that keeps the excursion within one step; aligned edges stay within one step, "
                     "aligned_within_step = 1). With aligned edges the gates' own charge already moves VVDD "
                     f"{with_unit(found['exc_c07_c08_aligned_uv'], 'uV')} beyond the 7 -> 8 step, "
                     f"{fmt(100 * found['exc_c07_c08_aligned_uv'] / found['step_c07_c08_uv'], 3)}% of it, so a "
                     "skew of a few ps takes the excursion past one step: keep G0..G3 as closely aligned as the "
                     "driver can.")
    else:
        lines.append("Even aligned edges exceed one step (aligned_within_step = 0): on 7 -> 8 the aligned excursion "
                     f"is {with_unit(found['exc_c07_c08_aligned_uv'], 'uV')} against a step of "
                     f"{with_unit(found['step_c07_c08_uv'], 'uV')}, on 15 -> 0 "
                     f"{with_unit(found['exc_c15_c00_aligned_uv'], 'uV')} against "
                     f"{with_unit(found['step_c15_c00_uv'], 'uV')}. No skew a driver holds keeps the excursion "
                     f"within one step; the bench prints skew_max_ps = {with_unit(found['skew_max_ps'], 'ps')}.")
    return lines


def hookup_section(data):
    clock = code_clock(data["pulsed_report"])
    report = display(data["pulsed_report"]["path"])
    period = clock["cycles"] * clock["resolution"]
    step = clock["step"]
    weights = weight_names(BITS)
    codes = [name for name in weights if name != BIAS]
    return [f"Code clock: the slowest code step of the pulsed-load report {report}, over its corners and steps, "
            f"is {step[1]} -> {step[2]} at {clock['corner']}, settled in {with_unit(clock['t_settle'], 'ns')}: "
            f"{clock['cycles']} whole load cycle{'s' if clock['cycles'] > 1 else ''} of "
            f"{with_unit(clock['resolution'], 'ns')}. Load a new code no more often than every "
            f"{clock['cycles']} load cycle{'s' if clock['cycles'] > 1 else ''} ({with_unit(period, 'ns')}, a code "
            f"clock of at most {fmt(1e3 / period, 3)} MHz). t_settle counts from the gate edge, so the delay "
            "from the code register's clock to the gates comes on top. In the bench the gate edge falls "
            "between two packets of the load (benches/settle_pulsed.sp gives its phase); a gate edge inside a "
            "packet was not run.", "",
            f"Gates: {', '.join(codes)} are active low. Code bit i = 1 drives Gi low (0 V) and turns the "
            f"2^i-unit leg on; code bit i = 0 holds Gi at VDD, its leg off. {BIAS} is at VSS in use (the "
            f"{weights[BIAS]}-unit bias leg always on) and at VDD for the off state, with "
            f"{', '.join(codes)} at VDD too."]


def area_section(data):
    config, areas = data["config"], data["areas"]
    area_row = rows_of(config, f"{BLOCK}.area_um2")
    decap_rows = [row for row in config["rows"] if row["figure"] == "decap.c_decap_pf"]
    lines = ["| figure | value | limit | margin | source |", "|--------|-------|-------|--------|--------|"]
    summary = data["summaries"][area_row["name"]]
    if summary["judged"]:
        lines.append(f"| {BLOCK} area (row {area_row['name']}) | {with_unit(summary['judged']['worst'][2], 'um2')} | "
                     f"{limit_text(area_row)} | {with_unit(summary['judged']['margin'], 'um2')} | {VALUES} |")
    else:
        lines.append(f"| {BLOCK} area (row {area_row['name']}) | not measured | {limit_text(area_row)} | "
                     f"not measured | {VALUES} |")
    lines.append(f"| rg_leg_array_k4 area | {with_unit(areas['rg_leg_array_k4'], 'um2')} | | | {REPORT} |")
    lines.append(f"| rg_decap_tile area, one tile of {TILES} | {with_unit(areas['rg_decap_tile'], 'um2')} | | | "
                 f"{REPORT} |")
    decap_row = decap_rows[0] if len(decap_rows) == 1 else None
    decap_limit = limit_text(decap_row) if decap_row else ""
    decap_margin = ""
    if decap_row and "min" in decap_row:
        decap_margin = with_unit(data["decap"] - decap_row["min"], "pF")
    lines.append(f"| decap, c_decap_pf at {TYPICAL} ({TILES} tiles, 1 MHz AC point)"
                 f"{' (row ' + decap_row['name'] + ')' if decap_row else ''} | {with_unit(data['decap'], 'pF')} | "
                 f"{decap_limit} | {decap_margin} | spec/decap/{TYPICAL}/run.log |")
    lines += ["", "Areas are bounding boxes of the layouts, as signoff reports them."]
    return lines


def lfsr_section(data):
    lfsr, clocks, codes = data["lfsr"]
    taps = lfsr_model.tap_numbers(lfsr)
    polynomial = " + ".join(("x" if tap == 1 else f"x^{tap}") for tap in taps) + " + 1"
    histogram = lfsr_model.histogram(codes, lfsr.width)
    lowest = min(codes)
    g_low = data["tables"][TYPICAL]["g"][lowest]
    lines = [f"From the behavioural model rhogate.model.lfsr on {display(lfsr.source)} (WIDTH {lfsr.width}, "
             f"TAPS {lfsr_model.mask_text(lfsr)}: taps {', '.join(map(str, taps))}, {polynomial}), "
             "the LFSR that drives the gates in use; it is not part of the block.", "",
             f"The code sequence from seed {LSEED:0{lfsr.width}b}, one code a clock (the code register takes "
             f"the state at each clock):", "",
             "    " + ", ".join(map(str, codes)) + f"   (then {codes[0]} again: period {clocks})", ""]
    if histogram[0] == 0:
        lines.append(f"Code 0 never occurs: it is 0 of the {clocks} codes of a period, since the LFSR's state "
                     f"is never all-zero. The lowest code in use is {lowest}, so the weakest conductance in use "
                     f"is G({lowest}) = {g_low:.3f} mS at {TYPICAL}, not G(0); the rail_drop row at code 0 bounds "
                     "the drop in use.")
    else:
        lines.append(f"Code 0 occurs {histogram[0]} times in a period of {clocks}.")
    return lines


def folders(corners):
    """The case folders of a bench in a path: tt, or {tt, ss, ff}."""
    corners = list(corners)
    return corners[0] if len(corners) == 1 else "{" + ", ".join(corners) + "}"


def sources_section(data):
    config = data["config"]
    mc = data["mc_row"]["samples"]
    return [f"In the run folder: {REPORT}; {VALUES}; spec/cond/{{{', '.join(data['tables'])}}}/run.log and "
            f"spec/cond/{TYPICAL}_sample_1..{mc}/run.log; spec/drop/CORNER/run.log; "
            f"spec/leak/CORNER_temp_{data['temp']:g}/run.log; spec/decap/{TYPICAL}/run.log; "
            f"spec/settle/CORNER/post.log, spec/settle/{TYPICAL}/run.log and settle.dat; "
            f"spec/snr/CORNER/run.log and post.log; spec/load_range/CORNER/post.log; "
            f"spec/leak/CORNER_temp_{data['hot_temp']:g}/run.log; spec/gate_cap/CORNER/run.log; "
            f"spec/settle_pulsed/{folders(data['pulsed'])}/post.log; spec/wake/CORNER/run.log; "
            f"spec/skew/{TYPICAL}/post.log; {data['sca']['where']}; spec/BENCH/{TYPICAL}.../run.sp for the loads. "
            f"Every value of {VALUES} is the figure that its bench printed in these logs.",
            "",
            f"In the project: {display(config['path'])} and "
            f"{', '.join(sorted({row['source'] for row in config['rows'] if not row['own']}))}; "
            f"{display(data['snr_report'])}; {display(data['pulsed_report']['path'])}; "
            f"{display(data['pending_path'])}; {display(data['lfsr'][0].source)}; the leg weights and unit "
            "size from the generators rhogate/placement.py and rhogate/primitives/rg_pmos_unit.py; the "
            f"circuit-level study's load from {SCA_LOAD}, and its clock period, edge time, sink, filter, noise "
            "level and attackers from rhogate/sca/decks.py, attackers.py and analysis.py."]


# -- main -----------------------------------------------------------------------------------

def check_run_name(name):
    if not name.strip():
        raise DatasheetError("no run name: give the words that name the run, e.g. make datasheet "
                             "DATASHEET_RUN_NAME=\"signoff run in bash .ci/run of DATE on commit C\"")
    if MACHINE_PATH.search(name):
        raise DatasheetError(f"the run name {name!r} holds a path of this machine; name the run in words")


def check_no_machine_path(text, run):
    """The datasheet holds no path of this machine: not the run folder's, not the project's."""
    for path in {os.path.abspath(run), os.path.realpath(run), str(ROOT)}:
        if path in text:
            raise DatasheetError("the datasheet would hold a path of this machine (the run folder's "
                                 "or the project's)")
    match = MACHINE_PATH.search(text)
    if match:
        raise DatasheetError(f"the datasheet would hold a path of this machine near {text[match.start():][:40]!r}")


def generate(run, run_name, out, img, config_path, report_path, snr_png, rtl, pulsed_path=None,
             pending_path=None):
    check_run_name(run_name)
    if not os.path.isdir(run):
        raise DatasheetError(f"{os.path.basename(os.path.normpath(run))}: no such run folder")
    for path, what in ((snr_png, "the SNR plot"), ):
        if not os.path.isfile(path):
            raise DatasheetError(f"{display(path)}: no such file ({what})")
    if not os.path.isdir(img):
        raise DatasheetError(f"{display(img)}: no such folder for the plots")
    config = read_config(config_path)
    data = gather(run, config, report_path, rtl, pulsed_path, pending_path)
    data["snr_report"] = report_path
    text = write(data, run_name, out, img, snr_png)
    check_no_machine_path(text, run)
    # draw the plots and write the text into new files, then put them all in place
    targets = [(os.path.join(img, G_PLOT), lambda path: plots.draw_conductance(
                   data["tables"], data["samples"], data["loads"]["cond"], data["config"]["parasitics"], run_name,
                   path)),
               (os.path.join(img, SETTLE_PLOT), lambda path: plots.draw_settle(
                   *data["waveform"], data["worsts"][TYPICAL], data["vdd"][TYPICAL], data["loads"]["settle"],
                   data["config"]["parasitics"], run_name, path))]
    written = []
    try:
        for path, draw in targets:
            draw(path + ".new")
            written.append(path)
        with open(out + ".new", "w") as handle:
            handle.write(text)
        written.append(out)
    except (OSError, plots.PlotError) as error:
        for path in written:
            os.remove(path + ".new")
        raise DatasheetError(f"writing the datasheet: {error}") from None
    for path in written:
        os.replace(path + ".new", path)
    return [out] + [path for path, _ in targets]


def main(argv):
    parser = argparse.ArgumentParser(prog=MODULE, description="rhogate_k4's datasheet from a signoff run folder")
    parser.add_argument("run", help="folder of one `signoff run` (build/signoff/rhogate)")
    parser.add_argument("run_name", help="the words that name the run in the datasheet")
    parser.add_argument("--out", default=str(ROOT / OUT))
    parser.add_argument("--img", default=str(ROOT / IMG))
    parser.add_argument("--config", default=str(ROOT / CONFIG))
    parser.add_argument("--snr-report", default=str(ROOT / SNR_REPORT))
    parser.add_argument("--snr-plot", default=str(ROOT / SNR_PLOT))
    parser.add_argument("--rtl", default=str(ROOT / RTL))
    parser.add_argument("--pulsed-report", default=str(ROOT / PULSED_REPORT))
    parser.add_argument("--pending", default=str(ROOT / PENDING))
    args = parser.parse_args(argv[1:])
    try:
        written = generate(args.run, args.run_name, args.out, args.img, args.config, args.snr_report,
                           args.snr_plot, args.rtl, args.pulsed_report, args.pending)
    except DatasheetError as error:
        print(f"datasheet: FAIL {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"datasheet = {display(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
