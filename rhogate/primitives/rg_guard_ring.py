"""Guard ring"""

from rhogate import kit
from rhogate.layout import box, db, new_layout, port, snap_down, snap_up, write_views

CELL = "rg_guard_ring"
PORTS = ("VDD", "VSS")

# Default n-well area the devices sit in, in um
INNER = db.DBox(0.0, 0.0, 10.0, 10.0)


def tap_width():
    return snap_up(max(kit.rule("Act_a"), kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")))


def grown(area, margin):
    return db.DBox(area.left - margin, area.bottom - margin, area.right + margin, area.top + margin)


def draw_band(layout, cell, name, outer, width):
    """Closed band of one layer just inside the outer box, corners filled.
    Returns its four sides."""
    left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
    return {
        "bottom": box(layout, cell, name, left, bottom, right, bottom + width),
        "top": box(layout, cell, name, left, top - width, right, top),
        "left": box(layout, cell, name, left, bottom, left + width, top),
        "right": box(layout, cell, name, right - width, bottom, right, top),
    }


def draw_contact_row(layout, cell, start, end, across, horizontal):
    """Contacts at the contact pitch from start to end along a side, centred on
    that span, with their lower or left edge at across."""
    contact = kit.rule("Cnt_a")
    contact_space = kit.rule("Cnt_b")
    contact_pitch = contact + contact_space

    # count and centre the row
    count = int(round((end - start + contact_space) / contact_pitch, 6) // 1)
    offset = snap_down((end - start - (count * contact_pitch - contact_space)) / 2)

    # place the contacts
    for number in range(count):
        low = start + offset + number * contact_pitch
        if horizontal:
            box(layout, cell, "Cont.drawing", low, across, low + contact, across + contact)
        else:
            box(layout, cell, "Cont.drawing", across, low, across + contact, low + contact)


def draw_tap_ring(layout, cell, outer):
    """Activ band with one contact row per side and its Metal1 band, inside the
    outer box. Returns the Metal1 sides."""
    contact = kit.rule("Cnt_a")
    contact_space = kit.rule("Cnt_b")
    width = tap_width()
    metal_width = snap_up(max(kit.rule("M1_a"), contact + 2 * kit.rule("M1_c1")))
    contact_inset = snap_down((width - contact) / 2)
    metal_inset = snap_down((width - metal_width) / 2)

    # tap
    draw_band(layout, cell, "Activ.drawing", outer, width)

    # bottom and top rows run through the corners
    start = outer.left + contact_inset
    end = outer.right - contact_inset
    draw_contact_row(layout, cell, start, end, outer.bottom + contact_inset, True)
    draw_contact_row(layout, cell, start, end, outer.top - contact_inset - contact, True)

    # left and right rows stop a contact space short of the corner contacts
    # (one row per side, so Cnt_b applies, not the array space Cnt_b1)
    start = outer.bottom + contact_inset + contact + contact_space
    end = outer.top - contact_inset - contact - contact_space
    draw_contact_row(layout, cell, start, end, outer.left + contact_inset, False)
    draw_contact_row(layout, cell, start, end, outer.right - contact_inset - contact, False)

    # strap
    return draw_band(layout, cell, "Metal1.drawing", grown(outer, -metal_inset), metal_width)


def draw_ring(layout, cell, inner):
    """n-tap ring around the inner n-well area, NWell over both, and a p-tap ring
    outside the NWell. inner is a um box. Returns the Metal1 sides of each ring by net."""
    device_clearance = snap_up(max(kit.rule("Act_b"), kit.rule("M1_b")))
    width = tap_width()
    well_over_tap = kit.rule("NW_e")
    well_to_tap = kit.rule("NW_f")
    implant_over_tap = snap_up(max(kit.rule("pSD_c1"), (kit.rule("pSD_a") - width) / 2))

    # n-tap ring an Activ and Metal1 space off the devices
    n_tap_outer = grown(inner, device_clearance + width)
    vdd = draw_tap_ring(layout, cell, n_tap_outer)

    # n-well over the inner area and the n-tap ring
    well = grown(n_tap_outer, well_over_tap)
    box(layout, cell, "NWell.drawing", well.left, well.bottom, well.right, well.top)

    # p-tap ring outside the n-well
    p_tap_outer = grown(well, well_to_tap + width)
    vss = draw_tap_ring(layout, cell, p_tap_outer)

    # p+ implant over the p-tap ring (pSD_c1: P+Activ in PWell)
    draw_band(layout, cell, "pSD.drawing", grown(p_tap_outer, implant_over_tap),
              width + 2 * implant_over_tap)

    return {"VDD": vdd, "VSS": vss}


def main():
    layout = new_layout()
    cell = layout.create_cell(CELL)
    rings = draw_ring(layout, cell, INNER)
    for name in PORTS:
        port(layout, cell, "Metal1", name, rings[name]["bottom"])
    write_views(layout, cell, PORTS, [], "rhogate/primitives/rg_guard_ring.py")


if __name__ == "__main__":
    main()
