"""Second computation of the settle_pulsed bench: its two kinds of figure at tt

- t_settle of the step 15 -> 0 (the settle_pulsed post script's s01_c15_c00_t_settle_ns) against
  the hand figure: the first strobe (end of a packet) at or after the gate edge plus ln(100) R C,
  the 1% settling of one R and one C, with R = 1 / G(0) from the cond bench and C the decap
  bench's figure, both at tt. The gate edge is the deck's code clock edge plus the delays of its
  XSPICE models (GATE_DELAY). Both figures are times from the gate edge to a strobe, so when the
  block settles on the same strobe as the hand figure, in the same load cycle, the ratio is 1.
- droop_peak_mv, the largest VDD - VVDD of the run, against the peak of the response of one R
  and one C (R = 1 / G(0), C the decap) to the same packet train, by scipy.signal.lsim from rest
  over PACKETS load cycles: the response holds the DC drop of the 0.5 mA mean, I R, and the
  packets' ripple on it.

check(folders) reads the logs of signoff runs (FOLDER/spec/BENCH/CASE/run.log or post.log) and
returns the figures, as (name, value), and the failures, as strings.
"""

import math

import numpy as np
from scipy import signal

from rhogate.reports.benches import ReportError, judge, read_figures, run_log

CORNER = "tt"
STEP = (15, 0)

# The gate edge after the code clock edge in the deck: the clock's 10 ps rise reaches the
# adc_bridge's in_high (0.7 VDD) at 7 ps, the adc_bridge adds 1 ns, the register's d_dff 100 ps
# clock delay and 1 ps output delay, and the dac_bridge's 100 ps edge crosses VDD / 2 halfway,
# at 50 ps
GATE_DELAY = 7e-12 + 1e-9 + 100e-12 + 1e-12 + 50e-12

# Load cycles of the R C response; the packets recover within a cycle (about 15 R C at tt), so
# the last cycles are the periodic steady state
PACKETS = 10
# Samples of the R C response in one packet base, 20 ps apart: the triangle's corners fall on
# samples, where lsim's first-order hold is exact for the piecewise-linear current; the peak
# between samples is missed by at most u'' h^2 / 8, about 0.02 mV at u'' = u / (R C)^2
SAMPLES_PER_BASE = 50

TOLERANCES = {
    # Both figures are the time from the gate edge to a strobe. The hand figure's gate edge comes
    # from the deck's model delays, the block's from the gate's VDD / 2 crossing in the raw file:
    # they agree within a time step, 20 ps, 0.2% of a t_settle of about 10 ns. A strobe one load
    # cycle late or early reads 2 or 0.5; t_settle taken from the clock edge in place of the gate
    # edge reads (t + 1.16 ns) / t, 1.118 at 9.84 ns. 5% either side passes the first and fails
    # every one of these.
    "settle_pulsed_t_settle": (0.95, 1.05),
    # The peak of one R and one C under these packets moves with R at about the power 0.45 (from
    # G(0) to G(15) at tt, R down 19%, the peak falls from 139.1 to 126.2 mV): the decap carries
    # most of the packet. The block reads above it: its legs are in triode, G = beta (VSG - |VT| -
    # VDS / 2), so at a droop of about 140 mV G is some 7% under G(0) at the cond bench's 31 mV,
    # which raises the peak by at most 0.45 x 7% = 3%; the wiring between the legs and the decap
    # adds 0.4% to R (Wiring of the leg array, section "Resistance at code 0"), 0.2% to the peak.
    # Below it only by the decap's figure at 1 MHz against its value at the packets' edges and the
    # sampling of the peak (0.02 mV): 3% under. 0.97 to 1.06 fails half or twice, R from G(15) in
    # place of G(0) (1.10), and a run without the decap (the droop would be ipeak / G, 2.2).
    "settle_pulsed_droop": (0.97, 1.06),
}


def step_name(figures, path):
    """The one figure sKK_c15_c00_t_settle_ns of a post log's figures."""
    ending = f"_c{STEP[0]:02d}_c{STEP[1]:02d}_t_settle_ns"
    names = [name for name in figures if name.startswith("s") and name.endswith(ending)]
    if len(names) != 1:
        raise ReportError(f"{path}: {len(names)} figures of the step {STEP[0]} -> {STEP[1]} (*{ending}), "
                          "expected one")
    return names[0]


def named(figures, path, names):
    """The figures of names, each of which must be there."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReportError(f"{path}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def bench_figures(folders):
    """At tt: the block's t_settle of the step (ns) and droop_peak_mv from the post log, the
    clocks and packet from the deck's run log, G(0) (mS) from the cond bench and the decap (pF)
    from the decap bench."""
    post = run_log(folders, "settle_pulsed", CORNER, log="post.log")
    printed = read_figures(post)
    name = step_name(printed, post)
    (droop,) = named(printed, post, ["droop_peak_mv"])
    deck = run_log(folders, "settle_pulsed", CORNER)
    load_period, packet_base, packet_charge = named(read_figures(deck), deck,
                                                    ["load_period_ns", "packet_base_ns", "packet_charge_pc"])
    cond = run_log(folders, "cond", CORNER)
    (g0,) = named(read_figures(cond), cond, ["g_c00_ms"])
    decap = run_log(folders, "decap", CORNER)
    (c_decap,) = named(read_figures(decap), decap, ["c_decap_pf"])
    if not (0 < packet_base < load_period and packet_charge > 0 and g0 > 0 and c_decap > 0):
        raise ReportError(f"{deck}, {cond}, {decap}: the packet, G(0) or the decap is not a positive "
                          "figure, or the packet is longer than its load period")
    return {"step": name, "t_settle_ns": printed[name], "droop_peak_mv": droop,
            "load_period_ns": load_period, "packet_base_ns": packet_base, "packet_charge_pc": packet_charge,
            "g0_ms": g0, "c_decap_pf": c_decap}


def hand_t_settle_ns(rc_ns, load_period_ns, packet_base_ns):
    """From the gate edge to the first strobe (end of a packet, m * load_period + packet_base
    after the code clock edge) at or after the gate edge plus ln(100) R C, in ns."""
    edge = GATE_DELAY * 1e9
    ready = edge + math.log(100) * rc_ns
    cycle = math.ceil((ready - packet_base_ns) / load_period_ns)
    return cycle * load_period_ns + packet_base_ns - edge


def packet_train(load_period, packet_base, packet_charge, packets=PACKETS):
    """Time (s) and current (A) of the deck's train: triangles of packet_charge over packet_base,
    one every load_period from t = 0, sampled SAMPLES_PER_BASE times a base."""
    step = packet_base / SAMPLES_PER_BASE
    time = np.arange(int(round(packets * load_period / step)) + 1) * step
    phase = np.mod(time + step / 2, load_period) - step / 2
    peak = 2 * packet_charge / packet_base
    current = np.interp(phase, [0, packet_base / 2, packet_base], [0, peak, 0], left=0, right=0)
    return time, current


def hand_droop_mv(g0_ms, c_decap_pf, load_period_ns, packet_base_ns, packet_charge_pc):
    """Peak of VDD - VVDD (mV) of one R and one C from rest under the packet train: the response
    of R / (1 + s R C) to the load current, by scipy.signal.lsim."""
    r, c = 1 / (g0_ms * 1e-3), c_decap_pf * 1e-12
    time, current = packet_train(load_period_ns * 1e-9, packet_base_ns * 1e-9, packet_charge_pc * 1e-12)
    _, droop, _ = signal.lsim(([r], [r * c, 1]), current, time)
    return float(np.max(droop)) * 1e3


def check(folders):
    """The two comparisons at tt: (figures, failures)."""
    bench = bench_figures(folders)
    rc_ns = 1e9 * (bench["c_decap_pf"] * 1e-12) / (bench["g0_ms"] * 1e-3)
    hand_t = hand_t_settle_ns(rc_ns, bench["load_period_ns"], bench["packet_base_ns"])
    t_ratio, failures = judge("settle_pulsed_t_settle", bench["t_settle_ns"], hand_t,
                              tolerance=TOLERANCES["settle_pulsed_t_settle"])
    hand_droop = hand_droop_mv(bench["g0_ms"], bench["c_decap_pf"], bench["load_period_ns"],
                               bench["packet_base_ns"], bench["packet_charge_pc"])
    droop_ratio, failed = judge("settle_pulsed_droop", bench["droop_peak_mv"], hand_droop,
                                tolerance=TOLERANCES["settle_pulsed_droop"])
    failures += failed
    step = f"c{STEP[0]:02d}_c{STEP[1]:02d}"
    figures = [(f"settle_pulsed_{step}_block_ns", bench["t_settle_ns"]),
               ("settle_pulsed_g_c00_ms", bench["g0_ms"]), ("settle_pulsed_c_decap_pf", bench["c_decap_pf"]),
               ("settle_pulsed_rc_ns", rc_ns), ("settle_pulsed_gate_delay_ns", GATE_DELAY * 1e9),
               (f"settle_pulsed_{step}_hand_ns", hand_t), ("settle_pulsed_t_settle_ratio", t_ratio),
               ("settle_pulsed_droop_peak_block_mv", bench["droop_peak_mv"]),
               ("settle_pulsed_droop_peak_hand_mv", hand_droop), ("settle_pulsed_droop_ratio", droop_ratio)]
    return figures, failures
