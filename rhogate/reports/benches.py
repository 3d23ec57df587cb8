"""Second computations for the benches

Each kind of bench figure that signoff does not re-simulate, at tt, against a closed-form
estimate or a simulation of one unit leg (rg_pmos_unit, from Magic's extracted netlist):

- G(0), cond.g_c00_ms, against the bias leg's units times one unit's conductance at the
  block's code-0 drop;
- the drop, drop.vdrop_mv, against the 1 mA load over G(0);
- the off current, leak.i_off_na, against the off units times one unit's off current;
- the mismatch spread of the 7 -> 8 step, the sigma of cond.dnl_c07_lsb over signoff's
  samples, against Pelgrom's law with the kit's mismatch figures;
- the settling of the 7 -> 8 step, the settle bench's t_settle of that step, against
  ln(100) R C, with R = 1 / G(8) from the cond bench and C the decap bench's figure;
- the SNR ratio at the lowest noise, snr.ratio_low_noise (from the sampled leakage model),
  against ratio_low_noise_closed, the same ratio from the model's closed forms, both printed by
  the snr bench's post script;
- the integrator's figures of release 1.0, each in its own module of rhogate/reports: the load
  range (load_range), the off current at 125 C (leak_hot), the gate pins' capacitance
  (gate_cap), the pulsed-load settling and droop (settle_pulsed), the wake-up in-rush (wake) and
  the code skew (skew).

Reads the run logs of a signoff run, folder/spec/BENCH/CORNER/run.log (and the settle and snr
benches' post scripts' logs, post.log, beside them), from one or more
folders (default: the last `signoff run`, build/signoff/rhogate); prints every figure as
`name = number` and exits non-zero when a ratio is outside its tolerance, a run log or a
figure is missing or garbled, or a simulation fails.
"""

import math
import os
import sys
import tomllib

from rhogate import kit, spice
from rhogate.placement import BIAS, EDGE, FILLER, leg_map, weight_names
from rhogate.primitives.rg_leg_array_k4 import BITS
from rhogate.primitives.rg_pmos_unit import CELL as UNIT
from rhogate.primitives.rg_pmos_unit import DIFFUSIONS, DUMMY_DIFFUSIONS, MODEL
from rhogate.reports.wiring import (EXTRACTED, LIMITS, ROOT, TYPICAL, ReportError, model_lines, nets,
                                    read_netlist, run_deck, typical_corner)
from rhogate.spice import FigureError, NetlistError, print_figures, spice_number

RUNS = "build/signoff/rhogate"
UNIT_RUNS = "build/bench-report"

# The load of the cond and drop benches, and the step whose mismatch spread is compared
LOAD_A = 1e-3
STEP = 7
# The code step whose settling is compared with ln(100) R C
SETTLE_STEP = (7, 8)

# The kit's mismatch figures for the 1.2 V PMOS, and the PSP instance that its
# sg13_lv_pmos subcircuit places (whose operating point holds vth)
MISMATCH_LIBRARY = ("libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
MISMATCH_PREFIX = "sg13g2_lv_pmos_"
MISMATCH_NAMES = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")
PSP_INSTANCE = "nsg13_lv_pmos"

# Tolerance of each ratio, block figure over second figure, as (lowest, highest)
TOLERANCES = {
    # the block's straps and spines only add resistance (0.40% of the array's at code 0, by
    # the wiring report); the 15 off legs and 2 fillers add under their off current at
    # 1.2 V, 47 pA each: 3% under, 1% over
    "g0": (0.97, 1.01),
    # the same operating point in two decks: 0.5%, under the 1.6% of a step of one code
    "vdrop": (0.995, 1.005),
    # the same device and temperature; what differs is Magic's drain geometry in the array and
    # alone: 5%
    "i_off": (0.95, 1.05),
    # a sigma of 30 samples has a standard error of sigma / sqrt(2 * 29) = 0.131 sigma;
    # 3 standard errors either side is 0.61 to 1.39, widened to 0.6 to 1.5
    "dnl_sigma": (0.6, 1.5),
    # ln(100) R C is the settling of one R and one C; the block adds the gates' 100 ps edges,
    # the charge that the switching gates put on VVDD through their overlap capacitance, the
    # wiring between the legs and the decap, and the legs' own capacitance on VVDD, which all
    # slow it: from 10% under (the band read between samples) to 50% over. Half or twice the
    # closed form fails.
    "settle": (0.9, 1.5),
    # the sampled SNRs at sigma = 1e-3 and 1e5 samples have jackknife standard errors of 0.57%
    # (unprotected) and 0.59% (literal form, k = 4), and the model holds each within 3 of them
    # of its closed form: 5% either side is more than that on both. Half, twice, or the ratio
    # taken the other way up (about 1e-5) fails.
    "snr": (0.95, 1.05),
}

# --- run logs -----------------------------------------------------------------------------

def run_log(folders, bench, corner, log="run.log"):
    """The one run log of a bench at a corner among the folders of signoff runs (or, with
    log = "post.log", the log of the bench's post script)."""
    found = [os.path.join(folder, "spec", bench, corner, log) for folder in folders]
    found = [path for path in found if os.path.isfile(path)]
    if not found:
        raise ReportError(f"no run log of {bench} at {corner} in {', '.join(folders)}")
    if len(found) > 1:
        raise ReportError(f"run logs of {bench} at {corner} in more than one folder: {', '.join(found)}")
    return found[0]


def read_figures(path):
    """Every `name = number` line of a run log, by name. A figure line whose value is not
    a finite number, or a name printed twice, fails."""
    with open(path) as handle:
        text = handle.read()
    try:
        return spice.read_figures(text, path)
    except FigureError as error:
        raise ReportError(str(error)) from None


def figure(folders, bench, corner, name):
    """One figure of a bench at a corner."""
    path = run_log(folders, bench, corner)
    figures = read_figures(path)
    if name not in figures:
        raise ReportError(f"{path}: no figure {name}")
    return figures[name]


def sample_sigma(values):
    """Sample standard deviation, n - 1 in the denominator."""
    if len(values) < 2:
        raise ReportError(f"a sigma needs two samples or more, got {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def limits():
    """The specification's locked limits."""
    with open(ROOT / LIMITS, "rb") as handle:
        return tomllib.load(handle)


def rows_of(specification, figure_name):
    """The specification rows of a figure."""
    rows = [spec for spec in specification.get("spec", []) if spec.get("figure") == figure_name]
    if not rows:
        raise ReportError(f"{LIMITS} has no row for {figure_name}")
    return rows


def leak_temp(specification):
    """Temperature in C of the leak_off row: its run sits in the folder tt_temp_T."""
    temps = {spec.get("at", {}).get("temp") for spec in rows_of(specification, "leak.i_off_na")}
    if len(temps) != 1 or not isinstance(next(iter(temps)), (int, float)):
        raise ReportError(f"{LIMITS}: the leak.i_off_na row names no one temperature")
    return next(iter(temps))


def sample_count(specification):
    """Mismatch samples of the dnl_mc row."""
    counts = {spec["samples"] for spec in rows_of(specification, "cond.dnl_max_lsb") if "samples" in spec}
    if len(counts) != 1:
        raise ReportError(f"{LIMITS}: the cond.dnl_max_lsb rows name no one sample count")
    return counts.pop()


def block_figures(folders, samples, temp):
    """The block's figures at tt from the run logs: G(0) and G(STEP) in mS, the drop in mV,
    the off current in nA at temp, and the signed DNL of the step in each sample."""
    step = f"dnl_c{STEP:02d}_lsb"
    return {"g0_ms": figure(folders, "cond", TYPICAL, "g_c00_ms"),
            "g_step_ms": figure(folders, "cond", TYPICAL, f"g_c{STEP:02d}_ms"),
            "vdrop_mv": figure(folders, "drop", TYPICAL, "vdrop_mv"),
            "i_off_na": figure(folders, "leak", f"{TYPICAL}_temp_{temp:g}", "i_off_na"),
            "dnl_step_samples": [figure(folders, "cond", f"{TYPICAL}_sample_{sample}", step)
                                 for sample in range(1, samples + 1)]}


def settle_figures(folders):
    """At tt: t_settle of the step SETTLE_STEP in ns from the settle bench's post script, G of
    the step's final code in mS from the cond bench and the decap in pF from the decap bench.
    The settle log must hold that step exactly once."""
    path = run_log(folders, "settle", TYPICAL, log="post.log")
    printed = read_figures(path)
    ending = f"_c{SETTLE_STEP[0]:02d}_c{SETTLE_STEP[1]:02d}_t_settle_ns"
    names = [name for name in printed if name.startswith("s") and name.endswith(ending)]
    if len(names) != 1:
        raise ReportError(f"{path}: {len(names)} figures of the step {SETTLE_STEP[0]} -> {SETTLE_STEP[1]} "
                          f"(*{ending}), expected one")
    return {"t_settle_ns": printed[names[0]],
            "g_final_ms": figure(folders, "cond", TYPICAL, f"g_c{SETTLE_STEP[1]:02d}_ms"),
            "c_decap_pf": figure(folders, "decap", TYPICAL, "c_decap_pf")}


def snr_figures(folders):
    """At tt: ratio_low_noise (sampled) and ratio_low_noise_closed from the snr bench's post
    script."""
    path = run_log(folders, "snr", TYPICAL, log="post.log")
    printed = read_figures(path)
    missing = [name for name in ("ratio_low_noise", "ratio_low_noise_closed") if name not in printed]
    if missing:
        raise ReportError(f"{path}: no figure {', '.join(missing)}")
    return {"ratio": printed["ratio_low_noise"], "ratio_closed": printed["ratio_low_noise_closed"]}


# --- counts from the design ---------------------------------------------------------------

def off_units():
    """Units that leak in the off state: every finger from a VDD diffusion to a VVDD one.
    Those are the weights' legs and the fillers' middle fingers (gate on VDD); the finger
    dummies and edge dummies hold no VDD-to-VVDD finger. Returns (legs, fillers)."""
    fingers = {"legs": 0, "fillers": 0}
    for name in leg_map(BITS).values():
        diffusions = DUMMY_DIFFUSIONS if name == EDGE else DIFFUSIONS
        count = sum(1 for source, drain in zip(diffusions, diffusions[1:]) if {source, drain} == {"VDD", "VVDD"})
        fingers["fillers" if name == FILLER else "legs"] += count
    return fingers["legs"], fingers["fillers"]


def extracted_off_units(folders, temp):
    """The same count in the extracted block of the leak run (its cells.spice): the
    sg13_lv_pmos devices from VDD to VVDD, with the gate on a weight's net (legs) or on VDD
    (fillers). Returns (legs, fillers)."""
    path = os.path.join(os.path.dirname(run_log(folders, "leak", f"{TYPICAL}_temp_{temp:g}")), "cells.spice")
    netlist = read_netlist(path)
    net_of = nets(netlist)
    legs = fillers = 0
    for device in netlist["devices"]:
        if device["model"] != MODEL:
            continue
        drain, gate, source = (net_of[node] for node in device["nodes"][:3])
        if {drain, source} != {"VDD", "VVDD"}:
            continue
        if gate in weight_names(BITS):
            legs += 1
        elif gate == "VDD":
            fillers += 1
        else:
            raise ReportError(f"{path}: {device['name']} from VDD to VVDD has its gate on {gate}")
    return legs, fillers


def step_units(code):
    """Units whose leg changes state on the step code -> code + 1: their mismatch adds."""
    weights = [units for name, units in weight_names(BITS).items() if name != BIAS]
    changed = code ^ (code + 1)
    return sum(units for bit, units in enumerate(weights) if changed >> bit & 1)


def kit_mismatch():
    """The kit's mismatch figures of sg13_lv_pmos: delvto in V, factuo relative, dw and
    dl in m, each the one-sigma value for an area of 1 um2 (delvto, factuo) or absolute."""
    path = os.path.join(kit.kit_root(), *MISMATCH_LIBRARY)
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.replace("=", " = ").split()
            if len(fields) == 4 and fields[0].lower() == ".param" and fields[2] == "=" \
                    and fields[1].startswith(MISMATCH_PREFIX):
                values[fields[1][len(MISMATCH_PREFIX):]] = spice_number(fields[3])
    missing = [name for name in MISMATCH_NAMES if values.get(name) is None]
    if missing:
        raise ReportError(f"the kit's mismatch library has no {', '.join(MISMATCH_PREFIX + n for n in missing)}")
    return {name: values[name] for name in MISMATCH_NAMES}


# --- the unit leg in its own deck ---------------------------------------------------------

def unit_leg(netlist):
    """The one sg13_lv_pmos of the unit whose gate is on G: its name, w and l in m, and m."""
    net_of = nets(netlist)
    legs = [device for device in netlist["devices"]
            if device["model"] == MODEL and net_of[device["nodes"][1]] == "G"]
    if len(legs) != 1:
        raise ReportError(f"{netlist['path']}: {len(legs)} {MODEL} devices on G, expected one")
    parameters = legs[0]["parameters"]
    return {"name": legs[0]["name"], "w": parameters["w"], "l": parameters["l"], "m": parameters.get("m", 1.0)}


def unit_deck(netlist, leg, levels, corner, what):
    """DC operating point of the unit with every port held by a source; prints the current
    from VDD, the current into VVDD's source and the leg's threshold voltage."""
    ports = netlist["ports"]
    if set(ports) != set(levels):
        raise ReportError(f"{netlist['path']}: ports {' '.join(ports)} do not match the bench")
    lines = [f"* {netlist['name']}: {what}, at {corner['name']} and {corner['temp']:g} C",
             "* One DC operating point with the ports at "
             + ", ".join(f"{port} = {level:.6g} V" for port, level in levels.items()) + ".",
             "* Prints i_vdd_a, the current from VDD, i_vvdd_a, the current out of VVDD into its",
             "* source, and vth_v, the PSP threshold voltage of the leg on G.",
             *model_lines(netlist, corner),
             "",
             f"XDUT {' '.join(ports)} {netlist['name']}",
             *(f"V_{port} {port} 0 DC {level:.9g}" for port, level in levels.items()),
             "",
             ".control",
             "set numdgt=8",
             "op",
             "let i_vdd_a = -i(V_VDD)",
             "let i_vvdd_a = i(V_VVDD)",
             f"let vth_v = @n.xdut.{leg['name'].lower()}.{PSP_INSTANCE}[vth]",
             "print i_vdd_a",
             "print i_vvdd_a",
             "print vth_v",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def unit_run(run, netlist, leg, levels, corner, what):
    """One run of the unit's deck under build/bench-report."""
    deck = unit_deck(netlist, leg, levels, corner, what)
    return run_deck(run, netlist, deck, ["i_vdd_a", "i_vvdd_a", "vth_v"], runs=UNIT_RUNS)


def unit_figures(block, corner, temp):
    """The unit leg at tt from Magic's extracted netlist: its conductance at the block's
    code-0 drop, its threshold at the drop of code STEP, and its off current at temp."""
    netlist = read_netlist(ROOT / EXTRACTED.format(cell=UNIT))
    leg = unit_leg(netlist)
    vdd = float(corner["vdd"])

    # on, gate at 0 V, VDS the block's code-0 drop; the current that leaves at VVDD, as the bench's load
    vds = block["vdrop_mv"] / 1000
    on = unit_run(f"{UNIT}_on", netlist, leg, {"VDD": vdd, "VVDD": vdd - vds, "G": 0.0}, corner,
                  "conductance at the block's code-0 drop")

    # on at the drop of code STEP, where the step's mismatch is measured
    vds_step = LOAD_A / (block["g_step_ms"] / 1000)
    step = unit_run(f"{UNIT}_step", netlist, leg, {"VDD": vdd, "VVDD": vdd - vds_step, "G": 0.0}, corner,
                    f"threshold at the drop of code {STEP}")

    # off, gate at VDD, VVDD at 0 V; the current from VDD, as the leak bench
    off = unit_run(f"{UNIT}_off", netlist, leg, {"VDD": vdd, "VVDD": 0.0, "G": vdd}, dict(corner, temp=temp),
                   "off current with VDD across it")
    return {"w_um": leg["w"] * 1e6, "l_um": leg["l"] * 1e6, "m": leg["m"],
            "vds_v": vds, "i_on_a": on["i_vvdd_a"],
            "vsg_step_v": vdd, "vds_step_v": vds_step, "vth_step_v": abs(step["vth_v"]),
            "i_off_a": off["i_vdd_a"]}


# --- comparisons --------------------------------------------------------------------------

def judge(check, block, hand, tolerance=None):
    """Ratio of a block figure to its second figure, and a failure when it is outside the
    check's tolerance, (lowest, highest), by default TOLERANCES[check] (or not a finite
    positive number)."""
    lowest, highest = tolerance or TOLERANCES[check]
    ratio = block / hand if hand else math.nan
    if not (math.isfinite(ratio) and lowest <= ratio <= highest):
        return ratio, [f"{check}: ratio {ratio:.6g} outside {lowest:g} .. {highest:g}"]
    return ratio, []


def g0_check(block, unit):
    """G(0) against the bias leg's units times one unit's conductance at the code-0 drop."""
    bias_units = weight_names(BITS)[BIAS]
    g_unit_ms = 1000 * unit["i_on_a"] / unit["vds_v"]
    hand = bias_units * g_unit_ms
    ratio, failures = judge("g0", block["g0_ms"], hand)
    return [("g0_block_ms", block["g0_ms"]), ("g0_unit_vds_mv", 1000 * unit["vds_v"]),
            ("g0_unit_ms", g_unit_ms), ("g0_bias_units", bias_units), ("g0_hand_ms", hand),
            ("g0_ratio", ratio)], failures


def vdrop_check(block):
    """The drop against the load over G(0)."""
    hand = 1000 * LOAD_A / (block["g0_ms"] / 1000)
    ratio, failures = judge("vdrop", block["vdrop_mv"], hand)
    return [("vdrop_block_mv", block["vdrop_mv"]), ("vdrop_hand_mv", hand), ("vdrop_ratio", ratio)], failures


def i_off_check(block, unit, extracted):
    """The off current against the off units times one unit's off current per um of width.
    The units are counted from the placement map; the extracted block must hold the same."""
    legs, fillers = off_units()
    per_um_pa = 1e12 * unit["i_off_a"] / (unit["w_um"] * unit["m"])
    hand = (legs + fillers) * unit["w_um"] * per_um_pa / 1000
    ratio, failures = judge("i_off", block["i_off_na"], hand)
    if extracted != (legs, fillers):
        failures.append(f"i_off: the extracted block has {extracted[0]} legs and {extracted[1]} fillers "
                        f"from VDD to VVDD, the placement map {legs} and {fillers}")
    return [("i_off_block_na", block["i_off_na"]), ("i_off_unit_pa_per_um", per_um_pa),
            ("i_off_leg_units", legs), ("i_off_filler_units", fillers),
            ("i_off_extracted_leg_units", extracted[0]), ("i_off_extracted_filler_units", extracted[1]),
            ("i_off_unit_width_um", unit["w_um"]), ("i_off_hand_na", hand), ("i_off_ratio", ratio)], failures


def unit_sigma(unit, mismatch):
    """Relative sigma of one unit's triode conductance G = beta (VSG - |VT| - VDS / 2):
    sqrt((sigma_VT / overdrive)^2 + sigma_factuo^2 + (sigma_W / W)^2 + (sigma_L / L)^2), with
    the kit's delvto and factuo sigmas over sqrt(m l w in um2). Returns the terms."""
    area_um2 = unit["m"] * unit["l_um"] * unit["w_um"]
    overdrive = unit["vsg_step_v"] - unit["vth_step_v"] - unit["vds_step_v"] / 2
    if overdrive <= 0:
        raise ReportError(f"the unit has no overdrive ({overdrive:.6g} V) at the drop of code {STEP}")
    terms = {"vt": mismatch["delvto_mm"] / math.sqrt(area_um2) / overdrive,
             "factuo": mismatch["factuo_mm"] / math.sqrt(area_um2),
             "w": mismatch["dw_mm"] * 1e6 / unit["w_um"],
             "l": mismatch["dl_mm"] * 1e6 / unit["l_um"]}
    return overdrive, terms, math.sqrt(sum(term ** 2 for term in terms.values()))


def dnl_sigma_check(block, unit, mismatch):
    """Sigma of the step's DNL over the samples against sqrt(units that change) times the
    unit's relative sigma, with the LSB taken as one unit."""
    sigma = sample_sigma(block["dnl_step_samples"])
    overdrive, terms, sigma_unit = unit_sigma(unit, mismatch)
    units = step_units(STEP)
    hand = math.sqrt(units) * sigma_unit
    ratio, failures = judge("dnl_sigma", sigma, hand)
    area_um2 = unit["m"] * unit["l_um"] * unit["w_um"]
    return [("dnl_sigma_samples", len(block["dnl_step_samples"])),
            (f"dnl_sigma_c{STEP:02d}_block_lsb", sigma),
            ("dnl_sigma_unit_vsg_v", unit["vsg_step_v"]), ("dnl_sigma_unit_vds_mv", 1000 * unit["vds_step_v"]),
            ("dnl_sigma_unit_vth_v", unit["vth_step_v"]), ("dnl_sigma_unit_overdrive_v", overdrive),
            ("dnl_sigma_unit_area_um2", area_um2),
            ("dnl_sigma_delvto_mv", 1000 * mismatch["delvto_mm"] / math.sqrt(area_um2)),
            ("dnl_sigma_vt_term_pct", 100 * terms["vt"]), ("dnl_sigma_factuo_pct", 100 * terms["factuo"]),
            ("dnl_sigma_w_pct", 100 * terms["w"]), ("dnl_sigma_l_pct", 100 * terms["l"]),
            ("dnl_sigma_unit_pct", 100 * sigma_unit), ("dnl_sigma_step_units", units),
            (f"dnl_sigma_c{STEP:02d}_hand_lsb", hand), ("dnl_sigma_ratio", ratio)], failures


def settle_check(settle):
    """t_settle of the step against ln(100) R C: R = 1 / G of its final code, C the decap."""
    rc_ns = 1e9 * (settle["c_decap_pf"] * 1e-12) / (settle["g_final_ms"] * 1e-3)
    hand = math.log(100) * rc_ns
    ratio, failures = judge("settle", settle["t_settle_ns"], hand)
    step = f"c{SETTLE_STEP[0]:02d}_c{SETTLE_STEP[1]:02d}"
    return [(f"settle_{step}_block_ns", settle["t_settle_ns"]),
            (f"settle_g_c{SETTLE_STEP[1]:02d}_ms", settle["g_final_ms"]),
            ("settle_c_decap_pf", settle["c_decap_pf"]), ("settle_rc_ns", rc_ns),
            (f"settle_{step}_hand_ns", hand), ("settle_ratio", ratio)], failures


def snr_check(snr):
    """The SNR ratio at the lowest noise from the sampled model against its closed forms."""
    ratio, failures = judge("snr", snr["ratio"], snr["ratio_closed"])
    return [("snr_ratio_low_noise_block", snr["ratio"]), ("snr_ratio_low_noise_closed", snr["ratio_closed"]),
            ("snr_ratio", ratio)], failures


def report(folders):
    """Every figure, in print order, as (name, value), and the failures."""
    specification = limits()
    temp = leak_temp(specification)
    block = block_figures(folders, sample_count(specification), temp)
    unit = unit_figures(block, typical_corner(), temp)
    figures, failures = [], []
    extracted = extracted_off_units(folders, temp)
    for found, failed in (g0_check(block, unit), vdrop_check(block), i_off_check(block, unit, extracted),
                          dnl_sigma_check(block, unit, kit_mismatch()), settle_check(settle_figures(folders)),
                          snr_check(snr_figures(folders))):
        figures += found
        failures += failed
    # The integrator's figures of release 1.0 (architecture, section 11), each kind in a module of
    # its own that reads this module's run logs, hence imported here and not at the top
    from rhogate.reports import gate_cap, leak_hot, load_range, settle_pulsed, skew, wake
    for module in (load_range, leak_hot, gate_cap, settle_pulsed, wake, skew):
        found, failed = module.check(folders)
        figures += found
        failures += failed
    return figures, failures


def main(arguments):
    folders = arguments or [RUNS]
    try:
        figures, failures = report(folders)
    except (NetlistError, ReportError, OSError, RuntimeError, KeyError, ValueError) as error:
        print(f"bench report: {error}", file=sys.stderr)
        return 1

    # a figure that is not a finite number is never printed as one
    failures += print_figures(figures, "bench report")
    for failure in failures:
        print(f"bench report: FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
