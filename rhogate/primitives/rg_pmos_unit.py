"""Unit PMOS leg"""

from rhogate import kit
from rhogate.layout import (box, boxes, new_layout, pcell, place_flat, port, snap_up,
                            strip_annotations, um, write_views)

CELL = "rg_pmos_unit"
MODEL = "sg13_lv_pmos"
UNIT_WIDTH = 1.0
UNIT_LENGTH = 0.13
PORTS = ("VDD", "VVDD", "G")

# Nets along the shared active, left to right: source-side dummy, leg, drain-side dummy
DIFFUSIONS = ("VDD", "VDD", "VVDD", "VVDD")
GATES = ("VDD", "G", "VDD")

# Every terminal on VDD, for the edge-dummy sites around an array
DUMMY_DIFFUSIONS = ("VDD", "VDD", "VDD", "VDD")
DUMMY_GATES = ("VDD", "VDD", "VDD")

# Filler: a leg whose gate is tied off to VDD in its own drawing
FILLER_GATES = ("VDD", "VDD", "VDD")


def draw_leg(layout, cell, diffusions=DIFFUSIONS, gates=GATES, width=UNIT_WIDTH, length=UNIT_LENGTH):
    """Fingers on one active with the VDD rail above and the VVDD rail below, each
    finger width by length in um. A gate on VDD is contacted under the VDD rail; the
    gate G runs down under the VVDD rail to its pad. Returns the port shapes."""
    metal_space = kit.rule("M1_b")
    metal_endcap = kit.rule("M1_c1")
    metal_area = kit.rule("M1_d")
    contact = kit.rule("Cnt_a")
    contact_to_active = kit.rule("Cnt_e")
    poly_over_contact = kit.rule("Cnt_d")

    # rails tall enough for two rows of Via1, so straps above can land on them
    via = kit.rule("V1_a")
    via_space = kit.rule("V1_b")
    via_endcap = kit.rule("V1_c1")
    rail_width = snap_up(max(contact + 2 * metal_endcap, 2 * via + via_space + 2 * via_endcap))

    # device: fingers of one unit width each
    fingers = len(gates)
    if len(diffusions) != fingers + 1:
        raise ValueError(f"{fingers} gates need {fingers + 1} diffusions, not {len(diffusions)}")
    device = pcell(layout, "pmos", {"w": um(fingers * width), "l": um(length),
                                    "ng": str(fingers)})
    place_flat(cell, device)
    strips = boxes(layout, cell, "Metal1.drawing")
    polys = boxes(layout, cell, "GatPoly.drawing")
    active = boxes(layout, cell, "Activ.drawing")[0]
    if len(strips) != fingers + 1 or len(polys) != fingers:
        raise RuntimeError(f"pmos PCell drew {len(strips)} diffusion strips and {len(polys)} gates")
    strip_bottom = min(strip.bottom for strip in strips)
    strip_top = max(strip.top for strip in strips)
    left, right = strips[0].left, strips[-1].right

    # rails
    vdd = box(layout, cell, "Metal1.drawing", left, strip_top + metal_space,
              right, strip_top + metal_space + rail_width)
    vvdd = box(layout, cell, "Metal1.drawing", left, strip_bottom - metal_space - rail_width,
               right, strip_bottom - metal_space)

    # diffusion strips to their rails
    for strip, net in zip(strips, diffusions):
        if net == "VDD":
            box(layout, cell, "Metal1.drawing", strip.left, strip.top, strip.right, vdd.bottom)
        else:
            box(layout, cell, "Metal1.drawing", strip.left, vvdd.top, strip.right, strip.bottom)

    # gates on VDD up to contacts under the VDD rail
    contact_bottom = vdd.bottom + metal_endcap
    if contact_bottom - active.top < contact_to_active - 1e-6:
        raise RuntimeError("gate contact too close to the active (Cnt.e)")
    for gate, net in zip(polys, gates):
        if net != "VDD":
            continue
        middle = gate.center().x
        box(layout, cell, "Cont.drawing", middle - contact / 2, contact_bottom,
            middle + contact / 2, contact_bottom + contact)
        box(layout, cell, "GatPoly.drawing", middle - contact / 2 - poly_over_contact,
            gate.top - poly_over_contact, middle + contact / 2 + poly_over_contact,
            contact_bottom + contact + poly_over_contact)

    ports = {"VDD": vdd, "VVDD": vvdd}
    if "G" not in gates:
        return ports

    # leg gate down under the VVDD rail to its pad
    leg_gate = polys[gates.index("G")]
    middle = leg_gate.center().x
    pad_top = vvdd.bottom - metal_space
    pad_height = contact + 2 * metal_endcap
    pad_width = max(pad_height, snap_up(metal_area / pad_height))
    pad = box(layout, cell, "Metal1.drawing", middle - pad_width / 2, pad_top - pad_height,
              middle + pad_width / 2, pad_top)
    contact_top = pad_top - metal_endcap
    box(layout, cell, "Cont.drawing", middle - contact / 2, contact_top - contact,
        middle + contact / 2, contact_top)
    box(layout, cell, "GatPoly.drawing", middle - contact / 2 - poly_over_contact,
        contact_top - contact - poly_over_contact, middle + contact / 2 + poly_over_contact,
        contact_top + poly_over_contact)
    box(layout, cell, "GatPoly.drawing", leg_gate.left, contact_top, leg_gate.right, leg_gate.bottom)

    ports["G"] = pad
    return ports


def draw_well_tie(layout, cell, vdd_rail):
    """n-tap above the VDD rail, strapped to it, in one n-well with the device."""
    poly_to_active = kit.rule("Gat_d")
    implant_to_tap = kit.rule("pSD_d1")
    active_space = kit.rule("Act_b")
    buried_width = kit.rule("NBL_a")
    tap_length = kit.size("ntap1_minLW")

    active = boxes(layout, cell, "Activ.drawing")[0]
    implant = boxes(layout, cell, "pSD.drawing")[0]
    poly_top = max(shape.top for shape in boxes(layout, cell, "GatPoly.drawing"))
    well = boxes(layout, cell, "NWell.drawing")[0]

    bottom = snap_up(max(implant.top + implant_to_tap, active.top + active_space, poly_top + poly_to_active))
    width = max(buried_width, active.width())
    tap = pcell(layout, "ntap1", {"w": um(width), "l": um(tap_length)})
    tap_metal = tap.dbbox_per_layer(layout.layer(*kit.layer("Metal1.drawing")))
    tap_well = tap.dbbox_per_layer(layout.layer(*kit.layer("NWell.drawing")))
    place_flat(cell, tap, active.left, bottom)

    box(layout, cell, "Metal1.drawing", active.left + tap_metal.left, vdd_rail.bottom,
        active.left + tap_metal.right, bottom + tap_metal.bottom)
    box(layout, cell, "NWell.drawing", min(well.left, active.left + tap_well.left), well.bottom,
        max(well.right, active.left + tap_well.right), bottom + tap_well.top)


def draw_unit(layout):
    cell = layout.create_cell(CELL)
    ports = draw_leg(layout, cell)
    draw_well_tie(layout, cell, ports["VDD"])
    strip_annotations(layout, cell)
    for name in PORTS:
        port(layout, cell, "Metal1", name, ports[name])
    return cell


def device_lines(prefix="XM", diffusions=DIFFUSIONS, gates=GATES, rename=None, width=UNIT_WIDTH,
                 length=UNIT_LENGTH):
    """One line a finger, left to right: source on its left diffusion, drain on its right;
    each finger width by length in um."""
    rename = rename or {}
    size = f"w={um(width)} l={um(length)} ng=1 m=1"
    lines = []
    for index, gate in enumerate(gates):
        source, drain = diffusions[index], diffusions[index + 1]
        drain, gate, source = (rename.get(net, net) for net in (drain, gate, source))
        lines.append(f"{prefix}{index} {drain} {gate} {source} {rename.get('VDD', 'VDD')} {MODEL} {size}")
    return lines


def main():
    layout = new_layout()
    cell = draw_unit(layout)
    write_views(layout, cell, PORTS, device_lines(), "rhogate/primitives/rg_pmos_unit.py")


if __name__ == "__main__":
    main()
