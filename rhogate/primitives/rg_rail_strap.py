"""Rail strap"""

from rhogate import kit
from rhogate.layout import box, db, new_layout, port, snap_down, write_views

CELL = "rg_rail_strap"
PORTS = ("A",)

# Standalone strap area, in um: 20 um long, 2 um tall
AREA = db.DBox(0.0, 0.0, 20.0, 2.0)

# Metals bottom to top; via level n joins metal n and metal n + 1
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

# Minimum width rule of each metal
WIDTH_RULES = {"Metal1": "M1_a", "Metal2": "Mn_a", "Metal3": "Mn_a", "Metal4": "Mn_a",
               "Metal5": "Mn_a", "TopMetal1": "TM1_a"}


def via_rules(via):
    """Size, spaces and enclosures of one via level, in um, by the kit's rule names.
    Enclosure applies on every side; endcap on two opposite sides."""
    # TopVia1 has no endcap rule: its endcap is its enclosure
    if via == "TopVia1":
        return {
            "size": kit.rule("TV1_a"),
            "space": kit.rule("TV1_b"),
            "array_space": kit.rule("TV1_b"),
            "array_count": None,
            "enclosure_below": kit.rule("TV1_c"),
            "endcap_below": kit.rule("TV1_c"),
            "enclosure_above": kit.rule("TV1_d"),
            "endcap_above": kit.rule("TV1_d"),
        }
    prefix = "V1" if via == "Via1" else "Vn"
    return {
        "size": kit.rule(f"{prefix}_a"),
        "space": kit.rule(f"{prefix}_b"),
        "array_space": kit.rule(f"{prefix}_b1"),
        "array_count": int(kit.rule(f"{prefix}_b1_nr")),
        "enclosure_below": kit.rule(f"{prefix}_c"),
        "endcap_below": kit.rule(f"{prefix}_c1"),
        "enclosure_above": kit.rule("Mn_c"),
        "endcap_above": kit.rule("Mn_c1"),
    }


def fit(length, margin, size, space):
    """Vias of the size at the space that fit in the length with the margin at each end."""
    return max(0, int(round((length - 2 * margin + space) / (size + space), 6) // 1))


def plan_array(area, rules):
    """Densest legal array in the area: columns, rows and space. The endcap goes on
    the pair of sides that gives more vias; the array space applies in both directions
    when the array has more than array_count rows and columns."""
    size, space, array_space, array_count = (rules["size"], rules["space"],
                                             rules["array_space"], rules["array_count"])
    enclosure = max(rules["enclosure_below"], rules["enclosure_above"])
    endcap = max(rules["endcap_below"], rules["endcap_above"])
    width, height = area.width(), area.height()

    # try the endcap on the short sides first, so it wins a tie
    sides = [(endcap, enclosure), (enclosure, endcap)]
    if height > width:
        sides.reverse()

    # compare the plain space with one direction held to array_count against the array space
    best = None
    for margin_x, margin_y in sides:
        columns = fit(width, margin_x, size, space)
        rows = fit(height, margin_y, size, space)
        candidates = [(columns, rows, space)]
        if array_count is not None:
            candidates = [(columns, min(rows, array_count), space),
                          (min(columns, array_count), rows, space),
                          (fit(width, margin_x, size, array_space),
                           fit(height, margin_y, size, array_space), array_space)]
        for columns, rows, gap in candidates:
            if best is None or columns * rows > best[0] * best[1]:
                best = (columns, rows, gap)
    return best


def draw_via_array(layout, cell, via, area, rules, plan):
    """Via array of the planned columns, rows and space centred in the area.
    Returns the via count."""
    columns, rows, gap = plan
    size = rules["size"]
    pitch = size + gap

    # centre the array on the grid
    left = area.left + snap_down((area.width() - (columns * pitch - gap)) / 2)
    bottom = area.bottom + snap_down((area.height() - (rows * pitch - gap)) / 2)

    # place the vias
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(layout, cell, f"{via}.drawing", x, y, x + size, y + size)
    return columns * rows


def check_area(area, bottom, top):
    """Raise when the area is off grid, too narrow for a metal, or too wide to go unslotted."""
    grid = kit.rule("grid")
    slit_free_width = kit.rule("Slt_c")
    for edge in (area.left, area.bottom, area.right, area.top):
        if abs(edge / grid - round(edge / grid)) > 1e-6:
            raise ValueError(f"strap area {area} is off the {grid:g} um grid")

    # check every drawn metal against its minimum width (TM1.a for TopMetal1)
    narrow = min(area.width(), area.height())
    for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        rule_name = WIDTH_RULES[metal]
        if narrow < kit.rule(rule_name) - 1e-6:
            raise ValueError(f"strap area {area.width():g} x {area.height():g} um is too small for "
                             f"{metal}: {rule_name} asks at least {kit.rule(rule_name):g} um "
                             f"in both directions")

    # hazard: the strap draws no slits, so Slt.c forbids metal wider than this both ways
    if narrow > slit_free_width + 1e-6:
        raise ValueError(f"strap area {area.width():g} x {area.height():g} um is wider than "
                         f"{slit_free_width:g} um both ways and would need slits (Slt.c)")


def stack_areas(area, stack_pitch, gap):
    """Footprints of the via stacks: the whole area, or pieces at stack_pitch along its
    long side, each ending a gap short of the next."""
    if stack_pitch is None:
        return [area]
    if stack_pitch <= gap:
        raise ValueError(f"stack pitch {stack_pitch:g} um leaves no room beside a {gap:g} um gap")
    along_x = area.width() >= area.height()
    start, end = (area.left, area.right) if along_x else (area.bottom, area.top)
    pieces = []
    while start < end - 1e-6:
        stop = min(start + stack_pitch - gap, end)
        piece = (start, stop)
        start = snap_down(start + stack_pitch)
        pieces.append(db.DBox(piece[0], area.bottom, piece[1], area.top) if along_x
                      else db.DBox(area.left, piece[0], area.right, piece[1]))
    return pieces


def draw_strap(layout, cell, area, bottom="Metal1", top="TopMetal1", stack_pitch=None):
    """Metal on every level from bottom to top over the area (a um box), and a via
    array on every via level between them: one over the whole area, or one a via stack
    at stack_pitch along its long side. Separate stacks give an extractor a path at
    every stack, where one long array can reach it as a single contact. Returns
    {"metals": {metal: box}, "vias": {via level: count}}."""
    if bottom not in METALS or top not in METALS or METALS.index(bottom) >= METALS.index(top):
        raise ValueError(f"strap from {bottom} to {top}: need two metals of {METALS}, bottom first")
    check_area(area, bottom, top)
    first, last = METALS.index(bottom), METALS.index(top)

    # stacks an array space apart (V*.b1), so the arrays of neighbouring stacks never meet
    gap = max(via_rules(via)["array_space"] for via in VIAS[first:last])
    pieces = stack_areas(area, stack_pitch, gap)

    # plan every via array before drawing anything
    plans = {}
    for via in VIAS[first:last]:
        for number, piece in enumerate(pieces):
            plans[(via, number)] = plan_array(piece, via_rules(via))
            columns, rows, _ = plans[(via, number)]
            if columns < 1 or rows < 1:
                raise ValueError(f"strap area {piece.width():g} x {piece.height():g} um holds no {via} "
                                 f"with its enclosures")

    # metals
    metals = {}
    for metal in METALS[first:last + 1]:
        metals[metal] = box(layout, cell, f"{metal}.drawing", area.left, area.bottom,
                            area.right, area.top)

    # via arrays
    vias = {}
    for via in VIAS[first:last]:
        vias[via] = sum(draw_via_array(layout, cell, via, piece, via_rules(via), plans[(via, number)])
                        for number, piece in enumerate(pieces))
    return {"metals": metals, "vias": vias}


def main():
    layout = new_layout()
    cell = layout.create_cell(CELL)
    strap = draw_strap(layout, cell, AREA)
    port(layout, cell, "TopMetal1", "A", strap["metals"]["TopMetal1"])
    for via, count in strap["vias"].items():
        print(f"{via}_count = {count}")
    write_views(layout, cell, PORTS, [], "rhogate/primitives/rg_rail_strap.py")


if __name__ == "__main__":
    main()
