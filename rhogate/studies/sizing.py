"""Sizing study of the unit leg (design review, finding B3)

Simulates the schematic netlist of rhogate_k4 with the unit leg at several sizes: the
drop at ss, the worst DNL over the mismatch samples at tt and the off current at ff and
27 C; and, at the drawn unit, the off current with the drawn finger dummies, without
them, and with the drain-side dummy's outer diffusion on VDD. Each run is one ngspice
deck in build/sizing, composed as the sign-off runs compose theirs: the kit's corner
libraries, the seed, the temperature and vdd, the netlist, then the bench. Prints every
figure as `name = number`, the unit in the name. Exits non-zero when a netlist is
missing or a run fails or prints no readable figure.
"""

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rhogate import kit, spice
from rhogate.blocks import rhogate_k4 as block
from rhogate.placement import EDGE, leg_map
from rhogate.primitives import rg_leg_array_k4 as array
from rhogate.primitives import rg_pmos_unit as unit
from rhogate.spice import FigureError, print_figures

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "sizing"
LIMITS = ROOT / "signoff" / "rhogate.limits.toml"
COND = ROOT / "benches" / "cond.sp"
DROP = Path(__file__).with_name("drop.sp")
LEAK = Path(__file__).with_name("leak.sp")

# Mismatch samples at tt, seeds 1..SAMPLES, as the specification's dnl_mc row
SAMPLES = 30

# Temperature of the off current in C, as the specification's leak_off row (at = {temp = 27})
LEAK_TEMP = 27

# ngspice runs at once, each on one thread
PARALLEL = 2

# Unit finger sizes, width and length in um: the drawn unit, half and twice its width, and
# twice its width and length, which keeps the drawn W/L (so about the same drop) with four
# times the gate area (half the mismatch sigma by the kit's 1/sqrt(W L) law)
SIZES = {"w0p5_l0p13": (0.5, 0.13), "w1_l0p13": (1.0, 0.13), "w2_l0p13": (2.0, 0.13),
         "w2_l0p26": (2.0, 0.26)}
DRAWN = "w1_l0p13"

# Diffusions and gates of each leg, left to right, for the off-current runs at the drawn size:
# as drawn (drain-side dummy's outer diffusion on VVDD), the leg finger alone, and the
# failing case of design review B3 (drain-side dummy's outer diffusion on VDD)
FINGERS = {"drawn": (unit.DIFFUSIONS, unit.GATES),
           "no_finger_dummies": (("VDD", "VVDD"), ("G",)),
           "drain_dummy_on_vdd": (("VDD", "VDD", "VVDD", "VDD"), unit.GATES)}

# Mismatch terms of the kit's sg13_lv_pmos (its sg13g2_moslv_mismatch.lib): one sigma of the
# absolute deviation of each finger's w (dw) and l (dl), and of delvto and factuo, which
# scale with 1/sqrt(W L). The term split runs the samples again at these sizes with some
# terms set to 0: the length term alone, and every term but the length term.
TERM_SIZES = ("w1_l0p13", "w2_l0p13")
TERMS = {"l_only": ("dw", "delvto", "factuo"), "without_l": ("dl",)}
MISMATCH_PARAMETER = "sg13g2_lv_pmos_{term}_mm"

# Kit corner libraries, in the order of the sign-off decks; {mos}, {res}, {cap} and {hbt}
# take a corner's sections
LIBRARIES = (("cornerMOSlv.lib", "{mos}"), ("cornerMOShv.lib", "{mos}"), ("cornerRES.lib", "{res}"),
             ("cornerCAP.lib", "{cap}"), ("cornerHBT.lib", "{hbt}"), ("cornerDIO.lib", "dio_tt"))

# Lines of an ngspice log that void a run
FAILURES = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|no convergence", re.I)

# Figures each bench prints
PRINTS = {"cond": ("dnl_max_lsb", "monotonic", "lsb_ms", "g_c00_ms"), "drop": ("vdrop_mv",),
          "leak": ("i_off_na", "i_gates_na")}


class StudyError(Exception):
    """A figure the study cannot make."""


def corners():
    """Corners of the specification by name: process, vdd in V, temp in C, res and cap."""
    with open(LIMITS, "rb") as handle:
        found = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    for name in ("tt", "ss", "ff"):
        if name not in found:
            raise StudyError(f"{LIMITS.name} has no corner {name}")
    return found


def sections(corner, mismatch):
    """Kit library sections of a corner; a mismatch sample takes the _mismatch sections of
    the MOS, resistor, capacitor and HBT libraries (the diode library has none)."""
    suffix = "_mismatch" if mismatch else ""
    return {"mos": f"mos_{corner['process']}{suffix}", "res": f"res_{corner.get('res', 'typ')}{suffix}",
            "cap": f"cap_{corner.get('cap', 'typ')}{suffix}", "hbt": f"hbt_typ{suffix}"}


def zeroed_terms(terms):
    """Lines that set the named PMOS mismatch terms to 0, after the kit's libraries. A
    name that the kit's mismatch library does not define fails, since it would change nothing."""
    path = os.path.join(kit.kit_root(), "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
    with open(path) as handle:
        defined = set(re.findall(r"^\.param\s+(\w+)", handle.read(), re.M))
    lines = []
    for term in terms:
        name = MISMATCH_PARAMETER.format(term=term)
        if name not in defined:
            raise StudyError(f"the kit's mismatch library defines no {name}")
        lines.append(f".param {name} = 0")
    return lines


def header(title, corner, temp, seed, mismatch, zeroed=()):
    """First lines of a deck: title, kit libraries, seed, temperature and vdd; zeroed names
    PMOS mismatch terms set to 0 (the term split only)."""
    models = os.path.join(kit.kit_root(), "libs.tech", "ngspice", "models")
    names = sections(corner, mismatch)
    lines = [f"* {title}",
             "* Written by rhogate/studies/sizing.py: a schematic-level run, no extraction."]
    lines += [f".lib {os.path.join(models, library)} {section.format(**names)}" for library, section in LIBRARIES]
    lines += zeroed_terms(zeroed)
    lines += [f".option seed={seed}", f".temp {temp:g}", f".param vdd={corner['vdd']:g}"]
    return lines


def write_netlist(folder, width, length, fingers=FINGERS["drawn"]):
    """Schematic netlist of rhogate_k4 with unit fingers width by length in um, written by
    the block's own netlist function; returns its path."""
    diffusions, gates = fingers
    lines = block.netlist_lines(leg_map(array.BITS), width, length, diffusions, gates)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{block.CELL}.spice"
    text = [f"* {block.CELL}: unit leg fingers W = {width:g} um, L = {length:g} um, legs "
            f"{' '.join(diffusions)} / {' '.join(gates)}",
            "* Generated by rhogate/studies/sizing.py with the block's netlist function, for the",
            "* sizing study; no layout is drawn from it.",
            f".subckt {block.CELL} {' '.join(block.PORTS)}", *lines, ".ends"]
    path.write_text("\n".join(text) + "\n")
    return path


def off_width_um(width, fingers=FINGERS["drawn"]):
    """Width in um of the fingers that hold VDD on one diffusion and VVDD on the other, on
    every leg and filler site: the fingers that leak when every gate is at VDD (the edge
    dummies have every terminal on VDD)."""
    diffusions, _ = fingers
    leaking = sum(1 for left, right in zip(diffusions, diffusions[1:]) if {left, right} == {"VDD", "VVDD"})
    sites = sum(1 for name in leg_map(array.BITS).values() if name != EDGE)
    return sites * leaking * width


def compose(netlist, bench, title, corner, temp, seed, mismatch, zeroed=()):
    """Deck text: header, the netlist and the bench. A missing netlist or bench fails."""
    for path, what in ((netlist, "netlist"), (bench, "bench")):
        if not Path(path).is_file():
            raise StudyError(f"{what} {path} is missing")
    lines = header(title, corner, temp, seed, mismatch, zeroed)
    return "\n".join(lines) + "\n" + Path(netlist).read_text() + Path(bench).read_text()


def read_figures(log, names, run):
    """The named figures printed as `name = number` in an ngspice log. Any error line, a
    garbled figure line, a figure printed twice or a named figure missing fails."""
    failures = [line.strip() for line in log.splitlines() if FAILURES.search(line)]
    if failures:
        raise StudyError(f"run {run}: ngspice reported '{failures[0]}'")
    try:
        printed = spice.read_figures(log, f"run {run}")
    except FigureError as error:
        raise StudyError(str(error)) from None
    missing = [name for name in names if name not in printed]
    if missing:
        raise StudyError(f"run {run}: {', '.join(missing)} not printed")
    return {name: printed[name] for name in names}


def simulate(folder, deck, names):
    """One ngspice batch run of deck (a file in folder) on one thread; returns its figures."""
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.KIT_NAME,
                       PDK_ROOT=os.path.dirname(kit.kit_root()))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / Path(deck).with_suffix(".log")).write_text(log)
    run = folder.name + "/" + deck
    if result.returncode != 0:
        failures = [line.strip() for line in log.splitlines() if FAILURES.search(line)]
        detail = f", first error '{failures[0]}'" if failures else ""
        raise StudyError(f"run {run}: ngspice exited {result.returncode}{detail}")
    return read_figures(log, names, run)


def worst(values):
    """Key and value of the greatest value; the first key wins a tie."""
    if not values:
        raise StudyError("no samples to pick the worst from")
    greatest = None
    for key, value in values.items():
        if greatest is None or value > values[greatest]:
            greatest = key
    return greatest, values[greatest]


def plan():
    """Every run: (folder, deck name, deck text, bench name)."""
    found = corners()
    tt, ss = found["tt"], found["ss"]
    ff = found["ff"]
    runs = []

    def add(folder, unit_size, bench, kind, corner, temp, seed=1, mismatch=False, name=None, zeroed=()):
        name = name or f"{kind}_{corner['name']}"
        width, length = unit_size
        netlist = folder / f"{block.CELL}.spice"
        title = (f"sizing: {kind} of {block.CELL}, unit W = {width:g} um, L = {length:g} um, "
                 f"{corner['name']} at {temp:g} C, seed {seed}{', mismatch' if mismatch else ''}"
                 f"{', PMOS terms at 0: ' + ' '.join(zeroed) if zeroed else ''}")
        deck = compose(netlist, bench, title, corner, temp, seed, mismatch, zeroed)
        runs.append((folder, f"{name}.sp", deck, kind))

    for size, (width, length) in SIZES.items():
        folder = BUILD / size
        write_netlist(folder, width, length)
        add(folder, (width, length), DROP, "drop", ss, ss["temp"])
        add(folder, (width, length), DROP, "drop", tt, tt["temp"])
        add(folder, (width, length), LEAK, "leak", ff, LEAK_TEMP, name="leak_ff27")
        add(folder, (width, length), COND, "cond", tt, tt["temp"])
        for seed in range(1, SAMPLES + 1):
            add(folder, (width, length), COND, "cond", tt, tt["temp"], seed, True, f"cond_tt_mc{seed:02d}")
        if size not in TERM_SIZES:
            continue
        for term, zeroed in TERMS.items():
            for seed in range(1, SAMPLES + 1):
                add(folder, (width, length), COND, "cond", tt, tt["temp"], seed, True,
                    f"cond_tt_mc{seed:02d}_{term}", zeroed)

    for variant, fingers in FINGERS.items():
        if variant == "drawn":
            continue
        folder = BUILD / f"{DRAWN}_{variant}"
        width, length = SIZES[DRAWN]
        write_netlist(folder, width, length, fingers)
        add(folder, (width, length), LEAK, "leak", ff, LEAK_TEMP, name="leak_ff27")
    return runs


def run_all(runs):
    """Every run, PARALLEL at once; figures keyed by (folder name, deck name)."""
    for folder in {folder for folder, _, _, _ in runs}:
        kit.write_spiceinit(folder)
    for folder, deck, text, _ in runs:
        (folder / deck).write_text(text)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {(folder.name, deck): pool.submit(simulate, folder, deck, PRINTS[kind])
                   for folder, deck, _, kind in runs}
    failed, figures = [], {}
    for key, future in futures.items():
        try:
            figures[key] = future.result()
        except StudyError as error:
            failed.append(str(error))
    if failed:
        raise StudyError(f"{len(failed)} of {len(runs)} runs failed, first: {failed[0]} "
                         f"(logs beside the decks in build/sizing)")
    return figures


def summary(figures):
    """Figures of the study as (name, value) lines."""
    lines = []
    for size in SIZES:
        lines.append((f"{size}.vdrop_ss_mv", figures[(size, "drop_ss.sp")]["vdrop_mv"]))
        lines.append((f"{size}.vdrop_tt_mv", figures[(size, "drop_tt.sp")]["vdrop_mv"]))
        lines.append((f"{size}.dnl_tt_lsb", figures[(size, "cond_tt.sp")]["dnl_max_lsb"]))
        lines.append((f"{size}.lsb_tt_ms", figures[(size, "cond_tt.sp")]["lsb_ms"]))
        for term in ("",) + (tuple(TERMS) if size in TERM_SIZES else ()):
            suffix = f"_{term}" if term else ""
            samples = {seed: figures[(size, f"cond_tt_mc{seed:02d}{suffix}.sp")] for seed in range(1, SAMPLES + 1)}
            seed, dnl = worst({seed: sample["dnl_max_lsb"] for seed, sample in samples.items()})
            mean = sum(sample["dnl_max_lsb"] for sample in samples.values()) / SAMPLES
            lines.append((f"{size}.dnl_mc{suffix}_max_lsb", dnl))
            lines.append((f"{size}.dnl_mc{suffix}_worst_seed", seed))
            lines.append((f"{size}.dnl_mc{suffix}_mean_lsb", mean))
            monotonic = sum(sample["monotonic"] for sample in samples.values())
            lines.append((f"{size}.monotonic_mc{suffix}_samples", monotonic))
        leak = figures[(size, "leak_ff27.sp")]
        lines.append((f"{size}.i_off_ff27_na", leak["i_off_na"]))
        lines.append((f"{size}.i_gates_ff27_na", leak["i_gates_na"]))
        lines.append((f"{size}.off_width_um", off_width_um(SIZES[size][0])))
        lines.append((f"{size}.i_off_per_um_ff27_na", leak["i_off_na"] / off_width_um(SIZES[size][0])))
    for variant in FINGERS:
        folder = DRAWN if variant == "drawn" else f"{DRAWN}_{variant}"
        lines.append((f"{DRAWN}_{variant}.i_off_ff27_na", figures[(folder, "leak_ff27.sp")]["i_off_na"]))
        lines.append((f"{DRAWN}_{variant}.off_width_um", off_width_um(SIZES[DRAWN][0], FINGERS[variant])))
    return lines


def main():
    try:
        runs = plan()
        print(f"sizing: {len(runs)} ngspice runs in build/sizing, {PARALLEL} at once", flush=True)
        figures = run_all(runs)
    except (StudyError, RuntimeError, OSError) as error:
        print(f"sizing: FAIL {error}", file=sys.stderr)
        return 1
    return 1 if print_figures(summary(figures), "sizing") else 0


if __name__ == "__main__":
    sys.exit(main())
