"""The wake bench: its deck on a stand-in block, and its second computation (rhogate/reports/wake.py)

The deck runs as the other bench decks' tests run them (tests/test_benches.py's simulate()) on
the settle bench tests' stand-in: a conductance table chosen by the gates, switched at a gate's
VDD / 2 crossing, with a capacitor c_decap_f on VVDD. There the wake-up is one step at the GB
edge's mid-point, so every figure has a closed form: with C = c_decap_f + cload and G = G(0)
(legs off) or G(15) (legs on, code 15), the peak current is G VDD, the time to 99% is
(C / G) ln(100) and the largest slope of VVDD is G VDD / C.

The second computation's tests use the run logs in tests/cases/wake (write_cases.py there).
"""

import math

import pytest

from conftest import ROOT
from test_benches import table_params, void_reasons, simulate, figures
from rhogate.reports import wake
from rhogate.reports.benches import ReportError, read_netlist, typical_corner

CASES = ROOT / "tests" / "cases" / "wake"

VDD = 1.2
G_BIAS = 30e-3    # S, the stand-in's G(0), bias leg alone
G_UNIT = 0.5e-3   # S, the stand-in's unit leg: G(15) = 37.5 mS
C_DECAP = 20e-12  # F, the stand-in's decap
CLOAD = 10e-12    # F, the deck's default cload

NAMES = ["i_peak_fast_off_ma", "t99_fast_off_ns", "i_peak_fast_on_ma", "t99_fast_on_ns",
         "i_peak_slow_off_ma", "t99_slow_off_ns", "dvdt_peak_slow_off_v_per_ns", "i_peak_slow_on_ma",
         "t99_slow_on_ns", "t_fall_fast_ns", "t_fall_slow_ns", "c_load_pf", "i_rush_limit_ma"]


def standin_params(g_bias=G_BIAS):
    table = [g_bias + G_UNIT * c for c in range(16)]
    return {**table_params(table), "c_decap_f": C_DECAP}, table


def run_deck(folder, params, append=()):
    status, output = simulate("wake", folder, "bench_standin_settle_k4.spice", params, append=append)
    reasons = void_reasons(status, output)
    if reasons:
        raise RuntimeError("wake on the stand-in void: " + "; ".join(reasons))
    return figures(output, NAMES)


# The stand-in's current steps at the switch, which no real header does; at the deck's own largest
# step (100 ps, a tenth of the stand-in's 1 ns time constant) the first sample after the step
# reads VVDD already risen, and deriv() spans the corner. The closed-form cases therefore run with
# 5 ps steps and reltol 1e-5, given after the deck as signoff's --at gives parameters.
FINE = [".param tstep_max = 5p", ".options reltol=1e-5"]


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    params, table = standin_params()
    return run_deck(tmp_path_factory.mktemp("wake"), params, append=FINE), table


# --- the deck -------------------------------------------------------------------------------

def test_deck_on_the_standin_gives_the_closed_forms(standin_run):
    print("\ncheck: on the stand-in (a step of G at the GB edge's mid-point, 30 pF on VVDD) the peak "
          "current is G VDD, the time to 99% (C / G) ln(100) and the largest slope G VDD / C, with "
          "G = G(0) for the legs off and G(15) for code 15, at both edges")
    found, table = standin_run
    c = C_DECAP + CLOAD
    for case, g in (("off", table[0]), ("on", table[15])):
        for edge in ("fast", "slow"):
            i_ma, t99_ns = 1000 * g * VDD, 1e9 * c / g * math.log(100)
            print(f"  {edge}_{case}: i_peak {found[f'i_peak_{edge}_{case}_ma']} mA (closed form {i_ma:.6g}), "
                  f"t99 {found[f't99_{edge}_{case}_ns']} ns (closed form {t99_ns:.6g})")
            # the switch falls between two time steps, so VVDD has begun to rise at the first
            # sample after it: at most one 5 ps step of a 1 ns time constant, 0.5%, and the
            # sample is closer than that (0.2%); the crossing to 99% is interpolated on a smooth
            # exponential, 0.1%
            assert found[f"i_peak_{edge}_{case}_ma"] == pytest.approx(i_ma, rel=2e-3)
            assert found[f"i_peak_{edge}_{case}_ma"] <= i_ma * (1 + 1e-9)
            assert found[f"t99_{edge}_{case}_ns"] == pytest.approx(t99_ns, rel=1e-3)
    slope = 1e-9 * table[0] * VDD / c
    print(f"  dvdt_peak_slow_off {found['dvdt_peak_slow_off_v_per_ns']} V/ns (closed form {slope:.6g})")
    # deriv() of samples 5 ps apart next to the corner of the step: 0.5%
    assert found["dvdt_peak_slow_off_v_per_ns"] == pytest.approx(slope, rel=5e-3)


def test_deck_prints_its_settings(standin_run):
    print("\ncheck: the deck prints its fall times, load and limit as set in it")
    found, _ = standin_run
    print(f"  {[(name, found[name]) for name in ('t_fall_fast_ns', 't_fall_slow_ns', 'c_load_pf', 'i_rush_limit_ma')]}")
    deck = (ROOT / "benches" / "wake.sp").read_text()
    slow_ns = float(deck.split(".param t_fall_slow = ")[1].split("n")[0])
    assert found["t_fall_fast_ns"] == pytest.approx(0.1)
    assert found["t_fall_slow_ns"] == pytest.approx(slow_ns)
    assert found["c_load_pf"] == pytest.approx(10)
    assert found["i_rush_limit_ma"] == pytest.approx(5)


def test_off_and_on_are_not_swapped(tmp_path):
    print("\ncheck: a stand-in whose bias leg is worth more than all 15 code units together still "
          "reads the legs-off figures from G(0) and the code-15 ones from G(15): off and on each come "
          "from their own gates")
    params, table = standin_params(g_bias=2e-3)
    found = run_deck(tmp_path, params, append=FINE)
    print(f"  fast off {found['i_peak_fast_off_ma']} mA, fast on {found['i_peak_fast_on_ma']} mA")
    assert found["i_peak_fast_off_ma"] == pytest.approx(1000 * table[0] * VDD, rel=2e-3)
    assert found["i_peak_fast_on_ma"] == pytest.approx(1000 * table[15] * VDD, rel=2e-3)
    assert found["i_peak_fast_on_ma"] > 4 * found["i_peak_fast_off_ma"]


def test_cload_enters_the_load(tmp_path):
    print("\ncheck: a cload of 20 pF given after the deck (as signoff's --at does) is printed and "
          "slows the wake-up as C / G")
    params, table = standin_params()
    found = run_deck(tmp_path, params, append=FINE + [".param cload = 20p"])
    t99_ns = 1e9 * (C_DECAP + 20e-12) / table[0] * math.log(100)
    print(f"  c_load_pf {found['c_load_pf']}, t99_fast_off {found['t99_fast_off_ns']} ns (closed form {t99_ns:.6g})")
    assert found["c_load_pf"] == pytest.approx(20)
    assert found["t99_fast_off_ns"] == pytest.approx(t99_ns, rel=1e-3)


def test_deck_without_the_block_is_void(tmp_path):
    print("\ncheck: the deck on a netlist without rhogate_k4 is void")
    params, _ = standin_params()
    status, output = simulate("wake", tmp_path, "bench_standin_no_k4.spice", params)
    reasons = void_reasons(status, output)
    print(f"  {reasons[:2]}")
    assert reasons


# --- the second computation: logs -----------------------------------------------------------

def folders(*names):
    return [str(CASES / name) for name in names]


def test_figures_from_the_logs():
    print("\ncheck: the wake, decap and cond figures at tt are read from their run logs")
    found = wake.wake_figures(folders("nominal", "decap", "cond"))
    print(f"  {found}")
    assert found["i_peak_fast_off_ma"] == pytest.approx(13.785584, rel=1e-6)
    assert found["c_decap_pf"] == 20.2765
    assert found["g_c00_ms"] == 32.5146
    assert found["c_load_pf"] == 10


@pytest.mark.parametrize("names, says", [
    (("no_slope", "decap", "cond"), "no figure dvdt_peak_slow_off_v_per_ns"),
    (("garbled", "decap", "cond"), "garbled figure line"),
    (("twice", "decap", "cond"), "t99_fast_off_ns printed twice"),
    (("nominal", "no_decap_figure", "cond"), "no figure c_decap_pf"),
    (("nominal", "cond"), "no run log of decap at tt"),
    (("decap", "cond"), "no run log of wake at tt"),
    (("nominal", "nominal", "decap", "cond"), "more than one folder"),
    (("nominal", "decap"), "no run log of cond at tt"),
])
def test_missing_or_garbled_logs_fail(names, says):
    print(f"\ncheck: folders {names} must fail with '{says}'")
    with pytest.raises(ReportError, match=says) as error:
        wake.wake_figures(folders(*names))
    print(f"  {error.value}")


# --- the second computation: each ratio -------------------------------------------------------

# Inputs of the shape of the tt run (tests/cases/wake/nominal), rounded
UNIT = {"vdd_v": 1.2, "i_sat_a": 210.7e-6}
WAKE = {"i_peak_fast_off_ma": 13.79, "t99_fast_off_ns": 5.717, "i_peak_slow_off_ma": 3.748,
        "dvdt_peak_slow_off_v_per_ns": 0.1233, "t_fall_fast_ns": 0.1, "c_load_pf": 10.0,
        "c_decap_pf": 20.28, "g_c00_ms": 32.51}


def hand(check):
    """The second figure of a check on WAKE and UNIT."""
    if check == "wake_fast":
        return 64 * 1000 * UNIT["i_sat_a"]
    if check == "wake_slow":
        return (WAKE["c_decap_pf"] + WAKE["c_load_pf"]) * WAKE["dvdt_peak_slow_off_v_per_ns"]
    return wake.t99_hand_ns(WAKE["c_decap_pf"] + WAKE["c_load_pf"], 64 * 1000 * UNIT["i_sat_a"],
                            WAKE["g_c00_ms"], UNIT["vdd_v"], WAKE["t_fall_fast_ns"])["t99_ns"]


BLOCK = {"wake_fast": "i_peak_fast_off_ma", "wake_slow": "i_peak_slow_off_ma", "wake_t99": "t99_fast_off_ns"}


def run_check(check, ratio):
    """The check's figures and failures with its block figure at ratio times its second figure."""
    inputs = dict(WAKE, **{BLOCK[check]: ratio * hand(check)})
    if check == "wake_fast":
        return wake.fast_check(inputs, UNIT)
    if check == "wake_slow":
        return wake.slow_check(inputs)
    return wake.t99_check(inputs, UNIT)


EDGES = [(check, side, verdict) for check in wake.TOLERANCES
         for side, verdict in (("below_lowest", "fail"), ("at_lowest", "pass"), ("at_highest", "pass"),
                               ("above_highest", "fail"), ("half", "fail"), ("twice", "fail"))]


@pytest.mark.parametrize("check, side, verdict", EDGES)
def test_ratio_just_past_each_end_and_at_half_and_twice(check, side, verdict):
    lowest, highest = wake.TOLERANCES[check]
    ratio = {"below_lowest": lowest * 0.999, "at_lowest": lowest * 1.001, "at_highest": highest * 0.999,
             "above_highest": highest * 1.001, "half": 0.5, "twice": 2.0}[side]
    print(f"\ncheck: {check} at a ratio of {ratio:.6g} against {lowest} .. {highest} must {verdict}")
    found, failures = run_check(check, ratio)
    print(f"  {dict(found)} {failures}")
    assert dict(found)[f"{check}_ratio"] == pytest.approx(ratio)
    assert bool(failures) == (verdict == "fail")


# Ratios of the tt run (Second computations for the benches, section wake): 13.786 / 13.485 mA fast, 3.748 / 3.732 mA
# slow, 5.717 / 5.012 ns t99; a swap replaces one side of a check by another figure of that run
@pytest.mark.parametrize("what, check, ratio", [
    ("the code-15 peak taken for code 0", "wake_fast", 17.196 / 13.485),
    ("the slow edge's peak taken for the fast one", "wake_fast", 3.748 / 13.485),
    ("the bench load left out of C", "wake_slow", 3.748 / (20.28 * 0.1233)),
    ("the bench load counted twice", "wake_slow", 3.748 / (40.28 * 0.1233)),
    ("the fast edge's peak taken for the slow one", "wake_slow", 13.786 / 3.732),
    ("a time to 90% in place of 99%", "wake_t99", None),
    ("the slow edge's time taken for the fast one", "wake_t99", 14.427 / 5.012),
])
def test_swaps_fail(what, check, ratio):
    if ratio is None:
        # the tail to 10% of VDD in place of 1%: the charge plus tau ln(drop / 0.12 V)
        h = wake.t99_hand_ns(30.28, 13.485, 32.51, 1.2, 0.1)
        ratio = (h["t_charge_ns"] + h["tau_ns"] * math.log(h["drop_knee_v"] / 0.12) - 0.05) / h["t99_ns"]
    print(f"\ncheck: {what} reads a ratio of {ratio:.4g} and fails {check}")
    found, failures = run_check(check, ratio)
    print(f"  {failures}")
    assert failures


def test_t99_hand_closed_form():
    print("\ncheck: the t99 estimate is the charge at I_sat to VDD - I_sat / G(0), then the R C tail "
          "to 1% of VDD, less half the edge")
    found = wake.t99_hand_ns(30.0, 12.0, 30.0, 1.2, 0.1)
    print(f"  {found}")
    assert found["drop_knee_v"] == pytest.approx(0.4)
    assert found["t_charge_ns"] == pytest.approx(30.0 * 0.8 / 12.0)
    assert found["tau_ns"] == pytest.approx(1.0)
    assert found["t99_ns"] == pytest.approx(2.0 + math.log(0.4 / 0.012) - 0.05)


@pytest.mark.parametrize("i_sat_ma", [0.0, 36.0, 40.0])
def test_t99_without_a_knee_fails(i_sat_ma):
    print(f"\ncheck: an I_sat of {i_sat_ma} mA puts the knee outside 0 .. VDD at 30 mS, and the estimate fails")
    with pytest.raises(ReportError, match="knee") as error:
        wake.t99_hand_ns(30.0, i_sat_ma, 30.0, 1.2, 0.1)
    print(f"  {error.value}")


# --- the unit deck and the whole check --------------------------------------------------------

def test_unit_saturation_on_the_schematic_unit(pmos_unit_views):
    print("\ncheck: the one-unit deck at VSG = VSD = VDD runs on the unit's schematic netlist and gives "
          "a saturation current of the size the block's fast peak implies (14 mA / 64 at tt)")
    found = wake.unit_saturation(typical_corner(), pmos_unit_views["spice"])
    print(f"  {found}")
    assert found["vdd_v"] == 1.2
    assert 150e-6 < found["i_sat_a"] < 300e-6


def test_failed_unit_run_fails():
    print("\ncheck: a unit whose dummy names no kit subcircuit makes ngspice fail, and the unit run with it")
    with pytest.raises(ReportError, match="ngspice run rg_pmos_unit_sat failed") as error:
        wake.unit_saturation(typical_corner(), CASES / "unit_no_kit_dummy.spice")
    print(f"  {error.value}")


def test_unit_without_one_leg_fails():
    print("\ncheck: a unit netlist with two legs on G fails before any run")
    with pytest.raises(ReportError, match="2 sg13_lv_pmos devices on G"):
        wake.unit_saturation(typical_corner(), ROOT / "tests" / "cases" / "bench_unit_two_legs.spice")


def test_check_on_the_case_logs(monkeypatch):
    print("\ncheck: check(folders) on the case logs of the tt run, with the unit's current of its "
          "extracted run, meets all three tolerances and returns every figure once")
    monkeypatch.setattr(wake, "unit_saturation", lambda corner: {"vdd_v": 1.2, "i_sat_a": 210.704911e-6})
    found, failures = wake.check(folders("nominal", "decap", "cond"))
    print(f"  {found} {failures}")
    names = [name for name, _ in found]
    assert not failures
    assert len(names) == len(set(names))
    assert {"wake_fast_ratio", "wake_slow_ratio", "wake_t99_ratio"} <= set(names)


def test_main_fails_on_a_missing_folder(capsys):
    print("\ncheck: the report's main exits 1 with a message when no run log is found")
    assert wake.main([str(CASES / "no_such_run")]) == 1
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert "no run log of wake at tt" in err


def test_case_writer_writes_the_committed_files(tmp_path):
    print("\ncheck: tests/cases/wake/write_cases.py writes the committed case logs unchanged")
    import importlib.util
    spec = importlib.util.spec_from_file_location("write_cases", CASES / "write_cases.py")
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    written = writer.write(tmp_path)
    print(f"  {len(written)} files")
    for relative in written:
        assert (tmp_path / relative).read_text() == (CASES / relative).read_text(), relative
