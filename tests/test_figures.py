"""Reading and printing ngspice figure lines (rhogate/spice.py)"""

import math

import pytest

from rhogate.spice import FigureError, print_figures, read_figures


def test_figure_lines_are_read():
    print("\ncheck: every `name = number` line is read; other lines are passed over")
    text = "Doing analysis at TEMP = 27.000000\ng_c00_ms = 32.5146\nmonotonic = 1.000000000000e+00\n"
    assert read_figures(text, "log") == {"g_c00_ms": 32.5146, "monotonic": 1.0}


@pytest.mark.parametrize("line", ["dnl_max_lsb = nan", "dnl_max_lsb = 0.5x", "dnl_max_lsb = 3.3.3",
                                  "dnl_max_lsb = inf", "dnl_max_lsb = 1,5"])
def test_garbled_figure_line_fails(line):
    print(f"\ncheck: {line!r} is refused with its place")
    with pytest.raises(FigureError, match="log:2: garbled figure line"):
        read_figures(f"monotonic = 1\n{line}\n", "log")


def test_figure_printed_twice_fails():
    print("\ncheck: a name printed twice is refused")
    with pytest.raises(FigureError, match="log:2: vdrop_mv printed twice"):
        read_figures("vdrop_mv = 30.7\nvdrop_mv = 30.8\n", "log")


@pytest.mark.parametrize("figures", [[("a_mv", 1.5), ("b_mv", math.nan)], [("b_mv", math.nan), ("a_mv", 1.5)]])
def test_non_finite_figure_is_not_printed(figures, capsys):
    print("\ncheck: a figure that is not finite is named as a problem and never printed as a figure, "
          "first or last")
    capsys.readouterr()
    problems = print_figures(figures, "report")
    out, err = capsys.readouterr()
    assert problems == ["b_mv is nan"]
    assert out.splitlines() == ["a_mv = 1.5"]
    assert "report: FAIL b_mv is nan" in err


def test_finite_figures_print_with_no_problem(capsys):
    problems = print_figures([("r_ohm", 30.7569), ("i_off_na", -0.0)], "report")
    out, _ = capsys.readouterr()
    assert problems == [] and out.splitlines() == ["r_ohm = 30.7569", "i_off_na = -0"]
