"""Common-centroid leg array, k = 4"""

from rhogate import kit
from rhogate.layout import db, index, new_layout, port, snap_up, strip_annotations, write_gds, write_spice
from rhogate.placement import EDGE, FILLER, leg_map, map_problems, weight_names
from rhogate.primitives.rg_guard_ring import draw_ring
from rhogate.primitives.rg_pmos_unit import (DUMMY_DIFFUSIONS, DUMMY_GATES, device_lines, draw_leg)

CELL = "rg_leg_array_k4"
BITS = 4
LEG_CELL = "rg_leg"
EDGE_CELL = "rg_edge_dummy"
PORTS = ("VDD", "VVDD", "VSS") + tuple(weight_names(BITS))

# Layers whose drawn extent sets the site pitch, each with its own space rule
PITCH_RULES = (("Activ.drawing", "Act_b"), ("GatPoly.drawing", "Gat_b"),
               ("Cont.drawing", "Cnt_b"), ("Metal1.drawing", "M1_b"))


def draw_site_cells(layout):
    """Leg (for weights and fillers) and edge dummy, both without a well tie."""
    leg = layout.create_cell(LEG_CELL)
    draw_leg(layout, leg)
    strip_annotations(layout, leg)

    dummy = layout.create_cell(EDGE_CELL)
    draw_leg(layout, dummy, DUMMY_DIFFUSIONS, DUMMY_GATES)
    strip_annotations(layout, dummy)
    return leg, dummy


def site_pitch(layout, cells):
    """Smallest pitch in x and y at which neighbouring sites keep every space rule."""
    pitch_x = pitch_y = 0.0
    for name, space in PITCH_RULES:
        for cell in cells:
            extent = cell.dbbox_per_layer(index(layout, name))
            pitch_x = max(pitch_x, extent.width() + kit.rule(space))
            pitch_y = max(pitch_y, extent.height() + kit.rule(space))
    return snap_up(pitch_x), snap_up(pitch_y)


def place_sites(layout, top, placement, leg, dummy):
    pitch_x, pitch_y = site_pitch(layout, (leg, dummy))
    for (column, row), name in sorted(placement.items()):
        cell = dummy if name == EDGE else leg
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(column * pitch_x, row * pitch_y)))
    return pitch_x, pitch_y


def draw_array(layout):
    top = layout.create_cell(CELL)
    placement = leg_map(BITS)
    problems = map_problems(placement, BITS)
    if problems:
        raise RuntimeError("site map: " + "; ".join(problems))
    leg, dummy = draw_site_cells(layout)
    place_sites(layout, top, placement, leg, dummy)

    # guard ring around every site, the edge dummies included
    rings = draw_ring(layout, top, top.dbbox())
    port(layout, top, "Metal1", "VDD", rings["VDD"]["bottom"])
    port(layout, top, "Metal1", "VSS", rings["VSS"]["bottom"])
    return top, placement


def site_name(column, row):
    return f"c{column + 5}r{row + 5}"


def netlist_lines(placement):
    """Three fingers a site: legs on their weight's gate, fillers and edge dummies tied off."""
    lines = []
    for (column, row), name in sorted(placement.items()):
        prefix = f"XM{site_name(column, row)}_"
        if name == EDGE:
            lines += device_lines(prefix, DUMMY_DIFFUSIONS, DUMMY_GATES)
        elif name == FILLER:
            lines += device_lines(prefix, rename={"G": "VDD"})
        else:
            lines += device_lines(prefix, rename={"G": name})
    return lines


def main():
    layout = new_layout()
    top, placement = draw_array(layout)
    print("wrote", write_gds(layout, top))
    print("wrote", write_spice(CELL, PORTS, netlist_lines(placement), "rhogate/primitives/rg_leg_array_k4.py"))


if __name__ == "__main__":
    main()
