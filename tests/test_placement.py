"""Placement map tests"""

from collections import Counter

import pytest

from rhogate.placement import EDGE, FILLER, centroid, grid_size, leg_map, map_problems, weight_names

BITS = range(2, 7)


@pytest.mark.parametrize("bits", BITS)
def test_unit_counts(bits):
    print(f"\ncheck: k = {bits}, every weight holds its units, fillers take the spare sites")
    placement = leg_map(bits)
    held = Counter(placement.values())
    side = grid_size(bits)
    for name, units in weight_names(bits).items():
        assert held[name] == units, f"{name}: {held[name]} units"
    assert held[FILLER] == side * side - (2 ** (bits + 2) + 2 ** bits - 1)
    assert held[EDGE] == 4 * (side + 1)


def test_k4_grid():
    print("\ncheck: k = 4 is a 9 x 9 grid of 79 units and 2 fillers in an 11 x 11 ring")
    placement = leg_map(4)
    assert grid_size(4) == 9
    held = Counter(placement.values())
    assert sum(weight_names(4).values()) == 79
    assert held[FILLER] == 2
    assert len(placement) == 11 * 11
    assert placement[(0, 0)] == "G0"
    assert {site for site, name in placement.items() if name == "G1"} == {(-1, 0), (1, 0)}


@pytest.mark.parametrize("bits", BITS)
def test_exact_centroid(bits):
    print(f"\ncheck: k = {bits}, every weight and the bias centred exactly")
    placement = leg_map(bits)
    for name in weight_names(bits):
        assert centroid(placement, name) == (0.0, 0.0), name


@pytest.mark.parametrize("bits", BITS)
def test_point_symmetry(bits):
    print(f"\ncheck: k = {bits}, every site and its mirror through the centre hold the same leg")
    placement = leg_map(bits)
    for (column, row), name in placement.items():
        assert placement[(-column, -row)] == name, (column, row)


@pytest.mark.parametrize("bits", BITS)
def test_map_problems_clean(bits):
    print(f"\ncheck: k = {bits}, the map check finds nothing")
    assert map_problems(leg_map(bits), bits) == []


def swapped(placement, first, second):
    copy = dict(placement)
    copy[first], copy[second] = placement[second], placement[first]
    return copy


def test_unit_moved_off_symmetric_fails():
    print("\ncheck: one G3 unit moved off its symmetric site is reported")
    placement = leg_map(4)
    site = next(site for site, name in sorted(placement.items()) if name == "G3")
    steps = [(0, 1), (1, 0), (0, -1), (-1, 0)]
    neighbour = next((site[0] + column, site[1] + row) for column, row in steps
                     if placement.get((site[0] + column, site[1] + row)) == "GB")
    problems = map_problems(swapped(placement, site, neighbour), 4)
    print("   found:", problems)
    assert any("centroid" in problem for problem in problems)
    assert any("mirror" in problem for problem in problems)


def test_symmetric_but_off_centre_weight_fails():
    print("\ncheck: the LSB moved off the centre is reported, in both orders")
    placement = leg_map(4)
    for first, second in [((0, 0), (1, 0)), ((1, 0), (0, 0))]:
        problems = map_problems(swapped(placement, first, second), 4)
        print("   found:", problems)
        assert any("centre site" in problem for problem in problems)


def test_missing_edge_site_fails():
    print("\ncheck: an edge-dummy site left empty is reported")
    placement = leg_map(4)
    del placement[(5, 0)]
    problems = map_problems(placement, 4)
    assert any("edge-dummy" in problem for problem in problems)


def test_extra_and_short_maps_fail():
    print("\ncheck: a map with a grid site missing or a site beyond the ring is reported")
    short = leg_map(4)
    del short[(4, 4)]
    assert any("grid sites" in problem for problem in map_problems(short, 4))
    extra = leg_map(4)
    extra[(7, 0)] = EDGE
    assert any("beyond" in problem for problem in map_problems(extra, 4))
