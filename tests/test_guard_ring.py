"""Guard ring views"""

import os
import shutil

import klayout.db as db

from rhogate import kit
from rhogate.primitives.rg_guard_ring import INNER
from reading import device_free_problems, show, open_gds, region, top_cell, top_cell_named

CELL = "rg_guard_ring"


def ring_problem(name, ring, held, held_name):
    """Problems with a ring region: one polygon with one hole that holds the held region."""
    polygons = list(ring.each())
    if len(polygons) != 1:
        return [f"{name} forms {len(polygons)} polygons, expected one ring"]
    if polygons[0].holes() != 1:
        return [f"{name} has {polygons[0].holes()} holes, expected one (ring not closed)"]
    hole = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
    if not (held - hole).is_empty():
        return [f"{name} hole does not hold the {held_name}"]
    return []


def taps(layout, cell):
    """n-tap Activ (not under pSD, inside NWell) and p-tap Activ (under pSD, outside NWell)."""
    activ = region(layout, cell, "Activ.drawing")
    implant = region(layout, cell, "pSD.drawing")
    well = region(layout, cell, "NWell.drawing")
    return (activ - implant).inside(well), (activ & implant).outside(well), well


def top_cell_problems(gds_path):
    return top_cell_named(gds_path, CELL)


def label_problems(gds_path):
    """VDD on the n-tap ring metal and VSS on the p-tap ring metal, as Metal1.text."""
    layout, cell, problems = top_cell(gds_path)
    if cell is None:
        return problems
    # collect the texts by name
    texts = {}
    for shape in cell.shapes(layout.layer(*kit.layer("Metal1.text"))).each():
        if shape.is_text():
            texts.setdefault(shape.text_string, []).append(shape.text_pos)

    # find each label on its ring metal
    n_tap, p_tap, _ = taps(layout, cell)
    metal = region(layout, cell, "Metal1.drawing")
    rings = {"VDD": metal.interacting(n_tap), "VSS": metal.interacting(p_tap)}
    for name, ring in rings.items():
        if len(texts.get(name, [])) != 1:
            problems.append(f"{len(texts.get(name, []))} {name} labels on Metal1.text, expected one")
            continue
        spot = texts[name][0]
        if not ring.interacting(db.Region(db.Box(spot, spot).enlarged(1, 1))).count():
            problems.append(f"{name} label at {spot} is not on its ring metal")
    return problems


def n_tap_problems(gds_path):
    """n-tap Activ and its Metal1 each close around the inner area."""
    layout, cell, problems = top_cell(gds_path)
    if cell is None:
        return problems
    n_tap, _, _ = taps(layout, cell)
    inner = db.Region(INNER.to_itype(layout.dbu))
    problems += ring_problem("n-tap Activ", n_tap, inner, "inner area")

    # strap: the Metal1 on the n-tap contacts
    contacts = region(layout, cell, "Cont.drawing").inside(n_tap)
    if contacts.is_empty():
        problems.append("n-tap ring has no contacts")
    metal = region(layout, cell, "Metal1.drawing").interacting(contacts)
    problems += ring_problem("n-tap Metal1", metal, inner, "inner area")
    return problems


def p_tap_problems(gds_path):
    """p-tap Activ and its Metal1 each close around the n-well."""
    layout, cell, problems = top_cell(gds_path)
    if cell is None:
        return problems
    _, p_tap, well = taps(layout, cell)
    problems += ring_problem("p-tap Activ", p_tap, well, "n-well")

    # strap: the Metal1 on the p-tap contacts
    contacts = region(layout, cell, "Cont.drawing").inside(p_tap)
    if contacts.is_empty():
        problems.append("p-tap ring has no contacts")
    metal = region(layout, cell, "Metal1.drawing").interacting(contacts)
    problems += ring_problem("p-tap Metal1", metal, well, "n-well")
    return problems


def ring_problems(gds_path):
    return n_tap_problems(gds_path) + p_tap_problems(gds_path)


def spice_problems(spice_path):
    """Subckt rg_guard_ring with ports VDD VSS and no device line."""
    return device_free_problems(spice_path, CELL, ("VDD", "VSS"))


def damaged_copy(gds_path, folder, names, cut):
    """Copy of the GDS with the shapes of the named layers erased inside the cut box (um)."""
    layout = db.Layout()
    layout.read(gds_path)
    cell = layout.top_cell()
    for name in names:
        index = layout.layer(*kit.layer(name))
        kept = db.Region(cell.shapes(index)) - db.Region(cut.to_itype(layout.dbu))
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    path = os.path.join(folder, f"{CELL}_damaged.gds")
    layout.write(path)
    return path


def ring_boxes(gds_path):
    """n-tap, NWell and p-tap bounding boxes in um."""
    layout, cell, _ = top_cell(gds_path)
    n_tap, p_tap, well = taps(layout, cell)
    return [item.bbox().to_dtype(layout.dbu) for item in (n_tap, well, p_tap)]


def test_one_top_cell(guard_ring_views):
    print(f"\ncheck: one top cell named {CELL}")
    assert show(top_cell_problems(str(guard_ring_views["gds"]))) == []


def test_labels(guard_ring_views):
    print("\ncheck: VDD and VSS labels on Metal1.text, each on its ring metal")
    assert show(label_problems(str(guard_ring_views["gds"]))) == []


def test_n_tap_ring_closed(guard_ring_views):
    print("\ncheck: n-tap Activ and Metal1 rings closed around the inner area")
    assert show(n_tap_problems(str(guard_ring_views["gds"]))) == []


def test_p_tap_ring_closed(guard_ring_views):
    print("\ncheck: p-tap Activ and Metal1 rings closed around the n-well")
    assert show(p_tap_problems(str(guard_ring_views["gds"]))) == []


def test_spice(guard_ring_views):
    print(f"\ncheck: .subckt {CELL} VDD VSS with no device")
    assert show(spice_problems(str(guard_ring_views["spice"]))) == []


def test_n_tap_side_removed_fails(guard_ring_views, tmp_path):
    print("\ncheck: n-tap ring with its right side removed is reported")
    n_tap, _, _ = ring_boxes(str(guard_ring_views["gds"]))
    # erase the right side between the corners
    cut = db.DBox(INNER.right, INNER.bottom, n_tap.right, INNER.top)
    path = damaged_copy(str(guard_ring_views["gds"]), str(tmp_path),
                        ("Activ.drawing", "Cont.drawing", "Metal1.drawing"), cut)
    problems = show(ring_problems(path))
    assert any(problem.startswith("n-tap") for problem in problems)


def test_p_tap_gap_fails(guard_ring_views, tmp_path):
    print("\ncheck: p-tap ring with a gap of one contact pitch is reported")
    contact_pitch = kit.rule("Cnt_a") + kit.rule("Cnt_b")
    _, well, p_tap = ring_boxes(str(guard_ring_views["gds"]))
    # cut one contact pitch out of the right side, halfway up
    middle = well.center().y
    cut = db.DBox(well.right, middle - contact_pitch / 2, p_tap.right, middle + contact_pitch / 2)
    path = damaged_copy(str(guard_ring_views["gds"]), str(tmp_path),
                        ("Activ.drawing", "pSD.drawing", "Cont.drawing", "Metal1.drawing"), cut)
    problems = show(ring_problems(path))
    assert any(problem.startswith("p-tap") for problem in problems)


def test_missing_gds_fails(tmp_path):
    print("\ncheck: a missing GDS is reported")
    path = str(tmp_path / f"{CELL}.gds")
    problems = show(top_cell_problems(path) + label_problems(path) + ring_problems(path))
    assert problems and all("no such file" in problem for problem in problems)


def test_garbled_gds_fails(tmp_path):
    print("\ncheck: a garbled GDS is reported")
    path = tmp_path / f"{CELL}.gds"
    path.write_text("not a stream file\n")
    problems = show(top_cell_problems(str(path)) + label_problems(str(path)) + ring_problems(str(path)))
    assert problems and all("not readable" in problem for problem in problems)


def test_spice_with_device_fails(guard_ring_views, tmp_path):
    print("\ncheck: a SPICE copy with a device line is reported")
    path = tmp_path / f"{CELL}.spice"
    shutil.copy(str(guard_ring_views["spice"]), path)
    text = path.read_text().replace(".ends", "R1 VDD VSS 1k\n.ends")
    path.write_text(text)
    assert show(spice_problems(str(path))) != []
