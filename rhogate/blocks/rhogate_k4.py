"""Randomized PMOS header, k = 4"""

from rhogate import kit
from rhogate.layout import box, db, index, new_layout, port, snap_up, write_views
from rhogate.primitives import rg_leg_array_k4 as array
from rhogate.primitives import rg_decap_tile as tile
from rhogate.primitives.rg_guard_ring import tap_width
from rhogate.primitives.rg_rail_strap import draw_strap

CELL = "rhogate_k4"
PORTS = array.PORTS
TILES = 3
TILE_SIDE = tile.SIDE

# The specification's decap between VVDD and VSS, at typical
DECAP_MIN_FF = 20000.0


def check_decap(tiles=TILES, side=TILE_SIDE):
    """Raise ValueError when the tiles give less than the specification's decap at typical,
    by the kit's closed form (cmim_caspec, cmim_cpspec, less cmim_lwd)."""
    total = tiles * tile.capacitance_ff(side)
    if total < DECAP_MIN_FF:
        raise ValueError(f"{tiles} tiles of {side:g} um give {total / 1000:.4f} pF at typical, "
                         f"less than {DECAP_MIN_FF / 1000:g} pF")
    return total


def place_array(layout, top, width, length):
    """Leg array flattened one level, so its pin labels sit in the block's top cell;
    its VSS pin moves to the block's VSS strap."""
    cell, placement = array.draw_array(layout, width, length)
    instance = top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    instance.flatten(1)
    for name in ("Metal1.pin", "Metal1.text"):
        shapes = top.shapes(index(layout, name))
        doomed = [shape for shape in shapes.each()
                  if name.endswith(".pin") or (shape.is_text() and shape.text.string == "VSS")]
        for shape in doomed:
            shapes.erase(shape)
    return placement


def layer_box(layout, cell, name):
    return cell.dbbox_per_layer(index(layout, name))


def draw_block(layout, width=array.UNIT_WIDTH, length=array.UNIT_LENGTH):
    """The block with unit fingers width by length in um; the drawn product uses the
    unit leg's own size."""
    check_decap()
    top = layout.create_cell(CELL)
    placement = place_array(layout, top, width, length)
    wide_space = kit.rule("Mn_e")

    # outlines the supplies leave from
    vvdd_spine = [polygon.bbox().to_dtype(layout.dbu) for polygon in
                  db.Region(top.begin_shapes_rec(index(layout, "TopMetal1.drawing"))).merged().each()]
    vvdd_spine = max(vvdd_spine, key=lambda shape: shape.right)
    p_tap = [polygon.bbox().to_dtype(layout.dbu) for polygon in
             (db.Region(top.begin_shapes_rec(index(layout, "Activ.drawing")))
              & db.Region(top.begin_shapes_rec(index(layout, "pSD.drawing")))
              - db.Region(top.begin_shapes_rec(index(layout, "NWell.drawing")))).merged().each()]
    ring = max(p_tap, key=lambda shape: shape.area())
    lowest_metal = min(layer_box(layout, top, name).bottom
                       for name in ("Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing"))

    # decap tiles in a row beside the VVDD spine, bottom plates abutting and kept the
    # wide-metal space (M5.f) off the spine; TopMetal1 joins the spine to the top plates
    tile_cell = layout.create_cell(tile.CELL)
    plates_drawn = tile.draw_tile(layout, tile_cell, TILE_SIDE)
    top_plate, bottom_plate = plates_drawn["top"], plates_drawn["bottom"]
    strap_height = snap_up(2 * kit.rule("TM1_a"))
    strap_top = min(lowest_metal - wide_space, ring.bottom - kit.rule("M1_b"))
    strap_bottom = strap_top - strap_height
    first_x = vvdd_spine.right + kit.rule("Mn_f") - bottom_plate.left
    origin_y = strap_bottom - bottom_plate.bottom
    plates = []
    for number in range(TILES):
        x = first_x + number * bottom_plate.width()
        top.insert(db.DCellInstArray(tile_cell.cell_index(), db.DTrans(x, origin_y)))
        plates.append((top_plate.moved(x, origin_y), bottom_plate.moved(x, origin_y)))

    # VVDD: TopMetal1 from the spine to the first top plate, over the height they share, and
    # one plate across every top plate at their full height, so no TopMetal1 notch (TM1.b)
    # is left between neighbouring plates where they pass the spine's ends
    bridge_bottom = max(vvdd_spine.bottom, plates[0][0].bottom)
    bridge_top = min(vvdd_spine.top, plates[0][0].top)
    box(layout, top, "TopMetal1.drawing", vvdd_spine.left, bridge_bottom, plates[0][0].left, bridge_top)
    box(layout, top, "TopMetal1.drawing", plates[0][0].left, plates[0][0].bottom, plates[-1][0].right,
        plates[0][0].top)

    # VSS: strap under the array from the p-tap ring into the bottom plates
    strap = db.DBox(ring.left, strap_bottom, plates[0][1].left - wide_space, strap_top)
    draw_strap(layout, top, strap, "Metal1", "Metal5")
    box(layout, top, "Metal5.drawing", strap.right - wide_space, strap.bottom, plates[0][1].left + wide_space, strap.top)
    # tie the strap up into the p-tap ring's lower side at both corners and the middle
    tie_width = snap_up(2 * kit.rule("TM1_a"))
    for x in (ring.left, ring.center().x - tie_width / 2, ring.right - tie_width):
        box(layout, top, "Metal1.drawing", x, strap.top - wide_space, x + tie_width, ring.bottom + tap_width() / 2)

    port(layout, top, "Metal5", "VSS", db.DBox(strap.left, strap.bottom, strap.left + tie_width, strap.top))

    # origin at the lower left corner, as the LEF places it
    corner = top.dbbox()
    top.transform(db.DTrans(-corner.left, -corner.bottom))
    return top, placement


def netlist_lines(placement, width=array.UNIT_WIDTH, length=array.UNIT_LENGTH, diffusions=array.DIFFUSIONS,
                  gates=array.GATES):
    """The array's lines, with the arguments of array.netlist_lines, and the decap tiles."""
    lines = array.netlist_lines(placement, width, length, diffusions, gates)
    for number in range(TILES):
        lines.append(tile.device_line(TILE_SIDE, "VVDD", "VSS", f"XC{number}"))
    return lines


def main():
    layout = new_layout()
    top, placement = draw_block(layout)
    write_views(layout, top, PORTS, netlist_lines(placement), "rhogate/blocks/rhogate_k4.py")


if __name__ == "__main__":
    main()
