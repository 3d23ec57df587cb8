"""Bench report: run logs, the sample sigma, the counts and each ratio's tolerance"""

import math
import statistics

import pytest

from conftest import ROOT
from rhogate.reports.benches import (TOLERANCES, ReportError, block_figures, dnl_sigma_check,
                                     extracted_off_units, g0_check, i_off_check, kit_mismatch, off_units,
                                     read_netlist, settle_check, settle_figures, snr_check, snr_figures,
                                     step_units, typical_corner, unit_leg, unit_run, unit_sigma,
                                     vdrop_check)

CASES = ROOT / "tests" / "cases"
RUNS = CASES / "bench_runs"

# The case logs hold three samples; the leak row runs at 27 C
SAMPLES = 3
TEMP = 27

# Mismatch figures of the shape the kit gives (V, relative, m, m)
MISMATCH = {"delvto_mm": 0.002, "factuo_mm": 0.003, "dw_mm": 4e-9, "dl_mm": 2e-9}

# A unit of 1 um by 0.13 um at 1.2 V, |VT| 0.45 V, 30 mV across it
UNIT = {"w_um": 1.0, "l_um": 0.13, "m": 1.0, "vds_v": 0.03, "i_on_a": 15e-6,
        "vsg_step_v": 1.2, "vds_step_v": 0.03, "vth_step_v": 0.45, "i_off_a": 50e-12}


def folders(*names):
    return [str(RUNS / name) for name in names]


def block(*names):
    figures = block_figures(folders(*names), SAMPLES, TEMP)
    print(f"  {names}: {figures}")
    return figures


def test_block_figures_from_the_run_logs():
    print("\ncheck: G(0), G(7), the drop, the off current and the step's DNL in each sample, read from "
          "a folder for each bench")
    figures = block("cond", "drop", "leak", "samples_small_first")
    assert figures == {"g0_ms": 32.5, "g_step_ms": 36.1, "vdrop_mv": 30.7692, "i_off_na": 3.8,
                       "dnl_step_samples": [-0.05, 0.01, 0.12]}


@pytest.mark.parametrize("samples", ["samples_small_first", "samples_large_first"])
def test_sample_sigma_of_unequal_values_in_either_order(samples):
    print(f"\ncheck: the sigma of the step's DNL over three unequal samples ({samples}) is their sample "
          "standard deviation, n - 1 in the denominator")
    found = dnl_sigma_check(block("cond", "drop", "leak", samples), UNIT, MISMATCH)[0]
    sigma = dict(found)["dnl_sigma_c07_block_lsb"]
    print(f"  sigma {sigma}")
    assert sigma == pytest.approx(statistics.stdev([-0.05, 0.01, 0.12]))
    assert sigma == pytest.approx(0.0862168, rel=1e-6)


@pytest.mark.parametrize("case, verdict", [("drop_past_low", "fail"), ("drop_inside_low", "pass"),
                                           ("drop_inside_high", "pass"), ("drop_past_high", "fail")])
def test_drop_just_past_its_tolerance_from_the_run_logs(case, verdict):
    print(f"\ncheck: {case}, a drop 0.55% or 0.45% off 1 mA / G(0) against a tolerance of 0.5%, "
          f"must {verdict}")
    found, failures = vdrop_check(block("cond", case, "leak", "samples_small_first"))
    print(f"  {found} {failures}")
    assert bool(failures) == (verdict == "fail")


def inputs(check, ratio):
    """Inputs of a check whose ratio, block figure over second figure, is the one asked for."""
    if check == "g0":
        hand_ms = 64 * 1000 * UNIT["i_on_a"] / UNIT["vds_v"]
        return g0_check, ({"g0_ms": ratio * hand_ms}, UNIT)
    if check == "vdrop":
        return vdrop_check, ({"g0_ms": 32.5, "vdrop_mv": ratio * 1000 / 32.5},)
    if check == "i_off":
        return i_off_check, ({"i_off_na": ratio * 81 * UNIT["i_off_a"] * 1e9}, UNIT, (79, 2))
    if check == "settle":
        # ln(100) * 20 pF / 40 mS = 2.30259 ns
        return settle_check, ({"t_settle_ns": ratio * math.log(100) * 0.5, "g_final_ms": 40.0,
                               "c_decap_pf": 20.0},)
    if check == "snr":
        return snr_check, ({"ratio": ratio * 78000.0, "ratio_closed": 78000.0},)
    sigma = ratio * math.sqrt(15) * unit_sigma(UNIT, MISMATCH)[2]
    # two samples at +-x have a sample sigma of x * sqrt(2)
    spread = sigma / math.sqrt(2)
    return dnl_sigma_check, ({"dnl_step_samples": [spread, -spread]}, UNIT, MISMATCH)


@pytest.mark.parametrize("check", sorted(TOLERANCES))
@pytest.mark.parametrize("side, verdict", [("under the lowest", "fail"), ("over the lowest", "pass"),
                                           ("under the highest", "pass"), ("over the highest", "fail")])
def test_ratio_just_past_each_tolerance(check, side, verdict):
    lowest, highest = TOLERANCES[check]
    ratio = {"under the lowest": lowest * 0.999, "over the lowest": lowest * 1.001,
             "under the highest": highest * 0.999, "over the highest": highest * 1.001}[side]
    print(f"\ncheck: {check} at a ratio of {ratio:.6g}, just {side} of {lowest:g} .. {highest:g}, "
          f"must {verdict}")
    function, arguments = inputs(check, ratio)
    found, failures = function(*arguments)
    print(f"  ratio {found[-1][1]:.6g} {failures}")
    assert found[-1][1] == pytest.approx(ratio, rel=1e-9)
    assert bool(failures) == (verdict == "fail")


def test_a_factor_of_two_fails_every_check():
    print("\ncheck: every check fails at half and at twice its second figure")
    for check in sorted(TOLERANCES):
        for ratio in (0.5, 2.0):
            assert inputs(check, ratio)[0](*inputs(check, ratio)[1])[1], f"{check} passes at {ratio}"


def test_settle_figures_from_the_logs():
    print("\ncheck: t_settle of 7 -> 8 from the settle post script's log, G(8) from cond, the decap from decap")
    settle = settle_figures(folders("cond", "decap", "settle"))
    print(f"  {settle}")
    assert settle == {"t_settle_ns": 3.06, "g_final_ms": 36.65, "c_decap_pf": 20.28}
    found, failures = settle_check(settle)
    hand = math.log(100) * 20.28 / 36.65
    print(f"  {found} {failures}")
    assert dict(found)["settle_c07_c08_hand_ns"] == pytest.approx(hand, rel=1e-12)
    assert dict(found)["settle_ratio"] == pytest.approx(3.06 / hand, rel=1e-12)
    assert not failures


@pytest.mark.parametrize("names, says", [
    (("cond", "decap", "settle_no_step"), "0 figures of the step 7 -> 8"),
    (("cond", "decap", "settle_twice"), "2 figures of the step 7 -> 8"),
    (("cond", "settle"), "no run log of decap at tt"),
    (("cond", "decap"), "no run log of settle at tt"),
    (("drop", "decap", "settle"), "no run log of cond at tt"),
])
def test_missing_or_doubled_settle_figures_fail(names, says):
    print(f"\ncheck: folders {names} must fail with '{says}'")
    with pytest.raises(ReportError, match=says) as error:
        settle_figures(folders(*names))
    print(f"  {error.value}")


def test_snr_figures_from_the_log():
    print("\ncheck: ratio_low_noise and ratio_low_noise_closed from the snr post script's log at tt")
    snr = snr_figures(folders("snr"))
    print(f"  {snr}")
    assert snr == {"ratio": 78485.89671, "ratio_closed": 77944.59687}
    found, failures = snr_check(snr)
    print(f"  {found} {failures}")
    assert dict(found)["snr_ratio"] == pytest.approx(78485.89671 / 77944.59687, rel=1e-12)
    assert not failures


def test_snr_ratio_swapped_fails():
    print("\ncheck: the ratio taken the other way up, randomized over unprotected, fails")
    failures = snr_check({"ratio": 1 / 78485.89671, "ratio_closed": 77944.59687})[1]
    print(f"  {failures}")
    assert failures


@pytest.mark.parametrize("names, says", [
    (("snr_no_closed",), "no figure ratio_low_noise_closed"),
    (("cond",), "no run log of snr at tt"),
    (("snr", "snr_no_closed"), "in more than one folder"),
])
def test_missing_snr_figures_fail(names, says):
    print(f"\ncheck: folders {names} must fail with '{says}'")
    with pytest.raises(ReportError, match=says) as error:
        snr_figures(folders(*names))
    print(f"  {error.value}")


def test_counts_from_the_design():
    print("\ncheck: 79 leg units and 2 fillers hold a VDD-to-VVDD finger; the 7 -> 8 step changes "
          "1 + 2 + 4 + 8 units, 3 -> 4 changes 7, 0 -> 1 changes 1")
    assert off_units() == (79, 2)
    assert (step_units(7), step_units(3), step_units(0)) == (15, 7, 1)


def test_off_units_in_the_extracted_block():
    print("\ncheck: the extracted block of the leak case holds 2 legs and 1 filler from VDD to VVDD, "
          "through wire pieces; the finger dummy, edge dummy and decap do not count")
    assert extracted_off_units(folders("leak"), TEMP) == (2, 1)


def test_off_units_with_a_stray_gate_fail():
    print("\ncheck: a device from VDD to VVDD with its gate on a net that is no weight's and not VDD fails")
    with pytest.raises(ReportError, match="X1 from VDD to VVDD has its gate on N1") as error:
        extracted_off_units(folders("leak_stray_gate"), TEMP)
    print(f"  {error.value}")


@pytest.mark.parametrize("extracted, verdict", [((79, 2), "pass"), ((78, 2), "fail"), ((79, 1), "fail")])
def test_off_units_must_match_the_map(extracted, verdict):
    print(f"\ncheck: an extracted count of {extracted} against the map's 79 legs and 2 fillers must {verdict}")
    failures = i_off_check({"i_off_na": 81 * UNIT["i_off_a"] * 1e9}, UNIT, extracted)[1]
    print(f"  {failures}")
    assert bool(failures) == (verdict == "fail")


def test_unit_sigma_terms():
    print("\ncheck: the unit's sigma adds the VT term over the triode overdrive, factuo, dw and dl "
          "in quadrature")
    overdrive, terms, sigma = unit_sigma(UNIT, MISMATCH)
    print(f"  overdrive {overdrive} terms {terms} sigma {sigma}")
    assert overdrive == pytest.approx(1.2 - 0.45 - 0.015)
    assert terms["vt"] == pytest.approx(0.002 / math.sqrt(0.13) / 0.735)
    assert terms["l"] == pytest.approx(2e-3 / 0.13)
    assert sigma == pytest.approx(math.sqrt(sum(term ** 2 for term in terms.values())))


def test_kit_mismatch_figures_are_read():
    print("\ncheck: the kit's delvto, factuo, dw and dl figures of sg13_lv_pmos are read as numbers")
    figures = kit_mismatch()
    print(f"  {figures}")
    assert set(figures) == set(MISMATCH) and all(value > 0 for value in figures.values())


@pytest.mark.parametrize("names, says", [
    (("cond", "drop", "samples_small_first"), "no run log of leak at tt_temp_27"),
    (("cond", "drop", "leak"), "no run log of cond at tt_sample_1"),
    (("cond", "drop", "drop_past_low", "leak", "samples_small_first"), "in more than one folder"),
    (("cond", "drop_no_figure", "leak", "samples_small_first"), "no figure vdrop_mv"),
    (("cond", "drop_garbled", "leak", "samples_small_first"), "garbled figure line"),
    (("cond", "drop_not_a_number", "leak", "samples_small_first"), "garbled figure line"),
    (("cond", "drop_twice", "leak", "samples_small_first"), "vdrop_mv printed twice"),
])
def test_missing_or_garbled_run_logs_fail(names, says):
    print(f"\ncheck: folders {names} must fail with '{says}'")
    with pytest.raises(ReportError, match=says) as error:
        block(*names)
    print(f"  {error.value}")


@pytest.mark.parametrize("name, count", [("bench_unit_no_leg.spice", 0), ("bench_unit_two_legs.spice", 2)])
def test_unit_without_one_leg_on_g_fails(name, count):
    print(f"\ncheck: {name} has {count} legs on G, and finding the unit's leg fails")
    with pytest.raises(ReportError, match=f"{count} sg13_lv_pmos devices on G") as error:
        unit_leg(read_netlist(CASES / name))
    print(f"  {error.value}")


def test_failed_simulation_fails():
    print("\ncheck: a unit whose leg names no kit subcircuit makes ngspice fail, and the unit run with it")
    netlist = read_netlist(CASES / "bench_unit_no_model.spice")
    leg = {"name": "X0", "w": 1e-6, "l": 0.13e-6, "m": 1.0}
    with pytest.raises(ReportError, match="ngspice run test_no_model failed") as error:
        unit_run("test_no_model", netlist, leg, {"VDD": 1.2, "VVDD": 1.17, "G": 0.0}, typical_corner(), "test")
    print(f"  {error.value}")
