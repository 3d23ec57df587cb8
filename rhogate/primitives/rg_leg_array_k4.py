"""Common-centroid leg array, k = 4"""

from rhogate import kit
from rhogate.layout import box, db, index, new_layout, port, snap_up, strip_annotations, write_views
from rhogate.placement import EDGE, FILLER, leg_map, map_problems, weight_names
from rhogate.primitives.rg_guard_ring import draw_ring
from rhogate.primitives.rg_pmos_unit import (DIFFUSIONS, DUMMY_DIFFUSIONS, DUMMY_GATES, FILLER_GATES, GATES,
                                             UNIT_LENGTH, UNIT_WIDTH, device_lines, draw_leg)
from rhogate.primitives.rg_rail_strap import draw_strap

CELL = "rg_leg_array_k4"
BITS = 4
LEG_CELL = "rg_leg"
FILLER_CELL = "rg_filler"
EDGE_CELL = "rg_edge_dummy"
PORTS = ("VDD", "VVDD", "VSS") + tuple(weight_names(BITS))

# Gate tracks in the channel under each row, top to bottom
TRACKS = ("GB", "G3", "G2", "G1", "G0")

# Spine width in minimum TopMetal1 widths: wide, because the spines carry the full supply current
SPINE_WIDTHS = 4

# Layers whose drawn extent sets the site pitch, each with its own space rule
PITCH_RULES = (("Activ.drawing", "Act_b"), ("GatPoly.drawing", "Gat_b"),
               ("Cont.drawing", "Cnt_b"), ("Metal1.drawing", "M1_b"))


def draw_site_cells(layout, width=UNIT_WIDTH, length=UNIT_LENGTH):
    """Leg, filler and edge dummy, all without a well tie, with fingers width by length
    in um. Returns the cells and the leg's port shapes, which every site shares."""
    cells = {}
    for name, gates, diffusions in ((LEG_CELL, None, None), (FILLER_CELL, FILLER_GATES, None),
                                    (EDGE_CELL, DUMMY_GATES, DUMMY_DIFFUSIONS)):
        cell = layout.create_cell(name)
        arguments = {"width": width, "length": length}
        if gates:
            arguments["gates"] = gates
        if diffusions:
            arguments["diffusions"] = diffusions
        ports = draw_leg(layout, cell, **arguments)
        strip_annotations(layout, cell)
        cells[name] = cell
        if name == LEG_CELL:
            leg_ports = ports
    return cells, leg_ports


def channel(pad):
    """Gate tracks under the leg's gate pad, as (net, bottom, top) relative to the site."""
    track_width = snap_up(max(kit.rule("Mn_a"), kit.rule("V1_a") + 2 * kit.rule("Mn_c")))
    track_pitch = track_width + kit.rule("Mn_b")
    return [(net, pad.bottom - number * track_pitch - track_width, pad.bottom - number * track_pitch)
            for number, net in enumerate(TRACKS)]


def site_pitch(layout, cells, leg):
    """Smallest pitch at which neighbouring sites, each with its gate channel below,
    keep every space rule. The lowest track must also keep the wide-metal space (M2.e)
    to the source strap drawn over the VDD rail of the row below."""
    tracks = channel(leg["G"])
    channel_bottom = tracks[-1][1] - kit.rule("V1_c1")
    pitch_x = 0.0
    pitch_y = leg["VDD"].top - tracks[-1][1] + kit.rule("Mn_e")
    for name, space in PITCH_RULES:
        for cell in cells:
            extent = cell.dbbox_per_layer(index(layout, name))
            if extent.empty():
                continue
            pitch_x = max(pitch_x, extent.width() + kit.rule(space))
            pitch_y = max(pitch_y, extent.top - min(extent.bottom, channel_bottom) + kit.rule(space))
    return snap_up(pitch_x), snap_up(pitch_y)


def draw_gate_stub(layout, top, pad, x, y, track):
    """Metal1 stub from a leg's gate pad down to its track, with the Via1 onto it."""
    via = kit.rule("V1_a")
    stub_width = snap_up(max(kit.rule("M1_a"), via + 2 * kit.rule("V1_c")))
    _, bottom, top_edge = track
    middle_y = (bottom + top_edge) / 2
    via_bottom = y + middle_y - via / 2
    middle_x = x + pad.center().x
    box(layout, top, "Metal1.drawing", middle_x - stub_width / 2, via_bottom - kit.rule("V1_c1"),
        middle_x + stub_width / 2, y + pad.bottom)
    box(layout, top, "Via1.drawing", middle_x - via / 2, via_bottom, middle_x + via / 2, via_bottom + via)
    return middle_x


def place_sites(layout, top, placement, cells, leg):
    """Every site, and the gate stub of every leg. Returns the pitch and, per row and
    gate net, the x of each stub's via."""
    pad = leg["G"]
    pitch_x, pitch_y = site_pitch(layout, cells.values(), leg)
    tracks = {net: (net, bottom, top_edge) for net, bottom, top_edge in channel(pad)}
    stubs = {}
    for (column, row), name in sorted(placement.items()):
        cell = {EDGE: cells[EDGE_CELL], FILLER: cells[FILLER_CELL]}.get(name, cells[LEG_CELL])
        x, y = column * pitch_x, row * pitch_y
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        if name in tracks:
            stubs.setdefault((row, name), []).append(draw_gate_stub(layout, top, pad, x, y, tracks[name]))
    return pitch_x, pitch_y, stubs


def draw_array(layout, width=UNIT_WIDTH, length=UNIT_LENGTH):
    """The array with unit fingers width by length in um; the drawn product uses the
    unit leg's own size."""
    top = layout.create_cell(CELL)
    placement = leg_map(BITS)
    problems = map_problems(placement, BITS)
    if problems:
        raise RuntimeError("site map: " + "; ".join(problems))
    cells, leg = draw_site_cells(layout, width, length)
    pitch_x, pitch_y, stubs = place_sites(layout, top, placement, cells, leg)

    # guard ring around every site, the edge dummies included
    rings = draw_ring(layout, top, top.dbbox())
    port(layout, top, "Metal1", "VSS", rings["VSS"]["bottom"])

    ports = draw_routing(layout, top, placement, leg, pitch_x, pitch_y, stubs, rings)
    for name, (metal, shape) in ports.items():
        port(layout, top, metal, name, shape)
    return top, placement


def draw_routing(layout, top, placement, leg, pitch_x, pitch_y, stubs, rings):
    """Row straps over every rail, a spine per supply beyond the guard ring, and the
    gate tracks out to their buses beyond the VDD spine. Returns the pin shapes."""
    wide_space = kit.rule("Mn_e")
    spine_width = snap_up(SPINE_WIDTHS * kit.rule("TM1_a"))
    columns = sorted({column for column, _ in placement})
    rows = sorted({row for _, row in placement})
    grid_rows = [row for row in rows if any(name != EDGE for (_, r), name in placement.items() if r == row)]
    first_x = columns[0] * pitch_x + leg["VDD"].left
    last_x = columns[-1] * pitch_x + leg["VDD"].right
    n_tap_left = rings["VDD"]["left"]
    p_tap_left, p_tap_right = rings["VSS"]["left"], rings["VSS"]["right"]

    # supply bands on Metal3 to Metal5: each row pitch split between its VDD and VVDD halves
    middle = (leg["VVDD"].top + leg["VDD"].bottom) / 2
    half = pitch_y / 2
    lowest = rows[0] * pitch_y + middle - half + wide_space / 2
    highest = rows[-1] * pitch_y + middle + half - wide_space / 2

    # spines beyond the p-tap ring, Metal3 to TopMetal1
    vdd_spine = db.DBox(p_tap_left.left - wide_space - spine_width, lowest, p_tap_left.left - wide_space, highest)
    vvdd_spine = db.DBox(p_tap_right.right + wide_space, lowest, p_tap_right.right + wide_space + spine_width, highest)
    draw_strap(layout, top, vdd_spine, "Metal3", "TopMetal1", pitch_y)
    draw_strap(layout, top, vvdd_spine, "Metal3", "TopMetal1", pitch_y)

    for row in rows:
        y = row * pitch_y

        # source strap: Metal1 out to the n-tap ring, which it ties to VDD, Metal2 on to the spine
        rail = db.DBox(n_tap_left.left, y + leg["VDD"].bottom, last_x, y + leg["VDD"].top)
        draw_strap(layout, top, rail, "Metal1", "Metal2", pitch_x)
        draw_strap(layout, top, db.DBox(vdd_spine.right, rail.bottom, last_x, rail.top), "Metal2", "Metal3", pitch_x)
        band = db.DBox(vdd_spine.right, y + middle + wide_space / 2, last_x, y + middle + half - wide_space / 2)
        draw_band(layout, top, band, vdd_spine.right, None, pitch_x)
        if row not in grid_rows:
            continue

        # drain strap: Metal1 inside the grid only, Metal2 across the rings to the spine
        rail = db.DBox(first_x, y + leg["VVDD"].bottom, last_x, y + leg["VVDD"].top)
        draw_strap(layout, top, rail, "Metal1", "Metal2", pitch_x)
        draw_strap(layout, top, db.DBox(first_x, rail.bottom, vvdd_spine.left, rail.top), "Metal2", "Metal3", pitch_x)
        band = db.DBox(first_x, y + middle - half + wide_space / 2, vvdd_spine.left, y + middle - wide_space / 2)
        draw_band(layout, top, band, None, vvdd_spine.left, pitch_x)

    # gate buses on Metal3 beyond the VDD spine, one a weight
    bus_width = snap_up(max(kit.rule("Mn_a"), kit.rule("Vn_a") + 2 * kit.rule("Vn_c")))
    bus_pitch = bus_width + kit.rule("Mn_b")
    via = kit.rule("Vn_a")
    tracks = {net: (bottom, top_edge) for net, bottom, top_edge in channel(leg["G"])}
    pins = {"VDD": ("TopMetal1", vdd_spine), "VVDD": ("TopMetal1", vvdd_spine)}
    span = [row * pitch_y + sum(tracks[net]) / 2 for row, net in stubs]
    bus_bottom = min(span) - via / 2 - kit.rule("Mn_c1")
    bus_top = max(span) + via / 2 + kit.rule("Mn_c1")
    for number, net in enumerate(TRACKS):
        bus_right = vdd_spine.left - wide_space - number * bus_pitch
        bus_x = bus_right - bus_width / 2
        rows_with_net = sorted(row for row, name in stubs if name == net)
        centres = [row * pitch_y + sum(tracks[net]) / 2 for row in rows_with_net]
        for row, centre in zip(rows_with_net, centres):
            right = max(stubs[(row, net)]) + via / 2 + kit.rule("Mn_c1")
            box(layout, top, "Metal2.drawing", bus_x - via / 2 - kit.rule("Mn_c1"), row * pitch_y + tracks[net][0],
                right, row * pitch_y + tracks[net][1])
            box(layout, top, "Via2.drawing", bus_x - via / 2, centre - via / 2, bus_x + via / 2, centre + via / 2)
        bus = box(layout, top, "Metal3.drawing", bus_right - bus_width, bus_bottom, bus_right, bus_top)
        pins[net] = ("Metal3", bus)
    return pins


def draw_band(layout, top, band, spine_right, spine_left, stack_pitch):
    """Metal3 to Metal5 band with its own Via3 and Via4 arrays, kept a via space off the
    spine it joins; metal alone bridges that gap, so the two via arrays never meet."""
    gap = kit.rule("Vn_b")
    left = band.left + gap if spine_right is not None else band.left
    right = band.right - gap if spine_left is not None else band.right
    draw_strap(layout, top, db.DBox(left, band.bottom, right, band.top), "Metal3", "Metal5", stack_pitch)
    bridge = db.DBox(band.left, band.bottom, left, band.top) if spine_right is not None \
        else db.DBox(right, band.bottom, band.right, band.top)
    for metal in ("Metal3", "Metal4", "Metal5"):
        box(layout, top, f"{metal}.drawing", bridge.left, bridge.bottom, bridge.right, bridge.top)


def site_name(column, row):
    return f"c{column + 5}r{row + 5}"


def netlist_lines(placement, width=UNIT_WIDTH, length=UNIT_LENGTH, diffusions=DIFFUSIONS, gates=GATES):
    """Three fingers a site: legs on their weight's gate, fillers and edge dummies tied off.
    The drawn product uses the defaults; a study may pass another finger size in um, or
    another row of leg diffusions and gates, which the fillers follow with G on VDD."""
    filler_gates = FILLER_GATES if gates == GATES else tuple("VDD" if gate == "G" else gate for gate in gates)
    size = {"width": width, "length": length}
    lines = []
    for (column, row), name in sorted(placement.items()):
        prefix = f"XM{site_name(column, row)}_"
        if name == EDGE:
            lines += device_lines(prefix, DUMMY_DIFFUSIONS, DUMMY_GATES, **size)
        elif name == FILLER:
            lines += device_lines(prefix, diffusions, filler_gates, **size)
        else:
            lines += device_lines(prefix, diffusions, gates, rename={"G": name}, **size)
    return lines


def main():
    layout = new_layout()
    top, placement = draw_array(layout)
    write_views(layout, top, PORTS, netlist_lines(placement), "rhogate/primitives/rg_leg_array_k4.py")


if __name__ == "__main__":
    main()
