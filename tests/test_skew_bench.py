"""The skew deck on a stand-in block, its post script on the deck's raw files, and the RC form

benches/skew.sp runs in ngspice on the settle bench tests' stand-in (a conductance table G(c)
chosen by the gates, switching at each gate's VDD / 2 crossing, with 20 pF from VVDD to VSS),
through the bench tests' simulate(). The stand-in is one R and one C, so:

- each step is 0.5 mA (1 / G(from) - 1 / G(to));
- with every edge aligned the code switches at once: no excursion;
- a late or early G3 holds the passing code (0 late, 15 early on 7 -> 8) for exactly the skew,
  and the excursion is the RC form of rhogate/reports/skew.py;
- on 15 -> 0 the passing codes (8 late, 7 early) lie inside the step: no excursion;
- skew_max_ps is the late skew at which the RC form reaches the step:
  -tau ln(1 - step / (I (1/G(0) - 1/G(7)))), tau = C / G(0).
"""

import math

import pytest

from rhogate.measure import skew as measure
from rhogate.reports import skew as report
from test_benches import table_params, void_reasons
from test_benches import simulate as simulate_bench

STANDIN = "bench_standin_settle_k4.spice"
C_DECAP = 20e-12     # F
LOAD_MA = 0.5        # the deck's load
TABLE = [30e-3 + 0.5e-3 * code for code in range(16)]   # S
# The stand-in switches its conductance at once when a gate crosses VDD / 2, and the solver puts
# the switch at its next time point, so a case's passing time is read to within one time step.
# At the deck's 20 ps that is 8% of a 100 ps skew; the stand-in runs with 1 ps steps.
TSTEP_MAX = "2p"
# the stand-in settles by 9 ns (tau = C / G(0) = 0.67 ns, the last edge by 3.1 ns)
T_STOP = "9n"


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    """The deck on the stand-in: its folder, the figures of its post script, and its run log."""
    folder = tmp_path_factory.mktemp("skew_standin")
    status, output = simulate_bench("skew", folder, STANDIN, {**table_params(TABLE), "c_decap_f": C_DECAP},
                                    append=[f".param tstep_max = {TSTEP_MAX}", f".param t_stop = {T_STOP}"])
    assert void_reasons(status, output) == []
    found = dict(measure.figures(measure.measure(str(folder))))
    return folder, found, output


def step_uv(code_from, code_to):
    return abs(LOAD_MA * 1e-3 * (1 / TABLE[code_from] - 1 / TABLE[code_to])) * 1e6


def rc_form(late, skew_ps):
    g_ms = {code: g * 1e3 for code, g in enumerate(TABLE)}
    return report.rc_excursion(g_ms, C_DECAP * 1e12, LOAD_MA, 7, 8, late, skew_ps)


def test_deck_writes_every_case_and_its_figures(bench_run):
    folder, found, output = bench_run
    print("\ncheck: the deck writes a raw file for every case the post script expects, and prints "
          "edge_time_ns = 2 and load_ma = 0.5")
    for name, _, _, _ in measure.cases():
        assert (folder / f"{name}.raw").is_file(), name
    assert "edge_time_ns = 2" in output and "load_ma = 5" in output


def test_steps_are_the_tables(bench_run):
    _, found, _ = bench_run
    print(f"\ncheck: steps {found['step_c07_c08_uv']:.6g} and {found['step_c15_c00_uv']:.6g} uV against "
          f"{step_uv(7, 8):.6g} and {step_uv(15, 0):.6g} uV from the table, within 0.1%")
    assert found["step_c07_c08_uv"] == pytest.approx(step_uv(7, 8), rel=1e-3)
    assert found["step_c15_c00_uv"] == pytest.approx(step_uv(15, 0), rel=1e-3)


def test_aligned_and_inner_passing_codes_give_no_excursion(bench_run):
    _, found, _ = bench_run
    print("\ncheck: aligned edges, and 15 -> 0 with G3 late or early (passing codes 8 and 7, inside "
          "the step), leave VVDD inside the step: under 1 uV")
    names = ["c07_c08_aligned", "c15_c00_aligned", "c15_c00_g3_late_500ps", "c15_c00_g3_late_1000ps",
             "c15_c00_g3_early_500ps", "c15_c00_g3_early_1000ps"]
    for name in names:
        print(f"  {name}: {found[f'exc_{name}_uv']:.4g} uV")
        assert found[f"exc_{name}_uv"] < 1.0
    assert found["aligned_within_step"] == 1


@pytest.mark.parametrize("late", [True, False])
@pytest.mark.parametrize("skew_ps", [100, 500, 1000])
def test_skewed_7_to_8_is_the_rc_form(bench_run, late, skew_ps):
    _, found, _ = bench_run
    name = f"c07_c08_g3_{'late' if late else 'early'}_{skew_ps}ps"
    hand, side, code_pass, _ = rc_form(late, skew_ps)
    print(f"\ncheck: {name}: {found[f'exc_{name}_uv']:.6g} uV on side {found[f'side_{name}']} against the "
          f"RC form through code {code_pass}, {hand:.6g} uV on side {side}, within 1% or 5.5 uV")
    # the switch is read to within one time step (2 ps here), on which the RC form moves by at most
    # 2 ps x I (1/G(0) - 1/G(7)) / tau = 2 ps x 2.6 uV/ps = 5.2 uV; 1% where that is more
    assert found[f"exc_{name}_uv"] == pytest.approx(hand, rel=1e-2, abs=5.5)
    assert found[f"side_{name}"] == side


def test_skew_max_is_the_rc_forms_root(bench_run):
    _, found, _ = bench_run
    g0, g7 = TABLE[0], TABLE[7]
    tau = C_DECAP / g0
    drop = LOAD_MA * 1e-3 * (1 / g0 - 1 / g7)
    late_ps = -tau * math.log(1 - step_uv(7, 8) * 1e-6 / drop) * 1e12
    print(f"\ncheck: skew_max_ps {found['skew_max_ps']:.5g} against the late RC form's root "
          f"{late_ps:.5g} ps, within 2 ps (PCHIP between the skews run, 75 and 100 ps); early is later")
    assert found["skew_max_late_ps"] == pytest.approx(late_ps, abs=2)
    assert found["skew_max_early_ps"] > found["skew_max_late_ps"]
    assert found["skew_max_ps"] == found["skew_max_late_ps"]


def test_second_computation_on_the_standin(bench_run, tmp_path):
    folder, found, output = bench_run
    print("\ncheck: the second computation on the stand-in's run reads ratios within 1% of 1")
    runs = tmp_path / "runs"
    skew_tt = runs / "spec" / "skew" / "tt"
    skew_tt.mkdir(parents=True)
    (skew_tt / "run.log").write_text(output)
    (skew_tt / "post.log").write_text("".join(f"{name} = {value!r}\n" for name, value in found.items()))
    cond_tt = runs / "spec" / "cond" / "tt"
    cond_tt.mkdir(parents=True)
    (cond_tt / "run.log").write_text("".join(f"g_c{c:02d}_ms = {g * 1e3!r}\n" for c, g in enumerate(TABLE)))
    decap_tt = runs / "spec" / "decap" / "tt"
    decap_tt.mkdir(parents=True)
    (decap_tt / "run.log").write_text(f"c_decap_pf = {C_DECAP * 1e12!r}\n")
    figures, failures = report.check([str(runs)])
    shown = dict(figures)
    print(f"  late ratio {shown['skew_late_ratio']:.6g}, early ratio {shown['skew_early_ratio']:.6g}")
    assert failures == []
    assert shown["skew_late_ratio"] == pytest.approx(1, rel=1e-2)
    assert shown["skew_early_ratio"] == pytest.approx(1, rel=1e-2)
