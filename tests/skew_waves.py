"""Raw files of known waveforms for the skew post script's tests, written by a tiny ngspice run

Each case is the bench's case of that name: G0..G2 move at EDGE with 100 ps ramps, G3 at EDGE +
skew, from the gate levels of code_from to those of code_to (active-low). VVDD is a source of
straight segments: V_initial until the first edge starts; then to a peak at the end of the last
edge, which lies exc below the interval [V_initial, V_final] (side -1) or exc above it (side +1),
or at V_final (exc 0); then to V_final 2 ns later, held to STOP. So the excursion of each case is
exc exactly, at a sample (ngspice puts a time point at every corner of a source), and the step is
|V_final - V_initial|. write() runs one ngspice for every case asked for and leaves CASE.raw in
the folder, as the bench does.
"""

import os
import subprocess

VDD = 1.2
EDGE = 2e-9
RAMP = 100e-12
STOP = 12e-9
# VVDD at code c: VDD less 0.5 mA over a conductance table of 30 mS plus 0.5 mS a code
LOAD = 0.5e-3


def level(code):
    """VVDD in V at a code, from the stand-in table (the value matters only through steps)."""
    return VDD - LOAD / (30e-3 + 0.5e-3 * code)


def gate(code, bit):
    """The active-low gate's level in V for a code's bit."""
    return 0.0 if code >> bit & 1 else VDD


def sources(code_from, code_to, skew_ps, exc_uv, side, v_initial=None, v_final=None, gate_skew_ps=None,
            wobble_before_uv=0.0, wobble_end_uv=0.0):
    """The deck lines of one case's sources. gate_skew_ps moves G3 by other than skew_ps (a deck
    whose edges disagree with the case's name); wobble_before_uv adds a triangle of VVDD of that
    height before the first edge (0.9 to 1.1 ns), wobble_end_uv one in the last ns (11.4 to
    11.6 ns, which moves the mean over that ns by a tenth of its height)."""
    v_initial = level(code_from) if v_initial is None else v_initial
    v_final = level(code_to) if v_final is None else v_final
    skew = (skew_ps if gate_skew_ps is None else gate_skew_ps) * 1e-12
    lines = [f"Vdd vdd 0 {VDD}"]
    for bit in range(4):
        start = EDGE + (skew if bit == 3 else 0.0)
        lines.append(f"Vg{bit} g{bit} 0 pwl(0 {gate(code_from, bit)} {start!r} {gate(code_from, bit)} "
                     f"{start + RAMP!r} {gate(code_to, bit)})")
    first = EDGE + min(0.0, skew_ps * 1e-12)
    last = EDGE + max(0.0, skew_ps * 1e-12) + RAMP
    low, high = min(v_initial, v_final), max(v_initial, v_final)
    if exc_uv == 0:
        peak = v_final
    else:
        peak = low - exc_uv * 1e-6 if side < 0 else high + exc_uv * 1e-6
    before, end = wobble_before_uv * 1e-6, wobble_end_uv * 1e-6
    points = [(0.0, v_initial), (0.9e-9, v_initial), (1e-9, v_initial + before), (1.1e-9, v_initial),
              (first, v_initial), (last, peak), (last + 2e-9, v_final), (11.4e-9, v_final),
              (11.5e-9, v_final + end), (11.6e-9, v_final), (STOP, v_final)]
    text = " ".join(f"{t!r} {v!r}" for t, v in points)
    lines.append(f"Vvv vvdd 0 pwl({text})")
    return lines


def write(folder, cases, traces="v(vdd) v(vvdd) v(g0) v(g1) v(g2) v(g3)"):
    """Write NAME.raw in folder for each case, {name: keyword arguments of sources()}, by one
    ngspice run with one transient a case; the ngspice output on failure."""
    os.makedirs(folder, exist_ok=True)
    deck = ["* skew post script test waveforms", ".options noinit"]
    control = [".control", "set filetype = binary"]
    for number, (name, case) in enumerate(cases.items()):
        # one circuit a case: loaded, run, written and removed in turn
        with open(os.path.join(folder, f"case_{number}.sp"), "w") as handle:
            handle.write("\n".join([f"* case {name}", *sources(**case), ".end", ""]))
        control += [f"source case_{number}.sp", "tran 20p 12n 0 20p", f"write {name}.raw {traces}",
                    "destroy all", "remcirc"]
    control += [".endc", ".end"]
    with open(os.path.join(folder, "write.sp"), "w") as handle:
        handle.write("\n".join(deck + ["Vdummy dummy 0 0"] + control) + "\n")
    result = subprocess.run(["ngspice", "-b", "write.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    missing = [name for name in cases if not os.path.isfile(os.path.join(folder, f"{name}.raw"))]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"ngspice exited {result.returncode}, no raw file of {missing}:\n"
                           f"{result.stdout}{result.stderr}")
