"""Reading built views in tests"""

import os

import klayout.db as db

from rhogate import kit


def open_gds(gds_path):
    """Layout read from the file, or None and the reason it could not be read."""
    if not os.path.isfile(gds_path):
        return None, f"{gds_path}: no such file"
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        return None, f"{gds_path}: not readable as GDS ({error})"
    return layout, ""


def top_cell(gds_path):
    """Layout and its single top cell, or None and the problems found."""
    layout, reason = open_gds(gds_path)
    if layout is None:
        return None, None, [reason]
    tops = layout.top_cells()
    if len(tops) != 1:
        return None, None, [f"{len(tops)} top cells, expected one"]
    return layout, tops[0], []


def top_cell_named(gds_path, name):
    """Problems with the file's top cell: none readable, more than one, or another name."""
    layout, cell, problems = top_cell(gds_path)
    if cell is not None and cell.name != name:
        problems.append(f"top cell is {cell.name}, expected {name}")
    return problems


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def texts(layout, cell, name):
    return [shape for shape in cell.shapes(layout.layer(*kit.layer(name))).each() if shape.is_text()]


def netlist_lines(spice_path):
    """Lines of a SPICE file without blanks and comments, or None and the reason."""
    if not os.path.isfile(spice_path):
        return None, f"{spice_path}: no such file"
    with open(spice_path) as handle:
        return [line.strip() for line in handle if line.strip() and not line.startswith("*")], ""


def device_free_problems(spice_path, cell, ports):
    """Subckt of the cell with its ports in order, no device line, and its end."""
    lines, reason = netlist_lines(spice_path)
    if lines is None:
        return [reason]
    problems = []
    header = f".subckt {cell} {' '.join(ports)}"
    if header not in lines:
        problems.append(f"no line '{header}'")
    devices = [line for line in lines if not line.startswith(".")]
    if devices:
        problems.append(f"device lines found: {devices}")
    if ".ends" not in lines:
        problems.append("no .ends line")
    return problems


def edited_copy(gds_path, folder, edit, name):
    """Copy of the GDS, written as folder/name.gds, with edit(layout, cell) applied to its top cell."""
    layout = db.Layout()
    layout.read(gds_path)
    edit(layout, layout.top_cell())
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def show(problems):
    """Print what a check found, and hand it on."""
    for problem in problems:
        print("  found:", problem)
    return problems
