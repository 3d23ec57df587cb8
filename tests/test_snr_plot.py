"""The SNR plot of a leakage study report: its reader on good and broken reports, and its PNG"""

import pytest
from matplotlib.figure import Figure

from rhogate.studies import snr_plot

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "snr_plot"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
SIGMAS = [1e-3, 0.00316, 0.01, 0.0316, 0.1, 0.316, 1, 3.16, 10]


def test_reader_takes_the_header_and_every_curve():
    header, points = snr_plot.read_report(CASES / "good.txt")
    assert header["table"] == "tests/cases/snr_plot/made_up_table.txt"
    assert header["samples"] == "100000"
    assert set(snr_plot.REQUIRED) <= set(points)
    assert set(points) - set(snr_plot.REQUIRED) == {"literal k=4 lfsr", "paper k=4 lfsr"}
    for rows in points.values():
        assert [row[0] for row in rows] == SIGMAS
    # unprotected at sigma 1e-3: closed form 2 / sigma^2, the estimate and its error as printed
    assert points["unprotected"][0] == (1e-3, 2e6, 2.0301e6, 1.15e4)
    assert points["paper k=6 uniform"][-1] == (10, 0.019779, 0.0193562, 0.000974)


def test_panels_hold_the_unprotected_curve_every_k_and_the_lfsr_curve():
    _, points = snr_plot.read_report(CASES / "good.txt")
    assert snr_plot.panel_curves(points, "paper") == (
        ["unprotected"] + [f"paper k={k} uniform" for k in range(2, 7)] + ["paper k=4 lfsr"])
    assert snr_plot.style("literal k=4 lfsr")[1] == "--"
    assert snr_plot.style("literal k=4 uniform")[1] == "-"


def test_edge_values_read_and_an_estimate_below_zero_is_not_drawn():
    _, points = snr_plot.read_report(CASES / "edge_values.txt")
    assert points["unprotected"][-1][2] == -0.0001
    assert points["paper k=2 uniform"][-1][3] == 0
    for form in snr_plot.FORMS:
        axes = Figure().subplots()
        assert snr_plot.draw_panel(axes, points, form) == {("unprotected", 10)}


def test_the_png_is_drawn(tmp_path, capsys):
    png = tmp_path / "snr_sigma.png"
    assert snr_plot.main(["snr_plot", str(CASES / "good.txt"), str(png)]) == 0
    data = png.read_bytes()
    assert len(data) > 10_000
    assert data.startswith(PNG_SIGNATURE)
    assert capsys.readouterr().out == f"snr_plot = {png}\n"


@pytest.mark.parametrize("case, message", [
    ("no_paper_k6.txt", "no rows of paper k=6 uniform"),
    ("missing_sigma.txt", "literal k=3 uniform has sigma 0.001, 0.00316, 0.01, 0.0316, 0.316,"),
    ("garbled_number.txt", r":14: sampled '27.2l93' is not a number"),
    ("nan_closed.txt", r":14: closed form 'nan' is not a finite number"),
    ("zero_closed.txt", ":14: closed form 0 is not above zero"),
    ("negative_error.txt", ":14: standard error -0.001 is below zero"),
    ("short_row.txt", ":14: 5 columns, not 6"),
    ("no_error_column.txt", r":12: the table's columns are \['curve', 'sigma', 'closed form', "
                            r"'sampled', '\(sampled - closed\) / error'\]"),
    ("unknown_curve.txt", ":14: no curve 'literal k=2 unifrom'"),
    ("row_twice.txt", ":15: literal k=2 uniform at sigma 0.001 given twice"),
    ("no_samples.txt", "no samples line in the header"),
    ("no_rows.txt", "the table has no rows"),
    ("no_table.txt", "no table"),
    ("no_such_report.txt", "No such file"),
])
def test_broken_report_fails(case, message, tmp_path, capsys):
    with pytest.raises(snr_plot.ReportError, match=message):
        snr_plot.read_report(CASES / case)
    png = tmp_path / "snr_sigma.png"
    assert snr_plot.main(["snr_plot", str(CASES / case), str(png)]) == 1
    assert "snr-plot: FAIL" in capsys.readouterr().err
    assert not png.exists()


def test_a_png_that_cannot_be_written_fails(tmp_path, capsys):
    png = tmp_path / "no_folder" / "snr_sigma.png"
    assert snr_plot.main(["snr_plot", str(CASES / "good.txt"), str(png)]) == 1
    assert "snr-plot: FAIL" in capsys.readouterr().err
