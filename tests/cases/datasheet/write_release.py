"""Writes the made-up parts of the datasheet's test case for the benches of the figure contract
of architecture, section 11, for tests/test_datasheet.py (run from the repository's
root: python3 tests/cases/datasheet/write_release.py).

Not a simulation: none of these benches had run when the case was written. The figures are
plausible values near the probe figures of the plan (architecture, section 11): a load range of
about 2.1, 3.1 and 4.7 mA at ss, tt and ff at code 0; gate capacitances of about 22, 30, 40, 75
and 175 fF at tt with the gate at 0 V; an off current at 125 C of about 0.23 uA at tt and 1.2 uA
at ff; an in-rush of about 14 mA at tt and 23 mA at ff for a 100 ps GB edge; a 1.6 mV excursion
on a 0.19 mV step with G3 1 ns late. It writes, under run/:

- spec/load_range, spec/gate_cap, spec/settle_pulsed, spec/wake and spec/skew: run.log (and
  post.log where the bench has a post script) at each corner its row runs, and run.sp at tt;
- spec/leak/CORNER_temp_125: run.log at each corner, run.sp at tt;
- spec/values.csv: the rows load_range, leak_hot, gate_cap, settling_pulsed, wake and skew,
  appended after the copied rows (any earlier lines of these rows are dropped first);
- report.json: signoff's figures spec.ROW of these rows (for a figure row, its greatest value)
  and the spec check's item of the binding row settling_pulsed;

and pulsed-full.txt beside run/, a made-up report in the form that `make settle-pulsed` writes.
The copied files are otherwise left as they are.
"""

import csv
import io
import json
import os

HERE = os.path.dirname(os.path.abspath(__file__))
RUN = os.path.join(HERE, "run")
SPEC = os.path.join(RUN, "spec")
MADE_UP = "* made up by tests/cases/datasheet/write_release.py; not a simulation"
CORNERS = {"tt": (1.2, 27), "ss": (1.08, 125), "ff": (1.32, -40)}
HOT = 125

LOAD_RANGE = {   # i_limit_c00_ma, i_limit_c15_ma, vdrop_2ma_c00_mv, vdrop_2ma_c15_mv
    "tt": (3.1, 3.86, 63.1, 50.6),
    "ss": (2.1, 2.62, 94.5, 75.8),
    "ff": (4.7, 5.83, 41.2, 33.1),
}
LEAK_HOT = {     # i_off_na, i_vvdd_na at 125 C
    "tt": (230.4, 231.1),
    "ss": (46.2, 46.5),
    "ff": (1204.0, 1207.3),
}
GATE_CAP = {     # (gate at 0 V, gate at VDD) in fF for G0, G1, G2, G3, GB
    "tt": ((22.1, 19.6), (30.2, 25.4), (40.3, 32.8), (75.1, 58.9), (175.2, 112.4)),
    "ss": ((21.5, 19.3), (29.3, 25.0), (39.0, 32.2), (72.6, 57.6), (168.9, 110.1)),
    "ff": ((22.8, 19.9), (31.2, 25.9), (41.7, 33.5), (77.9, 60.3), (182.4, 115.0)),
}
PINS = ("g0", "g1", "g2", "g3", "gb")
WAKE = {         # (i_peak mA, t99 ns) for fast off, fast on, slow off, slow on; c_load_pf
    "tt": (((14.1, 3.12), (15.3, 3.05), (2.93, 10.9), (3.02, 10.8)), 20.28),
    "ss": (((9.6, 4.71), (10.4, 4.62), (2.21, 11.6), (2.28, 11.5)), 19.61),
    "ff": (((23.2, 2.21), (24.9, 2.16), (3.41, 10.5), (3.52, 10.4)), 20.93),
}
WAKE_FALL_NS = {"fast": 0.1, "slow": 10.0}
I_RUSH_LIMIT_MA = 10.0
SKEW = {         # at tt: one step, then aligned, G3 late 500 and 1000 ps, G3 early 500 and 1000 ps
    "c07_c08": (189.6, (121.4, 842.7, 1604.9, 801.3, 1512.6)),
    "c15_c00": (-2891.3, (38.2, 61.5, 97.3, 55.1, 88.4)),
}
SKEW_CASES = ("aligned", "g3_late_500ps", "g3_late_1000ps", "g3_early_500ps", "g3_early_1000ps")
SKEW_MAX_PS = 112.0
# Pulsed-load settling: the steps of the full form (15, 0, 15, 7, 8, 7) and their dv in uV; the
# band is 1% of |dv|; t_settle in ns from the gate edge (1.178 ns after the clock edge) to a strobe
PULSED_STEPS = ((1, 15, 0), (2, 0, 15), (3, 15, 7), (4, 7, 8), (5, 8, 7))
PULSED = {       # dv of each step (uV), t_settle of each step (ns), droop_peak_mv
    "tt": ((-2891.3, 2891.3, -1504.2, 189.6, -189.6), (8.822, 8.822, 8.822, 8.822, 8.822), 131.4),
    "ss": ((-4281.6, 4281.6, -2226.5, 281.4, -281.4), (18.822, 8.822, 8.822, 8.822, 8.822), 178.9),
    "ff": ((-1961.2, 1961.2, -1020.4, 128.6, -128.6), (8.822, 8.822, 8.822, 8.822, 8.822), 104.2),
}
RESOLUTION_NS = 10.0


def title(corner, temp=None):
    vdd, own = CORNERS[corner]
    return f"* run at {corner}, {vdd:g} V, {own if temp is None else temp:g} C"


def write(path, lines):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_log(corner, figures, temp=None):
    """A run.log as ngspice writes one: the circuit's title line, the figures with 13 digits."""
    return [MADE_UP, "Circuit: " + title(corner, temp).lower()] + [f"{name} = {value:.12e}" for name, value in figures]


def post_log(figures):
    """A post.log as the post scripts print one, 6 significant digits."""
    return [f"{name} = {value:.6g}" for name, value in figures]


def bench(name, corner, figures, post=None, deck=(), folder=None):
    base = os.path.join(SPEC, name, folder or corner)
    write(os.path.join(base, "run.log"), run_log(corner, figures))
    if post is not None:
        write(os.path.join(base, "post.log"), post_log(post))
    if corner == "tt":
        write(os.path.join(base, "run.sp"), [title(corner)] + list(deck))


def step_figures(steps, dvs, t_settles):
    figures = []
    for (number, start, end), dv, t_settle in zip(steps, dvs, t_settles):
        key = f"s{number:02d}_c{start:02d}_c{end:02d}"
        figures += [(f"{key}_dv_uv", dv), (f"{key}_band_uv", abs(dv) / 100), (f"{key}_t_settle_ns", t_settle)]
    return figures


def worst_figures(steps, t_settles, droop):
    slowest = max(range(len(steps)), key=lambda index: (t_settles[index], -index))
    return [("t_settle_ns", t_settles[slowest]), ("worst_step_from", steps[slowest][1]),
            ("worst_step_to", steps[slowest][2]), ("droop_peak_mv", droop), ("resolution_ns", RESOLUTION_NS)]


def write_benches():
    """Every made-up log and deck; returns the values.csv rows [(row, where, value, unit)]."""
    rows = []
    for corner, figures in LOAD_RANGE.items():
        names = ("i_limit_c00_ma", "i_limit_c15_ma", "vdrop_2ma_c00_mv", "vdrop_2ma_c15_mv")
        bench("load_range", corner, [], post=list(zip(names, figures)))
        rows.append(("load_range", corner, figures[0], "mA"))
    for corner, (i_off, i_vvdd) in LEAK_HOT.items():
        base = os.path.join(SPEC, "leak", f"{corner}_temp_{HOT}")
        write(os.path.join(base, "run.log"), run_log(corner, [("i_off_na", i_off), ("i_vvdd_na", i_vvdd)], HOT))
        if corner == "tt":
            write(os.path.join(base, "run.sp"), [title(corner, HOT)])
        rows.append(("leak_hot", f"{corner} temp={HOT}", i_off, "nA"))
    for corner, pins in GATE_CAP.items():
        figures = [(f"c_{pin}_{state}_ff", value) for pin, pair in zip(PINS, pins)
                   for state, value in zip(("0v", "vdd"), pair)]
        bench("gate_cap", corner, figures)
        rows.append(("gate_cap", corner, pins[-1][0], "fF"))
    dvs, t_settles, droop = PULSED["tt"]
    short = PULSED_STEPS[:1]
    bench("settle_pulsed", "tt", [("code_period_ns", 100.0), ("code_periods", 2.0)],
          post=step_figures(short, dvs, t_settles) + worst_figures(short, t_settles[:1], droop))
    rows.append(("settling_pulsed", "tt", t_settles[0], "ns"))
    for corner, (cases, c_load) in WAKE.items():
        figures = []
        for (edge, case), (i_peak, t99) in zip((("fast", "off"), ("fast", "on"), ("slow", "off"), ("slow", "on")),
                                               cases):
            figures += [(f"i_peak_{edge}_{case}_ma", i_peak), (f"t99_{edge}_{case}_ns", t99)]
        figures += [(f"t_fall_{edge}_ns", value) for edge, value in WAKE_FALL_NS.items()]
        figures += [("c_load_pf", c_load), ("i_rush_limit_ma", I_RUSH_LIMIT_MA)]
        bench("wake", corner, figures)
        rows.append(("wake", corner, cases[0][0], "mA"))
    post = [(f"step_{step}_uv", value) for step, (value, _) in SKEW.items()]
    post += [(f"exc_{step}_{case}_uv", value) for step, (_, cases) in SKEW.items()
             for case, value in zip(SKEW_CASES, cases)]
    post += [("skew_max_ps", SKEW_MAX_PS), ("aligned_within_step", 1)]
    bench("skew", "tt", [], post=post, deck=[".param iload = 0.5m"])
    rows.append(("skew", "tt", SKEW["c07_c08"][1][2], "uV"))
    return rows


def write_values(rows):
    path = os.path.join(SPEC, "values.csv")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    names = {row[0] for row in rows}
    kept = [line for line in lines if line[0] not in names]
    kept += [[row, where, f"{value:.13g}", unit, "layout"] for row, where, value, unit in rows]
    # signoff ends each line of values.csv with CR LF, as Python's csv module does
    text = io.StringIO()
    csv.writer(text).writerows(kept)
    with open(path, "w", newline="") as handle:
        handle.write(text.getvalue())


def write_report(rows):
    """signoff's figure of each new row (a figure row: its greatest value, as the case assumes
    signoff writes it) and the spec item of the binding row settling_pulsed."""
    path = os.path.join(RUN, "report.json")
    with open(path) as handle:
        report = json.load(handle)
    greatest = {}
    for row, _, value, _ in rows:
        greatest[row] = max(greatest.get(row, value), value)
    for row, value in greatest.items():
        report["figures"][f"spec.{row}"] = value
    items = [item for item in report["checks"]["spec"]["items"] if item["name"] != "settling_pulsed"]
    at = next(index for index, item in enumerate(items) if item["name"] == "corners")
    items.insert(at, {"name": "settling_pulsed", "status": "pass",
                      "text": f"{greatest['settling_pulsed']:g} ns (at most 50) at tt"})
    report["checks"]["spec"]["items"] = items
    with open(path, "w") as handle:
        handle.write(json.dumps(report, indent=2))


def write_pulsed_report():
    lines = ["# made up by tests/cases/datasheet/write_release.py for tests/test_datasheet.py; not a run",
             "# generator: tests/cases/datasheet/write_release.py, in the form of the report of make settle-pulsed",
             "# command: make settle-pulsed",
             "# run: the made-up full run of the test case (no commit)",
             "# date: 2026-12-21",
             "# Then each corner's figures, prefixed by the corner, and the convergence run's lines conv_..."]
    for corner, (dvs, t_settles, droop) in PULSED.items():
        figures = step_figures(PULSED_STEPS, dvs, t_settles) + worst_figures(PULSED_STEPS, t_settles, droop)
        lines += [f"{corner}_{name} = {value:.6g}" for name, value in figures]
    lines += ["conv_tt_reltol_1e-4_step_50ps_s01_c15_c00_t_settle_ns = 8.822",
              "conv_tt_reltol_1e-7_step_10ps_s01_c15_c00_t_settle_ns = 8.822",
              "conv_ss_reltol_1e-4_step_50ps_s01_c15_c00_t_settle_ns = 18.822",
              "conv_ss_reltol_1e-7_step_10ps_s01_c15_c00_t_settle_ns = 18.822"]
    write(os.path.join(HERE, "pulsed-full.txt"), lines)


def main():
    rows = write_benches()
    write_values(rows)
    write_report(rows)
    write_pulsed_report()


if __name__ == "__main__":
    main()
