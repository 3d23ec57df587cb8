"""Unit PMOS leg tests"""

from collections import Counter

import klayout.db as db
import pytest

from rhogate import kit
from unit_reading import ReadError, read_subckt, read_top_cells, read_unit

CELL = "rg_pmos_unit"
PORTS = ["VDD", "VVDD", "G"]
MODEL = "sg13_lv_pmos"
UNIT_WIDTH_UM = 1.0
UNIT_LENGTH_UM = 0.13

# Devices meant, as drain, gate, source, bulk
LEG = ("VVDD", "G", "VDD", "VDD")
SOURCE_DUMMY = ("VDD", "VDD", "VDD", "VDD")
DRAIN_DUMMY = ("VVDD", "VDD", "VVDD", "VDD")

# Half a database unit of 1 nm
TOLERANCE_UM = 0.0005


# Checks: each raises AssertionError with what it found

def check_ports(subckt):
    assert subckt["name"] == CELL, f"subckt is {subckt['name']}, not {CELL}"
    assert subckt["ports"] == PORTS, f"subckt ports are {subckt['ports']}, not {PORTS}"


def device_key(device):
    terminals = (device["drain"], device["gate"], device["source"], device["bulk"])
    return terminals + (device["model"], device["w"], device["l"], device["ng"], device["m"])


def check_devices(subckt):
    meant = Counter(terminals + (MODEL, UNIT_WIDTH_UM, UNIT_LENGTH_UM, 1, 1)
                    for terminals in (LEG, SOURCE_DUMMY, DRAIN_DUMMY))
    found = Counter(device_key(device) for device in subckt["devices"])
    missing = sorted((meant - found).elements())
    unexpected = sorted((found - meant).elements())
    assert not missing and not unexpected, f"devices differ: missing {missing}, unexpected {unexpected}"


def check_labels(unit):
    texts = sorted(label["text"] for label in unit["labels"])
    assert texts == sorted(PORTS), f"labels on Metal1.text are {texts}, not {sorted(PORTS)}"
    for label in unit["labels"]:
        where = f"label {label['text']} at ({label['x']:.3f}, {label['y']:.3f}) um"
        assert label["on_pin"], f"{where} is not inside a Metal1.pin box"
        assert label["metal"] is not None, f"{where} is not on Metal1"
    for names in unit["metal_names"]:
        assert len(names) < 2, f"labels {sorted(names)} sit on one Metal1 shape"


def describe(number, finger, count):
    return f"finger {number} of {count} (x = {finger['x']:.3f} um)"


def net_text(nets):
    return "+".join(sorted(nets)) if nets else "no net"


def check_fingers(unit):
    fingers = unit["fingers"]
    assert len(fingers) == 3, f"expected three gate fingers on the active, found {len(fingers)}"
    assert unit["actives"] == 1, f"the gate fingers lie on {unit['actives']} actives, not one"
    for number, finger in enumerate(fingers, 1):
        name = describe(number, finger, len(fingers))
        assert finger["width"] is not None, f"{name} has no diffusion on both sides along the gate"
        assert abs(finger["width"] - UNIT_WIDTH_UM) < TOLERANCE_UM, \
            f"{name} is {finger['width']} um wide along the gate, not {UNIT_WIDTH_UM} um"
        assert abs(finger["length"] - UNIT_LENGTH_UM) < TOLERANCE_UM, \
            f"{name} is {finger['length']} um long, not {UNIT_LENGTH_UM} um"


def source_side(unit):
    """Side of the leg's source ('left' or 'right'), from the nets of the diffusions beside
    the middle finger."""
    fingers, diffusions = unit["fingers"], unit["diffusions"]
    assert len(fingers) == 3, f"expected three gate fingers on the active, found {len(fingers)}"
    assert len(diffusions) == 4, f"expected four diffusions beside three fingers, found {len(diffusions)}"
    for number, finger in enumerate(fingers):
        assert diffusions[number]["x"] < finger["x"] < diffusions[number + 1]["x"], \
            "gate fingers and diffusions do not alternate along x"
    left, right = diffusions[1]["nets"], diffusions[2]["nets"]
    if (left, right) == ({"VDD"}, {"VVDD"}):
        return "left"
    if (left, right) == ({"VVDD"}, {"VDD"}):
        return "right"
    raise AssertionError(f"the leg's diffusions are on {net_text(left)} and {net_text(right)}, not VDD and VVDD")


def check_dummies(unit):
    """First and last finger on VDD, the middle one on G; returns the dummies by side."""
    fingers = unit["fingers"]
    assert len(fingers) == 3, f"expected three gate fingers on the active, found {len(fingers)}"
    for number, (finger, net) in enumerate(zip(fingers, ("VDD", "G", "VDD")), 1):
        name = describe(number, finger, len(fingers))
        assert finger["nets"], f"{name} is tied to no net"
        assert finger["nets"] == {net}, f"{name} is tied to {net_text(finger['nets'])}, not {net}"
    if source_side(unit) == "left":
        return {"source": fingers[0], "drain": fingers[-1]}
    return {"source": fingers[-1], "drain": fingers[0]}


def check_outer_diffusions(unit):
    """Outermost diffusion on the source side on VDD, on the drain side on VVDD; returns the
    source side."""
    side = source_side(unit)
    diffusions = unit["diffusions"]
    source_outer, drain_outer = diffusions[0], diffusions[-1]
    if side == "right":
        source_outer, drain_outer = drain_outer, source_outer
    assert source_outer["nets"] == {"VDD"}, \
        f"outermost source-side diffusion (x = {source_outer['x']:.3f} um) is on {net_text(source_outer['nets'])}, not VDD"
    assert drain_outer["nets"] == {"VVDD"}, \
        f"outermost drain-side diffusion (x = {drain_outer['x']:.3f} um) is on {net_text(drain_outer['nets'])}, not VVDD"
    return side


def check_tap(unit):
    taps = unit["taps"]
    assert taps, "no n-tap (Activ inside NWell, not under pSD)"
    on_vdd = [tap for tap in taps if tap["nets"] == {"VDD"}]
    assert on_vdd, f"no n-tap on VDD; n-taps are on {[net_text(tap['nets']) for tap in taps]}"
    wells = set(unit["active_wells"])
    assert any(tap["well"] in wells for tap in on_vdd), "no VDD n-tap shares an NWell with the device active"


# Damaged copies, built from the real views

def edit_netlist(source, target, terminals, change):
    """Copy a netlist with the device of the given terminals changed by change(line)."""
    name = next(device["name"] for device in read_subckt(source)["devices"]
                if (device["drain"], device["gate"], device["source"], device["bulk"]) == terminals)
    lines = source.read_text().splitlines()
    edited = [change(line) if line.split()[:1] == [name] else line for line in lines]
    assert edited != lines, f"damage left device {name} unchanged"
    target.write_text("\n".join(edited) + "\n")
    return target


def open_layout(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(CELL)


def layer_shapes(layout, cell, name):
    return cell.shapes(layout.layer(*kit.layer(name)))


def erase_overlapping(shapes, region):
    doomed = [shape for shape in shapes.each()
              if shape.polygon is not None and not db.Region(shape.polygon).overlapping(region).is_empty()]
    for shape in doomed:
        shapes.erase(shape)
    return len(doomed)


def copy_without_gate_contact(source, target, side):
    """Copy with the gate contact of the dummy on one side removed."""
    dummy = check_dummies(read_unit(source, CELL))[side]
    layout, cell = open_layout(source)
    erased = erase_overlapping(layer_shapes(layout, cell, "Cont.drawing"), dummy["poly"])
    assert erased, f"found no gate contact on the {side}-side dummy"
    layout.write(str(target))
    return target


def copy_without_dummy(source, target, side):
    """Copy with the dummy finger on one side removed: its poly and its gate contact."""
    dummy = check_dummies(read_unit(source, CELL))[side]
    layout, cell = open_layout(source)
    erase_overlapping(layer_shapes(layout, cell, "Cont.drawing"), dummy["poly"])
    erased = erase_overlapping(layer_shapes(layout, cell, "GatPoly.drawing"), dummy["poly"])
    assert erased, f"found no poly of the {side}-side dummy"
    layout.write(str(target))
    return target


def label_shapes(layout, cell, text):
    return [shape for shape in layer_shapes(layout, cell, "Metal1.text").each()
            if shape.is_text() and shape.text_string == text]


def copy_without_label(source, target, text):
    layout, cell = open_layout(source)
    doomed = label_shapes(layout, cell, text)
    assert doomed, f"found no label {text}"
    for shape in doomed:
        layer_shapes(layout, cell, "Metal1.text").erase(shape)
    layout.write(str(target))
    return target


def copy_with_label_moved(source, target, text, onto):
    """Copy with one label moved onto the position of another."""
    layout, cell = open_layout(source)
    moved, anchor = label_shapes(layout, cell, text), label_shapes(layout, cell, onto)
    assert len(moved) == 1 and len(anchor) == 1, f"expected one label {text} and one label {onto}"
    moved[0].text_trans = db.Trans(anchor[0].text_trans.disp)
    layout.write(str(target))
    return target


def copy_mirrored(source, target):
    """Copy mirrored in x (x to -x)."""
    layout, cell = open_layout(source)
    cell.flatten(True)
    cell.transform(db.Trans(db.Trans.M90))
    layout.write(str(target))
    return target


# Netlist

def test_netlist_ports(pmos_unit_views):
    print(f"check: subckt {CELL} with ports {' '.join(PORTS)}")
    check_ports(read_subckt(pmos_unit_views["spice"]))


def test_netlist_devices(pmos_unit_views):
    print(f"check: three {MODEL}, w = {UNIT_WIDTH_UM:g} um, l = {UNIT_LENGTH_UM:g} um, ng = 1, m = 1: "
          "leg VVDD G VDD VDD, dummies VDD VDD VDD VDD and VVDD VDD VVDD VDD")
    check_devices(read_subckt(pmos_unit_views["spice"]))


def test_netlist_half_width_leg_fails(pmos_unit_views, tmp_path):
    print("check: a netlist whose leg has w = 0.5u fails the device check")
    damaged = edit_netlist(pmos_unit_views["spice"], tmp_path / "half_width.spice", LEG,
                           lambda line: line.replace("w=1u", "w=0.5u"))
    with pytest.raises(AssertionError, match="devices differ"):
        check_devices(read_subckt(damaged))


def test_netlist_drain_dummy_outer_diffusion_on_vdd_fails(pmos_unit_views, tmp_path):
    print("check: a netlist whose drain-side dummy has its outer diffusion on VDD fails the device check")

    # move the drain, the outer strip in the generator's finger order, to VDD
    def move(line):
        fields = line.split()
        fields[1] = "VDD"
        return " ".join(fields)

    damaged = edit_netlist(pmos_unit_views["spice"], tmp_path / "dummy_on_vdd.spice", DRAIN_DUMMY, move)
    with pytest.raises(AssertionError, match="devices differ"):
        check_devices(read_subckt(damaged))


GARBLES = {
    "bulk terminal lost": lambda line: " ".join(field for number, field in enumerate(line.split()) if number != 4),
    "length corrupted": lambda line: line.replace("l=0.13u", "l=0.1#3u"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_netlist_garbled_line_fails(pmos_unit_views, tmp_path, garble):
    print(f"check: a netlist whose leg line has its {garble} is refused by the reader")
    damaged = edit_netlist(pmos_unit_views["spice"], tmp_path / "garbled.spice", LEG, GARBLES[garble])
    with pytest.raises(ReadError, match="cannot parse"):
        read_subckt(damaged)


def test_netlist_missing_fails(tmp_path):
    print("check: a missing netlist is refused by the reader")
    with pytest.raises(FileNotFoundError):
        read_subckt(tmp_path / f"{CELL}.spice")


# Layout

def test_layout_top_cell(pmos_unit_views):
    print(f"check: one top cell, {CELL}")
    names = read_top_cells(pmos_unit_views["gds"])
    assert names == [CELL], f"top cells are {names}, not [{CELL}]"


def test_layout_labels(pmos_unit_views):
    print("check: labels VDD, VVDD, G on Metal1.text, each inside a Metal1.pin box and on Metal1")
    check_labels(read_unit(pmos_unit_views["gds"], CELL))


def test_layout_fingers(pmos_unit_views):
    print(f"check: three gate fingers on one active, each W = {UNIT_WIDTH_UM:g} um, L = {UNIT_LENGTH_UM:g} um")
    check_fingers(read_unit(pmos_unit_views["gds"], CELL))


def test_layout_dummies(pmos_unit_views):
    print("check: fingers sorted by x: first and last on VDD, middle on G")
    dummies = check_dummies(read_unit(pmos_unit_views["gds"], CELL))
    print(f"found: source-side dummy at x = {dummies['source']['x']:.3f} um, "
          f"drain-side dummy at x = {dummies['drain']['x']:.3f} um")


def test_layout_outer_diffusions(pmos_unit_views):
    print("check: outermost source-side diffusion on VDD, outermost drain-side diffusion on VVDD")
    side = check_outer_diffusions(read_unit(pmos_unit_views["gds"], CELL))
    print(f"found: source side on the {side}")


def test_layout_tap(pmos_unit_views):
    print("check: an n-tap (Activ inside NWell, not under pSD) on VDD, in the device's NWell")
    check_tap(read_unit(pmos_unit_views["gds"], CELL))


def test_layout_source_dummy_without_gate_contact_fails(pmos_unit_views, tmp_path):
    print("check: removing the source-side dummy's gate contact leaves that finger tied to no net")
    damaged = copy_without_gate_contact(pmos_unit_views["gds"], tmp_path / "no_gate_contact.gds", "source")
    with pytest.raises(AssertionError, match="tied to no net"):
        check_dummies(read_unit(damaged, CELL))


def test_layout_without_g_label_fails(pmos_unit_views, tmp_path):
    print("check: a layout without the G label fails the label check")
    damaged = copy_without_label(pmos_unit_views["gds"], tmp_path / "no_g_label.gds", "G")
    with pytest.raises(AssertionError, match="labels on Metal1.text"):
        check_labels(read_unit(damaged, CELL))


def test_layout_g_label_on_vdd_rail_fails(pmos_unit_views, tmp_path):
    print("check: a G label moved onto the VDD rail fails the label check and the finger nets")
    damaged = copy_with_label_moved(pmos_unit_views["gds"], tmp_path / "g_on_vdd.gds", "G", "VDD")
    unit = read_unit(damaged, CELL)
    with pytest.raises(AssertionError, match="sit on one Metal1 shape"):
        check_labels(unit)
    with pytest.raises(AssertionError, match="tied to"):
        check_dummies(unit)


def test_layout_missing_fails(tmp_path):
    print("check: a missing layout is refused by the reader")
    with pytest.raises(FileNotFoundError):
        read_top_cells(tmp_path / f"{CELL}.gds")
    with pytest.raises(FileNotFoundError):
        read_unit(tmp_path / f"{CELL}.gds", CELL)


def test_layout_garbled_fails(tmp_path):
    print("check: a layout of a few bytes of text is refused by the reader")
    garbled = tmp_path / f"{CELL}.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(ReadError):
        read_top_cells(garbled)
    with pytest.raises(ReadError):
        read_unit(garbled, CELL)


def test_layout_mirrored_finds_both_dummies(pmos_unit_views, tmp_path):
    print("check: on a copy mirrored in x the drain-side dummy comes first and both dummies are found")
    mirrored = read_unit(copy_mirrored(pmos_unit_views["gds"], tmp_path / "mirrored.gds"), CELL)
    dummies = check_dummies(mirrored)
    print(f"found: drain-side dummy at x = {dummies['drain']['x']:.3f} um, "
          f"source-side dummy at x = {dummies['source']['x']:.3f} um")
    assert dummies["drain"]["x"] < dummies["source"]["x"], "drain-side dummy is not first on the mirrored copy"
    assert check_outer_diffusions(mirrored) == "right", "source side is not on the right on the mirrored copy"


@pytest.mark.parametrize("side", ["source", "drain"])
def test_layout_without_one_dummy_fails(pmos_unit_views, tmp_path, side):
    print(f"check: a copy without the {side}-side dummy fails the dummy and outer-diffusion checks")
    unit = read_unit(copy_without_dummy(pmos_unit_views["gds"], tmp_path / f"no_{side}_dummy.gds", side), CELL)
    with pytest.raises(AssertionError, match="three gate fingers"):
        check_dummies(unit)
    with pytest.raises(AssertionError, match="three gate fingers"):
        check_outer_diffusions(unit)
