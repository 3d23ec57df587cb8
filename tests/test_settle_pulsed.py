"""The settle_pulsed bench: its deck on a stand-in block, its post script on raw files made at test
time, its second computation and the full form's report helpers

The deck (benches/settle_pulsed.sp) runs as the bench tests run decks (tests/test_benches.py's
simulate: signoff's header, the deck after its title line, appended --at lines) on the settle
bench tests' stand-in, a conductance table G(c) chosen by the gates with a capacitor C on VVDD,
so VVDD is one R and one C under the packet train. For a triangle of slope a = ipeak / (b / 2)
over the base b, the droop u = VDD - VVDD at the end of the packet, from rest, is
R a tau (1 - exp(-b / (2 tau)))^2 with R = 1 / G and tau = C / G; in the periodic steady state the
remainder of each earlier packet adds, a factor 1 / (1 - exp(-T / tau)) for the load period T.
The step seen by the strobes is the difference of that droop at the two codes.

The synthetic cases are raw files that a tiny ngspice deck of sources writes (VVDD as a pwl
through chosen strobe values, the gates as pwl edges), with the figures the bench's deck prints,
so each strobe value and each limit is set exactly.
"""

import math
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from rhogate.measure import settle, settle_pulsed
from rhogate.reports import settle_pulsed as report
from rhogate.reports.benches import ReportError
from rhogate.studies import settle_pulsed_full as full
from test_benches import FIGURE_LINE, G_OFF, VDD, table_params, void_reasons
from test_benches import simulate as simulate_bench
from test_settle_bench import linear_table

STANDIN = "bench_standin_settle_k4.spice"
C_DECAP = 20e-12     # F, the stand-in's capacitor
TPER = 100e-9        # s, the deck's code period
TLOAD = 10e-9        # s, the deck's load period
TBASE = 1e-9         # s, the deck's packet base
QPACKET = 5e-12      # C, the deck's packet charge
# The gate edge after the code clock edge: the second computation's figure from the deck's model
# delays, 1.158 ns; the first strobe after it is the end of the packet at 11 ns
GATE_DELAY = report.GATE_DELAY
FIRST_STROBE = TLOAD + TBASE - GATE_DELAY
# The stand-in's G switches at the first time point at or after the gate's VDD / 2 crossing, and
# the post finds the crossing between samples: the edge is read within one largest time step,
# 20 ps, so each t_settle, a strobe time less the edge, is exact to 20 ps
T_TOL = 20e-12
FULL_CODES = [15, 0, 15, 7, 8, 7]
# The solver's strobe levels at the deck's setting (reltol 1e-6, 20 ps steps): on the stand-in each
# step's dv lay within 9.1 uV of the closed form (15 -> 0: -18437.7 against -18446.7 uV; 7 -> 8:
# 1231.5 against 1227.6 uV), and within 0.07 uV of it at reltol 1e-8 with 2 ps steps, so the rest
# is the solver's. 20 uV holds that; a factor 2 in C or G moves the smallest step, 7 -> 8 at
# 1.23 mV, by over 0.3 mV, and a code off by one moves it by as much as the step itself.
DV_TOL = 20e-6


def droop_at_packet_end(g, c=C_DECAP):
    """VDD - VVDD (V) at the end of a packet in the periodic steady state of one R and one C."""
    r, tau = 1 / g, c / g
    slope = (2 * QPACKET / TBASE) / (TBASE / 2)
    return r * slope * tau * (1 - math.exp(-TBASE / (2 * tau))) ** 2 / (1 - math.exp(-TLOAD / tau))


def run_deck(folder, table, c_decap=C_DECAP, append=()):
    """The deck on the stand-in; its exit status and output (run.log is left in folder)."""
    params = {**table_params(table, G_OFF), "c_decap_f": c_decap}
    return simulate_bench("settle_pulsed", folder, STANDIN, params, append=append)


def run_post(folder):
    """`python3 -m rhogate.measure.settle_pulsed FOLDER VDD`: exit status, figures by name, stderr."""
    result = subprocess.run([sys.executable, "-m", "rhogate.measure.settle_pulsed", str(folder), str(VDD)],
                            cwd=ROOT, capture_output=True, text=True)
    print(f"  post: exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print("  |", line)
    printed = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            printed[match.group(1)] = float(match.group(2))
    return result.returncode, printed, result.stderr


# --- the deck on the stand-in ---------------------------------------------------------------

@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    """The full form, nper = 6 appended as `make settle-pulsed` has signoff append it, on the
    linear table G(c) = 30 mS + c 0.5 mS, run once for the module."""
    folder = tmp_path_factory.mktemp("settle_pulsed_full")
    table = linear_table()
    status, output = run_deck(folder, table, append=[".param nper = 6"])
    assert not void_reasons(status, output)
    return folder, table


def test_short_form_is_the_step_15_to_0(tmp_path):
    """The deck's default, nper = 2: one step, 15 -> 0, settled at the first strobe after the gate
    edge (the packet drawn after the edge sees G(0) alone), with dv the difference of the two
    codes' droops at the packet's end."""
    table = linear_table()
    status, output = run_deck(tmp_path, table)
    assert not void_reasons(status, output)
    found, droop, load_period = settle_pulsed.measure(tmp_path, VDD)
    assert [(step["period"], step["from"], step["to"]) for step in found] == [(1, 15, 0)]
    want = droop_at_packet_end(table[15]) - droop_at_packet_end(table[0])
    print(f"\n  dv {found[0]['step'] * 1e6:.3f} uV, closed form {want * 1e6:.3f} uV; t_settle "
          f"{found[0]['t_settle'] * 1e9:.4f} ns, first strobe {FIRST_STROBE * 1e9:.4f} ns")
    assert found[0]["step"] == pytest.approx(want, abs=DV_TOL)
    assert found[0]["t_settle"] == pytest.approx(FIRST_STROBE, abs=T_TOL)
    assert load_period == pytest.approx(TLOAD)


def test_full_form_reads_every_step(full_run):
    """nper = 6: the codes 15 0 15 7 8 7 read back, each dv against the closed form within DV_TOL,
    each step settled at the first strobe after its gate edge."""
    folder, table = full_run
    found, _droop, _period = settle_pulsed.measure(folder, VDD)
    assert [found[0]["from"]] + [step["to"] for step in found] == FULL_CODES
    for step in found:
        want = droop_at_packet_end(table[step["from"]]) - droop_at_packet_end(table[step["to"]])
        print(f"  {step['from']:2d} -> {step['to']:2d}: dv {step['step'] * 1e6:10.3f} uV, closed form "
              f"{want * 1e6:10.3f} uV, t_settle {step['t_settle'] * 1e9:.4f} ns")
        assert step["step"] == pytest.approx(want, abs=DV_TOL)
        assert (step["step"] > 0) == (table[step["to"]] > table[step["from"]])
        assert step["t_settle"] == pytest.approx(FIRST_STROBE, abs=T_TOL)
        assert step["edge"] - step["period"] * TPER == pytest.approx(GATE_DELAY, abs=T_TOL)


def test_full_form_prints_the_contract(full_run):
    """The post as signoff runs it prints every step's figures, the worst step's, droop_peak_mv
    against the second computation's lsim of one R and one C (the stand-in is one), and
    resolution_ns = 10."""
    folder, table = full_run
    status, printed, _error = run_post(folder)
    assert status == 0
    steps = ["s01_c15_c00", "s02_c00_c15", "s03_c15_c07", "s04_c07_c08", "s05_c08_c07"]
    for name in steps:
        for figure in ("dv_uv", "band_uv", "t_settle_ns"):
            assert f"{name}_{figure}" in printed
    for name in ("t_settle_ns", "worst_step_from", "worst_step_to", "droop_peak_mv", "resolution_ns"):
        assert name in printed
    assert printed["resolution_ns"] == 10
    hand = report.hand_droop_mv(table[0] * 1e3, C_DECAP * 1e12, 10, 1, 5)
    print(f"  droop_peak_mv {printed['droop_peak_mv']:.4f}, lsim of one R and one C {hand:.4f}")
    # the peak between the solver's samples: u'' is about u / tau^2, 0.37 mV/ps^2 ... at 20 ps steps
    # the sampled peak is within u'' h^2 / 8, 0.02 mV, of the true one; lsim at 5 ps likewise
    assert printed["droop_peak_mv"] == pytest.approx(hand, abs=0.05)


def test_a_step_that_never_settles(tmp_path):
    """20 nF in place of 20 pF: tau = 0.67 us, longer than the code period, so the strobe before
    the last is still outside the band and the step reads the whole rest of the period, 98.84 ns."""
    status, output = run_deck(tmp_path, linear_table(), c_decap=20e-9)
    assert not void_reasons(status, output)
    found, _droop, _period = settle_pulsed.measure(tmp_path, VDD)
    print(f"\n  t_settle {found[0]['t_settle'] * 1e9:.3f} ns")
    assert found[0]["t_settle"] == pytest.approx(TPER * 2 - TPER - GATE_DELAY, abs=T_TOL)


def test_no_block_fails(tmp_path):
    """A stand-in without rhogate_k4: ngspice stops, no raw file, no clock, and the post fails."""
    params = {**table_params(linear_table(), G_OFF), "c_decap_f": C_DECAP}
    status, output = simulate_bench("settle_pulsed", tmp_path, "bench_standin_no_k4.spice", params)
    assert status != 0 and void_reasons(status, output)
    assert not (tmp_path / settle_pulsed.RAW).exists()
    status, printed, error = run_post(tmp_path)
    assert status == 1 and printed == {} and "settle_pulsed: FAIL" in error


# --- synthetic raw files ----------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{t:.15g} {v:.15g}" for t, v in points) + ")"


def write_synthetic(folder, codes, levels, strobes=None, figures=None, traces=None):
    """Run a deck of sources that writes settle_pulsed.raw and run.log into folder as the bench
    would: code codes[k] in period k, with gate edges GATE_DELAY after each code clock edge; VVDD
    through levels[k] at every strobe of period k, but strobes[(k, m)] at the strobe of load
    cycle m of period k. figures replace the printed clock figures; traces the written vectors."""
    strobes = strobes or {}
    printed = {"code_period_ns": 100, "code_periods": len(codes), "load_period_ns": 10,
               "packet_base_ns": 1, "packet_charge_pc": 5}
    printed.update(figures or {})
    stop = len(codes) * TPER
    points = [(0, levels[0])]
    for k in range(len(codes)):
        for m in range(10):
            time = k * TPER + m * TLOAD + TBASE
            points.append((time, strobes.get((k, m), levels[k])))
    points.append((stop, levels[-1]))
    gates = []
    for bit in range(4):
        level = [0 if code >> bit & 1 else VDD for code in codes]
        edges = [(0, level[0])]
        for k in range(1, len(codes)):
            middle = k * TPER + GATE_DELAY
            edges += [(middle - 50e-12, level[k - 1]), (middle + 50e-12, level[k])]
        gates.append(f"Vg{bit} g{bit} 0 {pwl(edges)}")
    vectors = traces or ["v(vdd)", "v(vvdd)", "v(g0)", "v(g1)", "v(g2)", "v(g3)"]
    deck = "\n".join([
        "* synthetic settle_pulsed waveforms (tests/test_settle_pulsed.py)",
        f"Vdd vdd 0 {VDD}",
        f"Vvvdd vvdd 0 {pwl(points)}",
        *gates,
        ".control",
        f"tran 100p {stop:.15g}",
        "set filetype = binary",
        f"write {settle_pulsed.RAW} {' '.join(vectors)}",
        *[f"echo {name} = {value}" for name, value in printed.items()],
        ".endc",
        ".end", ""])
    (folder / "synthetic.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "synthetic.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    (folder / "run.log").write_text(result.stdout + result.stderr)


V0 = 1.08        # V, VVDD's strobe level at code 15 in the synthetic cases
DV = -10e-3      # V, the step 15 -> 0 at the strobes
BAND = abs(DV) * settle.BAND


@pytest.mark.parametrize("factor, cycles", [(0.98, 1), (1.02, 2)])
def test_first_strobe_just_inside_and_just_outside_the_band(tmp_path, factor, cycles):
    """The first strobe after the gate edge at 0.98 and 1.02 times the band from V_final: inside,
    t_settle is that strobe; outside, the next one, a load cycle later."""
    write_synthetic(tmp_path, [15, 0], [V0, V0 + DV], strobes={(1, 1): V0 + DV + factor * BAND})
    found, _droop, _period = settle_pulsed.measure(tmp_path, VDD)
    want = FIRST_STROBE + (cycles - 1) * TLOAD
    print(f"\n  {factor} band: t_settle {found[0]['t_settle'] * 1e9:.4f} ns, want {want * 1e9:.4f} ns")
    assert found[0]["step"] == pytest.approx(DV, abs=1e-9)
    assert found[0]["t_settle"] == pytest.approx(want, abs=T_TOL)


@pytest.mark.parametrize("factor, settled", [(0.98, True), (1.02, False)])
def test_strobe_before_the_last_just_inside_and_just_outside(tmp_path, factor, settled):
    """The strobe before the last at 0.98 times the band (every strobe in the band: settled at the
    first strobe after the gate edge) and at 1.02 (not settled: the whole rest of the period)."""
    write_synthetic(tmp_path, [15, 0], [V0, V0 + DV], strobes={(1, 8): V0 + DV - factor * BAND})
    found, _droop, _period = settle_pulsed.measure(tmp_path, VDD)
    want = FIRST_STROBE if settled else TPER - GATE_DELAY
    assert found[0]["t_settle"] == pytest.approx(want, abs=T_TOL)
    # the spread, the deepest of the settled strobes' distances from V_final in the band
    assert found[0]["spread"] == pytest.approx(factor, abs=1e-6)


@pytest.mark.parametrize("slow_period", [1, 2])
def test_worst_of_unequal_steps_in_both_orders(tmp_path, slow_period):
    """Two steps, one settled a load cycle later than the other, in both orders: t_settle_ns and
    the named step are the slower one's."""
    levels = [V0, V0 + DV, V0]
    strobes = {(slow_period, 1): levels[slow_period] + 2 * BAND * (1 if slow_period == 1 else -1)}
    write_synthetic(tmp_path, [15, 0, 15], levels, strobes=strobes)
    status, printed, _error = run_post(tmp_path)
    assert status == 0
    assert printed["t_settle_ns"] == pytest.approx((FIRST_STROBE + TLOAD) * 1e9, abs=T_TOL * 1e9)
    want = (15, 0) if slow_period == 1 else (0, 15)
    assert (printed["worst_step_from"], printed["worst_step_to"]) == want
    assert printed["worst_step_period"] == slow_period


def test_droop_peak_is_the_largest_drop(tmp_path):
    """droop_peak_mv is the largest VDD - VVDD of the run, wherever it falls (here a strobe of
    period 0 at 130 mV below VDD)."""
    write_synthetic(tmp_path, [15, 0], [V0, V0 + DV], strobes={(0, 3): VDD - 0.130})
    _found, droop, _period = settle_pulsed.measure(tmp_path, VDD)
    assert droop == pytest.approx(0.130, abs=1e-9)


@pytest.mark.parametrize("step_uv, fails", [(10.2, False), (9.8, True)])
def test_a_step_just_past_the_least_step(tmp_path, step_uv, fails):
    """A step of 10.2 uV is measured; one of 9.8 uV, under the settle bench's MIN_STEP, fails."""
    write_synthetic(tmp_path, [15, 0], [V0, V0 - step_uv * 1e-6])
    if fails:
        with pytest.raises(settle_pulsed.PulsedError, match="under the 10 uV"):
            settle_pulsed.measure(tmp_path, VDD)
    else:
        found, _droop, _period = settle_pulsed.measure(tmp_path, VDD)
        assert found[0]["step"] == pytest.approx(-step_uv * 1e-6, abs=1e-10)


def post_fails(folder, match):
    with pytest.raises(settle_pulsed.PulsedError, match=match):
        settle_pulsed.measure(folder, VDD)
    status, printed, error = run_post(folder)
    assert status == 1 and printed == {} and "settle_pulsed: FAIL" in error


def test_missing_raw_fails(tmp_path):
    write_synthetic(tmp_path, [15, 0], [V0, V0 + DV])
    (tmp_path / settle_pulsed.RAW).unlink()
    post_fails(tmp_path, "no such file")


def test_truncated_raw_fails(tmp_path):
    write_synthetic(tmp_path, [15, 0], [V0, V0 + DV])
    raw = tmp_path / settle_pulsed.RAW
    raw.write_bytes(raw.read_bytes()[:-4000])
    post_fails(tmp_path, "not readable as an ngspice raw file")


def test_text_in_place_of_raw_fails(tmp_path):
    write_synthetic(tmp_path, [15, 0], [V0, V0 + DV])
    (tmp_path / settle_pulsed.RAW).write_text("this is not a raw file\n")
    post_fails(tmp_path, "not readable as an ngspice raw file")


def test_raw_without_a_gate_fails(tmp_path):
    write_synthetic(tmp_path, [15, 0], [V0, V0 + DV],
                    traces=["v(vdd)", "v(vvdd)", "v(g0)", "v(g1)", "v(g2)"])
    post_fails(tmp_path, r"no trace v\(g3\)")


def test_missing_log_fails(tmp_path):
    write_synthetic(tmp_path, [15, 0], [V0, V0 + DV])
    (tmp_path / "run.log").unlink()
    post_fails(tmp_path, "no such file")


def test_log_without_the_load_clock_fails(tmp_path):
    write_synthetic(tmp_path, [15, 0], [V0, V0 + DV])
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("load_period_ns = 10", ""))
    post_fails(tmp_path, "printed no load_period_ns")


def test_garbled_figure_in_the_log_fails(tmp_path):
    write_synthetic(tmp_path, [15, 0], [V0, V0 + DV], figures={"packet_base_ns": "1x0"})
    with pytest.raises(Exception, match="garbled figure line"):
        settle_pulsed.measure(tmp_path, VDD)
    status, printed, error = run_post(tmp_path)
    assert status == 1 and printed == {} and "settle_pulsed: FAIL" in error


def test_packet_longer_than_its_period_fails(tmp_path):
    write_synthetic(tmp_path, [15, 0], [V0, V0 + DV], figures={"packet_base_ns": 12})
    post_fails(tmp_path, "do not make a packet train")


# --- the second computation -------------------------------------------------------------------

G0_MS = 32.5146      # cond.g_c00_ms at tt (docs/benches.md)
C_DECAP_PF = 20.2765  # decap.c_decap_pf at tt (docs/benches.md)


def hand_figures():
    """The second computation's two hand figures at tt for G0_MS and C_DECAP_PF."""
    rc_ns = C_DECAP_PF / G0_MS
    return (report.hand_t_settle_ns(rc_ns, 10, 1), report.hand_droop_mv(G0_MS, C_DECAP_PF, 10, 1, 5))


def write_runs(root, t_settle_ns, droop_mv, post_extra="", cond="", decap=""):
    """A signoff run folder: settle_pulsed's post.log and run.log at tt, cond's and decap's run.log."""
    def log(bench, name, text):
        folder = root / "spec" / bench / "tt"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    log("settle_pulsed", "post.log", f"s01_c15_c00_dv_uv = -17000\ns01_c15_c00_band_uv = 170\n"
        f"s01_c15_c00_t_settle_ns = {t_settle_ns!r}\nt_settle_ns = {t_settle_ns!r}\n"
        f"droop_peak_mv = {droop_mv!r}\nresolution_ns = 10\n{post_extra}")
    log("settle_pulsed", "run.log", "code_period_ns = 1.000000e+02\ncode_periods = 2\n"
        "load_period_ns = 1.000000e+01\npacket_base_ns = 1.000000e+00\npacket_charge_pc = 5.000000e+00\n")
    log("cond", "run.log", cond or f"g_c00_ms = {G0_MS}\n")
    log("decap", "run.log", decap or f"c_decap_pf = {C_DECAP_PF}\n")
    return [str(root)]


def test_hand_figures_at_tt():
    """At tt: first strobe at or after 1.158 + ln(100) x 0.6236 ns = 4.03 ns is the one at 11 ns,
    9.842 ns from the gate edge; the R C's peak droop about 139 mV (a 5 pC packet into 20 pF alone
    would be 250 mV, the 1 ns base and tau = 0.62 ns take it down)."""
    hand_t, hand_droop = hand_figures()
    print(f"\n  hand t_settle {hand_t:.4f} ns, hand droop {hand_droop:.3f} mV")
    assert hand_t == pytest.approx(9.842, abs=1e-9)
    assert 130 < hand_droop < 150


@pytest.mark.parametrize("t_factor, droop_factor, fails", [
    (1.0, 1.0, []), (1.049, 1.0, []), (1.051, 1.0, ["settle_pulsed_t_settle"]),
    (0.951, 1.0, []), (0.949, 1.0, ["settle_pulsed_t_settle"]),
    (2.0, 1.0, ["settle_pulsed_t_settle"]), (0.5, 1.0, ["settle_pulsed_t_settle"]),
    (1.0, 1.059, []), (1.0, 1.061, ["settle_pulsed_droop"]),
    (1.0, 0.971, []), (1.0, 0.969, ["settle_pulsed_droop"]),
    (1.0, 2.0, ["settle_pulsed_droop"]), (1.0, 0.5, ["settle_pulsed_droop"]),
])
def test_check_just_past_each_end(tmp_path, t_factor, droop_factor, fails):
    hand_t, hand_droop = hand_figures()
    folders = write_runs(tmp_path, hand_t * t_factor, hand_droop * droop_factor)
    figures, failures = report.check(folders)
    assert [failure.split(":")[0] for failure in failures] == fails
    named = dict(figures)
    assert named["settle_pulsed_t_settle_ratio"] == pytest.approx(t_factor, rel=1e-9)
    assert named["settle_pulsed_droop_ratio"] == pytest.approx(droop_factor, rel=1e-9)


def test_check_from_the_clock_edge_fails(tmp_path):
    """t_settle taken from the code clock edge (the gate delay more) is caught."""
    hand_t, hand_droop = hand_figures()
    _figures, failures = report.check(write_runs(tmp_path, hand_t + GATE_DELAY * 1e9, hand_droop))
    assert [failure.split(":")[0] for failure in failures] == ["settle_pulsed_t_settle"]


def test_check_with_g15_for_g0_fails(tmp_path):
    """R taken from G(15), 40.2679 mS at tt, in place of G(0): the hand droop falls to about 126 mV
    and the block's 139 mV reads 1.10, past 1.06; the strobe of the hand t_settle stays the same."""
    hand_t, hand_droop = hand_figures()
    folders = write_runs(tmp_path, hand_t, hand_droop, cond="g_c00_ms = 40.2679\n")
    _figures, failures = report.check(folders)
    assert [failure.split(":")[0] for failure in failures] == ["settle_pulsed_droop"]


@pytest.mark.parametrize("bench", ["settle_pulsed", "cond", "decap"])
def test_check_missing_log_fails(tmp_path, bench):
    hand_t, hand_droop = hand_figures()
    folders = write_runs(tmp_path, hand_t, hand_droop)
    shutil.rmtree(tmp_path / "spec" / bench)
    with pytest.raises(ReportError, match=f"no run log of {bench}"):
        report.check(folders)


def test_check_garbled_log_fails(tmp_path):
    hand_t, hand_droop = hand_figures()
    folders = write_runs(tmp_path, hand_t, hand_droop, cond="g_c00_ms = 32.5x\n")
    with pytest.raises(ReportError, match="garbled figure line"):
        report.check(folders)


def test_check_log_without_g0_fails(tmp_path):
    hand_t, hand_droop = hand_figures()
    folders = write_runs(tmp_path, hand_t, hand_droop, cond="g_c01_ms = 33.0\n")
    with pytest.raises(ReportError, match="no figure g_c00_ms"):
        report.check(folders)


def test_check_step_twice_fails(tmp_path):
    hand_t, hand_droop = hand_figures()
    folders = write_runs(tmp_path, hand_t, hand_droop, post_extra="s03_c15_c00_t_settle_ns = 9.8\n")
    with pytest.raises(ReportError, match="2 figures of the step 15 -> 0"):
        report.check(folders)


def test_check_no_droop_fails(tmp_path):
    hand_t, hand_droop = hand_figures()
    folders = write_runs(tmp_path, hand_t, hand_droop)
    post = tmp_path / "spec" / "settle_pulsed" / "tt" / "post.log"
    post.write_text(post.read_text().replace("droop_peak_mv", "droop_mv"))
    with pytest.raises(ReportError, match="no figure droop_peak_mv"):
        report.check(folders)


# --- the full form's report -------------------------------------------------------------------

@pytest.mark.parametrize("order", [["tt", "ss", "ff"], ["ff", "ss", "tt"]])
def test_worst_corner_by_t_settle_in_both_orders(order):
    figures = {"tt": {"t_settle_ns": 9.84, "droop_peak_mv": 200}, "ss": {"t_settle_ns": 19.84, "droop_peak_mv": 150},
               "ff": {"t_settle_ns": 9.84, "droop_peak_mv": 100}}
    assert full.worst_corner({corner: figures[corner] for corner in order}) == "ss"


@pytest.mark.parametrize("order", [["tt", "ss"], ["ss", "tt"]])
def test_worst_corner_of_equal_t_settle_by_droop_in_both_orders(order):
    figures = {"tt": {"t_settle_ns": 9.842, "droop_peak_mv": 139}, "ss": {"t_settle_ns": 9.842, "droop_peak_mv": 162}}
    assert full.worst_corner({corner: figures[corner] for corner in order}) == "ss"


def test_cpu_line_missing_or_twice_fails(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    assert full.cpu_seconds(tmp_path) == 12.5
    (tmp_path / "run.log").write_text("no time here\n")
    with pytest.raises(full.FullError, match="0 lines"):
        full.cpu_seconds(tmp_path)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n")
    with pytest.raises(full.FullError, match="2 lines"):
        full.cpu_seconds(tmp_path)


def test_corner_folder_by_its_case_name(tmp_path):
    """signoff names a run with --at nper=6 tt_nper_6.0: found as the corner's one folder; none,
    or two (tt and tt_nper_6.0), fail."""
    bench = tmp_path / "spec" / "settle_pulsed"
    with pytest.raises(full.FullError, match="0 run folders of the corner tt"):
        full.corner_folder(tmp_path, "tt")
    (bench / "tt_nper_6.0").mkdir(parents=True)
    (bench / "ttx").mkdir()
    assert full.corner_folder(tmp_path, "tt") == str(bench / "tt_nper_6.0")
    (bench / "tt").mkdir()
    with pytest.raises(full.FullError, match="2 run folders of the corner tt"):
        full.corner_folder(tmp_path, "tt")


def test_corner_figures_missing_or_garbled_fail(tmp_path):
    folder = tmp_path / "spec" / "settle_pulsed" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(full.FullError, match="no such file"):
        full.corner_figures(tmp_path, "tt")
    (folder / "post.log").write_text("t_settle_ns = 9.8\ndroop_peak_mv = 1x\nresolution_ns = 10\n")
    with pytest.raises(full.FullError, match="garbled"):
        full.corner_figures(tmp_path, "tt")
    (folder / "post.log").write_text("t_settle_ns = 9.8\nresolution_ns = 10\n")
    with pytest.raises(full.FullError, match="no figure droop_peak_mv"):
        full.corner_figures(tmp_path, "tt")
