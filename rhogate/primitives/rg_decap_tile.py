"""Decap tile"""

from rhogate import kit
from rhogate.layout import db, index, new_layout, pcell, place_flat, port, um, write_views

CELL = "rg_decap_tile"
MODEL = "cap_cmim"
PORTS = ("TOP", "BOT")

# Tile side in um: three tiles of 67 um give at least the specification's 20 pF at typical
# between VVDD and VSS in the block, by the kit's formula and its model (docs/block.md)
SIDE = 67.0


def check_side(side):
    """Raise ValueError for a side whose MIM passes the largest area (Mim.g), is narrower
    than the MIM width (Mim.a), or lies off the grid."""
    largest_area = kit.rule("Mim_g")
    narrowest = kit.rule("Mim_a")
    grid = kit.rule("grid")

    # area first, so a side just past Mim.g is refused for its area
    area = side * side
    if area > largest_area + 1e-9:
        raise ValueError(f"tile side {side:g} um gives a MIM of {area:.2f} um2, more than "
                         f"{largest_area:g} um2 (Mim.g)")
    if side < narrowest - 1e-9:
        raise ValueError(f"tile side {side:g} um is narrower than {narrowest:g} um (Mim.a)")
    if abs(side / grid - round(side / grid)) > 1e-6:
        raise ValueError(f"tile side {side:g} um is off the {grid:g} um grid")


def draw_tile(layout, cell, side=SIDE, x=0.0, y=0.0):
    """One cmim of side x side um, flattened, with the lower left corner of its bottom
    plate at (x, y). Returns {"top": TopMetal1 top plate, "bottom": Metal5 bottom plate}
    as um boxes."""
    check_side(side)
    bottom_overlap = kit.rule("Mim_c")

    # device: the PCell draws the MIM from (0, 0) and the bottom plate Mim.c beyond it
    device = pcell(layout, "cmim", {"w": um(side), "l": um(side)})
    offset = db.DVector(x + bottom_overlap, y + bottom_overlap)
    top = device.dbbox_per_layer(index(layout, "TopMetal1.drawing")).moved(offset)
    bottom = device.dbbox_per_layer(index(layout, "Metal5.drawing")).moved(offset)
    place_flat(cell, device, offset.x, offset.y)
    return {"top": top, "bottom": bottom}


def bottom_port_area(bottom):
    """Strip of the bottom plate left of the MIM, outside the top plate: Mim.c wide."""
    bottom_overlap = kit.rule("Mim_c")
    return db.DBox(bottom.left, bottom.bottom, bottom.left + bottom_overlap, bottom.top)


def device_line(side=SIDE, top="TOP", bottom="BOT", name="XC1"):
    """Netlist line of one tile, top plate first."""
    return f"{name} {top} {bottom} {MODEL} w={um(side)} l={um(side)} m=1"


def capacitance_ff(side=SIDE):
    """Typical capacitance in fF: area and perimeter of the MIM less cmim_lwd, by
    cmim_caspec and cmim_cpspec."""
    shrink = kit.size("cmim_lwd")

    # convert F/m2 to fF/um2 and F/m to fF/um
    area_ff_per_um2 = kit.value("cmim_caspec") * 1e15 / 1e12
    perimeter_ff_per_um = kit.value("cmim_cpspec") * 1e15 / 1e6
    width = length = side - shrink
    return area_ff_per_um2 * width * length + perimeter_ff_per_um * 2 * (width + length)


def main():
    layout = new_layout()
    cell = layout.create_cell(CELL)
    plates = draw_tile(layout, cell)

    # ports: TOP on the top plate, BOT on the bottom plate beside the MIM
    port(layout, cell, "TopMetal1", "TOP", plates["top"])
    port(layout, cell, "Metal5", "BOT", bottom_port_area(plates["bottom"]))

    print(f"mim_area_um2 = {SIDE * SIDE:.2f}")
    print(f"capacitance_typical_fF = {capacitance_ff():.1f}")
    write_views(layout, cell, PORTS, [device_line()], "rhogate/primitives/rg_decap_tile.py")


if __name__ == "__main__":
    main()
