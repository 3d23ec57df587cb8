"""Second extraction of the leg array: klayout-pex against Magic

Compares kpex's extraction of rg_leg_array_k4 with Magic's, both read from their SPICE
netlists: the code-0 resistance from VDD to VVDD at tt, on the wiring report's own deck
(G0 to G3 at VDD, GB at 0 V, a 1 mA DC sink from VVDD), and the total wiring capacitance.

    python3 -m rhogate.reports.kpex_compare R_NETLIST CC_NETLIST

R_NETLIST is the netlist of `kpex extract --2.5D --mode R` (resistors, no capacitor) and
CC_NETLIST that of `--mode CC` (capacitors between nets, no resistor); docs/extraction.md
gives the commands. Magic's netlist is build/extracted/rg_leg_array_k4.spice, which
`make wiring-report` writes. Prints `name = number` with the unit in the name, and exits
non-zero when a netlist cannot be read or a simulation fails.
"""

import sys
from collections import defaultdict

from rhogate.placement import weight_names
from rhogate.primitives.rg_leg_array_k4 import BITS
from rhogate.primitives.rg_leg_array_k4 import CELL as ARRAY
from rhogate.reports.wiring import (ARRAY_SINK_A, EXTRACTED, ROOT, SCHEMATIC, ReportError, nets,
                                    read_netlist, read_two_terminal, simulate, typical_corner)
from rhogate.spice import NetlistError, print_figures, statements

# The supply pair whose coupling is most of the array's wiring capacitance
SUPPLY_PAIR = ("VDD", "VVDD")


def wiring_capacitors(path):
    """Capacitors of the one subcircuit of a netlist, as (node, node, farad), nodes upper case.
    Raises NetlistError on a line it cannot parse or when there is no capacitor."""
    path = str(path)
    found = []
    for number, text in statements(path):
        fields = text.split()
        if fields[0][0] in "cC":
            first, second, value = read_two_terminal(fields, f"{path}:{number}: {text[:80]!r}")
            found.append((first, second, value))
    if not found:
        raise NetlistError(f"{path}: no capacitor")
    return found


def capacitance(path):
    """Total wiring capacitance of a netlist and the part between VDD and VVDD, in fF.
    Each capacitor's nodes are put on their nets through the wire resistors; a node that
    no device, resistor or port names (a floating piece of metal) stays its own net."""
    netlist = read_netlist(path)
    net_of = nets(netlist)
    total = 0.0
    by_pair = defaultdict(float)
    for first, second, value in wiring_capacitors(path):
        pair = tuple(sorted((net_of.get(first, first), net_of.get(second, second))))
        by_pair[pair] += value * 1e15
        total += value * 1e15
    return total, by_pair[SUPPLY_PAIR]


def code0_resistance(run, path, corner):
    """Code-0 resistance in ohm of an array netlist on the wiring report's deck."""
    vdd = float(corner["vdd"])
    levels = {"VDD": vdd, "VSS": 0.0}
    levels.update({name: (0.0 if name == "GB" else vdd) for name in weight_names(BITS)})
    return simulate(run, read_netlist(path), levels, ARRAY_SINK_A, corner)


def report(r_netlist, cc_netlist):
    """Every figure, in print order, as (name, value)."""
    if not read_netlist(r_netlist)["resistors"]:
        raise ReportError(f"{r_netlist}: no resistor; give the netlist of kpex --mode R")
    corner = typical_corner()
    magic = ROOT / EXTRACTED.format(cell=ARRAY)

    # resistance: schematic, Magic, kpex; the wiring is each minus the schematic
    schematic_ohm = code0_resistance(f"{ARRAY}_schematic", ROOT / SCHEMATIC.format(cell=ARRAY), corner)
    magic_ohm = code0_resistance(f"{ARRAY}_magic", magic, corner)
    kpex_ohm = code0_resistance(f"{ARRAY}_kpex", r_netlist, corner)
    figures = [("r_code0_schematic_ohm", schematic_ohm), ("r_code0_magic_ohm", magic_ohm),
               ("r_code0_kpex_ohm", kpex_ohm), ("r_code0_kpex_over_magic", kpex_ohm / magic_ohm),
               ("r_wiring_magic_ohm", magic_ohm - schematic_ohm),
               ("r_wiring_kpex_ohm", kpex_ohm - schematic_ohm),
               ("r_wiring_kpex_over_magic", (kpex_ohm - schematic_ohm) / (magic_ohm - schematic_ohm))]

    # capacitance: the whole wiring and the supply pair
    magic_total, magic_pair = capacitance(magic)
    kpex_total, kpex_pair = capacitance(cc_netlist)
    figures += [("c_wiring_magic_ff", magic_total), ("c_wiring_kpex_ff", kpex_total),
                ("c_wiring_kpex_over_magic", kpex_total / magic_total),
                ("c_vdd_vvdd_magic_ff", magic_pair), ("c_vdd_vvdd_kpex_ff", kpex_pair),
                ("c_vdd_vvdd_kpex_over_magic", kpex_pair / magic_pair)]
    return figures


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m rhogate.reports.kpex_compare R_NETLIST CC_NETLIST", file=sys.stderr)
        return 2
    try:
        figures = report(*arguments)
    except (NetlistError, ReportError, OSError, RuntimeError, KeyError, ValueError,
            ZeroDivisionError) as error:
        print(f"kpex comparison: {error}", file=sys.stderr)
        return 1

    # a figure that is not a finite number is never printed as one
    return 1 if print_figures(figures, "kpex comparison") else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
