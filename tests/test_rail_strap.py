"""Rail strap views"""

import os
import shutil

import klayout.db as db
import pytest

from rhogate import kit
from reading import edited_copy, show, device_free_problems, region, top_cell, top_cell_named
from rhogate.layout import new_layout
from rhogate.primitives.rg_rail_strap import AREA, draw_strap, stack_areas

CELL = "rg_rail_strap"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# Rule names of each via level; TopVia1 has no endcap and no array rule
VIA_RULES = {
    "Via1": {"below": "Metal1", "above": "Metal2", "size": "V1_a", "space": "V1_b",
             "array_space": "V1_b1", "array_count": "V1_b1_nr",
             "enclosure_below": "V1_c", "endcap_below": "V1_c1",
             "enclosure_above": "Mn_c", "endcap_above": "Mn_c1"},
    "Via2": {"below": "Metal2", "above": "Metal3", "size": "Vn_a", "space": "Vn_b",
             "array_space": "Vn_b1", "array_count": "Vn_b1_nr",
             "enclosure_below": "Vn_c", "endcap_below": "Vn_c1",
             "enclosure_above": "Mn_c", "endcap_above": "Mn_c1"},
    "Via3": {"below": "Metal3", "above": "Metal4", "size": "Vn_a", "space": "Vn_b",
             "array_space": "Vn_b1", "array_count": "Vn_b1_nr",
             "enclosure_below": "Vn_c", "endcap_below": "Vn_c1",
             "enclosure_above": "Mn_c", "endcap_above": "Mn_c1"},
    "Via4": {"below": "Metal4", "above": "Metal5", "size": "Vn_a", "space": "Vn_b",
             "array_space": "Vn_b1", "array_count": "Vn_b1_nr",
             "enclosure_below": "Vn_c", "endcap_below": "Vn_c1",
             "enclosure_above": "Mn_c", "endcap_above": "Mn_c1"},
    "TopVia1": {"below": "Metal5", "above": "TopMetal1", "size": "TV1_a", "space": "TV1_b",
                "enclosure_below": "TV1_c", "enclosure_above": "TV1_d"},
}


def drawn_vias(layout, cell, via):
    """Vias as drawn, one polygon a shape, so that touching vias stay two polygons."""
    vias = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(f"{via}.drawing"))))
    vias.merged_semantics = False
    return vias


def dbu(layout, name):
    """A rule value in database units."""
    return int(round(kit.rule(name) / layout.dbu))


def top_cell_problems(gds_path):
    return top_cell_named(gds_path, CELL)


def label_problems(gds_path):
    """One label A on TopMetal1.text, inside a TopMetal1.pin box, on TopMetal1."""
    layout, cell, problems = top_cell(gds_path)
    if cell is None:
        return problems
    texts = [shape for shape in cell.shapes(layout.layer(*kit.layer("TopMetal1.text"))).each()
             if shape.is_text()]
    names = [text.text_string for text in texts]
    if names != ["A"]:
        return problems + [f"labels on TopMetal1.text are {names}, expected ['A']"]

    # find the label spot on the pin box and on the metal
    spot = db.Region(db.Box(texts[0].text_pos, texts[0].text_pos).enlarged(1, 1))
    where = f"label A at {texts[0].text_dpos} um"
    if not region(layout, cell, "TopMetal1.pin").interacting(spot).count():
        problems.append(f"{where} is not inside a TopMetal1.pin box")
    if not region(layout, cell, "TopMetal1.drawing").interacting(spot).count():
        problems.append(f"{where} is not on TopMetal1")
    return problems


def metal_problems(gds_path):
    """Every metal from Metal1 to TopMetal1 one polygon that covers the strap area."""
    layout, cell, problems = top_cell(gds_path)
    if cell is None:
        return problems
    area = db.Region(AREA.to_itype(layout.dbu))
    for metal in METALS:
        shapes = region(layout, cell, f"{metal}.drawing")
        print(f"  {metal}: {shapes.count()} polygon(s), bbox {shapes.bbox().to_dtype(layout.dbu)} um")
        if shapes.count() != 1:
            problems.append(f"{metal} forms {shapes.count()} polygons, expected one")
        if not (area - shapes).is_empty():
            problems.append(f"{metal} does not cover the strap area {AREA} um")
    return problems


def array_size(vias):
    """Columns and rows of a via array, from the distinct left and bottom edges."""
    boxes = [polygon.bbox() for polygon in vias.each()]
    return len({item.left for item in boxes}), len({item.bottom for item in boxes})


def via_count_problems(gds_path):
    """Vias on every via level."""
    layout, cell, problems = top_cell(gds_path)
    if cell is None:
        return problems
    for via in VIA_RULES:
        vias = drawn_vias(layout, cell, via)
        columns, rows = array_size(vias)
        print(f"  {via}: {vias.count()} vias, {columns} columns x {rows} rows")
        if vias.is_empty():
            problems.append(f"{via} holds no vias")
    return problems


def via_size_problems(gds_path):
    """Every via a square of the level's size (V1.a, Vn.a, TV1.a)."""
    layout, cell, problems = top_cell(gds_path)
    if cell is None:
        return problems
    for via, rules in VIA_RULES.items():
        size = dbu(layout, rules["size"])
        print(f"  {via}: every via {kit.rule(rules['size']):g} um square ({rules['size']})")
        for polygon in drawn_vias(layout, cell, via).each():
            found = polygon.bbox()
            if not polygon.is_box() or found.width() != size or found.height() != size:
                problems.append(f"{via} at {found.to_dtype(layout.dbu)} um is not a "
                                f"{kit.rule(rules['size']):g} um square ({rules['size']})")
    return problems


def enclosure_problems(gds_path):
    """Every via inside the metal below and above, by the enclosure on every side and by
    the endcap on two opposite sides."""
    layout, cell, problems = top_cell(gds_path)
    if cell is None:
        return problems
    for via, rules in VIA_RULES.items():
        vias = drawn_vias(layout, cell, via)
        for side in ("below", "above"):
            metal_name = rules[side]
            metal = region(layout, cell, f"{metal_name}.drawing")
            enclosure_rule = rules[f"enclosure_{side}"]
            endcap_rule = rules.get(f"endcap_{side}")
            print(f"  {via} in {metal_name}: enclosure {kit.rule(enclosure_rule):g} um "
                  f"({enclosure_rule})"
                  + (f", endcap {kit.rule(endcap_rule):g} um ({endcap_rule})" if endcap_rule else ""))

            # every via inside the metal, by the enclosure on every side
            outside = vias.not_inside(metal)
            if not outside.is_empty():
                problems.append(f"{outside.count()} {via} not inside {metal_name}")
            short = vias.inside(metal).enclosed_check(metal, dbu(layout, enclosure_rule))
            if not short.is_empty():
                problems.append(f"{short.count()} {via} edges enclosed by {metal_name} by less than "
                                f"{kit.rule(enclosure_rule):g} um ({enclosure_rule})")
            if endcap_rule is None:
                continue

            # endcap on two opposite sides: the via grown by it one way stays in the metal
            endcap = dbu(layout, endcap_rule)
            for polygon in vias.inside(metal).each():
                found = polygon.bbox()
                across = db.Region(found.enlarged(endcap, 0)) - metal
                along = db.Region(found.enlarged(0, endcap)) - metal
                if not across.is_empty() and not along.is_empty():
                    problems.append(f"{via} at {found.to_dtype(layout.dbu)} um has no "
                                    f"{kit.rule(endcap_rule):g} um endcap ({endcap_rule}) "
                                    f"in {metal_name} on two opposite sides")
    return problems


def spacing_problems(gds_path):
    """Via space at least V1.b, Vn.b, TV1.b; at least V1.b1, Vn.b1 when the array has more
    than V1_b1_nr, Vn_b1_nr rows and columns."""
    layout, cell, problems = top_cell(gds_path)
    if cell is None:
        return problems
    for via, rules in VIA_RULES.items():
        vias = drawn_vias(layout, cell, via)
        columns, rows = array_size(vias)
        space_rule = rules["space"]
        if "array_count" in rules and min(columns, rows) > kit.rule(rules["array_count"]):
            space_rule = rules["array_space"]
        print(f"  {via}: {columns} columns x {rows} rows, space at least "
              f"{kit.rule(space_rule):g} um ({space_rule})")
        close = vias.space_check(dbu(layout, space_rule))
        if not close.is_empty():
            first = next(iter(close.each())).to_dtype(layout.dbu)
            problems.append(f"{close.count()} {via} pairs closer than {kit.rule(space_rule):g} um "
                            f"({space_rule}), first at {first}")
    return problems


def layout_problems(gds_path):
    return (top_cell_problems(gds_path) + label_problems(gds_path) + metal_problems(gds_path)
            + via_count_problems(gds_path) + via_size_problems(gds_path)
            + enclosure_problems(gds_path) + spacing_problems(gds_path))


def spice_problems(spice_path):
    """Subckt rg_rail_strap with port A and no device line."""
    return device_free_problems(spice_path, CELL, ("A",))

def test_one_top_cell(rail_strap_views):
    print(f"\ncheck: one top cell named {CELL}")
    assert show(top_cell_problems(str(rail_strap_views["gds"]))) == []


def test_label(rail_strap_views):
    print("\ncheck: label A on TopMetal1.text inside a TopMetal1.pin box, on TopMetal1")
    assert show(label_problems(str(rail_strap_views["gds"]))) == []


def test_metals_cover_area(rail_strap_views):
    print(f"\ncheck: Metal1 to TopMetal1 each one polygon covering {AREA} um")
    assert show(metal_problems(str(rail_strap_views["gds"]))) == []


def test_every_via_level_holds_vias(rail_strap_views):
    print("\ncheck: Via1, Via2, Via3, Via4 and TopVia1 each hold vias")
    assert show(via_count_problems(str(rail_strap_views["gds"]))) == []


def test_via_size(rail_strap_views):
    print("\ncheck: every via of its level's size")
    assert show(via_size_problems(str(rail_strap_views["gds"]))) == []


def test_via_enclosure(rail_strap_views):
    print("\ncheck: every via enclosed by the metal below and above by its rules")
    assert show(enclosure_problems(str(rail_strap_views["gds"]))) == []


def test_via_spacing(rail_strap_views):
    print("\ncheck: via space at least its rule (Region space check, euclidean)")
    assert show(spacing_problems(str(rail_strap_views["gds"]))) == []


def test_spice(rail_strap_views):
    print(f"\ncheck: .subckt {CELL} A with no device")
    assert show(spice_problems(str(rail_strap_views["spice"]))) == []


def test_via_level_removed_fails(rail_strap_views, tmp_path):
    print("\ncheck: a copy with every Via3 removed is reported")

    # clear the Via3 layer
    def remove(layout, cell):
        cell.shapes(layout.layer(*kit.layer("Via3.drawing"))).clear()

    path = edited_copy(str(rail_strap_views["gds"]), str(tmp_path), remove, CELL)
    problems = show(via_count_problems(path))
    assert "Via3 holds no vias" in problems


def test_via_touching_neighbour_fails(rail_strap_views, tmp_path):
    print("\ncheck: a copy with one Via1 moved to touch its right neighbour is reported")

    # move the lower left Via1 right until it touches the next via in its row
    def move(layout, cell):
        shapes = cell.shapes(layout.layer(*kit.layer("Via1.drawing")))
        vias = sorted(shapes.each(), key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
        moved = vias[0].bbox()
        neighbour = min((shape.bbox() for shape in vias
                         if shape.bbox().bottom == moved.bottom and shape.bbox().left > moved.left),
                        key=lambda found: found.left)
        step = neighbour.left - moved.right
        print(f"  moved Via1 at {moved.to_dtype(layout.dbu)} um right by {step * layout.dbu:g} um")
        vias[0].transform(db.Trans(step, 0))

    path = edited_copy(str(rail_strap_views["gds"]), str(tmp_path), move, CELL)
    problems = show(spacing_problems(path))
    assert any("Via1 pairs closer" in problem for problem in problems)


def test_missing_gds_fails(tmp_path):
    print("\ncheck: a missing GDS is reported")
    path = str(tmp_path / f"{CELL}.gds")
    problems = show(layout_problems(path))
    assert problems and all("no such file" in problem for problem in problems)


def test_garbled_gds_fails(tmp_path):
    print("\ncheck: a garbled GDS is reported")
    path = tmp_path / f"{CELL}.gds"
    path.write_text("not a stream file\n")
    problems = show(layout_problems(str(path)))
    assert problems and all("not readable" in problem for problem in problems)


def test_spice_with_device_fails(rail_strap_views, tmp_path):
    print("\ncheck: a SPICE copy with a device line is reported")
    path = tmp_path / f"{CELL}.spice"
    shutil.copy(rail_strap_views["spice"], path)
    path.write_text(path.read_text().replace(".ends", "R1 A 0 1k\n.ends"))
    assert show(spice_problems(str(path))) != []


# Via stacks at a pitch: metals continuous, one via array a stack

def test_stack_areas_split_along_the_long_side():
    print("\ncheck: stacks at a pitch cover the strap end to end, a gap apart")
    gap = kit.rule("V1_b1")
    for area in (db.DBox(0, 0, 20.0, 0.7), db.DBox(0, 0, 0.7, 20.0)):
        pieces = stack_areas(area, 2.04, gap)
        along_x = area.width() > area.height()
        starts = [piece.left if along_x else piece.bottom for piece in pieces]
        ends = [piece.right if along_x else piece.top for piece in pieces]
        print(f"   {len(pieces)} stacks along {'x' if along_x else 'y'}")
        assert len(pieces) == 10
        assert starts[0] == 0 and ends[-1] == 20.0
        for end, start in zip(ends, starts[1:]):
            assert start - end >= gap - 1e-9
        for piece in pieces:
            assert (piece.height() if along_x else piece.width()) == 0.7


def test_stack_areas_whole_area_without_pitch():
    print("\ncheck: no stack pitch gives one array over the whole area")
    area = db.DBox(0, 0, 20.0, 0.7)
    assert stack_areas(area, None, 0.29) == [area]


def test_stack_pitch_within_gap_fails():
    print("\ncheck: a stack pitch no longer than the gap is refused, in both orders of size")
    area = db.DBox(0, 0, 20.0, 0.7)
    with pytest.raises(ValueError):
        stack_areas(area, 0.29, 0.29)
    with pytest.raises(ValueError):
        stack_areas(area, 0.2, 0.29)
    assert len(stack_areas(area, 0.3, 0.29)) > 1


def test_stacked_strap_keeps_via_rules(tmp_path):
    print("\ncheck: a Metal1 to TopMetal1 strap with a stack every 5 um keeps every via rule")
    layout = new_layout()
    cell = layout.create_cell(CELL)
    strap = draw_strap(layout, cell, db.DBox(0, 0, 20.0, 2.0), stack_pitch=5.0)
    path = tmp_path / "stacked.gds"
    layout.write(str(path))
    problems = metal_problems(str(path)) + enclosure_problems(str(path)) + spacing_problems(str(path))
    print("   vias:", strap["vias"])
    assert problems == []
    assert all(count > 0 for count in strap["vias"].values())


def test_stack_too_short_for_a_via_fails():
    print("\ncheck: a stack pitch that leaves no room for one via is refused")
    layout = new_layout()
    cell = layout.create_cell(CELL)
    with pytest.raises(ValueError):
        draw_strap(layout, cell, db.DBox(0, 0, 20.0, 0.7), "Metal1", "Metal2", stack_pitch=0.4)
