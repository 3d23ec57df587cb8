"""Decap tile views"""

import math
import os

import klayout.db as db
import pytest

from rhogate import kit
from rhogate.primitives.rg_decap_tile import SIDE, check_side
from reading import edited_copy, show, netlist_lines, region, texts, top_cell, top_cell_named
from unit_reading import spice_number

CELL = "rg_decap_tile"
MODEL = "cap_cmim"
PORTS = ["TOP", "BOT"]

# Port name: the metal its label and pin box sit on
PORT_METALS = {"TOP": "TopMetal1", "BOT": "Metal5"}

# Half a database unit of 1 nm, in um
TOLERANCE_UM = 0.0005


def top_cell_problems(gds_path):
    return top_cell_named(gds_path, CELL)


def label_problems(gds_path):
    """TOP on TopMetal1.text and BOT on Metal5.text, each inside its pin box and on its
    metal; BOT off the top plate."""
    layout, cell, problems = top_cell(gds_path)
    if cell is None:
        return problems
    for name, metal in PORT_METALS.items():
        labels = texts(layout, cell, f"{metal}.text")
        names = [label.text_string for label in labels]
        print(f"  labels on {metal}.text: {names}")
        if names != [name]:
            problems.append(f"labels on {metal}.text are {names}, expected ['{name}']")
            continue

        # find the label spot on the pin box and on the metal
        spot = db.Region(db.Box(labels[0].text_pos, labels[0].text_pos).enlarged(1, 1))
        where = f"label {name} at {labels[0].text_dpos} um"
        if not region(layout, cell, f"{metal}.pin").interacting(spot).count():
            problems.append(f"{where} is not inside a {metal}.pin box")
        if not region(layout, cell, f"{metal}.drawing").interacting(spot).count():
            problems.append(f"{where} is not on {metal}")
        if name == "BOT" and region(layout, cell, "TopMetal1.drawing").interacting(spot).count():
            problems.append(f"{where} is over the TopMetal1 top plate")
    return problems


def mim_problems(gds_path):
    """One MIM of SIDE x SIDE um, its area at most Mim.g."""
    layout, cell, problems = top_cell(gds_path)
    if cell is None:
        return problems
    mim = region(layout, cell, "MIM.drawing")
    if mim.count() != 1:
        return problems + [f"MIM forms {mim.count()} polygons, expected one"]
    found = mim.bbox().to_dtype(layout.dbu)
    area = mim.area() * layout.dbu ** 2
    largest_area = kit.rule("Mim_g")
    print(f"  MIM {found.width():g} x {found.height():g} um, area {area:.2f} um2, "
          f"Mim.g {largest_area:g} um2, meant {SIDE:g} x {SIDE:g} um")
    if area > largest_area:
        problems.append(f"MIM area {area:.2f} um2 is more than {largest_area:g} um2 (Mim.g)")
    if abs(found.width() - SIDE) > TOLERANCE_UM or abs(found.height() - SIDE) > TOLERANCE_UM:
        problems.append(f"MIM is {found.width():g} x {found.height():g} um, not {SIDE:g} x {SIDE:g} um")
    if mim.area() != round(SIDE / layout.dbu) ** 2:
        problems.append(f"MIM area {area:.4f} um2 is not {SIDE:g} x {SIDE:g} = {SIDE * SIDE:.4f} um2")
    return problems


def plate_problems(gds_path):
    """The TopMetal1 top plate inside the Metal5 bottom plate."""
    layout, cell, problems = top_cell(gds_path)
    if cell is None:
        return problems
    top = region(layout, cell, "TopMetal1.drawing")
    bottom = region(layout, cell, "Metal5.drawing")
    print(f"  top plate {top.bbox().to_dtype(layout.dbu)} um, bottom plate "
          f"{bottom.bbox().to_dtype(layout.dbu)} um")
    if top.is_empty() or bottom.is_empty():
        return problems + ["no TopMetal1 top plate or no Metal5 bottom plate"]
    outside = top - bottom
    if not outside.is_empty():
        problems.append(f"{outside.area() * layout.dbu ** 2:g} um2 of the top plate lie outside "
                        f"the bottom plate")
    return problems


def layout_problems(gds_path):
    return (top_cell_problems(gds_path) + label_problems(gds_path) + mim_problems(gds_path)
            + plate_problems(gds_path))


def spice_problems(spice_path):
    """Subckt rg_decap_tile TOP BOT with one line XC1 TOP BOT cap_cmim, w and l of SIDE um, m=1."""
    lines, reason = netlist_lines(spice_path)
    if lines is None:
        return [reason]

    # ports and the end
    problems = []
    if f".subckt {CELL} {' '.join(PORTS)}" not in lines:
        problems.append(f"no line '.subckt {CELL} {' '.join(PORTS)}'")
    if ".ends" not in lines:
        problems.append("no .ends line")

    # one device line: name, top plate, bottom plate, model, then parameters
    devices = [line for line in lines if not line.startswith(".")]
    print(f"  device lines: {devices}")
    if len(devices) != 1:
        return problems + [f"{len(devices)} device lines, expected one"]
    fields = devices[0].split()
    positional = [field for field in fields if "=" not in field]
    parameters = dict(field.split("=", 1) for field in fields if "=" in field)
    if positional != ["XC1", "TOP", "BOT", MODEL]:
        problems.append(f"device is {positional}, expected ['XC1', 'TOP', 'BOT', '{MODEL}'] "
                        f"(top plate first)")

    # sizes in um and the multiplier
    for key in ("w", "l"):
        value = spice_number(parameters.get(key, ""))
        if value is None or abs(value * 1e6 - SIDE) > TOLERANCE_UM:
            problems.append(f"{key}={parameters.get(key)}, expected {SIDE:g}u")
    if parameters.get("m") != "1":
        problems.append(f"m={parameters.get('m')}, expected 1")
    return problems


def edited_spice(spice_path, folder, old, new):
    """Copy of the SPICE with one text replaced."""
    with open(spice_path) as handle:
        text = handle.read()
    assert old in text, f"{old!r} not in {spice_path}"
    path = os.path.join(folder, f"{CELL}.spice")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    print(f"  copy with {old!r} replaced by {new!r}")
    return path


def test_one_top_cell(decap_tile_views):
    print(f"\ncheck: one top cell named {CELL}")
    assert show(top_cell_problems(str(decap_tile_views["gds"]))) == []


def test_labels(decap_tile_views):
    print("\ncheck: TOP on TopMetal1.text and BOT on Metal5.text, each inside its pin box, "
          "BOT off the top plate")
    assert show(label_problems(str(decap_tile_views["gds"]))) == []


def test_mim_area(decap_tile_views):
    print(f"\ncheck: MIM {SIDE:g} x {SIDE:g} um, area at most Mim.g")
    assert show(mim_problems(str(decap_tile_views["gds"]))) == []


def test_top_plate_inside_bottom_plate(decap_tile_views):
    print("\ncheck: TopMetal1 top plate inside the Metal5 bottom plate")
    assert show(plate_problems(str(decap_tile_views["gds"]))) == []


def test_spice(decap_tile_views):
    print(f"\ncheck: .subckt {CELL} TOP BOT with XC1 TOP BOT {MODEL} w={SIDE:g}u l={SIDE:g}u m=1")
    assert show(spice_problems(str(decap_tile_views["spice"]))) == []


def test_bottom_label_on_top_plate_fails(decap_tile_views, tmp_path):
    print("\ncheck: a copy with the BOT label moved onto the top plate is reported")

    # move the BOT text to the centre of the top plate
    def move(layout, cell):
        plate = region(layout, cell, "TopMetal1.drawing").bbox()
        for label in texts(layout, cell, "Metal5.text"):
            print(f"  moved BOT from {label.text_dpos} um to {plate.center().to_dtype(layout.dbu)} um")
            label.text_trans = db.Trans(plate.center().x, plate.center().y)

    path = edited_copy(str(decap_tile_views["gds"]), str(tmp_path), move, CELL)
    problems = show(label_problems(path))
    assert any("is over the TopMetal1 top plate" in problem for problem in problems)


def test_plates_swapped_fails(decap_tile_views, tmp_path):
    print("\ncheck: a netlist with the plates swapped (BOT first) is reported")
    path = edited_spice(str(decap_tile_views["spice"]), str(tmp_path), "XC1 TOP BOT", "XC1 BOT TOP")
    problems = show(spice_problems(path))
    assert any("top plate first" in problem for problem in problems)


def test_width_halved_fails(decap_tile_views, tmp_path):
    print("\ncheck: a netlist with w halved is reported")
    path = edited_spice(str(decap_tile_views["spice"]), str(tmp_path), f"w={SIDE:g}u",
                        f"w={SIDE / 2:g}u")
    problems = show(spice_problems(path))
    assert any(problem.startswith("w=") for problem in problems)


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


def test_side_past_largest_area_refused():
    largest_area = kit.rule("Mim_g")
    side = math.sqrt(largest_area + 0.01)
    print(f"\ncheck: side {side:.7f} um (MIM area {side * side:.2f} um2) is refused for Mim.g")
    with pytest.raises(ValueError, match=r"Mim\.g") as refused:
        check_side(side)
    print(f"  refused: {refused.value}")


def test_side_at_largest_area_passes():
    side = math.sqrt(kit.rule("Mim_g"))
    print(f"\ncheck: side {side:g} um (MIM area {side * side:.2f} um2) passes")
    check_side(side)


def test_side_off_grid_refused():
    side = SIDE + kit.rule("grid") / 2
    print(f"\ncheck: side {side:g} um, half a grid step past {SIDE:g} um, is refused")
    with pytest.raises(ValueError, match="grid") as refused:
        check_side(side)
    print(f"  refused: {refused.value}")
