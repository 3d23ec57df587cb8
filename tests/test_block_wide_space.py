"""The block's Metal1 against the kit's rule M1.e: beside a Metal1 line wider than M1_e_w (0.3 um),
over a parallel run longer than M1_e_cr (1.0 um), the space is at least M1_e (0.22 um), between
two shapes or across a notch of one.

The kit's KLayout deck draws M1.e as a separation between Metal1 and its wide part, which marks a
space between two polygons and not a notch inside one: its metal1 table, run on 2026-12-24 on a
20 um x 3.28 um line with a 0.26 um line 0.20 um above it, gave one M1.e marker with the two
apart and none with a Metal1 tie joining them. The VSS strap and the array's p-tap ring are one
polygon through the strap's ties, so this test holds their space."""

import pytest

from conftest import make
from reading import region, top_cell, top_cell_named
from rhogate import kit
from rhogate.layout import db

CELL = "rhogate_k4"


def wide_space_markers(layout, cell):
    """M1.e markers of a cell's Metal1, between polygons and across notches, as edge pairs in um."""
    metal = region(layout, cell, "Metal1.drawing")
    if metal.is_empty():
        raise ValueError(f"{cell.name} has no Metal1")
    dbu = layout.dbu
    half = round(kit.rule("M1_e_w") / 2 / dbu)
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(round(kit.rule("M1_e") / dbu), False, db.Region.Projection, None,
                              round(kit.rule("M1_e_cr") / dbu) + 1, None)

    def beside_wide(pair):
        return any(not (wide_edges & db.Edges([edge])).is_empty()
                   for edge in (pair.first, pair.second))

    return [pair.to_dtype(dbu) for pair in pairs.each() if beside_wide(pair)]


def block_markers(gds_path):
    """M1.e markers of the block's GDS; a file that is missing, unreadable or of another top cell
    raises ValueError."""
    problems = top_cell_named(str(gds_path), CELL)
    if problems:
        raise ValueError("; ".join(problems))
    layout, cell, _ = top_cell(str(gds_path))
    return wide_space_markers(layout, cell)


def pair_layout(wide, space, narrow=0.26, run=20.0, tie=True, narrow_below=False):
    """A line `wide` um tall and `run` um long, a `narrow` um line `space` um above it (or below
    it), and a 0.5 um Metal1 tie joining them at the left end when `tie`."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    metal = cell.shapes(layout.layer(*kit.layer("Metal1.drawing")))
    if narrow_below:
        metal.insert(db.DBox(0, 0, run, narrow))
        metal.insert(db.DBox(0, narrow + space, run, narrow + space + wide))
    else:
        metal.insert(db.DBox(0, 0, run, wide))
        metal.insert(db.DBox(0, wide + space, run, wide + space + narrow))
    if tie:
        metal.insert(db.DBox(0, 0, 0.5, wide + space + narrow))
    return layout, cell


def test_block_keeps_wide_space():
    (gds,) = make(f"build/gds/{CELL}.gds")
    markers = block_markers(gds)
    print(f"\ncheck: {CELL}'s Metal1 keeps M1.e, {len(markers)} markers")
    assert markers == []


@pytest.mark.parametrize("tie", [True, False], ids=["notch", "apart"])
@pytest.mark.parametrize("narrow_below", [False, True], ids=["above", "below"])
def test_space_just_under_is_marked(tie, narrow_below):
    markers = wide_space_markers(*pair_layout(3.28, 0.215, tie=tie, narrow_below=narrow_below))
    assert len(markers) == 1


@pytest.mark.parametrize("tie", [True, False], ids=["notch", "apart"])
@pytest.mark.parametrize("narrow_below", [False, True], ids=["above", "below"])
def test_space_at_limit_passes(tie, narrow_below):
    assert wide_space_markers(*pair_layout(3.28, 0.22, tie=tie, narrow_below=narrow_below)) == []


def test_line_just_wider_than_the_width_is_wide():
    assert len(wide_space_markers(*pair_layout(0.31, 0.2))) == 1


def test_line_at_the_width_is_not_wide():
    assert wide_space_markers(*pair_layout(0.3, 0.2)) == []


def test_run_just_over_the_length_is_marked():
    # the tie takes 0.5 um of the run
    assert len(wide_space_markers(*pair_layout(3.28, 0.2, run=1.505))) == 1


def test_run_at_the_length_passes():
    assert wide_space_markers(*pair_layout(3.28, 0.2, run=1.5)) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        block_markers(tmp_path / "none.gds")


def test_other_top_cell_fails(tmp_path):
    layout, _ = pair_layout(3.28, 0.22)
    layout.write(str(tmp_path / "pair.gds"))
    with pytest.raises(ValueError, match="top cell is pair"):
        block_markers(tmp_path / "pair.gds")


def test_no_metal1_fails():
    layout = db.Layout()
    cell = layout.create_cell("empty")
    with pytest.raises(ValueError, match="no Metal1"):
        wide_space_markers(layout, cell)
