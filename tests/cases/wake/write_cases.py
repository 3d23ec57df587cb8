"""Writes the wake bench's report cases in this folder (tests/test_wake.py)

    python3 tests/cases/wake/write_cases.py

Each case is a folder FOLDER/spec/BENCH/tt/run.log as signoff leaves it, the figure lines as the
deck prints them among a few of ngspice's own lines. nominal holds the wake figures at tt of
`signoff sim signoff/rhogate.toml wake --corner tt` on the deck of commit 1dee983 (WAKE below,
as that run printed them);
decap and cond hold the decap and cond figures at tt of the sign-off run in Benches, sections cond and decap.
tests/test_wake.py checks that this script writes the committed files unchanged.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

HEAD = ("* Test input of the wake bench's second computation, written by write_cases.py in this\n"
        "* folder; the lines around the figures are as ngspice writes them in a run log.\n\n"
        "Circuit: * run at tt, 1.2 v, 27 c\n\nNo. of Data Rows : 333\n")
TAIL = "Note: Simulation executed from .control section \n"

# The wake deck's figures at tt, as printed in run.log by the deck of commit 1dee983
WAKE = [("i_peak_fast_off_ma", "1.378558397529e+01"), ("t99_fast_off_ns", "5.716565000000e+00"),
        ("i_peak_fast_on_ma", "1.719643844688e+01"), ("t99_fast_on_ns", "4.640540000000e+00"),
        ("i_peak_slow_off_ma", "3.747934552604e+00"), ("t99_slow_off_ns", "1.442748000000e+01"),
        ("dvdt_peak_slow_off_v_per_ns", "1.232641212404e-01"),
        ("i_peak_slow_on_ma", "4.037153641037e+00"), ("t99_slow_on_ns", "1.275228000000e+01"),
        ("t_fall_fast_ns", "1.000000000000e-01"), ("t_fall_slow_ns", "4.000000000000e+01"),
        ("c_load_pf", "1.000000000000e+01"), ("i_rush_limit_ma", "5.000000000000e+00")]

# case: (bench, figure lines)
CASES = {
    "nominal": ("wake", WAKE),
    "decap": ("decap", [("c_decap_pf", "20.2765")]),
    "cond": ("cond", [("g_c00_ms", "32.5146")]),
    # no slope of VVDD: the slow edge's second figure cannot be made
    "no_slope": ("wake", [line for line in WAKE if line[0] != "dvdt_peak_slow_off_v_per_ns"]),
    # the letter l in place of the exponent's 1 in the judged figure
    "garbled": ("wake", [(name, "1.378558397529e+0l" if name == "i_peak_fast_off_ma" else value)
                         for name, value in WAKE]),
    # a figure printed twice
    "twice": ("wake", WAKE + [("t99_fast_off_ns", "5.7")]),
    # a decap log without its figure
    "no_decap_figure": ("decap", [("c_decap", "20.2765")]),
}


def text(lines):
    return HEAD + "".join(f"{name} = {value}\n" for name, value in lines) + TAIL


def write(root=HERE):
    """Every case under root; returns the paths written, relative to root."""
    written = []
    for case, (bench, lines) in CASES.items():
        relative = os.path.join(case, "spec", bench, "tt", "run.log")
        os.makedirs(os.path.dirname(os.path.join(root, relative)), exist_ok=True)
        with open(os.path.join(root, relative), "w") as handle:
            handle.write(text(lines))
        written.append(relative)
    return written


if __name__ == "__main__":
    for path in write(sys.argv[1] if len(sys.argv) > 1 else HERE):
        print(f"wrote {path}")
