"""The decks of the transistor-level leakage study (architecture, section 12): one ngspice deck
a piece of a set-up, written from the designed stimulus.

Set-ups: U, the load on VDD with no header; F, through rhogate_k4 at a fixed code; R, the
designed codes (rhogate.sca.stimulus); L, the codes of the XSPICE LFSR of
benches/rg_lfsr_xspice.sp. The header is the extracted netlist that signoff gives the bench
($SIGNOFF_NETLIST), its models from $SIGNOFF_HEADER. The load and the gate drivers are the bench
subcircuits of benches/sca/; the gate drivers are fed from the measured VDD, or replaced by ideal
sources on G0 .. G3 for the comparison. The sink beside the inverters is a held 0.5 mA ("held")
or the same mean as 5 pC triangular packets of 1 ns base a cycle ("packets").

A piece is K = warm-up + measured cycles. Cycle k runs from k T to (k + 1) T; the clock edge is
at k T and the data and code edges at k T + 100 ps (the code register's clock to output, as the
settle bench's), 50 ps long. The warm-up cycles hold the previous cycle's data and code, so a
piece starts where a continuous run would be at its first measured cycle; in L the LFSR loads
its seed at the first warm-up edge and its code register reaches the previous cycle's code at
the last warm-up cycle (rhogate.sca.pieces).

Tolerances are the study's own (the deck's .options line), settled by the convergence run of
docs/circuit-leakage-study.md.
"""

PERIOD = 10e-9          # s, 100 MHz, the row's frequency
EDGE_DELAY = 100e-12    # s, data and code edges after the clock edge
EDGE = 50e-12           # s, length of a data or code edge
TSTEP = 10e-12          # s, ngspice's tstep and the grid the study resamples the traces to
SINK = 0.5e-3           # A, the held sink beside the inverters
PACKET_CHARGE = 5e-12   # C a cycle: the same mean as the held sink at 100 MHz
PACKET_BASE = 1e-9      # s, base of a triangular packet
BITS = 8
CODE_BITS = 4

# The study's tolerances (docs/circuit-leakage-study.md, section Convergence), chosen by a
# per-cycle probe there and checked by its convergence run: through the header, reltol 1e-4
# with trtol 1 and a largest step of 100 ps held the charge, the peaks and the minima of a
# 20-cycle piece of R, raw and filtered, within 5% of their within-class spread of a reference at
# 5 ps and reltol 1e-6 (the charge within 0.1%); its raw samples, the time attacker's, moved by
# 0.86 of their median spread, which the convergence run judges at the SNR. U runs at 10 ps and
# reltol 1e-5, which costs little without the header's 8,000 resistors. KLU is ngspice's sparse
# solver, 1.6x faster here than its default.
OPTIONS = {"reltol": 1e-3, "abstol": 1e-12, "vntol": 1e-6}
TMAX = 200e-12          # s, the largest time step of a deck written without TOLERANCES
TOLERANCES = {
    "header": {"tmax": 100e-12, "options": {"reltol": 1e-4, "trtol": 1}},
    "U": {"tmax": 10e-12, "options": {"reltol": 1e-5, "vntol": 1e-7, "abstol": 1e-13}},
}


def pwl(levels, period, high, delay=EDGE_DELAY, edge=EDGE):
    """A PWL source text for a level a cycle (0 or 1), edges delay + k period long edge."""
    levels = list(levels)
    pts = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * period + delay
            pts.append((t, levels[k - 1]))
            pts.append((t + edge, levels[k]))
    body = " ".join(f"{t:.6e} {high if v else 0}" for t, v in pts)
    return f"pwl({body})"


def _bits(values, nbits):
    return [[(int(v) >> b) & 1 for v in values] for b in range(nbits)]


def deck(setup, words, codes, *, header, netlist, root, load="held", gates="drivers",
         period=PERIOD, vdd="{vdd}", lfsr_seed=None, tmax=TMAX, options=None, title=""):
    """The deck text of one piece: words[k] and codes[k] are the data word and the code held in
    cycle k (cycle 0 holds its values from the start: no edge). In L, `codes` is what the LFSR
    must give (the study checks the gates against it) and lfsr_seed the seed it loads."""
    if setup not in ("U", "F", "R", "L"):
        raise ValueError(f"unknown set-up {setup!r}")
    if load not in ("held", "packets"):
        raise ValueError(f"unknown load {load!r}")
    if gates not in ("drivers", "ideal"):
        raise ValueError(f"unknown gates {gates!r}")
    if len(words) != len(codes):
        raise ValueError("one word and one code a cycle")
    if setup == "L" and (gates != "drivers" or lfsr_seed is None):
        raise ValueError("L runs the LFSR through the gate drivers and needs its seed")
    opts = dict(OPTIONS, **(options or {}))
    k = len(words)
    tstop = k * period
    supply = "vdd" if setup == "U" else "vvdd"
    lines = [
        f"* sca piece, set-up {setup}: {title}",
        f"* the current from VDD of 8 inverters into 1 pF each and a {load} 0.5 mA sink"
        + ("" if setup == "U" else f", through rhogate_k4 ({gates} gates)"),
        f".include {header}",
        f".include {netlist}",
        f".include {root}/benches/sca/load.sp",
    ]
    if setup != "U" and gates == "drivers":
        lines.append(f".include {root}/benches/sca/drivers.sp")
    if setup == "L":
        lines.append(f".include {root}/benches/rg_lfsr_xspice.sp")
    lines.append(".options klu " + " ".join((f"{n}={v:g}" if not isinstance(v, str) else f"{n}={v}") for n, v in opts.items()))
    lines.append(f"Vdd vdd 0 {vdd}")
    for b, levels in enumerate(_bits(words, BITS)):
        lines.append(f"Vx{b} x{b} 0 {pwl(levels, period, vdd)}")
    lines.append(f"Xload {supply} 0 x0 x1 x2 x3 x4 x5 x6 x7 sca_load8")
    if load == "held":
        lines.append(f"Isink {supply} 0 {SINK:g}")
    else:
        peak = 2 * PACKET_CHARGE / PACKET_BASE
        lines.append(f"Isink {supply} 0 pulse(0 {peak:g} {EDGE_DELAY:g} {PACKET_BASE / 2:g} "
                     f"{PACKET_BASE / 2:g} 1f {period:g})")
    if setup != "U":
        lines.append("Xdut vdd vvdd 0 g0 g1 g2 g3 0 rhogate_k4")
        if setup == "L":
            lines += _lfsr_lines(lfsr_seed, k, period, vdd)
        elif gates == "drivers":
            for b, levels in enumerate(_bits(codes, CODE_BITS)):
                lines.append(f"Vc{b} c{b} 0 {pwl(levels, period, vdd)}")
        if gates == "drivers":
            lines.append("Xdrv vdd 0 c0 c1 c2 c3 g0 g1 g2 g3 sca_gate_drivers")
        else:
            for b, levels in enumerate(_bits(codes, CODE_BITS)):
                lines.append(f"Vg{b} g{b} 0 {pwl([1 - v for v in levels], period, vdd)}")
    saves = "i(vdd) v(vvdd)" if setup != "U" else "i(vdd)"
    if setup != "U":
        saves += " v(g0) v(g1) v(g2) v(g3)"
    lines.append(f".save {saves}")
    lines.append(f".tran {TSTEP:g} {tstop:g} 0 {tmax:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _lfsr_lines(seed, k, period, vdd):
    """The XSPICE LFSR with its code register on the clock of the piece: load high at the first
    warm-up edge (t = period), the seed on s0 .. s3; the code bits through dac_bridge into the
    gate drivers' inputs c0 .. c3, with the edge of the other set-ups."""
    seed_bits = [(seed >> b) & 1 for b in range(CODE_BITS)]
    lines = [
        f"Vclk clk 0 pulse(0 {vdd} {period - 10e-12:g} 10p 10p {period / 2 - 10e-12:g} {period:g})",
        f"Vrst rst_n 0 {vdd}",
        f"Vload load 0 pwl(0 {vdd} {1.5 * period:g} {vdd} {1.5 * period + 10e-12:g} 0)",
    ]
    for b, v in enumerate(seed_bits):
        lines.append(f"Vs{b} s{b} 0 {vdd if v else 0}")
    lines += [
        "asca_adc [clk rst_n load s0 s1 s2 s3] [dclk drst_n dload ds0 ds1 ds2 ds3] sca_adc",
        "Xlfsr dclk drst_n dload ds0 ds1 ds2 ds3 dc0 dc1 dc2 dc3 rg_lfsr",
        "asca_dac [dc0 dc1 dc2 dc3] [c0 c1 c2 c3] sca_dac",
        f".model sca_adc adc_bridge(in_low = {{0.3 * {vdd.strip('{}')}}} "
        f"in_high = {{0.7 * {vdd.strip('{}')}}} rise_delay = 1p fall_delay = 1p)",
        f".model sca_dac dac_bridge(out_low = 0 out_high = {vdd} t_rise = {EDGE:g} "
        f"t_fall = {EDGE:g})",
    ]
    return lines
