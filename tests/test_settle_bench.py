"""The settle bench deck (benches/settle.sp) in ngspice on a stand-in block, then its post script

Each run is built as tests/test_benches.py builds its runs, in the shape signoff gives them: a
header with .temp 27, .param vdd=1.2, the stand-in's parameters and an .include of a stand-in from
tests/cases, then the deck after its title line with $ROOT replaced by the repository root (signoff
inlines the LFSR's include in the same way), then any appended .param lines (as signoff appends
--at parameters after the deck). ngspice runs it in `ngspice -b` on one thread; its output goes to
run.log in the run folder, where the post script (rhogate.measure.settle) reads the clock.

The stand-in rhogate_k4 (bench_standin_settle_k4.spice) is the conductance table G(c) of the
bench tests, chosen by the gates at their VDD / 2 crossing, with a capacitor C from VVDD to VSS.
With the load I settled, VVDD = VDD - I / G, so a step from code a to code b moves VVDD by
dv = I (1 / G(a) - 1 / G(b)), and from the gate edge it moves as one pole, tau = C / G(b), so it
is within 1% of the step after t_settle = ln(100) C / G(b).
"""

import math
import subprocess
import sys

import pytest

from conftest import ROOT
from rhogate.measure import settle
from test_benches import (FIGURE_LINE, G_BIAS, G_OFF, G_UNIT, VDD, table_of_weights, table_params,
                          void_reasons)
from test_benches import simulate as simulate_bench

CASES = ROOT / "tests" / "cases"
STANDIN = "bench_standin_settle_k4.spice"

ILOAD = 0.5e-3      # A, the deck's .param iload
C_DECAP = 20e-12    # F, the stand-in's capacitor from VVDD to VSS
TPER = 100e-9       # s, the deck's .param tper
TSTEP_MAX = 20e-12  # s, the deck's .param tstep_max

# Codes held in periods 0 .. 7 of the short form (the deck's header comment): forced 0, 15, 0, 7,
# 8, then from the LFSR loaded with seed 7: 7, 15, 14
SHORT_CODES = [0, 15, 0, 7, 8, 7, 15, 14]
# One whole LFSR period from seed 7, in periods 5 .. 20 of the full form (nper = 21)
LFSR_PERIOD = [7, 15, 14, 12, 8, 1, 2, 4, 9, 3, 6, 13, 10, 5, 11, 7]
FULL_CODES = SHORT_CODES[:5] + LFSR_PERIOD

# The largest time step, 20 ps: the stand-in's G changes at the first time point at or after a
# gate's VDD / 2 crossing, which the post finds between samples, so t_settle can read short by up
# to one largest time step; Gear's error on tau >= 0.53 ns at steps of 20 ps or less is smaller.
# A factor 2 in tau moves t_settle by 2.5 ns or more, G(from) in place of G(to) by 33 ps to
# 0.6 ns, and t_settle taken from the clock edge in place of the gate edge by 1.18 ns.
T_SETTLE_TOL = TSTEP_MAX
# The deck prints settle.dat with 12 significant digits (set numdgt = 12), VVDD to 1e-11 V at
# 1.2 V. Each settled level, the mean over the last 10 ns of a period (more than 100 tau after the
# gate edge), is within half of that of the solver's level, so a step, the difference of two, is
# within 1e-11 V; the rest is margin for the solver's own level (8.2e-13 V at most in the short
# form when this tolerance was set).
DV_TOL = 2e-11
# The gate edge after the clock edge: the adc_bridge sees the clock's 10 ps rise reach
# in_high = 0.7 VDD at 7 ps and adds its 1 ns, the register 100 ps + 1 ps, the and and the nor
# 10 ps each, and the dac_bridge's 100 ps edge crosses VDD / 2 at 50 ps: 1.178 ns.
GATE_DELAY = 7e-12 + 1e-9 + 101e-12 + 10e-12 + 10e-12 + 50e-12


def linear_table(g_bias=G_BIAS, g_unit=G_UNIT):
    """G(c) = g_bias + c g_unit in S, an ideal binary header."""
    return [g_bias + c * g_unit for c in range(16)]


def simulate(folder, table, standin=STANDIN, root=ROOT, append=(), c_decap=C_DECAP):
    """ngspice's exit status and output for the settle deck on the stand-in with the table G(c) in S,
    run by the bench tests' simulate, which leaves run.log in folder for the post script."""
    params = {**table_params(table, G_OFF), "c_decap_f": c_decap}
    return simulate_bench("settle", folder, standin, params, root=root, append=append)


def measured(folder, table, **options):
    """The post's steps of a run of the deck on the stand-in; RuntimeError when the run is void."""
    status, output = simulate(folder, table, **options)
    reasons = void_reasons(status, output)
    if reasons:
        raise RuntimeError("settle on the stand-in void: " + "; ".join(reasons))
    found = settle.measure(folder, VDD)
    print("  period from  to   dv (uV)      closed form   t_settle (ns)  ln(100) C / G(to)")
    for step in found:
        dv, t_settle = expected_dv(table, step["from"], step["to"]), expected_t_settle(table, step["to"])
        print(f"  {step['period']:6d} {step['from']:4d} {step['to']:3d} {step['step'] * 1e6:12.5f} "
              f"{dv * 1e6:12.5f}   {step['t_settle'] * 1e9:10.5f}     {t_settle * 1e9:10.5f}")
    return found


def run_post(folder):
    """The post script run as signoff runs it, `python3 -m rhogate.measure.settle`, on the run folder
    and VDD: its exit status and the figures it printed, by name (text), and its standard error."""
    result = subprocess.run([sys.executable, "-m", "rhogate.measure.settle", str(folder), str(VDD)],
                            cwd=ROOT, capture_output=True, text=True)
    print(f"  post: exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print("  |", line)
    printed = dict(FIGURE_LINE.fullmatch(line.strip()).groups() for line in result.stdout.splitlines()
                   if FIGURE_LINE.fullmatch(line.strip()))
    return result.returncode, {name: value.strip() for name, value in printed.items()}, result.stderr


def expected_dv(table, code_from, code_to):
    """VVDD's step in V from code_from to code_to: I (1 / G(from) - 1 / G(to)), rising when G rises."""
    return ILOAD * (1 / table[code_from] - 1 / table[code_to])


def expected_t_settle(table, code_to):
    """One pole C / G(to) into a band of 1% of the step: ln(100) C / G(to), in s."""
    return math.log(100) * C_DECAP / table[code_to]


def codes_of(found):
    """The chain of codes the post read: the first step's from, then every step's to."""
    return [found[0]["from"]] + [step["to"] for step in found]


def assert_steps(found, table, codes):
    """The codes read, every step's dv and t_settle, and its gate edge, against their closed forms."""
    assert codes_of(found) == codes
    assert [step["period"] for step in found] == list(range(1, len(codes)))
    for step in found:
        where = f"step {step['period']}, {step['from']} -> {step['to']}"
        dv = expected_dv(table, step["from"], step["to"])
        assert step["step"] == pytest.approx(dv, abs=DV_TOL), where
        want = expected_t_settle(table, step["to"])
        assert step["t_settle"] == pytest.approx(want, abs=T_SETTLE_TOL), where
        assert step["edge"] - step["period"] * TPER == pytest.approx(GATE_DELAY, abs=TSTEP_MAX), where


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    """The short form (nper = 8, the deck's default) on the linear table, run once for the module."""
    folder = tmp_path_factory.mktemp("settle_short")
    table = linear_table()
    print(f"\nrun: the short form on G(c) = {G_BIAS * 1e3:g} mS + c {G_UNIT * 1e3:g} mS, "
          f"C = {C_DECAP * 1e12:g} pF")
    return folder, table, measured(folder, table)


def test_short_form_reads_the_code_chain(short_run):
    print(f"\ncheck: the post reads the codes {SHORT_CODES} in periods 0 to 7")
    _folder, _table, found = short_run
    print(f"  read: {codes_of(found)}")
    assert codes_of(found) == SHORT_CODES


def test_short_form_steps_of_vvdd(short_run):
    """Each step's dv = I (1 / G(from) - 1 / G(to)), sign included: a step up in G raises VVDD."""
    print("\ncheck: every step's dv is I (1 / G(from) - 1 / G(to)) within 0.015 uV, rising with G")
    _folder, table, found = short_run
    for step in found:
        want = expected_dv(table, step["from"], step["to"])
        print(f"  {step['from']:2d} -> {step['to']:2d}: dv {step['step'] * 1e6:.5f} uV, "
              f"closed form {want * 1e6:.5f} uV")
        assert step["step"] == pytest.approx(want, abs=DV_TOL)
        assert (step["step"] > 0) == (table[step["to"]] > table[step["from"]])


def test_short_form_settles_in_ln100_c_over_g(short_run):
    """The closed-form check that catches a factor 2 or a swapped edge: each t_settle against
    ln(100) C / G(to) within 20 ps (one largest time step of the deck; see T_SETTLE_TOL). At the
    step 15 -> 0 that is ln(100) 20 pF / 30 mS = 3.070 ns: a factor 2 in tau reads 6.14 ns, G(from)
    in place of G(to) 2.456 ns, and the clock edge in place of the gate edge 1.18 ns more. The gate
    edge itself is checked at 1.178 ns after the clock edge (GATE_DELAY), within 20 ps."""
    print(f"\ncheck: each t_settle is ln(100) C / G(to) within {T_SETTLE_TOL * 1e12:g} ps, "
          f"each gate edge {GATE_DELAY * 1e9:.3f} ns after its clock edge")
    _folder, table, found = short_run
    for step in found:
        want = expected_t_settle(table, step["to"])
        delay = step["edge"] - step["period"] * TPER
        print(f"  {step['from']:2d} -> {step['to']:2d}: t_settle {step['t_settle'] * 1e9:.5f} ns, "
              f"closed form {want * 1e9:.5f} ns, off by {(step['t_settle'] - want) * 1e12:+.1f} ps; "
              f"gate edge {delay * 1e9:.5f} ns after the clock")
        assert step["t_settle"] == pytest.approx(want, abs=T_SETTLE_TOL)
        assert delay == pytest.approx(GATE_DELAY, abs=TSTEP_MAX)


def test_short_form_worst_step_printed(short_run):
    """The lowest G(to) of the chain is G(0), reached only by the step 15 -> 0 in period 2, so that
    step settles last; the post prints its t_settle as t_settle_ns and names it."""
    folder, table, found = short_run
    want = expected_t_settle(table, 0)
    print(f"\ncheck: the worst step is 15 -> 0 (period 2), printed t_settle_ns = {want * 1e9:.4f} within "
          f"{T_SETTLE_TOL * 1e12:g} ps")
    status, printed, _error = run_post(folder)
    assert status == 0
    slowest = settle.worst(found)
    assert (slowest["from"], slowest["to"], slowest["period"]) == (15, 0, 2)
    assert float(printed["t_settle_ns"]) == pytest.approx(slowest["t_settle"] * 1e9, rel=1e-5)
    assert float(printed["t_settle_ns"]) * 1e-9 == pytest.approx(want, abs=T_SETTLE_TOL)
    named = [float(printed[f"worst_step_{name}"]) for name in ("from", "to", "period")]
    assert named == [15, 0, 2]


@pytest.mark.parametrize("low_code, worst_period", [(0, 2), (14, 7)])
def test_worst_step_in_both_orders(tmp_path, low_code, worst_period):
    """The lowest G(to) early (G(0), step 15 -> 0 in period 2, of the linear table) or last (G(14)
    set to 29 mS, below G(0), step 15 -> 14 in period 7): the worst step is the one into it. The
    two slowest steps are 106 ps apart in t_settle at 29 and 30 mS, past twice T_SETTLE_TOL."""
    table = linear_table()
    if low_code == 14:
        table[14] = 29e-3
    print(f"\ncheck: with G({low_code}) the lowest, the worst step is period {worst_period}, "
          f"into code {low_code}")
    found = measured(tmp_path, table)
    assert_steps(found, table, SHORT_CODES)
    slowest = settle.worst(found)
    print(f"  worst: period {slowest['period']}, {slowest['from']} -> {slowest['to']}, "
          f"{slowest['t_settle'] * 1e9:.4f} ns")
    assert (slowest["period"], slowest["to"]) == (worst_period, low_code)


def test_full_form_gives_a_whole_lfsr_period(tmp_path):
    """nper = 21, appended after the deck as `make settle-full` has signoff append it: periods 5 to
    20 hold the whole LFSR period from seed 7. This ties the deck's LFSR, its seed load at the
    fourth edge and the bench register's hand-over together. Every step is checked in closed form."""
    print(f"\ncheck: nper = 21 reads {FULL_CODES[:5]} forced, then {LFSR_PERIOD} in periods 5 to 20")
    table = linear_table()
    found = measured(tmp_path, table, append=[".param nper = 21"])
    print(f"  read: {codes_of(found)}")
    assert codes_of(found)[5:] == LFSR_PERIOD
    assert_steps(found, table, FULL_CODES)
    slowest = settle.worst(found)
    assert (slowest["from"], slowest["to"], slowest["period"]) == (15, 0, 2)


def test_no_block_fails(tmp_path):
    """A stand-in without rhogate_k4 (bench_standin_no_k4.spice): ngspice stops on the unknown
    subckt, writes no settle.dat and prints no clock, and the post fails."""
    print("\ncheck: the deck on a stand-in without rhogate_k4 is void and its post fails")
    status, output = simulate(tmp_path, linear_table(), standin="bench_standin_no_k4.spice")
    assert status != 0
    assert any("unknown subckt" in reason for reason in void_reasons(status, output))
    assert not (tmp_path / settle.DATA).exists()
    with pytest.raises(settle.SettleError, match="printed no code_period_ns"):
        settle.measure(tmp_path, VDD)
    status, printed, error = run_post(tmp_path)
    assert status == 1 and printed == {}
    assert "settle: FAIL" in error


def test_missing_lfsr_include_fails(tmp_path):
    """$ROOT pointing to an empty folder: the LFSR's include is not found, ngspice stops, and the
    post fails."""
    print("\ncheck: the deck whose LFSR include is missing is void and its post fails")
    empty = tmp_path / "empty_root"
    empty.mkdir()
    run = tmp_path / "run"
    run.mkdir()
    status, output = simulate(run, linear_table(), root=empty)
    assert status != 0
    assert any("could not find include file" in reason.lower() and "rg_lfsr_xspice.sp" in reason
               for reason in void_reasons(status, output))
    assert not (run / settle.DATA).exists()
    with pytest.raises(settle.SettleError, match="printed no code_period_ns"):
        settle.measure(run, VDD)
    status, printed, error = run_post(run)
    assert status == 1 and printed == {}
    assert "settle: FAIL" in error


@pytest.mark.parametrize("weights, period, step", [
    ([1, 2, 4, 0], 6, "7 -> 15"),
    ([1, 2, 4, 7], 4, "7 -> 8"),
], ids=["g3_ignored", "g3_worth_7"])
def test_step_without_change_fails(tmp_path, weights, period, step):
    """A header whose leg G3 is worth weights[3] unit legs. With G3 ignored (0), the chain's one step
    that only moves G3 is 7 -> 15 (period 6); 7 -> 8 then falls from G(7) to G(0). With G3 worth
    7 units, G(8) = G(7) and the step 7 -> 8 (period 4) is the first without change. The gates
    still cross, so the post finds the edge, but VVDD does not move: the two settled levels differ by
    float rounding at most, and the post must fail on that step, naming it."""
    table = table_of_weights(weights)
    print(f"\ncheck: G3 worth {weights[3]} unit legs: the step {step} (period {period}) leaves VVDD "
          "where it was, and the post fails on it")
    status, output = simulate(tmp_path, table)
    assert void_reasons(status, output) == []
    status, _printed, error = run_post(tmp_path)
    assert status == 1
    assert f"settle: FAIL step {period}: " in error
    with pytest.raises(settle.SettleError, match=f"^step {period}: "):
        settle.measure(tmp_path, VDD)


def test_step_at_the_print_resolution_fails(tmp_path):
    """G3 ignored as above, except G(15) = G(7) (1 + 2e-6): the step 7 -> 15 moves VVDD by
    I / G(7) 2e-6 = 3e-8 V. Its 1% band, 3e-10 V, is far under the deck's vntol of 0.1 uV (and was
    under the 1e-8 V to which settle.dat then printed VVDD), so no settling time can be read in it;
    the post must fail on this step. It printed s06_c07_c15_t_settle_ns = 1.6994 for it and exited 0
    when this test was written; the post now fails any step under 10 uV
    (rhogate.measure.settle.MIN_STEP)."""
    table = table_of_weights([1, 2, 4, 0])
    table[15] = table[7] * (1 + 2e-6)
    print("\ncheck: a step of 3e-8 V, 3 steps of the file's print, makes the post fail")
    status, output = simulate(tmp_path, table)
    assert void_reasons(status, output) == []
    status, _printed, error = run_post(tmp_path)
    assert status == 1
    assert "settle: FAIL step 6: " in error and "under the 10 uV" in error
