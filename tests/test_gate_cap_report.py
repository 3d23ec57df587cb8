"""Second computation of the gate_cap bench: the kit's card, the wiring sum, each ratio's
tolerance, the pins' order, the states' sense, and missing or garbled inputs

The extracted-netlist stand-in tests/cases/gate_cap/cells.spice holds one device a pin with m =
the pin's units and a few wiring capacitors of known sums. Each test writes the bench's run log
at test time into a run folder of the shape signoff leaves (spec/gate_cap/tt/run.log beside the
netlist), from the hand figures that the module makes of that netlist times a chosen ratio.
"""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from rhogate import kit
from rhogate.reports.gate_cap import (CARD, CARD_LIBRARY, CORNER_LIBRARY, CORNER_SECTION, PINS, TOLERANCE,
                                      check, corner_parameters, evaluate, hand_figures, kit_model_file,
                                      model_card, read_capacitors, unit_gate_capacitance)
from rhogate.reports.wiring import ReportError, read_netlist
from rhogate.spice import NetlistError

CASES = ROOT / "tests" / "cases" / "gate_cap"
NETLIST = CASES / "cells.spice"

# The stand-in's wiring by pin in fF (its header gives the sums)
WIRING_FF = {"G0": 15.0, "G1": 25.0, "G2": 30.0, "G3": 60.0, "GB": 100.0}
UNITS = {"G0": 1, "G1": 2, "G2": 4, "G3": 8, "GB": 64}

# The gate at VDD reads this fraction of the gate at 0 V in the logs the tests write
VDD_SHARE = 0.95


def hands():
    """The module's hand figure of each pin of the stand-in netlist, in fF."""
    pins, unit, _geometry = hand_figures(read_netlist(NETLIST), read_capacitors(NETLIST))
    unit_ff = unit["channel"] + unit["overlap"] + unit["fringe"] + unit["gate_bulk"]
    return {pin: found["units"] * unit_ff + found["wiring_ff"] for pin, found in pins.items()}


def write_run(tmp_path, at_0v, at_vdd=None, netlist=NETLIST, lines=None):
    """A run folder with the bench's log at tt (the figures in fF, by pin) and the netlist."""
    folder = tmp_path / "run"
    case = folder / "spec" / "gate_cap" / "tt"
    case.mkdir(parents=True)
    at_vdd = at_vdd or {pin: VDD_SHARE * value for pin, value in at_0v.items()}
    if lines is None:
        lines = []
        for pin in PINS:
            lines += [f"c_{pin.lower()}_0v_ff = {at_0v[pin]:.12e}", f"c_{pin.lower()}_vdd_ff = {at_vdd[pin]:.12e}"]
    (case / "run.log").write_text("Circuit: * run at tt, 1.2 v, 27 c\n" + "\n".join(lines) + "\n")
    if netlist is not None:
        shutil.copy(netlist, case / "cells.spice")
    return [str(folder)]


def scaled(factors):
    """Each pin's hand figure times its factor (1 where none is given)."""
    return {pin: value * factors.get(pin, 1.0) for pin, value in hands().items()}


def test_wiring_and_units_of_the_stand_in():
    print("\ncheck: the wiring sums and the units of the stand-in netlist, as its header gives them")
    pins, unit, geometry = hand_figures(read_netlist(NETLIST), read_capacitors(NETLIST))
    for pin in PINS:
        print(f"  {pin}: {pins[pin]}")
        assert pins[pin]["wiring_ff"] == pytest.approx(WIRING_FF[pin], rel=1e-12)
        assert pins[pin]["units"] == UNITS[pin]
        assert pins[pin]["width_um"] == pytest.approx(UNITS[pin], rel=1e-12)
    assert geometry["pre_layout"] == 0


def test_unit_terms_against_the_psp_operating_point(tmp_path):
    """The hand terms against the PSP model's own local parameters of one sg13_lv_pmos of the
    unit's size at tt, pre_layout = 0, from a tiny ngspice run: COX, CGOV and CFR (lp_cox,
    lp_cgov, lp_cfr) are the channel term, half the overlap term and half the fringe term. They
    are the same closed forms of the same card, so they agree to the printed digits; a wrong
    parameter, sign or factor of two in the module's geometry would not."""
    print("\ncheck: the unit's channel, overlap and fringe terms equal PSP's lp_cox, lp_cgov and lp_cfr")
    names = corner_parameters(kit_model_file(CORNER_LIBRARY), CORNER_SECTION.lower())
    names.update({"pre_layout": 0.0, "ng": 1.0, "rfmode": 0.0})
    unit = unit_gate_capacitance(model_card(kit_model_file(CARD_LIBRARY), CARD), names, 1e-6, 0.13e-6, "test")
    kit.write_spiceinit(str(tmp_path))
    (tmp_path / "unit.sp").write_text(
        "* one unit's PSP capacitance parameters\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"
        "Vd d 0 1.17\nVg g 0 0\nVs s 0 1.2\n"
        "X1 d g s s sg13_lv_pmos w=1u l=0.13u pre_layout=0 ad=0.19p pd=1.38u as=0.19p ps=1.38u\n"
        ".control\nop\nset numdgt=9\n"
        "let lp_cox = @n.x1.nsg13_lv_pmos[lp_cox]\nlet lp_cgov = @n.x1.nsg13_lv_pmos[lp_cgov]\n"
        "let lp_cfr = @n.x1.nsg13_lv_pmos[lp_cfr]\nprint lp_cox\nprint lp_cgov\nprint lp_cfr\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PDK": kit.KIT_NAME, "OMP_NUM_THREADS": "1"})
    printed = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("lp_cox", "lp_cgov", "lp_cfr"):
            printed[name] = float(value)
    print(f"  PSP: {printed}; hand: {unit}")
    assert result.returncode == 0 and set(printed) == {"lp_cox", "lp_cgov", "lp_cfr"}, result.stdout + result.stderr
    assert unit["channel"] == pytest.approx(printed["lp_cox"], rel=1e-5)
    assert unit["overlap"] / 2 == pytest.approx(printed["lp_cgov"], rel=1e-5)
    assert unit["fringe"] / 2 == pytest.approx(printed["lp_cfr"], rel=1e-5)
    assert unit["drawn"] > 4 * unit["channel"]


def test_every_pin_at_the_hand_figure_passes(tmp_path):
    print("\ncheck: every pin at its hand figure passes, each ratio 1")
    figures, failures = check(write_run(tmp_path, scaled({})))
    found = dict(figures)
    assert failures == []
    for pin in PINS:
        assert found[f"gate_cap_{pin.lower()}_ratio"] == pytest.approx(1, rel=1e-9)


@pytest.mark.parametrize("pin", PINS)
@pytest.mark.parametrize("factor, passes", [(0.69, False), (0.71, True), (1.29, True), (1.31, False),
                                            (0.5, False), (2.0, False)])
def test_each_pin_at_each_end_of_the_tolerance(tmp_path, pin, factor, passes):
    """One pin at factor times its hand figure, the others at theirs: the pin's ratio fails past
    either end and only then. (At some factors the pin also passes a neighbour, which the order
    check names; that is tested on its own below.)"""
    print(f"\ncheck: {pin} at {factor} of its hand figure {'passes' if passes else 'fails'} "
          f"({TOLERANCE[0]} .. {TOLERANCE[1]})")
    _figures, failures = check(write_run(tmp_path, scaled({pin: factor})))
    print(f"  {failures}")
    ratio_failures = [failure for failure in failures if "ratio" in failure]
    if passes:
        assert ratio_failures == []
    else:
        assert len(ratio_failures) == 1 and f"gate_cap_{pin.lower()}:" in ratio_failures[0]


@pytest.mark.parametrize("first, second", [("G1", "G2"), ("G0", "G1"), ("G3", "GB")])
def test_two_pins_swapped_break_the_order(tmp_path, first, second):
    """Two pins' figures exchanged (the same figures in their own order pass: the test above).
    G1 and G2 of the stand-in read 1.27 and 0.79 of the other's hand figure, inside the
    tolerance: only the order catches that swap."""
    print(f"\ncheck: {first} and {second} exchanged fail the order")
    at_0v = hands()
    at_0v[first], at_0v[second] = at_0v[second], at_0v[first]
    _figures, failures = check(write_run(tmp_path, at_0v))
    print(f"  {failures}")
    assert any("rise as" in failure for failure in failures)
    if {first, second} == {"G1", "G2"}:
        assert not any("ratio" in failure for failure in failures)


@pytest.mark.parametrize("pin", ["G0", "GB"])
@pytest.mark.parametrize("share", [1.0, 1.05])
def test_state_sense(tmp_path, pin, share):
    """A pin reading as much or more at VDD than at 0 V fails: the states are swapped or the
    channel is missing."""
    print(f"\ncheck: {pin} at VDD at {share} of its 0 V figure fails the sense of the state")
    at_0v = hands()
    at_vdd = {name: VDD_SHARE * value for name, value in at_0v.items()}
    at_vdd[pin] = share * at_0v[pin]
    _figures, failures = check(write_run(tmp_path, at_0v, at_vdd))
    print(f"  {failures}")
    assert len(failures) == 1 and f"gate_cap_{pin.lower()}:" in failures[0] and "not above" in failures[0]


def test_extracted_units_differ_from_the_map(tmp_path):
    """GB with 63 units in the extracted netlist: the count differs from the placement map's 64."""
    print("\ncheck: an extracted GB of 63 units fails against the map's 64")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.read_text().replace("m=64", "m=63"))
    _figures, failures = check(write_run(tmp_path, hands(), netlist=netlist))
    print(f"  {failures}")
    assert any("gate_cap_gb:" in failure and "63 um" in failure for failure in failures)


def test_missing_run_log_fails(tmp_path):
    print("\ncheck: a folder without the bench's run log raises")
    with pytest.raises(ReportError, match="no run log of gate_cap at tt"):
        check([str(tmp_path)])


def test_missing_netlist_fails(tmp_path):
    print("\ncheck: a run log without the netlist beside it raises")
    with pytest.raises(NetlistError, match="no such file"):
        check(write_run(tmp_path, hands(), netlist=None))


def test_garbled_netlist_fails(tmp_path):
    print("\ncheck: a netlist with a capacitor's value written as a word raises")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.read_text().replace("C3 G2 VSS 30f", "C3 G2 VSS thirty"))
    with pytest.raises(NetlistError, match="cannot parse value"):
        check(write_run(tmp_path, hands(), netlist=netlist))


def test_garbled_figure_fails(tmp_path):
    print("\ncheck: a figure line without a number raises")
    lines = [f"c_{pin.lower()}_{state}_ff = 20.0" for pin in PINS for state in ("0v", "vdd")]
    lines[3] = "c_g1_vdd_ff = twenty"
    with pytest.raises(ReportError, match="garbled figure line"):
        check(write_run(tmp_path, {}, lines=lines))


def test_missing_figure_fails(tmp_path):
    print("\ncheck: a log without c_gb_vdd_ff raises and names it")
    lines = [f"c_{pin.lower()}_{state}_ff = 20.0" for pin in PINS for state in ("0v", "vdd")][:-1]
    with pytest.raises(ReportError, match="no figure c_gb_vdd_ff"):
        check(write_run(tmp_path, {}, lines=lines))


@pytest.mark.parametrize("text", ["'1e-9 * unknown'", "'exp(1)'", "'1e-9 **'", "'ng < 3 ? 1 : 0'"])
def test_card_value_that_cannot_be_read_fails(text):
    print(f"\ncheck: the card value {text} raises")
    with pytest.raises(ReportError, match="cannot evaluate"):
        evaluate(text, {"ng": 1.0}, "test")


def test_card_values_read():
    print("\ncheck: card values: a number, and a quoted expression of names")
    assert evaluate("2.5254e-08", {}, "test") == pytest.approx(2.5254e-8)
    assert evaluate("'-9.5922e-08 -((1-pre_layout)*3e-08 )'", {"pre_layout": 0.0}, "test") == \
        pytest.approx(-1.25922e-7)
    assert evaluate("'1.9704e-09*sg13g2_lv_pmos_toxo'", {"sg13g2_lv_pmos_toxo": 1.04}, "test") == \
        pytest.approx(1.9704e-9 * 1.04)


def test_main_exit_status(tmp_path):
    """The module run as a program: exit 0 and the figures on a pass, non-zero and FAIL on a
    ratio past its end, non-zero and the reason on a missing log."""
    print("\ncheck: python3 -m rhogate.reports.gate_cap exits 0 on a pass, non-zero on a failure or a missing log")
    command = [sys.executable, "-m", "rhogate.reports.gate_cap"]
    passed = subprocess.run(command + write_run(tmp_path / "pass", scaled({})), cwd=ROOT, capture_output=True,
                            text=True)
    assert passed.returncode == 0 and "gate_cap_gb_ratio = 1" in passed.stdout, passed.stderr
    failed = subprocess.run(command + write_run(tmp_path / "fail", scaled({"G2": 1.31})), cwd=ROOT,
                            capture_output=True, text=True)
    assert failed.returncode != 0 and "FAIL gate_cap_g2" in failed.stderr
    missing = subprocess.run(command + [str(tmp_path / "none")], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode != 0 and "no run log" in missing.stderr
