"""The hot off current's second computation: the leak bench at tt and 125 C against the off units
times one unit's off current at 125 C (rhogate/reports/leak_hot.py)

The comparison is the bench report's i_off_check, so its tolerance (0.95 to 1.05) is tested here
just inside and just past both ends, and at half and twice, on the hot figures. The run log and a
small extracted block beside it are in tests/cases/leak_hot/runs/tt. The unit deck runs on the
schematic rg_pmos_unit built by make (the extracted one needs `signoff extract`, which the bench
report's make target runs), once at 125 C and once at 27 C.
"""

import pytest

from conftest import ROOT
from rhogate.reports import leak_hot
from rhogate.reports.benches import TOLERANCES
from rhogate.reports.wiring import ReportError
from rhogate.spice import NetlistError

RUNS = ROOT / "tests" / "cases" / "leak_hot" / "runs"
TEMP = 125
# A unit of 1 um with 2.85 nA off at 125 C, as the extracted unit at tt
UNIT = {"w_um": 1.0, "m": 1.0, "i_off_a": 2.85e-9}
HAND_NA = 81 * UNIT["i_off_a"] * 1e9


def test_temperature_is_the_rows():
    """The row leak_hot of signoff/rhogate.toml runs at 125 C."""
    assert leak_hot.hot_temp() == TEMP


@pytest.mark.parametrize("text, says", [
    ("[[spec]]\nname = \"leak_off\"\nat = {temp = 27}\n", "0 rows leak_hot"),
    ("[[spec]]\nname = \"leak_hot\"\nat = {temp = 125}\n[[spec]]\nname = \"leak_hot\"\n", "2 rows leak_hot"),
    ("[[spec]]\nname = \"leak_hot\"\n", "names no one temperature"),
    ("[[spec]]\nname = \"leak_hot\"\nat = {temp = \"125\"}\n", "names no one temperature"),
    ("[[spec]]\nname = \"leak_hot\"\nat = {temp = [27, 125]}\n", "names no one temperature"),
    ("[[spec]\n", "cannot read the configuration"),
])
def test_garbled_configuration_fails(tmp_path, text, says):
    path = tmp_path / "rhogate.toml"
    path.write_text(text)
    with pytest.raises(ReportError, match=says):
        leak_hot.hot_temp(path)


@pytest.mark.parametrize("side, verdict", [("under the lowest", "fail"), ("over the lowest", "pass"),
                                           ("under the highest", "pass"), ("over the highest", "fail"),
                                           ("half", "fail"), ("twice", "fail")])
def test_ratio_just_past_its_tolerance(side, verdict):
    lowest, highest = TOLERANCES["i_off"]
    ratio = {"under the lowest": lowest * 0.999, "over the lowest": lowest * 1.001,
             "under the highest": highest * 0.999, "over the highest": highest * 1.001,
             "half": 0.5, "twice": 2.0}[side]
    print(f"\ncheck: the hot off current at {ratio:.6g} of 81 units, {side} of {lowest:g} .. {highest:g}, "
          f"must {verdict}")
    figures, failures = leak_hot.compare(ratio * HAND_NA, UNIT, (79, 2), TEMP)
    print(f"  {failures}")
    found = dict(figures)
    assert found["leak_hot_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert found["leak_hot_hand_na"] == pytest.approx(HAND_NA, rel=1e-12)
    assert found["leak_hot_temp_c"] == TEMP
    assert bool(failures) == (verdict == "fail")
    assert all(failure.startswith("leak_hot at 125 C: i_off: ratio") for failure in failures)


def test_bias_leg_alone_fails():
    """A block that leaked as the bias leg's 64 units alone reads 64 / 81 = 0.79."""
    assert leak_hot.compare(64 / 81 * HAND_NA, UNIT, (79, 2), TEMP)[1]


@pytest.mark.parametrize("extracted", [(78, 2), (79, 1)])
def test_extracted_count_must_match_the_map(extracted):
    failures = leak_hot.compare(HAND_NA, UNIT, extracted, TEMP)[1]
    print(f"\ncheck: an extracted count of {extracted} fails: {failures}")
    assert any("the extracted block has" in failure for failure in failures)


def test_missing_log_fails():
    with pytest.raises(ReportError, match="no run log of leak at tt_temp_125"):
        leak_hot.check([str(RUNS / "none")])


def test_missing_unit_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        leak_hot.check([str(RUNS / "tt")], tmp_path / "rg_pmos_unit.spice")


def test_check_on_the_run_log_and_the_schematic_unit(pmos_unit_views):
    """The whole check on the tt case with the schematic unit: the block figure from the log, the
    hand figure 81 units times the unit's off current at 125 C, and the small extracted block's 2
    legs and 1 filler named as a failure against the map's 79 and 2."""
    figures, failures = leak_hot.check([str(RUNS / "tt")], pmos_unit_views["spice"])
    found = dict(figures)
    print(f"\n  {figures}\n  {failures}")
    assert found["leak_hot_block_na"] == pytest.approx(231.043070879, rel=1e-12)
    assert found["leak_hot_hand_na"] == pytest.approx(81 * found["leak_hot_unit_pa_per_um"] / 1000, rel=1e-12)
    assert found["leak_hot_ratio"] == pytest.approx(231.043070879 / found["leak_hot_hand_na"], rel=1e-12)
    assert (found["leak_hot_extracted_leg_units"], found["leak_hot_extracted_filler_units"]) == (2, 1)
    assert any("the extracted block has 2 legs and 1 fillers" in failure for failure in failures)


def test_unit_deck_runs_at_the_rows_temperature(pmos_unit_views):
    """The unit's off current at 125 C is many times that at 27 C (the block's is 61 times at
    tt), so the deck runs at the row's temperature and not at the corner's 27 C."""
    hot = leak_hot.unit_off(TEMP, pmos_unit_views["spice"])["i_off_a"]
    cold = leak_hot.unit_off(27, pmos_unit_views["spice"])["i_off_a"]
    print(f"\ncheck: the unit's off current {hot:.4g} A at 125 C over {cold:.4g} A at 27 C: {hot / cold:.4g}")
    assert 20 < hot / cold < 200
