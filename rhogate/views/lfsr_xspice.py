"""XSPICE digital subcircuit of the LFSR rg_lfsr, generated from the RTL's WIDTH and TAPS.

    python3 -m rhogate.views.lfsr_xspice [RTL [OUT]]

writes benches/rg_lfsr_xspice.sp (by default from rtl/rg_lfsr.v). The subcircuit uses XSPICE
digital models only: d_dff for the state and code registers, d_xor for the feedback, and
d_and, d_or, d_inverter and d_nor for the load mux and the all-zero-seed guard. Its ports are
clk rst_n load s0 .. s{W-1} c0 .. c{W-1}, every one a digital node; the settle bench drives them
through adc_bridge and dac_bridge. Model names start with rg_lfsr_ so that a deck's own do not
clash with them.
"""

import os
import sys

from rhogate.model.lfsr import ROOT, RTL, LfsrError, mask_text, read_lfsr, tap_numbers

OUT = os.path.join(ROOT, "benches", "rg_lfsr_xspice.sp")
COMMAND = "python3 -m rhogate.views.lfsr_xspice"

# Delays of the digital models, in ps. The code clock is 10 MHz (architecture, section 4), a
# 100 ns period; the settle bench's dac_bridge gives the gates 100 ps edges.
# Clock to state and code, and set and reset to output: of the order of the bridge's edges and a
# thousandth of the code period, so the code edge sits about 100 ps after the clock edge.
FLOP_DELAY_PS = 100
# d_dff adds its rise_delay or fall_delay (1 ns unless given) to clk_delay; ngspice takes no
# value under 1 ps for them (it warns that a smaller one is below its limit of 1e-12), so 1 ps.
FLOP_EDGE_PS = 1
# Every gate of the next-state logic: a tenth of the flip-flop's delay, so the next state (at
# most four gates deep) settles within 50 ps of a state change, long before the next clock
# edge, and a flip-flop never samples a changing input.
GATE_DELAY_PS = 10

PREFIX = "rg_lfsr_"


def display_path(path):
    """A path as the committed file may name it: inside the repository, relative to its root."""
    relative = os.path.relpath(os.path.abspath(path), ROOT)
    return os.path.basename(path) if relative.startswith("..") else relative


def ports(width):
    """The subcircuit's ports in the order the settle bench instantiates them."""
    return (["clk", "rst_n", "load"] + [f"s{bit}" for bit in range(width)]
            + [f"c{bit}" for bit in range(width)])


def header(lfsr, rtl_name):
    taps = ", ".join(map(str, tap_numbers(lfsr)))
    last = lfsr.width - 1
    return [
        f"* rg_lfsr: XSPICE digital subcircuit of the LFSR, WIDTH {lfsr.width}, TAPS {mask_text(lfsr)} "
        f"(taps {taps})",
        f"* Generated file, do not edit: written by `{COMMAND}` from the",
        f"* WIDTH and TAPS parameter lines of {rtl_name}; a test holds it to the generator's output.",
        "*",
        f"* Ports: clk, rst_n, load, the seed s0 .. s{last} and the registered code c0 .. c{last}"
        " (bit 0 first),",
        "* every one a digital node: drive them through adc_bridge, read them through dac_bridge.",
        "* As the RTL: fb is the XOR of the tapped state bits; the state shifts toward the MSB and",
        "* fb enters bit 0. rst_n low resets the state to 0...01 and the code to 0 (asynchronous).",
        "* load high at a rising clock edge loads the seed; an all-zero seed loads 0...01. The code",
        "* register takes the state at every rising clock edge, so the code lags it by one clock.",
        "*",
        f"* Delays: {PREFIX}dff clock to output, set and reset {FLOP_DELAY_PS} ps (plus its 1 ps output",
        "* edge), of the order of the settle bench's 100 ps dac_bridge edges and a thousandth of the",
        f"* 100 ns code period; gates {GATE_DELAY_PS} ps each, so the next state settles within 50 ps of",
        "* a state change and a flip-flop never samples a changing input.",
    ]


def controls():
    """Active-high reset for the flip-flops' set and reset, and the complement of load."""
    return [
        "* reset, active high, for the flip-flops' asynchronous set and reset; load's complement",
        f"Arst rst_n rst {PREFIX}inv",
        f"Anload load nload {PREFIX}inv",
    ]


def feedback(lfsr):
    """fb: XOR of the tapped state bits (bit t-1 of the state for tap t)."""
    tapped = [f"q{tap - 1}" for tap in tap_numbers(lfsr)]
    if len(tapped) < 2:
        raise LfsrError(f"TAPS {mask_text(lfsr)} has one tap; d_xor needs two inputs, and a "
                        "maximal-length LFSR has an even number of taps")
    return [f"* feedback: XOR of the tapped state bits {' '.join(tapped)}",
            f"Afb [{' '.join(tapped)}] fb {PREFIX}xor"]


def zero_guard(width):
    """zero is high when every seed bit is low; it forces the loaded bit 0 high."""
    seeds = " ".join(f"s{bit}" for bit in range(width))
    lines = ["* all-zero-seed guard: zero is high when every seed bit is low and sets loaded bit 0",
             f"Azero [{seeds}] zero {PREFIX}nor",
             f"Aseed0 [s0 zero] sl0 {PREFIX}or"]
    return lines


def next_state(width):
    """d(i) = load AND seed(i) OR NOT load AND shifted(i); bit 0 shifts in fb, bit i q(i-1)."""
    lines = ["* next state, a mux a bit: load ? seed : shifted state (bit 0 takes fb, bit i q(i-1))"]
    for bit in range(width):
        seed = "sl0" if bit == 0 else f"s{bit}"
        shifted = "fb" if bit == 0 else f"q{bit - 1}"
        lines += [f"Aload{bit} [load {seed}] ld{bit} {PREFIX}and",
                  f"Ashift{bit} [nload {shifted}] sh{bit} {PREFIX}and",
                  f"Anext{bit} [ld{bit} sh{bit}] d{bit} {PREFIX}or"]
    return lines


def state_register(width):
    """The state flip-flops: reset sets bit 0 and clears the others, so the state is 0...01."""
    lines = ["* state register (data clk set reset out nout): reset sets bit 0, clears the others"]
    for bit in range(width):
        set_, reset = ("rst", "null") if bit == 0 else ("null", "rst")
        lines.append(f"Astate{bit} d{bit} clk {set_} {reset} q{bit} null {PREFIX}dff")
    return lines


def code_register(width):
    """The code flip-flops: the state at every rising clock edge, cleared by reset."""
    lines = ["* code register: takes the state at every rising clock edge; reset clears it"]
    for bit in range(width):
        lines.append(f"Acode{bit} q{bit} clk null rst c{bit} null {PREFIX}dff")
    return lines


def models():
    flop = f"{FLOP_DELAY_PS}p"
    gate = f"rise_delay={GATE_DELAY_PS}p fall_delay={GATE_DELAY_PS}p"
    return [
        "* digital models, delays as said at the top of this file; d_dff adds rise_delay or",
        "* fall_delay to clk_delay, and takes 1 ps at the least",
        f".model {PREFIX}dff d_dff(clk_delay={flop} set_delay={flop} reset_delay={flop} "
        f"rise_delay={FLOP_EDGE_PS}p fall_delay={FLOP_EDGE_PS}p)",
        f".model {PREFIX}inv d_inverter({gate})",
        f".model {PREFIX}xor d_xor({gate})",
        f".model {PREFIX}and d_and({gate})",
        f".model {PREFIX}or d_or({gate})",
        f".model {PREFIX}nor d_nor({gate})",
    ]


def subcircuit(lfsr, rtl_name="rtl/rg_lfsr.v"):
    """The generated file's text."""
    lines = header(lfsr, rtl_name) + [""]
    lines.append(f".subckt rg_lfsr {' '.join(ports(lfsr.width))}")
    for part in (controls(), feedback(lfsr), zero_guard(lfsr.width), next_state(lfsr.width),
                 state_register(lfsr.width), code_register(lfsr.width)):
        lines += part
    lines += [".ends rg_lfsr", ""] + models()
    return "\n".join(lines) + "\n"


def main(argv):
    args = argv[1:]
    if len(args) > 2 or any(arg.startswith("-") for arg in args):
        print(f"usage: {COMMAND} [RTL [OUT]]", file=sys.stderr)
        return 1
    rtl = args[0] if args else RTL
    out = args[1] if len(args) > 1 else OUT
    try:
        text = subcircuit(read_lfsr(rtl), display_path(rtl))
    except LfsrError as error:
        print(f"rg_lfsr xspice: FAIL {error}", file=sys.stderr)
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
