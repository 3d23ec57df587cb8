"""Wiring report: netlist reading and gate-width sums"""

import pytest

from conftest import ROOT
from rhogate.reports.wiring import (NetlistError, gate_widths, load_span, read_netlist, spice_number,
                                    spine_arms)

CASES = ROOT / "tests" / "cases"

# Units of each weight of the k = 4 array, 1 um each
WEIGHT_WIDTHS_UM = {"G0": 1.0, "G1": 2.0, "G2": 4.0, "G3": 8.0, "GB": 64.0}


def widths_of(path):
    """Gate width on each net of a netlist, printed."""
    widths = gate_widths(read_netlist(path))
    print(f"  {path.name}: {widths}")
    return widths


def test_spice_numbers():
    print("\ncheck: SPICE scale suffixes, meg apart from m, and a width that is no number")
    assert spice_number("1meg") == 1e6
    assert spice_number("1m") == 1e-3
    assert spice_number("0.13u") == pytest.approx(0.13e-6)
    assert spice_number("2.069e-17") == pytest.approx(2.069e-17)
    assert spice_number("1x0u") is None


def test_sub_nodes_join_their_net():
    print("\ncheck: gate sub-nodes that wire resistors join count on their net, a piece that none joins "
          "stays apart")
    widths = widths_of(CASES / "wiring_subnode.spice")
    assert widths == {"G2": 2.0, "G2__OPEN": 1.0, "GB": 1.0, "VDD": 1.0}


def test_width_just_past_a_size():
    print("\ncheck: a leg of w=0.5u instead of 1u shifts the sum from 4 to 3.5 um")
    assert widths_of(CASES / "wiring_past_size.spice") == {"G2": 3.5}


@pytest.mark.parametrize("name", ["wiring_unequal_small_first.spice", "wiring_unequal_large_first.spice"])
def test_unequal_widths_in_either_order(name):
    print("\ncheck: legs of 1 and 3 um on one net sum to 4 um, in either order of lines and nodes")
    assert widths_of(CASES / name) == {"G1": 4.0}


@pytest.mark.parametrize("columns", [[-4, -3, 3, 4], [4, 3, -3, -4]])
def test_load_span_takes_the_outermost_sites(columns):
    print(f"\ncheck: loaded sites at columns {columns} on a 2 um pitch, feed to the nearest and span to "
          "the farthest")
    assert load_span(columns, 2.0, -12.0) == (4.0, 18.0)
    assert load_span(columns, 2.0, 14.0) == (4.0, 18.0)


@pytest.mark.parametrize("loads", [[(10.0, 3), (20.0, 1), (-5.0, 2)], [(-5.0, 2), (20.0, 1), (10.0, 3)]])
def test_spine_arm_reaches_the_farthest_row(loads):
    print(f"\ncheck: rows {loads} on a spine fed at y = 0: each arm to its farthest row, at its share")
    arms = spine_arms(0.0, loads)
    print(f"  {arms}")
    assert arms["up"][0] == 20.0 and arms["up"][1] == pytest.approx(4 / 6)
    assert arms["down"][0] == 5.0 and arms["down"][1] == pytest.approx(2 / 6)


@pytest.mark.parametrize("name", ["wiring_garbled_width.spice", "wiring_garbled_resistor.spice",
                                  "wiring_garbled_terminals.spice", "wiring_garbled_text.spice"])
def test_garbled_line_fails(name):
    print(f"\ncheck: {name} holds a line that cannot be parsed, and reading it fails")
    with pytest.raises(NetlistError, match="cannot parse") as error:
        read_netlist(CASES / name)
    print(f"  {error.value}")


def test_missing_file_fails():
    print("\ncheck: a netlist that does not exist fails")
    with pytest.raises(NetlistError, match="no such file") as error:
        read_netlist(CASES / "wiring_missing.spice")
    print(f"  {error.value}")


@pytest.mark.parametrize("name", ["wiring_empty.spice", "wiring_wires_only.spice"])
def test_netlist_without_device_fails(name):
    print(f"\ncheck: {name} holds no device, and reading it fails")
    with pytest.raises(NetlistError, match="no device") as error:
        read_netlist(CASES / name)
    print(f"  {error.value}")


def test_ports_joined_by_a_wire_fail():
    print("\ncheck: a wire resistor between two ports leaves no one net name, and the sum fails")
    with pytest.raises(NetlistError, match="join the ports VDD and VVDD") as error:
        gate_widths(read_netlist(CASES / "wiring_ports_joined.spice"))
    print(f"  {error.value}")


def test_built_schematic_widths(leg_array_views):
    print("\ncheck: the built schematic of rg_leg_array_k4 has 1, 2, 4, 8 and 64 um on G0..G3 and GB")
    widths = widths_of(leg_array_views["spice"])
    assert {net: widths.get(net) for net in WEIGHT_WIDTHS_UM} == WEIGHT_WIDTHS_UM
