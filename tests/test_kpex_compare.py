"""Second extraction: reading the capacitance of a netlist, and inputs that must fail"""

import pytest

from conftest import ROOT
from rhogate.reports.kpex_compare import capacitance, main, report
from rhogate.reports.wiring import ReportError
from rhogate.spice import NetlistError

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("name", ["kpex_caps_small_first.spice", "kpex_caps_large_first.spice"])
def test_capacitance_sums_in_either_order(name):
    print("\ncheck: 1 and 3 fF between VDD and VVDD, one on a joined sub-node, sum to 4 fF on the pair in "
          "either order; a floating piece (0.25 fF) and a sub-node no resistor joins (0.5 fF) count only "
          "in the total")
    total, pair = capacitance(CASES / name)
    print(f"  {name}: total {total:g} fF, VDD-VVDD {pair:g} fF")
    assert total == pytest.approx(4.75)
    assert pair == pytest.approx(4.0)


def test_garbled_capacitor_fails():
    print("\ncheck: a capacitor whose value is no number fails")
    with pytest.raises(NetlistError, match="cannot parse") as error:
        capacitance(CASES / "kpex_caps_garbled.spice")
    print(f"  {error.value}")


def test_netlist_without_capacitor_fails():
    print("\ncheck: the netlist of kpex --mode R given for the capacitance fails, never a zero")
    with pytest.raises(NetlistError, match="no capacitor") as error:
        capacitance(CASES / "kpex_caps_none.spice")
    print(f"  {error.value}")


def test_netlist_without_resistor_fails():
    print("\ncheck: the netlist of kpex --mode CC given for the resistance fails before any simulation")
    with pytest.raises(ReportError, match="no resistor") as error:
        report(CASES / "kpex_no_resistor.spice", CASES / "kpex_caps_small_first.spice")
    print(f"  {error.value}")


def test_missing_netlist_fails(capsys):
    print("\ncheck: a netlist that does not exist makes the report exit non-zero")
    status = main([str(CASES / "kpex_missing.spice"), str(CASES / "kpex_caps_small_first.spice")])
    message = capsys.readouterr().err
    print(f"  exit {status}: {message.strip()}")
    assert status == 1 and "no such file" in message


def test_wrong_argument_count_fails():
    print("\ncheck: one netlist instead of two exits non-zero")
    assert main([str(CASES / "kpex_caps_small_first.spice")]) == 2
