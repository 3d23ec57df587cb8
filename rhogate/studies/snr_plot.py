"""SNR against noise sigma: the plot of a leakage study report (architecture, section 6)

Reads a report of `python3 -m rhogate.model.leakage` (its `name = value` header and its
table `curve | sigma | closed form | sampled | standard error | z`) and draws one PNG on
log-log axes, two panels: the literal form and the paper form. Each panel holds k = 2..6
with uniform codes and the unprotected curve, the closed form as lines and the sampled
estimates as markers with bars of 3 standard errors, and the LFSR curves dashed. The
caption names the report, the samples a sigma and the table the report was made from.

    python3 -m rhogate.studies.snr_plot REPORT PNG

The report is read strictly: a table row that does not read, a missing column, a curve of
the unprotected, literal and paper k = 2..6 set that is missing, or a curve without every
sigma of the unprotected one fails with exit 1 and no picture.
"""

import math
import os
import re
import sys

import matplotlib
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

matplotlib.use("Agg")

COLUMNS = ("curve", "sigma", "closed form", "sampled", "standard error")
FORMS = ("literal", "paper")
K_VALUES = (2, 3, 4, 5, 6)
REQUIRED = ("unprotected",) + tuple(f"{form} k={k} uniform" for form in FORMS for k in K_VALUES)
HEADER = ("table", "samples")
BARS = 3                 # error bars of this many standard errors, as the model's agreement

CURVE = re.compile(r"unprotected|(literal|paper) k=(\d+) (uniform|lfsr)")
HEADER_LINE = re.compile(r"(\w+) = (.*)")


class ReportError(Exception):
    """A report the plot cannot take."""


# -- the report -----------------------------------------------------------------------------

def read_report(path):
    """The report's header {name: value} and its points {curve: [(sigma, closed form,
    sampled, standard error)]} in the order of the table."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    header, start = read_header(path, lines)
    points = read_table(path, lines, start)
    check_curves(path, points)
    return header, points


def read_header(path, lines):
    """The `name = value` lines before the table's column line, and the index of the line
    after it. The column line must name every column."""
    header = {}
    for index, line in enumerate(lines):
        text = line.strip()
        if text.startswith("#") and "|" in text:
            names = [name.strip() for name in text.lstrip("#").split("|")]
            if len(names) != len(COLUMNS) + 1 or tuple(names[:len(COLUMNS)]) != COLUMNS:
                raise ReportError(f"{path}:{index + 1}: the table's columns are {names}; "
                                  f"expected {list(COLUMNS)} and the z column")
            missing = [name for name in HEADER if name not in header]
            if missing:
                raise ReportError(f"{path}: no {', '.join(missing)} line in the header")
            samples = header["samples"]
            if not samples.isdigit():
                raise ReportError(f"{path}: samples = {samples!r} is not a whole number")
            return header, index + 1
        match = HEADER_LINE.fullmatch(text)
        if match:
            header[match.group(1)] = match.group(2).strip()
    raise ReportError(f"{path}: no table (no '# curve | sigma | ...' column line)")


def read_table(path, lines, start):
    """The rows from start to the first blank line: six columns each, a known curve name,
    finite numbers, sigma and the closed form above zero, the error not below zero."""
    points = {}
    for index in range(start, len(lines)):
        text = lines[index].strip()
        if not text:
            break
        where = f"{path}:{index + 1}"
        fields = [field.strip() for field in text.split("|")]
        if len(fields) != len(COLUMNS) + 1:
            raise ReportError(f"{where}: {len(fields)} columns, not {len(COLUMNS) + 1}: {text!r}")
        name = fields[0]
        if not CURVE.fullmatch(name):
            raise ReportError(f"{where}: no curve {name!r}")
        numbers = [number(where, column, value)
                   for column, value in zip(COLUMNS[1:] + ("z",), fields[1:])]
        sigma, closed, sampled, error, _ = numbers
        for column, value in (("sigma", sigma), ("closed form", closed)):
            if value <= 0:
                raise ReportError(f"{where}: {column} {value:g} is not above zero")
        if error < 0:
            raise ReportError(f"{where}: standard error {error:g} is below zero")
        if any(row[0] == sigma for row in points.get(name, [])):
            raise ReportError(f"{where}: {name} at sigma {sigma:g} given twice")
        points.setdefault(name, []).append((sigma, closed, sampled, error))
    if not points:
        raise ReportError(f"{path}: the table has no rows")
    return points


def number(where, column, text):
    """A finite number of a table row; the z column may be nan (an error of zero)."""
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value) and not (column == "z" and math.isnan(value)):
        raise ReportError(f"{where}: {column} {text!r} is not a finite number")
    return value


def check_curves(path, points):
    """Every curve of the required set is there, and every curve has the unprotected
    curve's sigmas."""
    missing = [name for name in REQUIRED if name not in points]
    if missing:
        raise ReportError(f"{path}: no rows of {', '.join(missing)}")
    sigmas = sorted(row[0] for row in points["unprotected"])
    for name, rows in points.items():
        found = sorted(row[0] for row in rows)
        if found != sigmas:
            raise ReportError(f"{path}: {name} has sigma {', '.join(f'{s:g}' for s in found)}; "
                              f"the unprotected curve {', '.join(f'{s:g}' for s in sigmas)}")


def panel_curves(points, form):
    """The curves of one panel, in drawing order: the unprotected curve, the form at
    k = 2..6 with uniform codes, then the form's LFSR curves."""
    names = ["unprotected"] + [f"{form} k={k} uniform" for k in K_VALUES]
    names += sorted(name for name in points
                    if name.startswith(f"{form} ") and name.endswith(" lfsr"))
    return names


# -- the picture ----------------------------------------------------------------------------

def style(name):
    """Colour, line style, marker and legend label of a curve."""
    if name == "unprotected":
        return "black", "-", "o", "unprotected"
    match = CURVE.fullmatch(name)
    k, codes = int(match.group(2)), match.group(3)
    # viridis from dark blue for the least k to yellow-green for the greatest; its last tenth
    # is too pale on white
    colour = matplotlib.colormaps["viridis"]((k - K_VALUES[0]) / (K_VALUES[-1] - K_VALUES[0]) * 0.9)
    if codes == "lfsr":
        return "tab:red", "--", "s", f"k={k} LFSR from seed 1"
    return colour, "-", "o", f"k={k} uniform"


def draw_panel(axes, points, form):
    """One form's curves on log-log axes; the set of (curve, sigma) of the sampled points at
    or below zero, which a log axis cannot show."""
    hidden, legend = set(), []
    for name in panel_curves(points, form):
        rows = sorted(points[name])
        colour, line, marker, label = style(name)
        fill = "none" if line == "--" else colour
        axes.plot([r[0] for r in rows], [r[1] for r in rows], color=colour, linestyle=line,
                  linewidth=1.2)
        legend.append(Line2D([], [], color=colour, linestyle=line, marker=marker, markersize=3.5,
                             markerfacecolor=fill, label=label))
        # a log axis has no zero: a bar that reaches it stops just above it
        shown = [r for r in rows if r[2] > 0]
        hidden |= {(name, r[0]) for r in rows if r[2] <= 0}
        axes.errorbar([r[0] for r in shown], [r[2] for r in shown],
                      yerr=[[min(BARS * r[3], r[2] * 0.999) for r in shown],
                            [BARS * r[3] for r in shown]],
                      color=colour, linestyle="none", marker=marker, markersize=3.5,
                      markerfacecolor=fill, elinewidth=0.9, capsize=2)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("noise sigma (leakage units: one bit of Hamming weight)")
    axes.set_ylabel("Mangard's SNR (no unit)")
    axes.set_title(f"{form} form" + (": l = HW(x) R(r) / R_ref + n" if form == "literal"
                                      else ": l = HW(x) + s r + n"), fontsize=10)
    axes.grid(True, which="major", linewidth=0.4, alpha=0.5)
    axes.legend(handles=legend, fontsize=7, loc="upper right",
                title="line: closed form; marker: sampled", title_fontsize=7)
    return hidden


def draw(header, points, report, png):
    """Both panels on one figure, with the caption, written to png."""
    folder = os.path.dirname(png) or "."
    if not os.path.isdir(folder):
        raise ReportError(f"{png}: no folder {folder}")
    figure = Figure(figsize=(11, 5.2), dpi=120)
    FigureCanvasAgg(figure)
    panels = figure.subplots(1, 2, sharey=True)
    hidden = set().union(*(draw_panel(axes, points, form) for axes, form in zip(panels, FORMS)))
    panels[1].set_ylabel("")
    figure.suptitle(f"SNR of the randomized supply header against noise sigma, "
                    f"{samples_text(int(header['samples']))} samples a sigma", fontsize=11)
    key = f"lines: closed form; markers: sampled, bars of {BARS} standard errors (jackknife)"
    if hidden:
        key += "; at or below zero, not drawn: " + ", ".join(
            f"{name} at sigma {sigma:g}" for name, sigma in sorted(hidden))
    source = (f"report {report} of python3 -m rhogate.model.leakage, "
              f"from the table {header['table']}")
    figure.text(0.5, 0.05, key, ha="center", fontsize=7.5)
    figure.text(0.5, 0.015, source, ha="center", fontsize=7.5)
    figure.subplots_adjust(left=0.07, right=0.99, bottom=0.19, top=0.88, wspace=0.06)
    try:
        figure.savefig(png, format="png")
    except OSError as error:
        raise ReportError(f"{png}: {error.strerror}") from None


def samples_text(samples):
    """1e7 for a power of ten, else the whole number."""
    exponent = round(math.log10(samples)) if samples > 0 else 0
    return f"1e{exponent}" if samples == 10 ** exponent else str(samples)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m rhogate.studies.snr_plot REPORT PNG", file=sys.stderr)
        return 1
    report, png = argv[1], argv[2]
    try:
        header, points = read_report(report)
        draw(header, points, report, png)
    except ReportError as error:
        print(f"snr-plot: FAIL {error}", file=sys.stderr)
        return 1
    print(f"snr_plot = {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
