"""Second computation of the gate_cap bench

The input capacitance of each gate pin with its gate at 0 V (leg on), at tt, against a closed
form: the units on the pin (rhogate.placement) times one unit's gate capacitance, plus the
wiring capacitance of the pin's bus in the extracted netlist that the bench ran on.

One unit's gate capacitance comes from the kit's PSP card of sg13_lv_pmos, read by parameter
name, with W and L of the unit from its generator. PSP 103 takes the charge of the gate over
its own CV dimensions, not the drawn ones (PSP 103 model code, the geometry and the
local-parameter sections, as the kit ships it in its Verilog-A folder):

    LEcv = L + delLPS - 2 LAP + DLQ     WEcv = W + delWOD - 2 WOT + DWQ     Wcv = W + delWOD + DWQ
    delLPS = LVARO (1 + LVARL LEN/L) (1 + LVARW WEN/W), delWOD alike with WVARO, WVARL, WVARW
    channel  C_ch = eps0 EPSROXO WEcv LEcv / TOXO
    overlap  C_ov = eps0 EPSROXO WEcv LOV / TOXOVO, at the source and again at the drain
    fringe   C_fr = CFRW Wcv / WEN, at the source and again at the drain
    gate to bulk over the field  C_gbov = CGBOVL (L + delLPS + DLQ) / LEN

The card's DLQ and LOV depend on its instance parameter pre_layout, which the extracted netlist
sets to 0: the kit's post-layout card leaves a CV channel of 25 nm of the drawn 130 nm, so the
channel term is a fifth of the oxide over the drawn area, eps0 EPSROXO W L / TOXO (2.28 fF a
unit). That drawn-area term is printed too (gate_cap_unit_drawn_ff); the check does not use it.
With it in place of the card's terms, GB's hand figure at tt would be 253.7 fF against the
bench's 175.5 fF, a ratio of 0.692, past 0.7.

Tolerance, block over hand, 0.7 to 1.3 (the issue's; its argument):
- The wiring term is the same netlist the bench ran on, every capacitor with one end on the
  pin's net counted in full, as the bench's AC sources hold every other net at AC ground. The
  bus resistance in series is a few ps of RC at the bench's 1 MHz.
- The channel term is an upper bound. In inversion the channel charge answers through the
  inversion layer's and the poly gate's depletion capacitance and the card's quantum-mechanical
  correction, all in series with the oxide. PSP's operating-point cgg of one lone device of the
  unit's size at tt, gate at 0 V and 30 mV across it, is 0.265 fF, 62% of C_ch (0.430 fF); that
  ngspice run was made while this check was written and is not part of it. The channel term is
  about a third of a unit's hand figure, so a unit reads about 14% under it: in the tt run of
  2026-12-20 a pin less its wiring, over its units, gave 1.023 to 1.026 fF on G0..G3 and
  1.056 fF on GB, against 1.200 fF.
- VVDD moves against the gate (the leg's gm over the rail's conductance, 3% of the gate's swing
  on GB at tt), which adds that fraction of the drain overlap: under 1% of the pin.
- Together the block should read 0 to 15% under the hand figure, most on GB, where the legs are
  over a third of the pin. 0.7 to 1.3 holds that with room and still fails at half or twice the
  hand figure and at a figure printed in pF for fF.
Two further checks catch what one ratio does not. The pins' figures at 0 V must rise in the
order of their hand figures (G0 < G1 < G2 < G3 < GB): a swap of G1 and G2 reads 1.295 and 0.750
against the other pin's hand figure, inside the tolerance, and only the order catches it. And
each pin must read more with its gate at 0 V than at VDD: the inversion layer adds the channel
term, so a swap of the two states is a failure.

Reads the gate_cap bench's run log at tt, FOLDER/spec/gate_cap/tt/run.log, and the extracted
netlist beside it (cells.spice, which signoff wrote for that run). `python3 -m
rhogate.reports.gate_cap FOLDER ...` prints every figure as `name = number` and exits non-zero
on a failure or on a missing or garbled log, figure or netlist.
"""

import ast
import math
import operator
import os
import re
import sys

from scipy.constants import epsilon_0

from rhogate import kit
from rhogate.placement import BIAS, weight_names
from rhogate.primitives.rg_leg_array_k4 import BITS
from rhogate.primitives.rg_pmos_unit import MODEL, UNIT_LENGTH, UNIT_WIDTH
from rhogate.reports.benches import judge, read_figures, run_log
from rhogate.reports.wiring import LIBRARIES, TYPICAL, ReportError, nets, read_netlist, read_two_terminal
from rhogate.spice import NetlistError, print_figures, spice_number, statements

BENCH = "gate_cap"
CHECK_NAME = "gate_cap"

# The tolerance of block over hand; the module's docstring argues it
TOLERANCE = (0.7, 1.3)

# The pins in the order of their units, LSB first, the bias gate last
PINS = [*(f"G{bit}" for bit in range(BITS)), BIAS]

# The kit's model files: the PSP card of the 1.2 V PMOS and the subcircuit that places it
MODELS = ("libs.tech", "ngspice", "models")
CARD_LIBRARY = "sg13g2_moslv_parm.lib"
CARD = "sg13g2_lv_pmos_psp"
SUBCKT_LIBRARY = "sg13g2_moslv_mod.lib"
CORNER_LIBRARY, CORNER_SECTION = LIBRARIES["sg13_lv_"]

# PSP's normalising length and width (LEN, WEN of its macro definitions), in m
PSP_LEN = 1e-6
PSP_WEN = 1e-6


# --- the kit's card ------------------------------------------------------------------------

def kit_model_file(name):
    return os.path.join(kit.kit_root(), *MODELS, name)


PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names, where):
    """A card's value: a number, or a quoted expression of numbers, names and + - * / ( ).
    Anything else raises ReportError naming where."""
    text = text.strip().strip("'").strip()
    value = spice_number(text)
    if value is not None:
        return value

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ReportError(f"{where}: cannot evaluate {text!r}")

    try:
        return walk(ast.parse(text, mode="eval"))
    except SyntaxError:
        raise ReportError(f"{where}: cannot evaluate {text!r}") from None


def model_card(path, name):
    """Parameters of one .model card of a kit library, by lower-case name, as their text."""
    for number, text in statements(path):
        fields = text.split()
        if fields[0].lower() == ".model" and len(fields) > 2 and fields[1].lower() == name:
            return {key.lower(): value for key, value in PARAMETER.findall(" ".join(fields[3:]))}
    raise ReportError(f"{path}: no .model {name}")


def subckt_defaults(path, name):
    """Instance parameters of a kit subcircuit and their defaults, by lower-case name."""
    for number, text in statements(path):
        fields = text.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            return {key.lower(): value for key, value in PARAMETER.findall(text)}
    raise ReportError(f"{path}: no .subckt {name}")


def corner_parameters(path, section):
    """The .param values of one .lib section of the kit's corner library, by lower-case name."""
    values, inside = {}, False
    for number, text in statements(path):
        fields = text.split()
        if fields[0].lower() == ".lib" and len(fields) == 2:
            inside = fields[1].lower() == section
        elif fields[0].lower() == ".endl":
            inside = False
        elif inside and fields[0].lower() == ".param":
            for key, value in PARAMETER.findall(text):
                values[key.lower()] = evaluate(value, {}, f"{path}:{number}")
    if not values:
        raise ReportError(f"{path}: no .param in section {section}")
    return values


def unit_gate_capacitance(card, names, width, length, where):
    """One unit's gate capacitance terms in F with its gate at 0 V, from the PSP card: channel
    (one), overlap and fringe (each of source and drain), gate to bulk; and the drawn-area
    oxide term eps0 EPSROXO W L / TOXO. width and length in m; names: the instance's
    parameters and the corner's, which the card's expressions use."""
    def value(parameter):
        if parameter not in card:
            raise ReportError(f"{where}: the card {CARD} has no {parameter}")
        return evaluate(card[parameter], names, f"{where}: {parameter}")

    if value("swjunasym") != 0:
        raise ReportError(f"{where}: the card's swjunasym is not 0; the drain's overlap and fringe are "
                          "taken equal to the source's")
    geometry = value("swgeo")
    if geometry not in (1, 2):
        raise ReportError(f"{where}: the card's swgeo {geometry:g} is not 1 or 2")

    i_l, i_w = PSP_LEN / length, PSP_WEN / width
    if geometry == 1:
        del_lps = value("lvaro") * (1 + value("lvarl") * i_l) * (1 + value("lvarw") * i_w)
        del_wod = value("wvaro") * (1 + value("wvarl") * i_l) * (1 + value("wvarw") * i_w)
    else:
        del_lps = value("lvaro") * (1 + value("lvarl") * i_l)
        del_wod = value("wvaro") * (1 + value("wvarw") * i_w)
    le_cv = length + del_lps - 2 * value("lap") + value("dlq")
    we_cv = width + del_wod - 2 * value("wot") + value("dwq")
    w_cv = width + del_wod + value("dwq")
    l_cv = length + del_lps + value("dlq")
    if min(le_cv, we_cv, w_cv, l_cv) <= 0:
        raise ReportError(f"{where}: the card gives no CV channel for W = {width:g} m, L = {length:g} m")

    permittivity = epsilon_0 * value("epsroxo")
    return {"le_cv_m": le_cv, "we_cv_m": we_cv,
            "channel": permittivity * we_cv * le_cv / value("toxo"),
            "overlap": 2 * permittivity * we_cv * value("lov") / value("toxovo"),
            "fringe": 2 * value("cfrw") * w_cv / PSP_WEN,
            "gate_bulk": value("cgbovl") * l_cv / PSP_LEN,
            "drawn": permittivity * width * length / value("toxo")}


# --- the extracted netlist -----------------------------------------------------------------

def read_capacitors(path):
    """Every capacitor of the netlist's subcircuit as (node, node, F)."""
    capacitors = []
    for number, text in statements(str(path)):
        fields = text.split()
        if fields[0][0].lower() == "c":
            capacitors.append(read_two_terminal(fields, f"{path}:{number}: {text[:80]!r}"))
    return capacitors


def wiring_capacitance(netlist, capacitors):
    """Capacitance in F from each net to every other net: the sum of the capacitors with one
    end on it. A node that no wire resistor or device names is its own net, NET__piece on NET."""
    net_of = nets(netlist)
    total = {}
    for first, second, value in capacitors:
        ends = [net_of.get(node, node.split("__")[0]) for node in (first, second)]
        if ends[0] == ends[1]:
            continue
        for end in ends:
            total[end] = total.get(end, 0.0) + value
    return total


def pin_devices(netlist, pin):
    """The sg13_lv_pmos devices whose gate is on the pin's net."""
    net_of = nets(netlist)
    return [device for device in netlist["devices"]
            if device["model"] == MODEL and net_of[device["nodes"][1]] == pin]


def pre_layout(netlist, defaults):
    """The one pre_layout of the netlist's sg13_lv_pmos devices (the subcircuit's default where a
    device does not set it)."""
    default = evaluate(defaults["pre_layout"], {}, f"{SUBCKT_LIBRARY}: pre_layout")
    found = {device["parameters"].get("pre_layout", default)
             for device in netlist["devices"] if device["model"] == MODEL}
    if len(found) != 1:
        raise ReportError(f"{netlist['path']}: the {MODEL} devices set pre_layout to {sorted(found)}, not one value")
    return found.pop()


# --- the check -----------------------------------------------------------------------------

def block_figures(folders):
    """The bench's figures at tt in fF, every pin at 0 V and at VDD, and the path of its log."""
    path = run_log(folders, BENCH, TYPICAL)
    printed = read_figures(path)
    wanted = [f"c_{pin.lower()}_{state}_ff" for pin in PINS for state in ("0v", "vdd")]
    missing = [name for name in wanted if name not in printed]
    if missing:
        raise ReportError(f"{path}: no figure {', '.join(missing)}")
    return {name: printed[name] for name in wanted}, path


def hand_figures(netlist, capacitors):
    """Per pin: its units, the devices' width in um on its net, the wiring in fF, and one
    unit's terms in fF."""
    defaults = subckt_defaults(kit_model_file(SUBCKT_LIBRARY), MODEL)
    names = corner_parameters(kit_model_file(CORNER_LIBRARY), CORNER_SECTION.lower())
    names.update({"pre_layout": pre_layout(netlist, defaults),
                  "ng": evaluate(defaults["ng"], {}, f"{SUBCKT_LIBRARY}: ng"),
                  "rfmode": evaluate(defaults["rfmode"], {}, f"{SUBCKT_LIBRARY}: rfmode")})
    card = model_card(kit_model_file(CARD_LIBRARY), CARD)
    unit = unit_gate_capacitance(card, names, UNIT_WIDTH * 1e-6, UNIT_LENGTH * 1e-6, CARD_LIBRARY)
    wiring = wiring_capacitance(netlist, capacitors)
    units = weight_names(BITS)
    pins = {}
    for pin in PINS:
        devices = pin_devices(netlist, pin)
        pins[pin] = {"units": units[pin],
                     "width_um": sum(d["parameters"]["w"] * 1e6 * d["parameters"].get("m", 1.0) for d in devices),
                     "lengths_um": sorted({round(d["parameters"].get("l", math.nan) * 1e6, 6) for d in devices}),
                     "wiring_ff": 1e15 * wiring.get(pin, 0.0)}
    return pins, {term: 1e15 * value for term, value in unit.items() if not term.endswith("_m")}, \
        {"pre_layout": names["pre_layout"], "le_cv_nm": 1e9 * unit["le_cv_m"], "we_cv_um": 1e6 * unit["we_cv_m"]}


def check(folders):
    """Every figure as (name, value) and the failures, each a string."""
    block, path = block_figures(folders)
    netlist_path = os.path.join(os.path.dirname(path), "cells.spice")
    netlist = read_netlist(netlist_path)
    pins, unit, geometry = hand_figures(netlist, read_capacitors(netlist_path))
    unit_ff = unit["channel"] + unit["overlap"] + unit["fringe"] + unit["gate_bulk"]

    figures = [("gate_cap_pre_layout", geometry["pre_layout"]), ("gate_cap_unit_le_cv_nm", geometry["le_cv_nm"]),
               ("gate_cap_unit_we_cv_um", geometry["we_cv_um"]),
               *((f"gate_cap_unit_{term}_ff", unit[term]) for term in ("channel", "overlap", "fringe", "gate_bulk")),
               ("gate_cap_unit_ff", unit_ff), ("gate_cap_unit_drawn_ff", unit["drawn"])]
    failures = []
    hands = {}
    for pin in PINS:
        name = pin.lower()
        found = pins[pin]

        # the extracted block must hold the placement map's units of the generator's size on the pin
        if not math.isclose(found["width_um"], found["units"] * UNIT_WIDTH, rel_tol=1e-9) \
                or found["lengths_um"] != [round(UNIT_LENGTH, 6)]:
            failures.append(f"{CHECK_NAME}_{name}: the extracted block has {found['width_um']:g} um of gate width "
                            f"at L = {found['lengths_um']} um on {pin}, the placement map "
                            f"{found['units']} units of {UNIT_WIDTH:g} um by {UNIT_LENGTH:g} um")

        hand = found["units"] * unit_ff + found["wiring_ff"]
        hands[pin] = hand
        ratio, failed = judge(f"{CHECK_NAME}_{name}", block[f"c_{name}_0v_ff"], hand, tolerance=TOLERANCE)
        failures += failed
        figures += [(f"gate_cap_{name}_block_ff", block[f"c_{name}_0v_ff"]),
                    (f"gate_cap_{name}_units", found["units"]),
                    (f"gate_cap_{name}_wiring_ff", found["wiring_ff"]), (f"gate_cap_{name}_hand_ff", hand),
                    (f"gate_cap_{name}_ratio", ratio)]

        # the sense of the state: the inversion layer adds the channel term at 0 V
        if not block[f"c_{name}_0v_ff"] > block[f"c_{name}_vdd_ff"]:
            failures.append(f"{CHECK_NAME}_{name}: {block[f'c_{name}_0v_ff']:g} fF with the gate at 0 V is not "
                            f"above {block[f'c_{name}_vdd_ff']:g} fF at VDD")

    # the pins' order: the block's figures at 0 V rise as the hand figures do
    by_hand = sorted(PINS, key=lambda pin: hands[pin])
    by_block = sorted(PINS, key=lambda pin: block[f"c_{pin.lower()}_0v_ff"])
    if by_block != by_hand:
        failures.append(f"{CHECK_NAME}: the pins at 0 V rise as {' < '.join(by_block)}, the hand figures as "
                        f"{' < '.join(by_hand)}")
    return figures, failures


def main(arguments):
    if not arguments:
        print("usage: python3 -m rhogate.reports.gate_cap FOLDER ...", file=sys.stderr)
        return 2
    try:
        figures, failures = check(arguments)
    except (NetlistError, ReportError, OSError, KeyError, ValueError) as error:
        print(f"gate_cap report: {error}", file=sys.stderr)
        return 1
    failures += print_figures(figures, "gate_cap report")
    for failure in failures:
        print(f"gate_cap report: FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
