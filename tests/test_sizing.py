"""Sizing study: deck composition, log reading, the worst sample, the variant netlists
and the drawn areas"""

import os
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT
from rhogate import kit
from rhogate.reports.wiring import gate_widths, read_netlist
from rhogate.studies.sizing import (COND, DROP, FINGERS, PRINTS, TERMS, StudyError, compose, corners, header,
                                    off_width_um, read_figures, simulate, worst, write_netlist, zeroed_terms)

CASES = ROOT / "tests" / "cases"

# Units of each weight of the k = 4 array
WEIGHT_UNITS = {"G0": 1, "G1": 2, "G2": 4, "G3": 8, "GB": 64}


def figures_of(name):
    text = (CASES / name).read_text()
    return read_figures(text, PRINTS["cond"], name)


def test_log_with_every_figure():
    print("\ncheck: a log that printed each cond figure once gives its numbers")
    figures = figures_of("sizing_good.txt")
    print(f"  {figures}")
    assert figures == {"dnl_max_lsb": 0.0877536, "monotonic": 1.0, "lsb_ms": 0.522699, "g_c00_ms": 32.7844}


@pytest.mark.parametrize("name, says", [
    ("sizing_garbled_number.txt", "garbled figure line"),
    ("sizing_not_finite.txt", "garbled figure line"),
    ("sizing_missing_figure.txt", "not printed"),
    ("sizing_printed_twice.txt", "printed twice"),
    ("sizing_aborted.txt", "aborted"),
    ("sizing_error_line.txt", "couldn't be loaded"),
])
def test_garbled_log_fails(name, says):
    print(f"\ncheck: {name} fails, saying '{says}'")
    with pytest.raises(StudyError) as error:
        figures_of(name)
    print(f"  {error.value}")
    assert says in str(error.value)
    assert name in str(error.value)


def test_worst_sample_either_order():
    print("\ncheck: the worst sample is the larger DNL, whichever seed comes first; a tie keeps the first seed")
    assert worst({1: 0.10, 2: 0.30}) == (2, 0.30)
    assert worst({1: 0.30, 2: 0.10}) == (1, 0.30)
    assert worst({1: 0.20, 2: 0.20}) == (1, 0.20)
    with pytest.raises(StudyError):
        worst({})


def test_missing_netlist_fails(tmp_path):
    print("\ncheck: a deck whose netlist is missing is not composed")
    with pytest.raises(StudyError) as error:
        compose(tmp_path / "rhogate_k4.spice", COND, "a deck", corners()["tt"], 27, 1, False)
    print(f"  {error.value}")
    assert "netlist" in str(error.value) and "missing" in str(error.value)


def test_missing_bench_fails(tmp_path):
    print("\ncheck: a deck whose bench is missing is not composed")
    netlist = write_netlist(tmp_path, 1.0, 0.13)
    with pytest.raises(StudyError) as error:
        compose(netlist, tmp_path / "nobench.sp", "a deck", corners()["tt"], 27, 1, False)
    print(f"  {error.value}")
    assert "bench" in str(error.value) and "missing" in str(error.value)


def test_header_of_a_mismatch_sample(tmp_path):
    print("\ncheck: a mismatch sample at tt loads the _mismatch sections (dio_tt stays), its seed, 27 C, vdd 1.2")
    netlist = write_netlist(tmp_path, 1.0, 0.13)
    deck = compose(netlist, DROP, "a deck", corners()["tt"], 27, 7, True)
    libraries = [line.split()[-2:] for line in deck.splitlines() if line.startswith(".lib ")]
    libraries = [(os.path.basename(path), section) for path, section in libraries]
    print(f"  {libraries}")
    assert libraries == [("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt_mismatch"),
                         ("cornerRES.lib", "res_typ_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch"),
                         ("cornerHBT.lib", "hbt_typ_mismatch"), ("cornerDIO.lib", "dio_tt")]
    for line in (".option seed=7", ".temp 27", ".param vdd=1.2"):
        assert line in deck.splitlines()
    assert deck.startswith("* a deck\n")


def test_header_at_ss():
    print("\ncheck: the ss corner loads mos_ss, res_wcs and cap_wcs at 1.08 V")
    ss = corners()["ss"]
    lines = header("x", ss, ss["temp"], 1, False)
    sections = [line.split()[-1] for line in lines if line.startswith(".lib ")]
    print(f"  {sections}")
    assert sections == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_typ", "dio_tt"]
    assert ".param vdd=1.08" in lines and ".temp 125" in lines


def test_mismatch_terms_set_to_zero():
    print("\ncheck: the term split sets kit mismatch parameters to 0 after the libraries; a term the kit "
          "does not define fails")
    lines = header("x", corners()["tt"], 27, 1, True, ("dl",))
    print(f"  {lines[-4:]}")
    assert lines.index(".param sg13g2_lv_pmos_dl_mm = 0") == lines.index(".option seed=1") - 1
    assert all(name in TERMS["l_only"] for name in ("dw", "delvto", "factuo"))
    with pytest.raises(StudyError) as error:
        zeroed_terms(("dq",))
    print(f"  {error.value}")
    assert "sg13g2_lv_pmos_dq_mm" in str(error.value)


def test_failed_ngspice_run_fails(tmp_path):
    print("\ncheck: a run that ngspice cannot load fails, though the deck echoes a figure")
    (tmp_path / "deck.sp").write_text("* a deck with an unknown subcircuit\nR1 a 0 1k\nX1 a b nosuchcell\n"
                                      ".control\nop\necho \"vdrop_mv = 1\"\n.endc\n.end\n")
    with pytest.raises(StudyError) as error:
        simulate(tmp_path, "deck.sp", ("vdrop_mv",))
    print(f"  {error.value}")
    assert "deck.sp" in str(error.value) and "exited 1" in str(error.value)


def test_ngspice_run_reads_its_figure(tmp_path):
    print("\ncheck: a run that prints its figure gives it (1 V over a 1 kohm divider half: 500 mV)")
    (tmp_path / "deck.sp").write_text("* a divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\n"
                                      "let vdrop_mv = 1000 * v(b)\necho \"vdrop_mv = $&vdrop_mv\"\n.endc\n.end\n")
    assert simulate(tmp_path, "deck.sp", ("vdrop_mv",)) == {"vdrop_mv": 500.0}


def off_fingers(netlist):
    """Fingers with the gate on VDD and one diffusion on VDD, the other on VVDD: each leaks."""
    fingers = [device["nodes"] for device in netlist["devices"] if device["model"] == "sg13_lv_pmos"]
    return sum(1 for drain, gate, source, _ in fingers if gate == "VDD" and {drain, source} == {"VDD", "VVDD"})


# Off width: the leg finger of the 79 legs and 2 fillers, and in the failing case of design
# review B3 the drain-side dummy of each as well
@pytest.mark.parametrize("variant, width, length, dummy_gate_um, off, off_um", [
    ("drawn", 2.0, 0.26, 2 * 284, 2, 81 * 2.0),
    ("drawn", 0.5, 0.13, 0.5 * 284, 2, 81 * 0.5),
    ("no_finger_dummies", 1.0, 0.13, 40 * 3 + 2, 2, 81),
    ("drain_dummy_on_vdd", 1.0, 0.13, 284, 2 + 81, 2 * 81),
])
def test_variant_netlist(tmp_path, variant, width, length, dummy_gate_um, off, off_um):
    print(f"\ncheck: {variant} at W = {width} um, L = {length} um: gate width by net, "
          f"{dummy_gate_um} um of gates on VDD, {off} fingers gated by VDD between VDD and VVDD, "
          f"{off_um} um off in all")
    netlist = read_netlist(write_netlist(tmp_path, width, length, FINGERS[variant]))
    widths = gate_widths(netlist)
    print(f"  {widths}; {off_fingers(netlist)} off fingers")
    meant = {net: units * width for net, units in WEIGHT_UNITS.items()}
    meant["VDD"] = dummy_gate_um
    assert widths == pytest.approx(meant)
    lengths = sorted({round(device["parameters"]["l"] * 1e6, 6) for device in netlist["devices"]
                      if device["model"] == "sg13_lv_pmos"})
    assert lengths == [length]
    assert off_fingers(netlist) == off
    assert off_width_um(width, FINGERS[variant]) == pytest.approx(off_um)


def test_drawn_netlist_is_the_product(tmp_path):
    print("\ncheck: the study's netlist at the drawn size has the device lines of build/spice/rhogate_k4.spice")
    product = subprocess.run(["make", "-s", "build/spice/rhogate_k4.spice"], cwd=ROOT, capture_output=True, text=True)
    assert product.returncode == 0, product.stdout + product.stderr
    body = lambda path: [line for line in path.read_text().splitlines() if not line.startswith("*")]
    assert body(write_netlist(tmp_path, 1.0, 0.13)) == body(ROOT / "build" / "spice" / "rhogate_k4.spice")


def klayout_area(sizes):
    environment = dict(os.environ, KLAYOUT_PATH=kit.klayout_tech_dir(), KLAYOUT_PYTHONPATH=str(ROOT))
    return subprocess.run(["klayout", "-zz", "-rd", f"sizes={sizes}", "-r", "rhogate/studies/sizing_area.py"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_area_at_the_drawn_size(leg_array_views):
    print("\ncheck: the study draws the array at W = 1 um, L = 0.13 um with the area of build/gds/rg_leg_array_k4.gds")
    result = klayout_area("w1_l0p13")
    assert result.returncode == 0, result.stdout + result.stderr
    print(f"  {result.stdout.strip()}")
    layout = db.Layout()
    layout.read(str(leg_array_views["gds"]))
    area = layout.top_cell().dbbox().area()
    assert f"w1_l0p13.array_area_um2 = {area:.6g}" in result.stdout.splitlines()


def test_area_of_an_unknown_size_fails():
    print("\ncheck: a size the study does not know fails")
    result = klayout_area("w3_l0p13")
    print(f"  {result.stderr.strip()}")
    assert result.returncode != 0
    assert "no size w3_l0p13" in result.stderr
