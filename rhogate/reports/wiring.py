"""Wiring report of the leg array"""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from rhogate import kit
from rhogate.layout import LayoutError, read_top
from rhogate.placement import BIAS, EDGE, FILLER, leg_map, weight_names
from rhogate.primitives.rg_leg_array_k4 import BITS, EDGE_CELL, FILLER_CELL, LEG_CELL
from rhogate.primitives.rg_leg_array_k4 import CELL as ARRAY
from rhogate.primitives.rg_pmos_unit import CELL as UNIT
from rhogate.primitives.rg_pmos_unit import DUMMY_GATES, FILLER_GATES, GATES, MODEL, UNIT_WIDTH
from rhogate.primitives.rg_rail_strap import METALS, VIAS
from rhogate.spice import FigureError, NetlistError, print_figures, read_figures, spice_number, statements

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = "build/spice/{cell}.spice"
EXTRACTED = "build/extracted/{cell}.spice"
LAYOUT = "build/gds/{cell}.gds"
RUNS = "build/wiring"
LIMITS = "signoff/rhogate.limits.toml"

# Code-0 bench: the typical corner of the specification, a 1 mA DC sink from VVDD
TYPICAL = "tt"
ARRAY_SINK_A = 1e-3
NGSPICE_TIMEOUT_S = 600

# Kit model library and section for each device family at the typical corner; the
# resistor library is loaded only when the netlist holds a kit resistor
LIBRARIES = {"sg13_lv_": ("cornerMOSlv.lib", "mos_tt"), "rsil": ("cornerRES.lib", "res_typ"),
             "rppd": ("cornerRES.lib", "res_typ"), "rhigh": ("cornerRES.lib", "res_typ")}

# Gate net of each finger of a filler and an edge-dummy site; a weight's site has GATES
SITE_GATES = {FILLER: FILLER_GATES, EDGE: DUMMY_GATES}


class ReportError(Exception):
    """A figure that the report cannot make."""


def read_parameters(fields, where):
    """key=value fields as numbers, by lower-case key."""
    parameters = {}
    for field in fields:
        key, _, text = field.partition("=")
        value = spice_number(text)
        if not key or value is None or key.lower() in parameters:
            raise NetlistError(f"{where}: cannot parse parameter {field!r}")
        parameters[key.lower()] = value
    return parameters


def read_device(fields, where):
    """X or M line: name, nodes, model, then key=value parameters. Nodes are upper case,
    since SPICE names are not case-sensitive."""
    positional = [field for field in fields if "=" not in field]
    if len(positional) < 3 or fields[:len(positional)] != positional:
        raise NetlistError(f"{where}: cannot parse")
    device = {"name": positional[0], "nodes": [node.upper() for node in positional[1:-1]],
              "model": positional[-1].lower(),
              "parameters": read_parameters(fields[len(positional):], where)}

    # the transistors summed need four terminals and a width
    if device["model"] == MODEL and (len(device["nodes"]) != 4 or "w" not in device["parameters"]):
        raise NetlistError(f"{where}: cannot parse: {MODEL} needs d g s b and w")
    return device


def read_two_terminal(fields, where):
    """R or C line: name, two nodes, a value, then key=value parameters."""
    if len(fields) < 4 or any("=" in field for field in fields[:4]):
        raise NetlistError(f"{where}: cannot parse")
    value = spice_number(fields[3])
    if value is None or value < 0:
        raise NetlistError(f"{where}: cannot parse value {fields[3]!r}")
    read_parameters(fields[4:], where)
    return fields[1].upper(), fields[2].upper(), value


def read_netlist(path):
    """The one subcircuit of a SPICE file: its name, ports, devices and wire resistors.
    Raises NetlistError on a missing file, a line it cannot parse, or no device."""
    path = str(path)
    netlist = None
    inside = False
    for number, text in statements(path):
        where = f"{path}:{number}: {text[:80]!r}"
        fields = text.split()
        keyword = fields[0].lower()

        # subcircuit bounds
        if keyword == ".subckt":
            if netlist is not None or len(fields) < 2 or any("=" in field for field in fields[2:]):
                raise NetlistError(f"{where}: cannot parse (one subckt with plain ports expected)")
            netlist = {"path": path, "name": fields[1], "ports": [port.upper() for port in fields[2:]],
                       "devices": [], "resistors": []}
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif keyword == ".end" and not inside:
            continue

        # elements
        elif inside and keyword[0] in "xm":
            netlist["devices"].append(read_device(fields, where))
        elif inside and keyword[0] == "r":
            netlist["resistors"].append(read_two_terminal(fields, where)[:2])
        elif inside and keyword[0] == "c":
            read_two_terminal(fields, where)
        else:
            raise NetlistError(f"{where}: cannot parse")

    if netlist is None:
        raise NetlistError(f"{path}: no subckt")
    if inside:
        raise NetlistError(f"{path}: subckt {netlist['name']} has no .ends")
    if not netlist["devices"]:
        raise NetlistError(f"{path}: no device")
    return netlist


def nets(netlist):
    """Net of every node: nodes that wire resistors join are one net. A net takes the name
    of its port, or else of its one node without a piece suffix (NET__piece), or else the
    first of its nodes in sorted order, so the order of the lines never matters."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # join the two nodes of every resistor
    nodes = set(netlist["ports"])
    for device in netlist["devices"]:
        nodes.update(device["nodes"])
    for first, second in netlist["resistors"]:
        nodes.update((first, second))
        parent[root(first)] = root(second)

    # name each group of joined nodes
    groups = defaultdict(list)
    for node in nodes:
        groups[root(node)].append(node)
    names = {}
    for members in groups.values():
        ports = sorted(set(members) & set(netlist["ports"]))
        if len(ports) > 1:
            raise NetlistError(f"{netlist['path']}: wire resistors join the ports {' and '.join(ports)}")
        whole = sorted(member for member in members if "__" not in member)
        name = ports[0] if ports else (whole or sorted(members))[0]
        for member in members:
            names[member] = name
    return names


def gate_widths(netlist):
    """Total W in um of the sg13_lv_pmos devices (terminals d g s b) on each gate net,
    m included."""
    net_of = nets(netlist)
    widths = defaultdict(float)
    for device in netlist["devices"]:
        if device["model"] != MODEL:
            continue
        parameters = device["parameters"]
        widths[net_of[device["nodes"][1]]] += parameters["w"] * 1e6 * parameters.get("m", 1.0)
    if not widths:
        raise NetlistError(f"{netlist['path']}: no {MODEL} device")
    return {net: round(width, 6) for net, width in sorted(widths.items())}


def hand_gate_widths():
    """Gate width in um on each weight's net and on VDD, counted from the site map and
    the gates each site kind draws."""
    widths = {name: units * UNIT_WIDTH for name, units in weight_names(BITS).items()}
    vdd = 0.0
    for name in leg_map(BITS).values():
        gates = SITE_GATES.get(name, GATES)
        vdd += sum(UNIT_WIDTH for gate in gates if gate == "VDD")
    widths["VDD"] = vdd
    return widths


def typical_corner():
    """The tt corner of the specification: process, vdd in V, temp in C."""
    with open(ROOT / LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for corner in limits.get("corner", []):
        if corner.get("name") == TYPICAL:
            return corner
    raise ReportError(f"{LIMITS} has no corner {TYPICAL}")


def model_libraries(netlist):
    """Kit library and section for every device model in the netlist."""
    libraries = []
    for model in sorted({device["model"] for device in netlist["devices"]}):
        found = [library for family, library in LIBRARIES.items() if model.startswith(family)]
        if not found:
            raise ReportError(f"{netlist['path']}: no kit library known for model {model}")
        if found[0] not in libraries:
            libraries.append(found[0])
    return libraries


def model_lines(netlist, corner):
    """A deck's kit model libraries, its netlist and its temperature at the corner."""
    return [*(f".lib {library} {section}" for library, section in model_libraries(netlist)),
            f".include {Path(netlist['path']).name}",
            f".temp {corner['temp']:g}"]


def code0_deck(netlist, levels, sink, corner):
    """DC operating-point deck of one cell: each port at its level in V, a DC sink of
    sink A from VVDD, and the resistance (VDD - VVDD) / sink printed as r_ohm."""
    ports = netlist["ports"]
    if "VDD" not in ports or "VVDD" not in ports or set(ports) - {"VVDD"} != set(levels):
        raise ReportError(f"{netlist['path']}: ports {' '.join(ports)} do not match the bench")
    lines = [f"* {netlist['name']} code-0 resistance at {corner['name']}",
             f"* Measures the source-to-drain resistance (VDD - VVDD) / I of {netlist['name']} by DC",
             f"* operating point at {corner['temp']:g} C, with a DC sink of I = {sink:.6g} A from VVDD",
             "* and the ports at " + ", ".join(f"{port} = {level:g} V" for port, level in levels.items())
             + ".",
             "* Prints r_ohm.",
             *model_lines(netlist, corner),
             "",
             f"XDUT {' '.join(ports)} {netlist['name']}",
             *(f"V_{port} {port} 0 DC {level:g}" for port, level in levels.items()),
             f"ISINK VVDD 0 DC {sink:.6g}",
             "",
             ".control",
             "set numdgt=8",
             "op",
             f"let r_ohm = (v(VDD) - v(VVDD)) / {sink:.6g}",
             "print r_ohm",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def run_deck(run, netlist, deck, names, runs=RUNS):
    """One batch ngspice run of a deck in its own folder runs/run, beside a copy of the
    netlist it includes; returns the value of each of names, which the deck prints once
    each as 'name = number'. Any error, a missing figure or one that is not a finite
    number voids the run."""
    folder = ROOT / runs / run
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # the kit's .spiceinit loads the PSP model and finds the model libraries; one thread
    kit.write_spiceinit(folder)
    shutil.copy(netlist["path"], folder / Path(netlist["path"]).name)
    (folder / "deck.sp").write_text(deck)

    # run; the .spiceinit names the kit as $PDK_ROOT/$PDK
    environment = dict(os.environ, PDK=kit.KIT_NAME)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ReportError(f"ngspice run {run} took over {NGSPICE_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    # read each figure; any error, a garbled or twice-printed figure or a missing one voids the run
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    try:
        printed = read_figures(log, "ngspice.log")
    except FigureError as error:
        errors.append(str(error))
    missing = [name for name in names if name not in printed] if not errors else []
    if result.returncode != 0 or errors or missing:
        detail = errors[0] if errors else f"exit {result.returncode}, {', '.join(missing) or 'no figure'} not printed"
        raise ReportError(f"ngspice run {run} failed ({detail}); see {runs}/{run}/ngspice.log")
    return {name: printed[name] for name in names}


def simulate(run, netlist, levels, sink, corner):
    """One code-0 run in its own folder under build/wiring; returns r_ohm."""
    value = run_deck(run, netlist, code0_deck(netlist, levels, sink, corner), ["r_ohm"])["r_ohm"]
    if value <= 0:
        raise ReportError(f"ngspice run {run} failed (r_ohm {value}); see {RUNS}/{run}/ngspice.log")
    return value


def magic_resistances():
    """Ohm per square of each metal and ohm per via of each via level, by the kit's layer
    names, from the first (typical) style of the kit's Magic extraction rules."""
    magic = os.path.join(kit.kit_root(), "libs.tech", "magic")

    # Magic's name of each kit layer, from the lef section ("routing m6 TopMetal1", "cut via5 TopVia1")
    with open(os.path.join(magic, "ihp-sg13g2.tech")) as handle:
        lines = [line.split() for line in handle]
    start = lines.index(["lef"])
    end = lines.index(["end"], start)
    names = {words[2]: words[1] for words in lines[start:end]
             if len(words) == 3 and words[0] in ("routing", "cut")}

    # split the extraction rules into variants blocks
    with open(os.path.join(magic, "ihp-sg13g2-extract.tech")) as handle:
        lines = [line.split() for line in handle]
    blocks = []
    for words in lines:
        if words and words[0] == "variants":
            blocks.append((" ".join(words[1:]).split(","), []))
        elif blocks and words:
            blocks[-1][1].append(words)

    # values of the first block of the default style "()" that gives resistances, in milliohm
    typical = [block for variants, block in blocks
               if "()" in variants and any(words[0] == "resist" for words in block)]
    if not typical:
        raise ReportError("no typical resistance block in the kit's Magic extraction rules")
    sheets, vias = {}, {}
    for words in typical[0]:
        if len(words) >= 3 and words[0] == "resist":
            types = re.match(r"\(([^)]*)\)", words[1])
            for alias in types.group(1).split(",") if types else []:
                sheets[alias] = float(words[2]) / 1000
        elif len(words) >= 3 and words[0] == "contact":
            vias[words[1]] = float(words[2]) / 1000

    # the kit's aliases name all of a metal's types allmN after the routing type mN
    values = {}
    for layer in METALS + VIAS:
        magic_name = names.get(layer)
        value = vias.get(magic_name) if layer in VIAS else sheets.get(f"all{magic_name}")
        if value is None:
            raise ReportError(f"no Magic resistance for {layer} ({magic_name}) in the kit's "
                              "extraction rules")
        values[layer] = value
    return values


def load_span(columns, pitch, feed_edge):
    """Feed length from the spine's edge to the nearest loaded site, and the span of the
    loaded sites, in um, for sites at the columns of one row."""
    first = min(columns) * pitch
    last = max(columns) * pitch + pitch
    if feed_edge <= first:
        return first - feed_edge, last - first
    return feed_edge - last, last - first


def strap_row_resistance(conductance, feed, span):
    """A row strap fed from one end: the feed length whole, and one third of the span,
    where the units draw the current uniformly. Conductance in um per ohm, lengths in um."""
    return (feed + span / 3) / conductance


def spine_arms(pin_y, loads):
    """The arms of a spine fed at its pin, as {"up" or "down": (length in um, share of the
    current)}: each from the pin to its farthest loaded row. Loads are (y in um, current)
    of the rows."""
    total = sum(current for _, current in loads)
    arms = {}
    for direction, upper in (("up", True), ("down", False)):
        arm = [(y, current) for y, current in loads if (y >= pin_y) == upper]
        if arm:
            length = max(abs(y - pin_y) for y, _ in arm)
            arms[direction] = (length, sum(current for _, current in arm) / total)
    return arms


def spine_resistance(sheet, width, pin_y, loads):
    """A spine fed at its pin: each arm counts one third of its end-to-end resistance, as
    its rows draw the current along it, at its share of the current squared."""
    arms = spine_arms(pin_y, loads).values()
    return sum(sheet * length / width / 3 * share ** 2 for length, share in arms)


def read_layout(path):
    """Top cell of the array's GDS and its layout."""
    try:
        layout, top = read_top(str(path))
    except LayoutError as error:
        raise ReportError(str(error)) from None
    if top.name != ARRAY:
        raise ReportError(f"{path}: top cell {top.name}, expected {ARRAY}")
    return layout, top


def read_sites(layout, top):
    """Site pitch in um and the site map, checked against the cells drawn on the sites."""
    drawn_kinds = {LEG_CELL: "leg", FILLER_CELL: FILLER, EDGE_CELL: EDGE}
    origins = [(instance.dcplx_trans.disp, layout.cell(instance.cell_index).name)
               for instance in top.each_inst()]
    xs = sorted({round(point.x, 6) for point, _ in origins})
    ys = sorted({round(point.y, 6) for point, _ in origins})
    pitch_x, pitch_y = xs[1] - xs[0], ys[1] - ys[0]

    # every drawn site must be the map's kind: a weight's leg, a filler or an edge dummy
    placement = leg_map(BITS)
    for point, name in origins:
        site = (round(point.x / pitch_x), round(point.y / pitch_y))
        meant = placement.get(site)
        meant_kind = meant if meant in (FILLER, EDGE) else "leg"
        if meant is None or drawn_kinds.get(name) != meant_kind:
            raise ReportError(f"site {site} holds {name}, the map says {meant}")
    if len(origins) != len(placement):
        raise ReportError(f"{len(origins)} sites drawn, the map has {len(placement)}")
    return pitch_x, pitch_y, placement


def read_straps(layout, top):
    """Straps as drawn by draw_strap: boxes of one footprint on consecutive metals of the
    top cell, with a via array on every level between them. Returns each strap's box in
    um, its metals and its via count per level."""
    footprints = defaultdict(list)
    for metal in METALS:
        for shape in top.shapes(layout.layer(*kit.layer(f"{metal}.drawing"))).each():
            if shape.is_box():
                box = shape.box
                footprints[(box.left, box.bottom, box.right, box.top)].append(metal)
    vias = {}
    for level in VIAS:
        vias[level] = db.Region(top.shapes(layout.layer(*kit.layer(f"{level}.drawing"))))
        vias[level].merged_semantics = False

    straps = []
    for corners, metals in footprints.items():
        metals = sorted(metals, key=METALS.index)
        first, last = METALS.index(metals[0]), METALS.index(metals[-1])
        if len(metals) < 2 or last - first + 1 != len(metals):
            continue
        box = db.Box(*corners)
        counts = {level: vias[level].inside(db.Region(box)).count() for level in VIAS[first:last]}

        # metal alone on every level, such as a band's bridge to its spine, is no strap
        if not all(counts.values()):
            continue
        straps.append({"box": box.to_dtype(layout.dbu), "metals": metals, "vias": counts})
    return straps


def strap_nets(layout, top, straps):
    """Net of each strap: a spine's is its TopMetal1 label; a strap that reaches a spine
    within a via space (Vn_b, the gap a band keeps) takes the spine's; a strap under
    another on a shared metal takes that one's."""
    gap = kit.rule("Vn_b") + 1e-6
    labels = [(shape.text_string, shape.text_dpos) for shape in
              top.shapes(layout.layer(*kit.layer("TopMetal1.text"))).each() if shape.is_text()]
    spines = {}
    for strap in straps:
        if "TopMetal1" in strap["metals"]:
            names = [name for name, point in labels if strap["box"].contains(point)]
            if len(names) != 1:
                raise ReportError(f"spine at {strap['box']} um carries labels {names}, expected one")
            strap["net"] = names[0]
            strap["pin"] = next(point for name, point in labels if name == names[0])
            spines[names[0]] = strap

    # straps beside a spine, then the straps under them
    for strap in straps:
        if "net" in strap:
            continue
        for name, spine in spines.items():
            box, edge = strap["box"], spine["box"]
            beside = min(abs(box.left - edge.right), abs(edge.left - box.right)) <= gap
            if beside and box.bottom < edge.top and box.top > edge.bottom:
                strap["net"] = name
    for strap in straps:
        if "net" in strap:
            continue
        owners = {other["net"] for other in straps if "net" in other and "TopMetal1" not in other["metals"]
                  and set(other["metals"]) & set(strap["metals"]) and other["box"].overlaps(strap["box"])}
        if len(owners) != 1:
            raise ReportError(f"strap at {strap['box']} um joins nets {sorted(owners)}, expected one")
        strap["net"] = owners.pop()
    return spines


def stack_conductance(boxes, resistances, dbu):
    """The metals over a row in parallel along x, in um per ohm: the sum of each metal's
    merged height over its sheet resistance. A length L of the row has L over it ohms."""
    conductance = 0.0
    for metal, region in boxes.items():
        for polygon in region.merged().each():
            conductance += polygon.bbox().height() * dbu / resistances[metal]
    return conductance


def row_terms(layout, side, rows, units, pitch_x, edge, resistances):
    """Row straps of one supply: the metals in parallel along each loaded row, then each
    via level, the rows added at their share of the current squared. Returns the terms
    in ohm, the dimensions and counts used, and each row's (y in um, bias units)."""
    total = sum(len(columns) for columns in units.values())
    metal = 0.0
    vias = defaultdict(float)
    per_um, lengths, counts, loads = [], [], defaultdict(list), []
    for row, columns in sorted(units.items()):
        share = len(columns) / total

        # metals along the row
        boxes = defaultdict(db.Region)
        for strap in rows[row]:
            for name in strap["metals"]:
                boxes[name].insert(db.Box(strap["box"].to_itype(layout.dbu)))
        conductance = stack_conductance(boxes, resistances, layout.dbu)
        feed, span = load_span(columns, pitch_x, edge)
        metal += strap_row_resistance(conductance, feed, span) * share ** 2
        per_um.append(1000 / conductance)
        lengths.append(feed + span / 3)

        # via levels of the row
        for level in VIAS:
            count = sum(strap["vias"].get(level, 0) for strap in rows[row])
            if count:
                vias[level] += resistances[level] / count * share ** 2
                counts[level].append(count)
        loads.append((sum(strap["box"].center().y for strap in rows[row]) / len(rows[row]), len(columns)))

    terms = {f"{side}_rows": metal}
    details = {f"{side}_row_stack_mohm_per_um_min": min(per_um),
               f"{side}_row_stack_mohm_per_um_max": max(per_um),
               f"{side}_row_feed_and_third_span_um_min": min(lengths),
               f"{side}_row_feed_and_third_span_um_max": max(lengths)}
    for level in reversed(VIAS):
        if level in vias:
            terms[f"{side}_rows_{level.lower()}"] = vias[level]
            details[f"{side}_row_{level.lower()}_vias_min"] = min(counts[level])
            details[f"{side}_row_{level.lower()}_vias_max"] = max(counts[level])
    return terms, details, loads


def spine_terms(side, spine, loads, resistances):
    """One spine: its metals in parallel from the pin to the rows, then each via level.
    Returns the terms in ohm and the dimensions and counts used."""
    sheet = 1 / sum(1 / resistances[metal] for metal in spine["metals"])
    width = spine["box"].width()
    terms = {f"{side}_spine": spine_resistance(sheet, width, spine["pin"].y, loads)}
    details = {f"{side}_spine_width_um": width, f"{side}_spine_stack_mohm_per_square": 1000 * sheet}
    for direction, (length, share) in spine_arms(spine["pin"].y, loads).items():
        details[f"{side}_spine_arm_{direction}_um"] = length
        details[f"{side}_spine_arm_{direction}_share"] = share
    for level in reversed(VIAS):
        if spine["vias"].get(level):
            terms[f"{side}_spine_{level.lower()}"] = resistances[level] / spine["vias"][level]
            details[f"{side}_spine_{level.lower()}_vias"] = spine["vias"][level]
    return terms, details


def hand_straps(layout, top, resistances):
    """Closed-form estimate of the strap resistance at code 0, term by term, in ohm, and
    the dimensions and counts it used. The bias units draw equal currents; each row strap and spine takes
    the distributed-load rule of its function above; each via level divides Magic's
    per-via resistance by the vias of its strap."""
    pitch_x, pitch_y, placement = read_sites(layout, top)
    straps = read_straps(layout, top)
    spines = strap_nets(layout, top, straps)
    if set(spines) != {"VDD", "VVDD"}:
        raise ReportError(f"spines found for {sorted(spines)}, expected VDD and VVDD")

    # bias units of each row, by the map
    units = defaultdict(list)
    for (column, row), name in placement.items():
        if name == BIAS:
            units[row].append(column)
    total = sum(len(columns) for columns in units.values())
    terms = {}
    details = {"site_pitch_x_um": pitch_x, "site_pitch_y_um": pitch_y, "bias_rows": len(units),
               "row_share_squares": sum((len(columns) / total) ** 2 for columns in units.values())}

    for net in ("VDD", "VVDD"):
        spine = spines[net]
        side = net.lower()

        # the straps of each loaded row, by the site row nearest their centre
        rows = defaultdict(list)
        for strap in straps:
            if strap["net"] == net and strap is not spine:
                rows[round(strap["box"].center().y / pitch_y)].append(strap)
        if set(units) - set(rows):
            raise ReportError(f"rows {sorted(set(units) - set(rows))} hold bias units but no {net} strap")

        # the spine's edge that faces the sites; the centre site sits at the origin
        edge = spine["box"].right if spine["box"].center().x < 0 else spine["box"].left

        # from the pin: the spine, then the rows
        row_values, row_details, loads = row_terms(layout, side, rows, units, pitch_x, edge, resistances)
        spine_values, spine_details = spine_terms(side, spine, loads, resistances)
        terms.update(spine_values)
        terms.update(row_values)
        details.update(spine_details)
        details.update(row_details)
    return terms, details


def width_figures():
    """Gate width on each gate net from the unit counts, on the schematic and on the
    extracted netlist, and the bias leg's unit count."""
    hand = hand_gate_widths()
    widths = {"hand": hand}
    for source, path in (("schematic", SCHEMATIC), ("extracted", EXTRACTED)):
        widths[source] = gate_widths(read_netlist(ROOT / path.format(cell=ARRAY)))

    # every weight and the dummies from each source, then any other gate net found
    figures = []
    for net in list(weight_names(BITS)) + ["VDD"]:
        for source, found in widths.items():
            if net not in found:
                raise ReportError(f"no {MODEL} gate on {net} in the {source} figures")
            figures.append((f"gate_width_{net.lower()}_{source}_um", found[net]))
    for source in ("schematic", "extracted"):
        for net in sorted(set(widths[source]) - set(hand)):
            figures.append((f"gate_width_{net.lower()}_{source}_um", widths[source][net]))

    # bias units: the extracted bias leg's width over the unit's leg width
    unit_width = gate_widths(read_netlist(ROOT / SCHEMATIC.format(cell=UNIT))).get("G")
    if not unit_width:
        raise ReportError(f"{UNIT}: no {MODEL} gate on G")
    return figures, widths["extracted"][BIAS] / unit_width


def resistance_figures(corner, bias_units):
    """Code-0 resistance of the array and of one bias unit at its share of the sink, on
    the schematic and on the extracted netlist, and the wiring split between the units'
    own contacts and strips and the array's straps."""
    vdd = float(corner["vdd"])
    figures = []

    # the array: G0..G3 off at VDD, GB on at 0 V
    levels = {"VDD": vdd, "VSS": 0.0, BIAS: 0.0}
    levels.update({name: vdd for name in weight_names(BITS) if name != BIAS})
    array = {}
    for source, path in (("schematic", SCHEMATIC), ("extracted", EXTRACTED)):
        netlist = read_netlist(ROOT / path.format(cell=ARRAY))
        array[source] = simulate(f"{ARRAY}_{source}", netlist, levels, ARRAY_SINK_A, corner)
        figures.append((f"r_code0_{source}_ohm", array[source]))
    wiring = array["extracted"] - array["schematic"]
    figures += [("r_wiring_ohm", wiring), ("r_wiring_pct", 100 * wiring / array["schematic"])]

    # one bias unit, gate on at 0 V, at its share of the sink
    sink = ARRAY_SINK_A / bias_units
    figures += [("bias_units", bias_units), ("unit_sink_ua", sink * 1e6)]
    unit = {}
    for source, path in (("schematic", SCHEMATIC), ("extracted", EXTRACTED)):
        netlist = read_netlist(ROOT / path.format(cell=UNIT))
        unit[source] = simulate(f"{UNIT}_{source}", netlist, {"VDD": vdd, "G": 0.0}, sink, corner)
        figures.append((f"r_unit_{source}_ohm", unit[source]))
    unit_wiring = unit["extracted"] - unit["schematic"]
    figures.append(("r_unit_wiring_ohm", unit_wiring))

    # the array's wiring: the bias units' own in parallel, the straps the rest
    units_share = unit_wiring / bias_units
    straps_share = wiring - units_share
    figures += [("r_wiring_units_ohm", units_share),
                ("r_wiring_units_pct", 100 * units_share / array["schematic"]),
                ("r_wiring_straps_ohm", straps_share),
                ("r_wiring_straps_pct", 100 * straps_share / array["schematic"])]
    return figures, array["schematic"], straps_share


def hand_figures(code0, straps_extracted):
    """The kit's Magic resistances, the closed-form estimate's dimensions and terms, and its
    total against the extracted straps share."""
    figures = []
    resistances = magic_resistances()
    for layer in METALS:
        figures.append((f"magic_{layer.lower()}_mohm_per_square", 1000 * resistances[layer]))
    for layer in VIAS:
        figures.append((f"magic_{layer.lower()}_ohm_per_via", resistances[layer]))

    # dimensions and counts, then the terms
    layout, top = read_layout(ROOT / LAYOUT.format(cell=ARRAY))
    terms, details = hand_straps(layout, top, resistances)
    figures += list(details.items())
    figures += [(f"r_hand_{name}_ohm", value) for name, value in terms.items()]
    total = sum(terms.values())
    figures += [("r_straps_hand_ohm", total), ("r_straps_hand_pct", 100 * total / code0),
                ("straps_extracted_over_hand", straps_extracted / total)]
    return figures


def report():
    """Every figure, in print order, as (name, value)."""
    widths, bias_units = width_figures()
    resistances, code0, straps_extracted = resistance_figures(typical_corner(), bias_units)
    return widths + resistances + hand_figures(code0, straps_extracted)


def main():
    try:
        figures = report()
    except (NetlistError, ReportError, OSError, RuntimeError, KeyError, ValueError) as error:
        print(f"wiring report: {error}", file=sys.stderr)
        return 1

    # a figure that is not a finite number is never printed as one
    return 1 if print_figures(figures, "wiring report") else 0


if __name__ == "__main__":
    sys.exit(main())
