"""Bench decks cond, drop, leak and decap run in ngspice on stand-in subcircuits

Each deck runs as signoff runs it, in shape: a header with .temp 27, .param vdd=1.2, the
stand-in's parameters and an .include of a stand-in from tests/cases, then the deck after its
title line, in `ngspice -b` on one thread. The stand-in rhogate_k4 is a conductance table G(c)
from VDD to VVDD chosen by the gates (bench_standin_table.spice), so each expected figure is a
closed form of the table. A run is void, as in signoff, when ngspice exits non-zero or prints an
error; figures are read from the lines 'name = number'.
"""

import os
import re
import subprocess
import time

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases"

VDD = 1.2        # V, the header's .param vdd, as at the typical corner
ILOAD = 1e-3     # A, the 1 mA load of cond and drop (their .param iload)
G_BIAS = 30e-3   # S, stand-in G(0): the bias leg alone
G_UNIT = 0.5e-3  # S, stand-in unit leg, the end-point LSB of every table built from steps
G_OFF = 1e-9     # S, stand-in conductance with every leg off
C_TILE = 6.8e-12  # F, stand-in decap tile

FIGURES = {
    "cond": ([f"g_c{c:02d}_ms" for c in range(16)] + [f"dnl_c{c:02d}_lsb" for c in range(15)]
             + ["lsb_ms", "monotonic", "dnl_max_lsb", "dnl_worst_step", "inl_max_lsb", "min_step_lsb"]),
    "drop": ["vdrop_mv"],
    "leak": ["i_off_na", "i_vvdd_na"],
    "decap": ["c_decap_pf"],
}

FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) =(.*)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def near(value):
    """ngspice's echo prints 6 significant digits, hence rel 1e-5. The op point of the linear
    stand-in is solved to float precision; 1 mA through ~33 mV of a 1.2 V supply leaves about
    14 digits of G, so the ideal table's DNL and INL print below 1e-11 LSB, hence abs 1e-9."""
    return pytest.approx(value, rel=1e-5, abs=1e-9)


def simulate(bench, folder, standin, params, root=ROOT, append=()):
    """ngspice's exit status and output for the bench's deck on the stand-in. As signoff does, $ROOT
    in the deck becomes the repository root (root), and lines of append (--at parameters) follow
    the deck; the output is also written to run.log in folder, where a post script reads it."""
    _title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(root))
    header = [f"* {bench} on {standin}", ".temp 27", f".param vdd={VDD}"]
    header += [f".param {name}={value!r}" for name, value in params.items()]
    header.append(f".include {CASES / standin}")
    tail = "".join(line + "\n" for line in append)
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body + tail)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    print(f"  {bench} on {standin} {' '.join(append)}: exit {result.returncode}, "
          f"{time.monotonic() - start:.1f} s")
    for line in output.splitlines():
        if FIGURE_LINE.fullmatch(line.strip()) or line.strip().lower().startswith("error"):
            print("  |", line)
    return result.returncode, output


def void_reasons(status, output):
    """Why a run is void: a non-zero exit of ngspice, or any error line it printed."""
    reasons = [f"ngspice exited {status}"] if status != 0 else []
    lines = [line.strip() for line in output.splitlines()]
    return reasons + [line for line in lines if line.lower().startswith("error")]


def figures(output, names):
    """The figures printed as 'name = number', by name. Raise ValueError on a figure line whose
    value is no finite number, a name printed twice, a name not in names, or a name not printed."""
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not NUMBER.fullmatch(value):
            raise ValueError(f"figure line without a number: {line!r}")
        if name in found or name not in names:
            raise ValueError(f"figure {name} printed twice or not expected: {line!r}")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"figures not printed: {', '.join(missing)}")
    return found


def run_bench(bench, folder, standin, params):
    """The bench's figures on the stand-in; RuntimeError when the run is void."""
    status, output = simulate(bench, folder, standin, params)
    reasons = void_reasons(status, output)
    if reasons:
        raise RuntimeError(f"{bench} on {standin} void: " + "; ".join(reasons))
    return figures(output, FIGURES[bench])


def table_params(table, g_off=G_OFF):
    """The stand-in's parameters for a table G(c) in S and an off conductance in S."""
    params = {f"g_c{c:02d}_s": g for c, g in enumerate(table)}
    params["g_off_s"] = g_off
    return params


def table_of_weights(weights):
    """G(c) in S of a header whose leg i is worth weights[i] unit legs: G_BIAS + G_UNIT times
    the sum of the weights of the legs on in code c."""
    return [G_BIAS + G_UNIT * sum(weight for bit, weight in enumerate(weights) if c >> bit & 1)
            for c in range(16)]


def steps_with(changed):
    """15 code steps in LSB: the changed ones as given by step, the others equal and sharing the
    rest of 15, so that the end points hold: G(15) - G(0) = 15 LSB."""
    rest = (15 - sum(changed.values())) / (15 - len(changed))
    return [changed.get(c, rest) for c in range(15)]


def table_of_steps(steps):
    """G(c) in S from G_BIAS with the 15 steps in units of G_UNIT. They sum to 15, so the end-point
    LSB is G_UNIT, DNL(c) = steps[c] - 1 and INL(c) = steps[0] + ... + steps[c - 1] - c."""
    assert len(steps) == 15 and sum(steps) == pytest.approx(15)
    table = [G_BIAS]
    for step in steps:
        table.append(table[-1] + G_UNIT * step)
    return table


def assert_cond(found, table, lsb, steps):
    """Every cond figure against the table (S), its LSB (S) and its steps in LSB, in closed form:
    DNL(c) = step(c) - 1, INL(c) = step(0) + ... + step(c - 1) - c."""
    for c in range(16):
        assert found[f"g_c{c:02d}_ms"] == near(1000 * table[c]), f"G({c})"
    assert found["lsb_ms"] == near(1000 * lsb)
    for c in range(15):
        assert found[f"dnl_c{c:02d}_lsb"] == near(steps[c] - 1), f"DNL({c})"
    assert found["dnl_max_lsb"] == near(max(abs(step - 1) for step in steps))
    assert found["inl_max_lsb"] == near(max(abs(sum(steps[:c]) - c) for c in range(16)))
    assert found["min_step_lsb"] == near(min(steps))
    assert found["monotonic"] == (1 if min(steps) > 0 else 0)


def cond(folder, steps):
    """cond's figures on the stand-in table built from the steps, each checked in closed form."""
    table = table_of_steps(steps)
    found = run_bench("cond", folder, "bench_standin_k4.spice", table_params(table))
    assert_cond(found, table, G_UNIT, steps)
    return found


def test_cond_ideal_binary(tmp_path):
    print("\ncheck: an ideal binary table G(c) = G_B + c G_u reads G_u a step, DNL and INL 0, monotonic")
    table = table_of_weights([1, 2, 4, 8])
    assert table == pytest.approx([G_BIAS + c * G_UNIT for c in range(16)], rel=1e-15)
    found = run_bench("cond", tmp_path, "bench_standin_k4.spice", table_params(table))
    assert_cond(found, table, G_UNIT, [1.0] * 15)
    assert found["monotonic"] == 1
    assert found["min_step_lsb"] == near(1)
    assert 0 <= found["dnl_max_lsb"] < 1e-9
    assert 0 <= found["inl_max_lsb"] < 1e-9


@pytest.mark.parametrize("step, past", [(1.51, True), (1.49, False), (0.49, True), (0.51, False)])
def test_cond_dnl_at_the_limit(tmp_path, step, past):
    """The 7 -> 8 step at `step` LSB of the end-point LSB, the other 14 at (15 - step) / 14: DNL(7)
    = step - 1 exactly, |DNL| of the others = |step - 1| / 14."""
    print(f"\ncheck: the 7 -> 8 step at {step} LSB gives |DNL| = {abs(step - 1):.2f}, "
          f"{'past' if past else 'under'} the limit 0.5 LSB")
    found = cond(tmp_path, steps_with({7: step}))
    assert found["dnl_max_lsb"] == near(abs(step - 1))
    assert found["dnl_c07_lsb"] == near(step - 1)
    assert found["dnl_worst_step"] == 7
    assert (found["dnl_max_lsb"] > 0.5) == past
    assert (found["dnl_max_lsb"] < 0.5) == (not past)


@pytest.mark.parametrize("early, late, worst", [(1.3, 0.6, 12), (1.4, 0.7, 2)])
def test_cond_greatest_dnl_either_order(tmp_path, early, late, worst):
    """Step 2 at `early` LSB (a positive DNL), step 12 at `late` LSB (a negative one), the other 13
    sharing the rest: the greater |DNL| is 0.4 LSB, late in one order and early in the other."""
    print(f"\ncheck: DNL {early - 1:+.1f} at step 2 and {late - 1:+.1f} at step 12: "
          f"the greatest |DNL| is 0.4 at step {worst}")
    found = cond(tmp_path, steps_with({2: early, 12: late}))
    assert found["dnl_max_lsb"] == near(0.4)
    assert found["dnl_worst_step"] == worst


@pytest.mark.parametrize("first, last", [(0.6, 0.8), (0.8, 0.6)])
def test_cond_least_step_either_order(tmp_path, first, last):
    """Step 0 (where the deck starts its search) and step 14 (its last) at 0.6 and 0.8 LSB, in
    both orders: the least step is 0.6 LSB, and its DNL, -0.4, is the greatest."""
    print(f"\ncheck: steps 0 and 14 at {first} and {last} LSB: the least step is 0.6 LSB")
    found = cond(tmp_path, steps_with({0: first, 14: last}))
    assert found["min_step_lsb"] == near(0.6)
    assert found["dnl_max_lsb"] == near(0.4)
    assert found["dnl_worst_step"] == (0 if first < last else 14)


@pytest.mark.parametrize("rise, fall", [(0.3, 0.4), (0.4, 0.3)])
def test_cond_greatest_inl_either_order(tmp_path, rise, fall):
    """INL(3) = +rise by step 2 at 1 + rise LSB, back to 0 at code 5 by steps 3 and 4 at
    1 - rise / 2; INL(12) = -fall by step 11 at 1 - fall, back to 0 at code 14 by steps 12 and 13
    at 1 + fall / 2; the other steps are 1 LSB. The greatest |INL| is 0.4 LSB in both orders."""
    print(f"\ncheck: INL +{rise} at code 3 and -{fall} at code 12: the greatest |INL| is 0.4 LSB")
    found = cond(tmp_path, steps_with({2: 1 + rise, 3: 1 - rise / 2, 4: 1 - rise / 2,
                                       11: 1 - fall, 12: 1 + fall / 2, 13: 1 + fall / 2}))
    assert found["inl_max_lsb"] == near(0.4)


@pytest.mark.parametrize("step, monotonic", [(-0.2, 0), (0.0, 0), (1e-6, 1)])
def test_cond_monotonic(tmp_path, step, monotonic):
    """The 5 -> 6 step at `step` LSB, the others sharing the rest. A zero step is G(6) = G(5)
    exactly, the same table value in the same circuit, so the two op points are equal. A step of
    1e-6 LSB is 5e-10 S on about 32 mS, far above the op point's rounding, so it is still a rise."""
    print(f"\ncheck: the 5 -> 6 step at {step} LSB: monotonic {monotonic}")
    found = cond(tmp_path, steps_with({5: step}))
    assert found["monotonic"] == monotonic
    assert found["min_step_lsb"] == near(step)


def test_cond_msb_half(tmp_path):
    """The fault msb_half: G3 worth 4 unit legs instead of 8, G(c) = G_B + G_u w(c) with
    w(c) = b0 + 2 b1 + 4 b2 + 4 b3. G(15) - G(0) = 11 G_u, so LSB = 11 G_u / 15. The 7 -> 8 step
    is w(8) - w(7) = 4 - 7 = -3 G_u = -45/11 LSB: DNL(7) = -56/11 = -5.09 LSB. Every other step is
    one unit leg, 15/11 LSB (DNL 4/11). |INL| is greatest at codes 7 and 8: 7 * 15/11 - 7 = 28/11
    and 4 * 15/11 - 8 = -28/11."""
    print("\ncheck: msb_half gives DNL(7) = -56/11 LSB, monotonic 0, least step -45/11 LSB")
    weights = [1, 2, 4, 4]
    table = table_of_weights(weights)
    code_weight = [sum(weight for bit, weight in enumerate(weights) if c >> bit & 1) for c in range(16)]
    steps = [(code_weight[c + 1] - code_weight[c]) * 15 / 11 for c in range(15)]
    found = run_bench("cond", tmp_path, "bench_standin_k4.spice", table_params(table))
    assert_cond(found, table, G_UNIT * 11 / 15, steps)
    assert found["dnl_c07_lsb"] == near(-56 / 11)
    assert found["dnl_max_lsb"] == near(56 / 11)
    assert found["dnl_worst_step"] == 7
    assert found["monotonic"] == 0
    assert found["min_step_lsb"] == near(-45 / 11)
    assert found["inl_max_lsb"] == near(28 / 11)
    for c in range(15):
        if c != 7:
            assert found[f"dnl_c{c:02d}_lsb"] == near(4 / 11)


@pytest.mark.parametrize("g_bias", [30e-3, 20e-3])
def test_drop(tmp_path, g_bias):
    """Code 0 with the bias leg on is G(0): VDD - VVDD = 1 mA / G(0), positive. The sense VVDD - VDD
    would print it negative; the bias leg off would give 1 mA / G_OFF."""
    print(f"\ncheck: G(0) = {g_bias * 1000:g} mS gives vdrop_mv = +{ILOAD / g_bias * 1000:.4f}")
    table = [g_bias + c * G_UNIT for c in range(16)]
    found = run_bench("drop", tmp_path, "bench_standin_k4.spice", table_params(table))
    assert found["vdrop_mv"] > 0
    assert found["vdrop_mv"] == near(1000 * ILOAD / g_bias)


@pytest.mark.parametrize("g_off", [1e-9, 2.5e-9])
def test_leak(tmp_path, g_off):
    """Every leg off with VVDD at 0 V: I = VDD G_off, drawn from VDD (positive) and delivered into
    the VVDD source (positive into its + node); the stand-in has no path to VSS, so both are equal."""
    print(f"\ncheck: G_off = {g_off:g} S gives i_off_na = +{VDD * g_off * 1e9:g}")
    table = table_of_weights([1, 2, 4, 8])
    found = run_bench("leak", tmp_path, "bench_standin_k4.spice", table_params(table, g_off))
    assert found["i_off_na"] > 0
    assert found["i_off_na"] == near(1e9 * VDD * g_off)
    assert found["i_vvdd_na"] == near(1e9 * VDD * g_off)


def test_leak_with_a_leg_on(tmp_path):
    """Leg G0 on whatever its gate (bench_standin_k4_g0_on.spice): the off state is code 1 with
    the bias leg off, G = G_off + G(1) - G(0) = G_off + G_u, and the deck reads that larger
    current, drawn from VDD."""
    print("\ncheck: with leg G0 on, i_off_na = VDD (G_off + G_u), not VDD G_off")
    table = table_of_weights([1, 2, 4, 8])
    found = run_bench("leak", tmp_path, "bench_standin_k4_g0_on.spice", table_params(table))
    assert found["i_off_na"] == near(1e9 * VDD * (G_OFF + G_UNIT))
    assert found["i_off_na"] > 1e9 * VDD * G_OFF


def test_decap(tmp_path):
    print(f"\ncheck: three stand-in tiles of {C_TILE * 1e12:g} pF give c_decap_pf = {3 * C_TILE * 1e12:g}")
    found = run_bench("decap", tmp_path, "bench_standin_decap_tile.spice", {"c_tile_f": C_TILE})
    assert found["c_decap_pf"] == near(3 * C_TILE * 1e12)


@pytest.mark.parametrize("bench, standin", [("cond", "bench_standin_no_k4.spice"),
                                            ("drop", "bench_standin_no_k4.spice"),
                                            ("leak", "bench_standin_no_k4.spice"),
                                            ("decap", "bench_standin_k4.spice")])
def test_missing_cell_fails(tmp_path, bench, standin):
    """A stand-in without the cell that the deck instantiates: ngspice stops on the unknown
    subckt, the run is void, and its output holds no figure at all, never a zero."""
    print(f"\ncheck: {bench} on {standin}, which lacks its cell, is void with no figure")
    params = table_params(table_of_weights([1, 2, 4, 8])) if bench != "decap" else {}
    with pytest.raises(RuntimeError, match="unknown subckt"):
        run_bench(bench, tmp_path, standin, params)
    _status, output = simulate(bench, tmp_path, standin, params)
    assert not any(FIGURE_LINE.fullmatch(line.strip()) for line in output.splitlines())
    with pytest.raises(ValueError, match="not printed"):
        figures(output, FIGURES[bench])


def test_missing_stand_in_file_fails(tmp_path):
    print("\ncheck: an .include of a file that does not exist voids the run")
    with pytest.raises(RuntimeError, match="include file"):
        run_bench("drop", tmp_path, "bench_standin_none.spice", {})


def test_garbled_stand_in_fails(tmp_path):
    """A resistance written as a word. ngspice reads a number followed by letters, such as 3O.O,
    as the number (3 ohms), so a garbling that it cannot read as a number is used."""
    print("\ncheck: a stand-in with a value written as a word voids the run")
    with pytest.raises(RuntimeError, match="void"):
        run_bench("drop", tmp_path, "bench_standin_k4_garbled.spice", {})


@pytest.mark.parametrize("bench", ["drop", "leak", "decap"])
def test_op_that_cannot_converge_fails(tmp_path, bench):
    """A stand-in with a node that has no DC solution (bench_standin_no_op.spice): ngspice
    gives up on the op point, the run is void, and the figure is printed with no number or not at
    all (print refuses a vector that was never made), so the parser raises too."""
    print(f"\ncheck: {bench} on a stand-in whose op point cannot converge is void and unparsed")
    with pytest.raises(RuntimeError, match="operating point could not be simulated"):
        run_bench(bench, tmp_path, "bench_standin_no_op.spice", {})
    _status, output = simulate(bench, tmp_path, "bench_standin_no_op.spice", {})
    with pytest.raises(ValueError, match="without a number|not printed"):
        figures(output, FIGURES[bench])


def test_cond_op_that_cannot_converge_is_void(tmp_path):
    print("\ncheck: cond on a stand-in whose op point cannot converge is void")
    with pytest.raises(RuntimeError, match="operating point could not be simulated"):
        run_bench("cond", tmp_path, "bench_standin_no_op.spice", {})


def test_cond_op_that_cannot_converge_prints_no_pass(tmp_path):
    """cond's own figures after op points that all failed must not read as a pass: a figure line
    without a number, or monotonic 0, or dnl_max_lsb past 0.5. (This case failed while the deck
    started g as vector(16), 0 to 15 S, which a failed op point left as a linear table.)"""
    print("\ncheck: cond's figures after failed op points do not read as a pass")
    _status, output = simulate("cond", tmp_path, "bench_standin_no_op.spice", {})
    try:
        found = figures(output, FIGURES["cond"])
    except ValueError:
        return
    assert found["monotonic"] == 0 or found["dnl_max_lsb"] > 0.5


def test_cond_flat_table_fails(tmp_path):
    """G(c) equal for every code: LSB = 0 and ngspice refuses the divisions by it. The run is void
    and the DNL figure lines print no number, so the parser raises."""
    print("\ncheck: a flat table (LSB 0) voids cond and leaves DNL lines without a number")
    params = table_params([G_BIAS] * 16)
    with pytest.raises(RuntimeError, match="divide"):
        run_bench("cond", tmp_path, "bench_standin_k4.spice", params)
    _status, output = simulate("cond", tmp_path, "bench_standin_k4.spice", params)
    with pytest.raises(ValueError, match="dnl_c00_lsb"):
        figures(output, FIGURES["cond"])


def test_missing_figure_raises(tmp_path):
    print("\ncheck: a drop output without its figure line raises")
    params = table_params(table_of_weights([1, 2, 4, 8]))
    _status, output = simulate("drop", tmp_path, "bench_standin_k4.spice", params)
    assert figures(output, FIGURES["drop"])["vdrop_mv"] > 0
    without = "\n".join(line for line in output.splitlines() if not line.startswith("vdrop_mv"))
    with pytest.raises(ValueError, match="not printed: vdrop_mv"):
        figures(without, FIGURES["drop"])


@pytest.mark.parametrize("value", ["", "33.3x", "3.3.3", "nan", "inf", "33,3", "- 33.3"])
def test_garbled_number_raises(value):
    print(f"\ncheck: the figure line 'vdrop_mv = {value}' raises")
    with pytest.raises(ValueError, match="without a number"):
        figures(f"Circuit: * drop\nvdrop_mv = {value}\n", FIGURES["drop"])


def test_figure_twice_or_unexpected_raises():
    print("\ncheck: a figure printed twice, or one the bench does not print, raises")
    with pytest.raises(ValueError, match="twice or not expected"):
        figures("vdrop_mv = 33.3\nvdrop_mv = 33.4\n", FIGURES["drop"])
    with pytest.raises(ValueError, match="twice or not expected"):
        figures("vdrop_mv = 33.3\nvdrop_v = 0.0333\n", FIGURES["drop"])


def test_figures_read():
    print("\ncheck: figure lines are read, ngspice's other lines with ' = ' are not figures")
    output = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nvdrop_mv = 3.33333E+01\n"
    assert figures(output, FIGURES["drop"]) == {"vdrop_mv": 33.3333}
