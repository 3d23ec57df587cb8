"""The datasheet's plots (architecture, section 7), drawn from a signoff run's figures by
rhogate.views.datasheet, in the style of rhogate.studies.snr_plot (matplotlib, Agg)

- draw_conductance: G against code at each corner, and the signed DNL of each step at each
  corner with the mismatch samples at tt, from the cond bench's run logs;
- draw_settle: VVDD through the worst code step at tt, from the settle bench's settle.dat,
  with the step's 1% band and t_settle as the settle post script measures them.

Each caption names the run and the files the plot was drawn from.
"""

import io
import os

import matplotlib
from PIL import Image
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

matplotlib.use("Agg")

CORNER_COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
SAMPLE_COLOUR = "0.7"
DPI = 100
# Colours of a written PNG: a palette of this many keeps each plot near 50 kB against 170 kB
# for full colour, with no colour a plot uses lost
PALETTE = 256
# The settling plot's window, from the gate edge: a little before it, and past the slowest
# t_settle of the short form at any corner (4.9 ns at ss) or twice the step's own
BEFORE_NS = 1.0
AFTER_NS = 8.0
# The zoomed panel shows this many bands either side of V_final
ZOOM_BANDS = 6


class PlotError(Exception):
    """A plot that cannot be drawn or written."""


def colour(corner):
    return CORNER_COLOURS.get(corner, "tab:green")


def save(figure, png):
    folder = os.path.dirname(png) or "."
    if not os.path.isdir(folder):
        raise PlotError(f"no folder {os.path.basename(folder)} for {os.path.basename(png)}")
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png", dpi=DPI)
    drawn.seek(0)
    try:
        Image.open(drawn).convert("RGB").quantize(PALETTE).save(png, format="PNG", optimize=True)
    except OSError as error:
        raise PlotError(f"{os.path.basename(png)}: {error.strerror}") from None


def draw_conductance(tables, samples, load, parasitics, run_name, png):
    """Two panels: G(c) in mS at each corner; DNL of each step c -> c+1 in LSB at each corner,
    with each mismatch sample at tt as a thin grey line; load in A and the extraction's
    parasitics, for the labels."""
    figure = Figure(figsize=(11, 4.8), dpi=DPI)
    FigureCanvasAgg(figure)
    left, right = figure.subplots(1, 2)
    for corner, table in tables.items():
        codes = range(len(table["g"]))
        left.plot(codes, table["g"], color=colour(corner), marker="o", markersize=3.5, linewidth=1.2,
                  label=f"{corner}: LSB {table['lsb']:.4f} mS")
    left.set_xlabel("code c (bit i = 1: gate Gi low, the 2^i-unit leg on)")
    left.set_ylabel(f"G(c) = {load * 1e3:g} mA / (VDD - VVDD) (mS)")
    left.set_title(f"conductance of each code, {load * 1e3:g} mA DC load", fontsize=10)
    left.set_xticks(list(range(0, len(next(iter(tables.values()))["g"]), 1)))
    left.grid(True, linewidth=0.4, alpha=0.5)
    left.legend(fontsize=8, loc="upper left")
    for sample, table in samples.items():
        right.plot(range(len(table["dnl"])), table["dnl"], color=SAMPLE_COLOUR, linewidth=0.7,
                   label=f"{len(samples)} mismatch samples at tt" if sample == min(samples) else None)
    for corner, table in tables.items():
        right.plot(range(len(table["dnl"])), table["dnl"], color=colour(corner), marker="o", markersize=3,
                   linewidth=1.2, label=f"{corner}, no mismatch")
    right.axhline(0, color="black", linewidth=0.5)
    right.set_xlabel("step c -> c+1, c =")
    right.set_ylabel("DNL(c) = (G(c+1) - G(c)) / LSB - 1 (LSB)")
    right.set_title("DNL of each step", fontsize=10)
    right.set_xticks(list(range(len(next(iter(tables.values()))["dnl"]))))
    right.grid(True, linewidth=0.4, alpha=0.5)
    right.legend(fontsize=8, loc="lower left")
    figure.suptitle(f"rhogate_k4, extracted ({parasitics}): the cond bench at each corner", fontsize=11)
    figure.text(0.5, 0.015, f"from spec/cond/CORNER/run.log and spec/cond/tt_sample_N/run.log of {run_name}",
                ha="center", fontsize=7.5)
    figure.subplots_adjust(left=0.07, right=0.99, bottom=0.15, top=0.88, wspace=0.22)
    save(figure, png)


def draw_settle(columns, step, period, worst, vdd, load, parasitics, run_name, png):
    """Three panels on one time axis from the gate edge: the gates, VVDD, and VVDD - V_final
    with the 1% band and t_settle; load in A and the extraction's parasitics, for the titles."""
    time, vvdd = columns["time"], columns["v(vvdd)"]
    edge = step["edge"]
    stop_ns = max(AFTER_NS, 2 * step["t_settle"] * 1e9)
    shown = [index for index, t in enumerate(time) if -BEFORE_NS <= (t - edge) * 1e9 <= stop_ns]
    if len(shown) < 2:
        raise PlotError("settle.dat holds under two samples in the plot's window")
    t_ns = [(time[index] - edge) * 1e9 for index in shown]
    figure = Figure(figsize=(8.5, 8), dpi=DPI)
    FigureCanvasAgg(figure)
    gates, rail, zoom = figure.subplots(3, 1, sharex=True, gridspec_kw={"height_ratios": [1, 2, 2]})
    for bit in range(4):
        gates.plot(t_ns, [columns[f"v(g{bit})"][index] for index in shown], linewidth=1.0, label=f"G{bit}")
    gates.set_ylabel("gate (V)")
    gates.set_ylim(-0.1 * vdd, 1.1 * vdd)
    gates.legend(fontsize=7, loc="center right", ncol=4)
    gates.set_title(f"step {worst[1]} -> {worst[2]} (period {worst[0]}, clock edge at "
                    f"{worst[0] * period * 1e9:g} ns), {load * 1e3:g} mA DC load, tt", fontsize=10)
    rail.plot(t_ns, [vvdd[index] * 1e3 for index in shown], color="black", linewidth=1.2, label="VVDD")
    rail.axhline(step["v_initial"] * 1e3, color="tab:blue", linewidth=0.8, linestyle=":",
                 label=f"V_initial {step['v_initial'] * 1e3:.3f} mV")
    rail.axhline(step["v_final"] * 1e3, color="tab:red", linewidth=0.8, linestyle="--",
                 label=f"V_final {step['v_final'] * 1e3:.3f} mV")
    rail.set_ylabel("VVDD (mV)")
    rail.legend(fontsize=8, loc="center right")
    rail.grid(True, linewidth=0.4, alpha=0.5)
    band_uv = step["band"] * 1e6
    zoom.plot(t_ns, [(vvdd[index] - step["v_final"]) * 1e6 for index in shown], color="black", linewidth=1.2,
              label="VVDD - V_final")
    zoom.axhspan(-band_uv, band_uv, color="tab:green", alpha=0.15, label=f"1% band, +-{band_uv:.2f} uV")
    settled = step["t_settle"] * 1e9
    for axes in (gates, rail, zoom):
        axes.axvline(0, color="0.4", linewidth=0.8)
        axes.axvline(settled, color="tab:green", linewidth=1.0, linestyle="--")
    zoom.plot([], [], color="tab:green", linewidth=1.0, linestyle="--", label=f"t_settle {settled:.3f} ns")
    zoom.set_ylim(-ZOOM_BANDS * band_uv, ZOOM_BANDS * band_uv)
    zoom.set_ylabel("VVDD - V_final (uV)")
    zoom.set_xlabel("time from the gate edge (ns)")
    zoom.set_xlim(-BEFORE_NS, stop_ns)
    zoom.legend(fontsize=8, loc="upper right")
    zoom.grid(True, linewidth=0.4, alpha=0.5)
    figure.suptitle(f"rhogate_k4, extracted ({parasitics}): settling of the worst step at tt", fontsize=11)
    figure.text(0.5, 0.012, f"from spec/settle/tt/settle.dat and post.log of {run_name}", ha="center",
                fontsize=7.5)
    figure.subplots_adjust(left=0.1, right=0.98, bottom=0.08, top=0.92, hspace=0.12)
    save(figure, png)
