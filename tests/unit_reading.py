"""Unit cell reading"""

import os

import klayout.db as db

from rhogate import kit
from rhogate.spice import NetlistError, spice_number
from rhogate.spice import statements as read_statements


class ReadError(Exception):
    """A view that cannot be read as a netlist or a layout."""


TERMINALS = ("drain", "gate", "source", "bulk")


def read_device(fields, where):
    """One MOSFET line (X or M): name, drain, gate, source, bulk, model, w and l in um, ng, m."""
    positional = []
    for field in fields:
        if "=" in field:
            break
        positional.append(field)
    if len(positional) != 1 + len(TERMINALS) + 1:
        raise ReadError(f"{where}: cannot parse: expected name, four terminals and a model")
    device = {"name": positional[0], "model": positional[-1]}
    device.update(zip(TERMINALS, positional[1:-1]))

    # parameters: every one key=value, no key twice
    parameters = {}
    for field in fields[len(positional):]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value or key.lower() in parameters:
            raise ReadError(f"{where}: cannot parse parameter {field!r}")
        parameters[key.lower()] = value

    # sizes: w and l must be given; ng and m default to 1 as in SPICE
    for key, default, scale in (("w", None, 1e6), ("l", None, 1e6), ("ng", "1", 1.0), ("m", "1", 1.0)):
        text = parameters.get(key, default)
        if text is None:
            raise ReadError(f"{where}: cannot parse: no {key}")
        value = spice_number(text)
        if value is None:
            raise ReadError(f"{where}: cannot parse {key}={text!r}")
        device[key] = round(value * scale, 9)
    return device


def read_subckt(path):
    """The one subcircuit of a SPICE file: name, ports and devices; raises ReadError on
    any line it cannot parse."""
    # statements: comments and blank lines dropped, continuation lines joined
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    try:
        statements = read_statements(str(path))
    except NetlistError as error:
        raise ReadError(str(error)) from None

    # subcircuits and their device lines
    subckts = []
    current = None
    for number, text in statements:
        where = f"{path}:{number}: {text!r}"
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            ports = fields[2:]
            if current is not None or len(fields) < 2 or any("=" in port or ":" in port for port in ports):
                raise ReadError(f"{where}: cannot parse")
            current = {"name": fields[1], "ports": ports, "devices": []}
            subckts.append(current)
        elif keyword == ".ends" and current is not None:
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif current is not None and fields[0][0].upper() in "XM":
            current["devices"].append(read_device(fields, where))
        else:
            raise ReadError(f"{where}: cannot parse")
    if current is not None:
        raise ReadError(f"{path}: subckt {current['name']} has no .ends")
    if len(subckts) != 1:
        raise ReadError(f"{path}: expected one subckt, found {len(subckts)}")
    return subckts[0]


def load_layout(path):
    """A GDS file as a klayout Layout; FileNotFoundError or ReadError when it cannot be read."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadError(f"cannot read layout {path}: {error}") from None
    return layout


def read_top_cells(path):
    layout = load_layout(path)
    return sorted(cell.name for cell in layout.top_cells())


def merged(layout, cell, name):
    """Merged shapes of one kit layer in a cell and all below it, in database units."""
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def read_labels(layout, cell, name):
    """Texts of one kit layer in a cell and all below it, as (text, point in dbu)."""
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*kit.layer(name)))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.trans.disp.to_p()))
        iterator.next()
    return found


def polygon_at(polygons, point):
    """Index of the polygon that holds the point (edges included), or None."""
    for number, polygon in enumerate(polygons):
        if polygon.inside(point):
            return number
    return None


def nets_through_contacts(element, contacts, metals, metal_names):
    """Labels of the Metal1 polygons that reach an element through a contact on it."""
    on_element = contacts.overlapping(element)
    names = set()
    for polygon, labels in zip(metals, metal_names):
        if not db.Region(polygon).overlapping(on_element).is_empty():
            names |= labels
    return names


def read_unit(path, cell_name):
    """What the unit tests need from a layout: labels, pins, gate fingers, diffusions,
    n-taps and wells, each with the labelled nets it reaches. Sizes in um."""
    layout = load_layout(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise ReadError(f"{path}: no cell {cell_name}")
    scale = layout.dbu

    # layers
    activ = merged(layout, cell, "Activ.drawing")
    poly = merged(layout, cell, "GatPoly.drawing")
    contacts = merged(layout, cell, "Cont.drawing")
    metal = merged(layout, cell, "Metal1.drawing")
    pins = merged(layout, cell, "Metal1.pin")
    implant = merged(layout, cell, "pSD.drawing")
    well = merged(layout, cell, "NWell.drawing")

    # labels and the Metal1 polygons they name
    metals = list(metal.each())
    wells = list(well.each())
    pin_polygons = list(pins.each())
    labels = []
    for text, point in read_labels(layout, cell, "Metal1.text"):
        labels.append({"text": text, "x": point.x * scale, "y": point.y * scale,
                       "on_pin": polygon_at(pin_polygons, point) is not None,
                       "metal": polygon_at(metals, point)})
    metal_names = [{label["text"] for label in labels if label["metal"] == number}
                   for number in range(len(metals))]

    # gate fingers: GatPoly & Activ, each with the poly polygon that carries it
    actives = [polygon for polygon in activ.each() if not db.Region(polygon).overlapping(poly).is_empty()]
    diffusion = db.Region()
    for polygon in actives:
        diffusion.insert(polygon)
    diffusion = (diffusion - poly).merged()
    fingers = []
    for finger in (poly & activ).merged().each():
        finger_region = db.Region(finger)
        carrier = poly.overlapping(finger_region)
        source_drain = (finger_region.edges() & diffusion.edges()).merged()
        edges = list(source_drain.each())
        width = length = None
        if len(edges) == 2 and edges[0].is_parallel(edges[1]):
            width = round(source_drain.length() / 2 * scale, 6)
            length = round(edges[0].distance_abs(edges[1].p1) * scale, 6)
        fingers.append({"x": finger.bbox().center().x * scale, "poly": carrier,
                        "active": polygon_at(actives, finger.bbox().center()),
                        "width": width, "length": length,
                        "nets": nets_through_contacts(carrier, contacts, metals, metal_names)})
    fingers.sort(key=lambda item: item["x"])

    # diffusions: Activ - GatPoly on the actives that hold fingers
    diffusions = [{"x": polygon.bbox().center().x * scale,
                   "nets": nets_through_contacts(db.Region(polygon), contacts, metals, metal_names)}
                  for polygon in diffusion.each()]
    diffusions.sort(key=lambda item: item["x"])

    # n-taps: Activ inside NWell and not under pSD
    taps = []
    for polygon in activ.inside(well).not_overlapping(implant).each():
        center = polygon.bbox().center()
        taps.append({"x": center.x * scale, "y": center.y * scale,
                     "well": polygon_at(wells, center),
                     "nets": nets_through_contacts(db.Region(polygon), contacts, metals, metal_names)})

    return {"labels": labels, "metal_names": metal_names, "fingers": fingers,
            "diffusions": diffusions, "taps": taps,
            "active_wells": [polygon_at(wells, polygon.bbox().center()) for polygon in actives],
            "actives": len(actives)}
