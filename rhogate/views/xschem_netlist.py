"""Netlist of rhogate_k4's xschem testbench, checked against the cond bench.

    python3 -m rhogate.views.xschem_netlist [TESTBENCH [OUT_FOLDER]]

netlists the testbench (views/xschem/rhogate_k4_cond_tb.sch by default) into OUT_FOLDER
(build/xschem) with `xschem -n -s -q -x` and the kit's xschemrc, the symbol rhogate_k4.sym
taken from the testbench's folder, then checks the deck:
- the instance of rhogate_k4 has as many nets as the block's subcircuit
  (build/spice/rhogate_k4.spice) has ports, and they are the cond bench's, pin by pin;
- the symbol that xschem used has the subcircuit's pins, by name and in order;
- the circuit part of the deck is the cond bench's (benches/cond.sp): its element lines and
  .param lines, as lines of lower case words. The .csparam lines pass parameters to the cond
  bench's control part, which the testbench leaves out, and are not compared.
Prints the instance, pin by pin, and the sources; a netlist that xschem does not write, or a
deck that differs, fails with what differs.

xschem runs with HOME set to a new folder that holds .xschem (where HOME has none, some runs
exit 1 with no netlist), undo kept in memory, so that runs started together do not clash, and
PDK set to ihp-sg13g2, the kit whose xschemrc it reads.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter

from rhogate import kit
from rhogate.blocks.rhogate_k4 import CELL

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TESTBENCH = os.path.join(ROOT, "views", "xschem", f"{CELL}_cond_tb.sch")
OUT_FOLDER = os.path.join(ROOT, "build", "xschem")
COND = os.path.join(ROOT, "benches", "cond.sp")
SUBCKT = os.path.join(ROOT, "build", "spice", f"{CELL}.spice")

# How long one xschem run may take before it counts as hung: it netlists one small sheet
TIMEOUT_S = 60

# xschem writes this comment in place of an instance whose symbol it cannot find
MISSING_SYMBOL = "IS MISSING"


class XschemError(Exception):
    """The netlist was not written, or it differs from the cond bench; a line a problem."""


def xschemrc():
    path = os.path.join(kit.kit_root(), "libs.tech", "xschem", "xschemrc")
    if not os.path.isfile(path):
        raise XschemError(f"the kit's xschemrc is missing under {kit.KIT_NAME}")
    return path


def netlist(testbench, out_folder, library=None, xschem="xschem"):
    """Netlist the testbench into out_folder; return the deck's path. library is the folder
    searched for the block's symbol, by default the testbench's own."""
    program = shutil.which(xschem)
    if program is None:
        raise XschemError(f"{xschem} not found on PATH: the testbench cannot be netlisted")
    if not os.path.isfile(testbench):
        raise XschemError(f"{testbench}: no such file")
    library = os.path.abspath(library or os.path.dirname(testbench))
    os.makedirs(out_folder, exist_ok=True)
    name = os.path.splitext(os.path.basename(testbench))[0] + ".spice"
    deck = os.path.join(out_folder, name)
    if os.path.exists(deck):
        os.remove(deck)

    with tempfile.TemporaryDirectory(prefix="xschem-home-") as home:
        os.makedirs(os.path.join(home, ".xschem"))
        log = os.path.join(home, "xschem.log")
        env = dict(os.environ, HOME=home, PDK=kit.KIT_NAME, XSCHEM_USER_LIBRARY_PATH=library)
        command = [program, "-n", "-s", "-q", "-x", "--rcfile", xschemrc(),
                   "--tcl", "set undo_type memory", "-o", os.path.abspath(out_folder),
                   "-N", name, "-l", log, os.path.abspath(testbench)]
        try:
            # run in the new HOME, so that no symbol is picked up from the caller's folder
            run = subprocess.run(command, cwd=home, env=env, capture_output=True, text=True,
                                 timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise XschemError(f"xschem did not netlist {testbench} in {TIMEOUT_S} s") from None
        said = open(log).read() if os.path.isfile(log) else ""
    said = "\n".join(line for line in (said + run.stdout + run.stderr).splitlines()
                     if re.match(r"\s*(Error|Warning)", line))
    if run.returncode != 0 or not os.path.isfile(deck) or os.path.getsize(deck) == 0:
        state = "no netlist" if not os.path.isfile(deck) else "a netlist"
        raise XschemError(f"xschem exited {run.returncode} on {testbench} and left {state}"
                          + (f":\n{said}" if said else ""))
    with open(deck) as handle:
        text = handle.read()
    if MISSING_SYMBOL in text:
        missing = [line.strip("* ") for line in text.splitlines() if MISSING_SYMBOL in line]
        raise XschemError("xschem found no symbol for: " + "; ".join(missing))
    return deck


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise XschemError(f"{what} {path}: {error.strerror}") from None


def statements(text):
    """The deck's statements after its title line, continuation lines joined, comments and
    the control part (.control to .endc) left out, each as a list of lower case words."""
    joined = []
    for line in text.splitlines()[1:]:
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    result, in_control = [], False
    for line in joined:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".control":
            in_control = True
        elif words[0] == ".endc":
            in_control = False
        elif not in_control:
            result.append(words)
    return result


def circuit_part(text):
    """Element lines and .param lines, each as one string of lower case words."""
    return [" ".join(words) for words in statements(text)
            if not words[0].startswith(".") or words[0] == ".param"]


def subckt_ports(text, cell=CELL):
    """The ports of the cell's .subckt line."""
    for words in statements("title\n" + text):
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise XschemError(f".subckt {cell} has no ports")
            return [port.upper() for port in ports]
    raise XschemError(f"no .subckt {cell} line")


def instance(text, cell=CELL):
    """The one instance line of the cell: its name and nets."""
    found = []
    for words in statements(text):
        if words[0].startswith("x"):
            plain = [word for word in words if "=" not in word]
            if len(plain) > 1 and plain[-1] == cell.lower():
                found.append((words[0], plain[1:-1]))
    if len(found) != 1:
        raise XschemError(f"{len(found)} instances of {cell}, one expected")
    return found[0]


def symbol_path(deck_text, cell=CELL):
    """The symbol file that xschem netlisted the cell from, as its deck names it."""
    match = re.search(rf"^\*\* sym_path: (.*{re.escape(cell)}\.sym)\s*$", deck_text, re.MULTILINE)
    if not match:
        raise XschemError(f"the deck names no symbol file of {cell}")
    return match.group(1)


def symbol_pins(text):
    """The pin names of an xschem symbol in netlist order: by sim_pinnumber where every pin
    has one, else in the order they are stored."""
    pins = []
    for stored, match in enumerate(re.finditer(r"^B 5 [^{]*\{([^}]*)\}", text, re.MULTILINE)):
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
        if "name" in attributes:
            pins.append((attributes.get("sim_pinnumber"), stored, attributes["name"]))
    if pins and all(number is not None for number, _, _ in pins):
        pins.sort(key=lambda pin: (float(pin[0]), pin[1]))
    return [name for _, _, name in pins]


def problems(deck_text, cond_text, ports, symbol_text, cell=CELL):
    """What differs between the testbench's deck, the cond bench and the block's ports, a line
    each; with the instance's pins and nets as (pin, net) pairs where they could be paired."""
    found = []
    name, nets = instance(deck_text, cell)
    cond_name, cond_nets = instance(cond_text, cell)
    if len(nets) != len(ports):
        found.append(f"instance {name} of {cell} has {len(nets)} nets ({' '.join(nets)}), "
                     f"the subcircuit has {len(ports)} ports ({' '.join(ports)})")
    if len(cond_nets) != len(ports):
        found.append(f"the cond bench's {cond_name} has {len(cond_nets)} nets, "
                     f"the subcircuit {len(ports)} ports")
    pairs = list(zip(ports, nets)) if len(nets) == len(ports) else []
    if not found:
        for port, net, cond_net in zip(ports, nets, cond_nets):
            if net != cond_net:
                found.append(f"pin {port}: net {net} in the testbench, {cond_net} in the cond bench")

    pins = symbol_pins(symbol_text)
    if pins != ports:
        missing = [port for port in ports if port not in pins]
        extra = [pin for pin in pins if pin not in ports]
        detail = "; ".join(part for part in (f"missing {' '.join(missing)}" if missing else "",
                                             f"not ports {' '.join(extra)}" if extra else "") if part)
        found.append(f"symbol pins {' '.join(pins) or 'none'}, subcircuit ports {' '.join(ports)}"
                     + (f" ({detail})" if detail else " (order)"))

    deck_lines, cond_lines = Counter(circuit_part(deck_text)), Counter(circuit_part(cond_text))
    for line in sorted((cond_lines - deck_lines).elements()):
        found.append(f"cond bench line missing from the testbench: {line}")
    for line in sorted((deck_lines - cond_lines).elements()):
        found.append(f"testbench line not in the cond bench: {line}")
    return found, pairs


def check(testbench=TESTBENCH, out_folder=OUT_FOLDER, library=None, cond=COND, subckt=SUBCKT,
          xschem="xschem"):
    """Netlist the testbench and check it: the deck's path, the problems and the pin pairs."""
    cond_text = read_text(cond, "cond bench")
    ports = subckt_ports(read_text(subckt, "block netlist"))
    deck = netlist(testbench, out_folder, library, xschem)
    deck_text = read_text(deck, "deck")
    symbol_text = read_text(symbol_path(deck_text), "symbol")
    found, pairs = problems(deck_text, cond_text, ports, symbol_text)
    return deck, found, pairs, circuit_part(deck_text)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 2:
        print("usage: python3 -m rhogate.views.xschem_netlist [TESTBENCH [OUT_FOLDER]]", file=sys.stderr)
        return 2
    testbench = arguments[0] if arguments else TESTBENCH
    out_folder = arguments[1] if len(arguments) > 1 else OUT_FOLDER
    try:
        deck, found, pairs, lines = check(testbench, out_folder)
    except (XschemError, RuntimeError) as error:
        for line in str(error).splitlines():
            print(f"xschem-netlist: FAIL {line}")
        return 1
    print(f"xschem-netlist: wrote {os.path.relpath(deck)}")
    print(f"xschem-netlist: {CELL} pins: " + " ".join(f"{pin}={net}" for pin, net in pairs))
    for line in lines:
        print(f"xschem-netlist: circuit part: {line}")
    for problem in found:
        print(f"xschem-netlist: FAIL {problem}")
    print("xschem-netlist: pass, the circuit part of the cond bench" if not found
          else f"xschem-netlist: FAIL ({len(found)} problems)")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
