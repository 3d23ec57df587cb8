"""Randomized PMOS header, k = 4"""

from rhogate import kit
from rhogate.layout import (box, boxes, db, index, new_layout, pcell, place_flat, port, snap_up,
                            strip_annotations, um, write_views)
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

# Antenna diodes (docs/antenna.md): the drain diffusion of an sg13_lv_nmos to VSS on every gate
# pin whose longest minimum-width Metal3 route passing the kit's antenna deck is under 1 mm
# without one (G0 63 um, G1 178 um, G2 398 um, G3 794 um; GB 7.1 mm has none)
DIODE_MODEL = "sg13_lv_nmos"
DIODE_PINS = ("G0", "G1", "G2", "G3")
DIODE_CELL = "rg_gate_diodes"

# The diode's width is the unit leg's: its drain diffusion, W x (Cnt_c + Cnt_a + Cnt_f) =
# 1 um x 0.34 um, is 0.34 um2, twice the 0.16 um2 (Ant_g) above which the kit's deck counts a
# diode. Its gate sits on VSS, whose metal (mostly the decap tiles' Metal5 bottom plates, about
# 14,500 um2 in the kit's deck) the deck holds to Ant_e (20000) times the gate area on VSS: four
# gates of the least length, 0.13 um, give 0.52 um2 and fail (ratio 27,963); 0.5 um gives 2 um2,
# a ratio near 7,300, and cuts the diode's off current from its gate driver
DIODE_WIDTH = array.UNIT_WIDTH
DIODE_LENGTH = 0.5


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


def diode_drain_area():
    """Drain diffusion of one diode in um2: its width by the PCell's contacted source and drain
    length, Cnt_c + Cnt_a + Cnt_f, as the kit's nmos PCell draws it for a width that holds a
    contact with its Activ enclosure."""
    drain_length = kit.rule("Cnt_c") + kit.rule("Cnt_a") + kit.rule("Cnt_f")
    area = DIODE_WIDTH * drain_length
    if area <= kit.rule("Ant_g"):
        raise ValueError(f"diode drain of {area:g} um2 is not above the deck's diode size Ant_g "
                         f"{kit.rule('Ant_g'):g} um2")
    return area


def draw_diode(layout, cell, x, y, tap_metal_top):
    """One sg13_lv_nmos with its Activ's lower left corner at (x, y): source on the left, drain
    on the right. Its gate goes down to a contact on the VSS finger, which takes the source strip
    down to the p-tap's Metal1 below (its top at tap_metal_top). Returns the drain's Metal1 strip."""
    contact = kit.rule("Cnt_a")
    poly_over_contact = kit.rule("Cnt_d")
    contact_to_active = kit.rule("Cnt_e")
    metal_endcap = kit.rule("M1_c1")
    metal_space = kit.rule("M1_b")

    device = pcell(layout, "nmos", {"w": um(DIODE_WIDTH), "l": um(DIODE_LENGTH), "ng": "1"})
    origin = device.dbbox_per_layer(index(layout, "Activ.drawing")).p1
    shift = db.DVector(x - origin.x, y - origin.y)
    source, drain = [strip.moved(shift) for strip in boxes(layout, device, "Metal1.drawing")]
    gate = boxes(layout, device, "GatPoly.drawing")[0].moved(shift)
    place_flat(cell, device, shift.x, shift.y)

    # gate contact a contact-to-Activ space (Cnt.e) above the p-tap and far enough below the
    # drain strip that its Metal1 keeps the Metal1 space (M1.b)
    contact_top = y - max(contact_to_active, metal_space + metal_endcap)
    contact_bottom = contact_top - contact
    middle = gate.center().x
    box(layout, cell, "Cont.drawing", middle - contact / 2, contact_bottom, middle + contact / 2, contact_top)
    box(layout, cell, "GatPoly.drawing", middle - contact / 2 - poly_over_contact, contact_bottom - poly_over_contact,
        middle + contact / 2 + poly_over_contact, contact_top + poly_over_contact)
    box(layout, cell, "GatPoly.drawing", gate.left, contact_top, gate.right, gate.bottom)

    # VSS finger: the source strip and the gate contact down to the p-tap's Metal1
    finger_bottom = tap_metal_top
    box(layout, cell, "Metal1.drawing", source.left, finger_bottom, middle + contact / 2, contact_top + metal_endcap)
    box(layout, cell, "Metal1.drawing", source.left, finger_bottom, source.right, source.bottom)
    return drain


def draw_diodes(layout, top, left, bottom, vss_strap):
    """The gate pins' diodes in a row over a p-tap at the block's lower left corner, under the gate
    buses and the VDD spine: the tap's Metal1 joins the VSS strap; each drain rises on Metal1 to a
    Metal2 level of its own, which runs to its gate bus; the bus comes down on Metal3 to that
    level. Returns the Metal3 added below each bus, by pin."""
    implant_over_tap = kit.rule("pSD_c1")
    tap_height = kit.size("ptap1_minLW")
    contact = kit.rule("Cnt_a")
    contact_to_active = kit.rule("Cnt_e")
    metal_space = kit.rule("M1_b")
    metal_endcap = kit.rule("M1_c1")
    via1 = kit.rule("V1_a")
    via2 = kit.rule("Vn_a")

    cell = layout.create_cell(DIODE_CELL)

    # p-tap from the corner to the VSS strap
    tap_left, tap_bottom = left + implant_over_tap, bottom + implant_over_tap
    tap = pcell(layout, "ptap1", {"w": um(snap_up(vss_strap.left - tap_left)), "l": um(tap_height)})
    place_flat(cell, tap, tap_left, tap_bottom)
    tap_metal = boxes(layout, cell, "Metal1.drawing")[0]
    box(layout, cell, "Metal1.drawing", tap_metal.left, tap_metal.bottom, vss_strap.left, tap_metal.top)

    # diodes: their gate contacts a contact-to-Activ space above the tap, the pitch from the
    # PCell's Activ and Metal1 extents with their spaces (Act.b, M1.b)
    gate_contact_top = tap_bottom + tap_height + contact_to_active + contact
    diode_bottom = snap_up(gate_contact_top + max(contact_to_active, metal_space + metal_endcap))
    probe = pcell(layout, "nmos", {"w": um(DIODE_WIDTH), "l": um(DIODE_LENGTH), "ng": "1"})
    active = probe.dbbox_per_layer(index(layout, "Activ.drawing"))
    metal = probe.dbbox_per_layer(index(layout, "Metal1.drawing"))
    pitch = snap_up(max(active.width() + kit.rule("Act_b"), metal.width() + metal_space))
    drains = {pin: draw_diode(layout, cell, tap_left + number * pitch, diode_bottom, tap_metal.top)
              for number, pin in enumerate(DIODE_PINS)}

    # the drawn drains against the generator's figure
    diffusion = (db.Region(cell.begin_shapes_rec(index(layout, "Activ.drawing")))
                 - db.Region(cell.begin_shapes_rec(index(layout, "GatPoly.drawing"))))
    for pin, strip in drains.items():
        found = diffusion.interacting(db.Region(strip.to_itype(layout.dbu)))
        found = [polygon for polygon in found.each() if polygon.bbox().to_dtype(layout.dbu).overlaps(strip)]
        area = sum(polygon.area() for polygon in found) * layout.dbu ** 2
        if len(found) != 1 or abs(area - diode_drain_area()) > 1e-6:
            raise RuntimeError(f"diode on {pin}: drawn drain of {area:g} um2, not {diode_drain_area():g} um2")

    strip_annotations(layout, cell)

    # Metal2 levels above the diodes, one a pin, at the gate tracks' width and pitch
    level_width = snap_up(max(kit.rule("Mn_a"), via1 + 2 * kit.rule("Mn_c")))
    level_pitch = level_width + kit.rule("Mn_b")
    riser_width = snap_up(max(kit.rule("M1_a"), via1 + 2 * kit.rule("V1_c")))
    first_level = diode_bottom + DIODE_WIDTH
    buses = bus_boxes(layout, top)
    added = {}
    for number, pin in enumerate(DIODE_PINS):
        level_bottom = first_level + number * level_pitch
        middle_y = level_bottom + level_width / 2
        drain_x = drains[pin].center().x
        bus_x = buses[pin].center().x

        # drain up on Metal1 to its Via1
        box(layout, cell, "Metal1.drawing", drain_x - riser_width / 2, drains[pin].bottom, drain_x + riser_width / 2,
            middle_y + via1 / 2 + kit.rule("V1_c1"))
        box(layout, cell, "Via1.drawing", drain_x - via1 / 2, middle_y - via1 / 2, drain_x + via1 / 2, middle_y + via1 / 2)

        # Metal2 over to the bus, Via2 onto it
        ends = sorted((drain_x, bus_x))
        box(layout, cell, "Metal2.drawing", ends[0] - via2 / 2 - kit.rule("Mn_c1"), level_bottom,
            ends[1] + via2 / 2 + kit.rule("Mn_c1"), level_bottom + level_width)
        box(layout, cell, "Via2.drawing", bus_x - via2 / 2, middle_y - via2 / 2, bus_x + via2 / 2, middle_y + via2 / 2)

        # the bus down on Metal3 to the level
        added[pin] = box(layout, top, "Metal3.drawing", buses[pin].left, middle_y - via2 / 2 - kit.rule("Mn_c1"),
                         buses[pin].right, buses[pin].bottom)

    instance = top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    instance.flatten()
    return added


def bus_boxes(layout, top):
    """The gate buses: the Metal3 pin box under each gate pin's text, in um."""
    pins = db.Region(top.shapes(index(layout, "Metal3.pin"))).merged()
    found = {}
    for shape in top.shapes(index(layout, "Metal3.text")).each(db.Shapes.STexts):
        point = db.Point(shape.text.x, shape.text.y)
        under = [polygon.bbox().to_dtype(layout.dbu) for polygon in pins.each() if polygon.inside(point)]
        if len(under) != 1:
            raise RuntimeError(f"{len(under)} Metal3 pin boxes under the text {shape.text.string}")
        found[shape.text.string] = under[0]
    missing = [pin for pin in DIODE_PINS if pin not in found]
    if missing:
        raise RuntimeError(f"no gate bus for {' '.join(missing)}")
    return found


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
    lowest_metal1 = layer_box(layout, top, "Metal1.drawing").bottom

    # decap tiles in a row beside the VVDD spine, bottom plates abutting and kept the
    # wide-metal space (M5.f) off the spine; TopMetal1 joins the spine to the top plates
    tile_cell = layout.create_cell(tile.CELL)
    plates_drawn = tile.draw_tile(layout, tile_cell, TILE_SIDE)
    top_plate, bottom_plate = plates_drawn["top"], plates_drawn["bottom"]
    # VSS strap under the array: wider than M1.e's 0.3 um and Mn.e's 0.39 um, and running the
    # array's width beside the p-tap ring's lower side, so its Metal1 keeps the wide-line space
    # M1.e off the array's lowest Metal1 and its Metal2 to Metal5 keep Mn.e off the array's
    # lowest metal above
    strap_height = snap_up(2 * kit.rule("TM1_a"))
    strap_top = min(lowest_metal - wide_space, lowest_metal1 - kit.rule("M1_e"))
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

    # antenna diodes in the lower left corner; each gate pin's pin box grows with its bus
    added = draw_diodes(layout, top, top.dbbox().left, strap.bottom, strap)
    for pin, shape in added.items():
        box(layout, top, "Metal3.pin", shape.left, shape.bottom, shape.right, shape.top)

    # origin at the lower left corner, as the LEF places it
    corner = top.dbbox()
    top.transform(db.DTrans(-corner.left, -corner.bottom))
    return top, placement


def netlist_lines(placement, width=array.UNIT_WIDTH, length=array.UNIT_LENGTH, diffusions=array.DIFFUSIONS,
                  gates=array.GATES):
    """The array's lines, with the arguments of array.netlist_lines, and the decap tiles."""
    lines = array.netlist_lines(placement, width, length, diffusions, gates)
    lines += diode_lines()
    for number in range(TILES):
        lines.append(tile.device_line(TILE_SIDE, "VVDD", "VSS", f"XC{number}"))
    return lines


def diode_lines():
    """One sg13_lv_nmos a diode: drain on its gate pin, gate, source and bulk at VSS."""
    size = f"w={um(DIODE_WIDTH)} l={um(DIODE_LENGTH)} ng=1 m=1"
    return [f"XD{pin} {pin} VSS VSS VSS {DIODE_MODEL} {size}" for pin in DIODE_PINS]


def main():
    layout = new_layout()
    top, placement = draw_block(layout)
    write_views(layout, top, PORTS, netlist_lines(placement), "rhogate/blocks/rhogate_k4.py")


if __name__ == "__main__":
    main()
