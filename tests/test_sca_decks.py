"""The piece decks of the transistor-level study, rhogate/sca/decks.py (architecture, section 12):
the text of each set-up, the data and code edges, the packet sink, arguments that must fail, and
tiny ngspice runs of a few cycles through the study's own path (rhogate.sca.pieces,
rhogate.sca.run with spicelib's runner, rhogate.sca.features):

- U with the kit's models (the load of benches/sca), held sink and packets: the charge drawn
  from VDD in each cycle against the hand count r x 1 pF x 1.2 V + 0.5 mA x 10 ns;
- R through a stand-in header (tests/cases/sca/standin_k4.spice, a conductance chosen by the
  gates) with the gate drivers and with ideal gate sources, and L with the XSPICE LFSR: the
  gates show the piece's codes, and the end-of-cycle VVDD is VDD - 0.5 mA / G(c).

The kit's models come through a header of .lib lines like signoff's header and a .spiceinit of
the kit's OSDI lines (docs/views.md, section "A deck of one's own on the extracted netlist"),
both written at test time into a temporary folder; SPICE_USERINIT_DIR names the folder of the
.spiceinit. At most two ngspice runs at once, one thread each.
"""

import os
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from rhogate import kit
from rhogate.sca import decks, features, pieces, run

CASES = ROOT / "tests" / "cases" / "sca"
VDD = 1.2
T = decks.PERIOD
HEADER_LIBS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
               ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
               ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
# the stand-in header's G(c) (tests/cases/sca/standin_k4.spice)
G0_S, LSB_S = 32.515e-3, 0.5169e-3


def deck_of(setup, words=(0x0F, 0x0F, 0x00, 0xFF), codes=(5, 5, 10, 3), **kw):
    args = dict(header="HEADER", netlist="NETLIST", root="ROOT", vdd="1.2")
    args.update(kw)
    return decks.deck(setup, list(words), list(codes), **args)


def lines_of(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


def pwl_points(line):
    """(time, value) pairs of a source line's pwl(...)."""
    body = re.search(r"pwl\(([^)]*)\)", line).group(1).split()
    values = [float(v) for v in body]
    return list(zip(values[0::2], values[1::2]))


# -- the text of each set-up ----------------------------------------------------------------

def test_u_has_no_header_and_its_load_on_vdd():
    text = deck_of("U")
    assert text.splitlines()[0].startswith("* sca piece, set-up U")
    assert "held 0.5 mA sink" in text.splitlines()[1]
    assert "rhogate_k4" not in text and "Xdut" not in text
    assert "drivers.sp" not in text and "Xdrv" not in text
    assert lines_of(text, "Xload") == ["Xload vdd 0 x0 x1 x2 x3 x4 x5 x6 x7 sca_load8"]
    assert lines_of(text, "Isink") == ["Isink vdd 0 0.0005"]
    assert lines_of(text, ".save") == [".save i(vdd)"]
    assert lines_of(text, "Vdd ") == ["Vdd vdd 0 1.2"]


@pytest.mark.parametrize("setup", ["F", "R"])
@pytest.mark.parametrize("gates", ["drivers", "ideal"])
def test_header_set_ups(setup, gates):
    """F and R: the extracted block between vdd and vvdd with GB at 0 (the bias leg on), the
    load and the sink on vvdd, and the gates' traces saved."""
    text = deck_of(setup, gates=gates)
    assert lines_of(text, "Xdut") == ["Xdut vdd vvdd 0 g0 g1 g2 g3 0 rhogate_k4"]
    assert lines_of(text, "Xload") == ["Xload vvdd 0 x0 x1 x2 x3 x4 x5 x6 x7 sca_load8"]
    assert lines_of(text, "Isink") == ["Isink vvdd 0 0.0005"]
    assert lines_of(text, ".save") == [".save i(vdd) v(vvdd) v(g0) v(g1) v(g2) v(g3)"]
    assert f"through rhogate_k4 ({gates} gates)" in text.splitlines()[1]


def test_drivers_take_the_code_and_ideal_sources_its_inverse():
    """Codes 5, 5, 10, 3 (0101, 0101, 1010, 0011). With the drivers, Vc<b> carries code bit b
    (high = 1) into inverters fed from the measured vdd (Xdrv vdd 0 ...); with ideal sources,
    Vg<b> drives the active-low gate itself: bit b = 1 puts Gb at 0 V (that leg on)."""
    drivers = deck_of("R", gates="drivers")
    ideal = deck_of("R", gates="ideal")
    assert ".include ROOT/benches/sca/drivers.sp" in drivers
    assert lines_of(drivers, "Xdrv") == ["Xdrv vdd 0 c0 c1 c2 c3 g0 g1 g2 g3 sca_gate_drivers"]
    assert not lines_of(drivers, "Vg") and not lines_of(ideal, "Vc") and "Xdrv" not in ideal
    codes = (5, 5, 10, 3)
    for b in range(4):
        c_line = lines_of(drivers, f"Vc{b} ")[0]
        g_line = lines_of(ideal, f"Vg{b} ")[0]
        assert c_line.startswith(f"Vc{b} c{b} 0 pwl(") and g_line.startswith(f"Vg{b} g{b} 0 pwl(")
        for k, code in enumerate(codes):
            t = k * T + T / 2
            bit = (code >> b) & 1
            assert level_at(pwl_points(c_line), t) == VDD * bit
            assert level_at(pwl_points(g_line), t) == VDD * (1 - bit)


def level_at(points, t):
    return float(np.interp(t, [p[0] for p in points], [p[1] for p in points]))


def test_l_runs_the_lfsr_through_the_drivers():
    text = deck_of("L", codes=(UNK := pieces.UNKNOWN, UNK, 9, 3), lfsr_seed=9)
    assert lines_of(text, "Xdut") == ["Xdut vdd vvdd 0 g0 g1 g2 g3 0 rhogate_k4"]
    assert ".include ROOT/benches/rg_lfsr_xspice.sp" in text
    assert lines_of(text, "Xlfsr") and lines_of(text, "Xdrv")
    assert not re.findall(r"^V[cg]\d ", text, re.M)
    seeds = {line.split()[0]: line.split()[3] for line in lines_of(text, "Vs")}
    assert seeds == {"Vs0": "1.2", "Vs1": "0", "Vs2": "0", "Vs3": "1.2"}     # 9 = 1001


def test_packet_sink():
    """The packet load: a triangle a cycle, 100 ps after the clock, 1 ns base (0.5 ns up, 0.5 ns
    down), peak 2 x 5 pC / 1 ns = 10 mA, so 10 mA x 1 ns / 2 = 5 pC a cycle, the held sink's
    0.5 mA x 10 ns."""
    text = deck_of("R", load="packets")
    line = lines_of(text, "Isink")[0]
    assert line.startswith("Isink vvdd 0 pulse(")
    v1, v2, td, tr, tf, pw, per = [float(v.replace("f", "e-15"))
                                   for v in re.search(r"pulse\(([^)]*)\)", line).group(1).split()]
    assert (v1, td, per) == (0.0, 100e-12, T)
    assert v2 == pytest.approx(10e-3, rel=1e-12)
    assert tr + tf == pytest.approx(1e-9, rel=1e-12)
    assert v2 * (tr + tf) / 2 + v2 * pw == pytest.approx(0.5e-3 * T, rel=1e-6)
    assert "packets 0.5 mA sink" in text.splitlines()[1]


def test_edges_of_data_and_code():
    """Words 0x0F, 0x0F, 0x00, 0xFF: bit 0 is 1, 1, 0, 1, so its source holds 1.2 V from 0,
    falls over 2 T + 100 ps .. 2 T + 150 ps and rises over 3 T + 100 ps .. 3 T + 150 ps; bit 7
    (0, 0, 0, 1) has one edge. No edge where the level stays (cycle 0 to 1)."""
    text = deck_of("R")
    same([(0.0, 1.2), (2 * T + 100e-12, 1.2), (2 * T + 150e-12, 0.0), (3 * T + 100e-12, 0.0),
          (3 * T + 150e-12, 1.2)], pwl_points(lines_of(text, "Vx0 ")[0]))
    same([(0.0, 0.0), (3 * T + 100e-12, 0.0), (3 * T + 150e-12, 1.2)],
         pwl_points(lines_of(text, "Vx7 ")[0]))
    # the code's edges the same: code bit 1 of 5, 5, 10, 3 is 0, 0, 1, 1
    same([(0.0, 0.0), (2 * T + 100e-12, 0.0), (2 * T + 150e-12, 1.2)],
         pwl_points(lines_of(text, "Vc1 ")[0]))


def same(want, points):
    """The same (time, value) pairs, times within 1e-18 s (the deck prints 7 digits)."""
    assert len(points) == len(want)
    for (t, v), (tw, vw) in zip(points, want):
        assert abs(t - tw) < 1e-18 and v == vw


def test_transient_and_options():
    text = deck_of("R", tmax=100e-12, options={"reltol": 1e-4, "trtol": 1})
    assert lines_of(text, ".tran") == [f".tran 1e-11 {4 * T:g} 0 1e-10"]
    opts = lines_of(text, ".options")[0]
    assert opts.startswith(".options klu ") and "reltol=0.0001" in opts and "trtol=1" in opts
    assert text.rstrip().endswith(".end")


@pytest.mark.parametrize("setup, kw, message", [
    ("X", {}, r"unknown set-up 'X'"),
    ("R", {"load": "pulsed"}, r"unknown load 'pulsed'"),
    ("R", {"gates": "weak"}, r"unknown gates 'weak'"),
    ("L", {}, r"L runs the LFSR through the gate drivers and needs its seed"),
    ("L", {"lfsr_seed": 9, "gates": "ideal"}, r"L runs the LFSR through the gate drivers"),
    ("R", {"codes": (5, 5, 10)}, r"one word and one code a cycle"),
])
def test_arguments_that_fail(setup, kw, message):
    with pytest.raises(ValueError, match=message):
        deck_of(setup, **kw)


# -- tiny runs ------------------------------------------------------------------------------

# U: the designed cycles 0x0F -> 0x00 (r = 4), -> 0xFF (f = 8), -> 0xFE (r = 1), -> 0x01
# (r = 7, f = 1), -> 0x01 (nothing switches); r differs from f in all but the last, so a count
# of falling outputs for rising ones misses by 1.2 pC or more a cycle
U_WORDS = [0x0F, 0x00, 0xFF, 0xFE, 0x01, 0x01]
# R and L: codes 0, 15, 5, 10 after 10 (closed), steps of 15, 10 and 5 codes
R_WORDS = [0x0F, 0x00, 0xFF, 0xFE, 0x01]
R_CODES = [0, 15, 5, 10]
L_FROM = 5          # L's piece: cycles 5 .. 8 of the LFSR's stream from its reset seed


def popcounts(words):
    r = np.array([bin(a & ~b & 0xFF).count("1") for a, b in zip(words[:-1], words[1:])])
    f = np.array([bin(~a & b & 0xFF).count("1") for a, b in zip(words[:-1], words[1:])])
    return r, f


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Five pieces run once: U held and U packets on the kit's models (the study's U
    tolerances), R with drivers, R with ideal gates and L through the stand-in header (the
    study's header tolerances). name -> (figures, the piece's codes, the designed words)."""
    base = tmp_path_factory.mktemp("sca_decks")
    models = Path(kit.kit_root()) / "libs.tech" / "ngspice" / "models"
    osdi = Path(kit.kit_root()) / "libs.tech" / "ngspice" / "osdi"
    init = base / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("* the kit's OSDI models, one thread a run\nset num_threads=1\n"
                                     "set ng_nomodcheck\n"
                                     + "".join(f"osdi {osdi / name}.osdi\n" for name in OSDI))
    header = base / "header.spice"
    header.write_text("* tt, as signoff's header\n"
                      + "".join(f".lib {models / lib} {section}\n" for lib, section in HEADER_LIBS)
                      + f".include {models / 'sg13g2_bondpad.lib'}\n.temp 27\n.param vdd=1.2\n")
    empty = base / "empty.spice"
    empty.write_text("* U has no header\n")
    standin = CASES / "standin_k4.spice"
    lfsr = pieces.lfsr_codes(L_FROM + 4 + 1)
    plan = {}
    codes_u = [0] * (len(U_WORDS) - 1)
    plan["U_held"] = ("U", pieces.stimulus("U", U_WORDS, codes_u, 0, len(codes_u)), "held", "drivers",
                      empty, U_WORDS)
    plan["U_packets"] = ("U", pieces.stimulus("U", U_WORDS, codes_u, 0, len(codes_u)), "packets",
                         "drivers", empty, U_WORDS)
    plan["R_drivers"] = ("R", pieces.stimulus("R", R_WORDS, R_CODES, 0, 4), "held", "drivers",
                         standin, R_WORDS)
    plan["R_ideal"] = ("R", pieces.stimulus("R", R_WORDS, R_CODES, 0, 4), "held", "ideal",
                       standin, R_WORDS)
    l_words = [0x0F] * L_FROM + R_WORDS + [0x01] * (len(lfsr) + 1 - L_FROM - len(R_WORDS))
    plan["L"] = ("L", pieces.stimulus("L", l_words, lfsr, L_FROM, L_FROM + 4), "held", "drivers",
                 standin, R_WORDS)
    texts = {}
    for name, (setup, (w, c, seed), load, gates, netlist, _) in plan.items():
        tol = decks.TOLERANCES["U" if setup == "U" else "header"]
        texts[name] = decks.deck(setup, w, c, header=str(header), netlist=str(netlist),
                                 root=str(ROOT), load=load, gates=gates, vdd=f"{VDD:g}",
                                 lfsr_seed=seed, tmax=tol["tmax"], options=tol["options"],
                                 title=f"test {name}")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(init))
        patch.setenv("OMP_NUM_THREADS", "1")
        raws = run.run_decks(texts, base / "runs", parallel=2)
    out = {}
    for name, (setup, (w, c, seed), load, gates, netlist, words) in plan.items():
        out[name] = (features.piece_figures(raws[name], setup, c, T, VDD), c, words)
    out["cpu_s"] = sum(float(line.split("=")[1]) for log in (base / "runs").glob("*.log")
                       for line in log.read_text().splitlines()
                       if line.startswith("Total analysis time (seconds) ="))
    return out


@pytest.mark.parametrize("name", ["U_held", "U_packets"])
def test_u_charge_against_the_hand_count(runs, name):
    """The charge drawn from VDD in each measured cycle against r x 1 pF x 1.2 V + 0.5 mA x
    10 ns, with the held sink and with 5 pC packets.

    Tolerance, 36 fC (3% of 1 pF x 1.2 V) per output that switches, plus 1 fC: in U the load
    sits on VDD itself (VVDD = VDD), so only the inverters' own charge stands beside the hand
    count: their drain junctions and gate overlaps on the output (a few fF beside each 1 pF),
    the short-circuit charge of a 50 ps input edge, and the gate charge that the input sources
    push through the PMOS's gate-source overlap back into VDD, each a few fC. A factor of 2 on
    a cycle of 5 pC or more, and falling outputs counted for rising ones (1.2 pC or more a
    cycle in every cycle but the last), are each far past it."""
    figures, codes, words = runs[name]
    charge = figures["raw"]["charge"]
    r, f = popcounts(words)
    hand = r * 1e-12 * VDD + 0.5e-3 * T
    swapped = f * 1e-12 * VDD + 0.5e-3 * T
    tolerance = 36e-15 * (r + f) + 1e-15
    print(f"\n{name}: charge {charge * 1e12} pC, hand {hand * 1e12} pC, "
          f"off {(charge - hand) * 1e15} fC, tolerance {tolerance * 1e15} fC; "
          f"ngspice CPU of all five runs {runs['cpu_s']:.2f} s")
    assert len(charge) == len(words) - 1
    assert np.all(np.abs(charge - hand) <= tolerance)
    moved = r != f
    assert np.all(np.abs(charge - swapped)[moved] > 10 * tolerance[moved])
    assert np.all(np.abs(2 * hand - charge) > 10 * tolerance)


@pytest.mark.parametrize("name", ["R_drivers", "R_ideal", "L"])
def test_gates_show_the_piece_codes(runs, name):
    """piece_figures reads the code at the gates at mid-cycle (a gate below VDD / 2 is a 1) and
    refuses any cycle that differs from the piece's codes: the drivers invert the code bits
    into the active-low gates, the ideal sources take the inverse, and L's XSPICE LFSR, loaded
    with c_{n0 - 1} at the first warm-up edge, shows it in the last warm-up cycle and then the
    stream (rhogate.sca.pieces)."""
    figures, codes, _ = runs[name]
    assert list(figures["gate_code"]) == list(codes[pieces.WARMUP:])
    if name == "L":
        lfsr = pieces.lfsr_codes(L_FROM + 4)
        assert codes[pieces.WARMUP - 1] == lfsr[L_FROM - 1]
        assert list(figures["gate_code"]) == list(lfsr[L_FROM:L_FROM + 4])


@pytest.mark.parametrize("name", ["R_drivers", "R_ideal", "L"])
def test_v_end_against_the_stand_in(runs, name):
    """The end-of-cycle VVDD through the stand-in header against VDD - 0.5 mA / G(c), G(c) =
    32.515 mS + c x 0.5169 mS: 10 ns is 16 of the stand-in's tau = 20 pF / 32.5 mS, so the
    decap has settled. Tolerance 60 uV: the static current of the load's off devices stands
    beside the 0.5 mA sink, and 60 uV allows 1.9 uA of it at G(0) (these runs read at most
    36 uV, 1.2 uA, in cycles with every output high). The VVDD of
    the complement code (15 - c, a gate sense swapped) or of the cycle before (the reading
    taken at the cycle's start) lies 0.58 mV or more away in every measured cycle of these
    pieces (codes 3 apart at the least), more than eight tolerances."""
    figures, codes, _ = runs[name]
    code = np.array(codes[pieces.WARMUP:])
    hand = VDD - 0.5e-3 / (G0_S + LSB_S * code)
    print(f"\n{name}: V_end {figures['v_end']} V, hand {hand} V, "
          f"off {(figures['v_end'] - hand) * 1e6} uV")
    assert np.all(np.abs(figures["v_end"] - hand) <= 60e-6)
    complement = VDD - 0.5e-3 / (G0_S + LSB_S * (15 - code))
    assert np.all(np.abs(figures["v_end"] - complement) > 0.5e-3)
    before = VDD - 0.5e-3 / (G0_S + LSB_S * np.array(codes[pieces.WARMUP - 1:-1]))
    assert np.all(np.abs(figures["v_end"] - before) > 0.5e-3)
