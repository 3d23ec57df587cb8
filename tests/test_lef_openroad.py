"""The committed LEF abstract of rhogate_k4 read in OpenROAD"""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from rhogate.checks import lef_openroad
from rhogate.checks.lef_openroad import LefCheckError

LEF = ROOT / "views" / "lef" / "rhogate_k4.lef"
PORTS = {"VDD": ("INOUT", "POWER"), "VVDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
         "G0": ("INPUT", "SIGNAL"), "G1": ("INPUT", "SIGNAL"), "G2": ("INPUT", "SIGNAL"),
         "G3": ("INPUT", "SIGNAL"), "GB": ("INPUT", "SIGNAL")}


def size_in_text(path):
    match = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", path.read_text(), re.MULTILINE)
    return float(match.group(1)), float(match.group(2))


def planted(tmp_path, change, name="rhogate_k4.lef"):
    text = LEF.read_text()
    changed = change(text)
    assert changed != text, "the planted change changed nothing"
    path = tmp_path / name
    path.write_text(changed)
    return path


def test_committed_lef_in_openroad():
    # a missing openroad fails here (LefCheckError), never skips
    reading, found = lef_openroad.check(str(LEF))
    for line in lef_openroad.report(reading):
        print("  |", line)
    assert found == []
    width, height = size_in_text(LEF)
    dbu = reading["dbu"]
    assert reading["size"] == (round(width * dbu), round(height * dbu))
    assert reading["pins"] == PORTS
    assert list(reading["pins"]) == list(PORTS)


def test_main_prints_size_and_pins(capsys):
    assert lef_openroad.main([str(LEF)]) == 0
    out = capsys.readouterr().out
    width, height = size_in_text(LEF)
    assert f"rhogate_k4 in OpenROAD: {width:g} um x {height:g} um" in out
    for name, (direction, use) in PORTS.items():
        assert f"lef-openroad: pin {name} {direction} {use}" in out
    assert out.splitlines()[-1] == "lef-openroad: pass"


@pytest.mark.parametrize("change", [
    lambda text: re.sub(r"SIZE (\S+) BY (\S+) ;", r"SIZE \1 \2 ;", text),
    lambda text: text[:len(text) // 3],
    lambda text: text.replace("DIRECTION INPUT ;", "DIRECTION INPUTT ;", 1),
], ids=["size_without_by", "cut_short", "unknown_direction"])
def test_garbled_lef_fails_in_openroad(tmp_path, capsys, change):
    path = planted(tmp_path, change)
    with pytest.raises(LefCheckError, match=r"openroad exited [1-9]\d* reading(.|\n)*ODB-0292"):
        lef_openroad.check(str(path))
    # and the command says FAIL with OpenROAD's lines
    assert lef_openroad.main([str(path)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "lef-openroad: FAIL" in out and "LEFPARS" in out


def test_lef_with_a_pin_missing_fails(tmp_path):
    path = planted(tmp_path, lambda text: re.sub(r"  PIN VSS\n.*?  END VSS\n", "", text, flags=re.DOTALL))
    reading, found = lef_openroad.check(str(path))
    assert found == ["pin VSS (INOUT GROUND) missing"]


def test_lef_with_a_wrong_use_fails(tmp_path):
    path = planted(tmp_path, lambda text: text.replace("USE GROUND ;", "USE SIGNAL ;"))
    reading, found = lef_openroad.check(str(path))
    assert found == ["pin VSS: INOUT SIGNAL in OpenROAD, INOUT GROUND expected"]


def test_lef_without_the_macro_fails(tmp_path):
    path = planted(tmp_path, lambda text: text.replace("rhogate_k4", "other_block"))
    with pytest.raises(LefCheckError, match="no master rhogate_k4"):
        lef_openroad.check(str(path))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LefCheckError, match="no such file"):
        lef_openroad.check(str(tmp_path / "none.lef"))


def test_missing_openroad_fails():
    with pytest.raises(LefCheckError, match="not found on PATH"):
        lef_openroad.check(str(LEF), openroad="openroad-nowhere")


# The comparison alone: one database unit past the SIZE line, each way and on each axis
READING = {"dbu": 1000, "size": (246315, 68200), "pins": dict(PORTS)}


@pytest.mark.parametrize("size, axis", [((246316, 68200), "width"), ((246314, 68200), "width"),
                                        ((246315, 68201), "height"), ((246315, 68199), "height")])
def test_size_one_unit_off_fails(size, axis):
    found = lef_openroad.problems(dict(READING, size=size), (246.315, 68.2), PORTS)
    assert len(found) == 1 and found[0].startswith(f"{axis}:")


def test_size_equal_passes():
    assert lef_openroad.problems(READING, (246.315, 68.2), PORTS) == []


def test_extra_pin_and_wrong_direction_fail():
    pins = dict(PORTS, G0=("OUTPUT", "SIGNAL"), EXTRA=("INPUT", "SIGNAL"))
    found = lef_openroad.problems(dict(READING, pins=pins), (246.315, 68.2), PORTS)
    assert found == ["pin G0: OUTPUT SIGNAL in OpenROAD, INPUT SIGNAL expected",
                     "pin EXTRA (INPUT SIGNAL) is not a port of the block"]


# Reads the kit's technology LEF and an abstract, then writes the abstract's library back out of
# OpenROAD's database (odb::write_lef): what OpenROAD kept of each pin's antenna lines
READ_BACK = """\
read_lef $::env(RHOGATE_TECH_LEF)
read_lef $::env(RHOGATE_LEF)
set master [[ord::get_db] findMaster rhogate_k4]
odb::write_lef [$master getLib] $::env(RHOGATE_OUT)
"""


def partial_lines(text):
    """ANTENNAPARTIAL lines of a LEF text as {(pin, keyword, layer): um2}; layer None on a line
    without LAYER (which LEF allows and OpenROAD writes for a layer it did not know)."""
    found = {}
    pin = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words and words[0].startswith("ANTENNAPARTIAL"):
            assert len(words) == 2 or (len(words) == 4 and words[2] == "LAYER"), f"unparsed line: {line}"
            found[(pin, words[0], words[3] if len(words) == 4 else None)] = float(words[1])
    return found


def read_back(lef_path, folder):
    """OpenROAD's messages on reading the abstract, and the LEF it writes back."""
    program = shutil.which("openroad")
    assert program, "openroad not found on PATH: the partial lines cannot be read in OpenROAD"
    script, written = folder / "read_back.tcl", folder / "read_back.lef"
    script.write_text(READ_BACK)
    env = dict(os.environ, RHOGATE_TECH_LEF=lef_openroad.tech_lef(), RHOGATE_LEF=str(lef_path),
               RHOGATE_OUT=str(written))
    run = subprocess.run([program, "-no_init", "-exit", str(script)], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=lef_openroad.TIMEOUT_S)
    output = run.stdout + run.stderr
    print(output)
    assert run.returncode == 0, f"openroad exited {run.returncode}"
    return output, written.read_text()


def test_partial_lines_in_openroad(tmp_path):
    """Every ANTENNAPARTIALMETALAREA and ANTENNAPARTIALCUTAREA line of the committed LEF is kept by
    OpenROAD with its layer and value, and OpenROAD prints no warning or error reading the
    abstract. OpenROAD writes six significant digits: rel 1e-5 holds them."""
    output, written = read_back(LEF, tmp_path)
    said = [line for line in output.splitlines() if "WARNING" in line or "ERROR" in line]
    assert said == []
    committed, kept = partial_lines(LEF.read_text()), partial_lines(written)
    assert sorted({pin for pin, _, _ in committed}) == ["G0", "G1", "G2", "G3", "GB"]
    assert sorted(kept) == sorted(committed)
    for key, value in committed.items():
        assert kept[key] == pytest.approx(value, rel=1e-5), key


def test_partial_line_on_unknown_layer_warns(tmp_path):
    """A partial line naming a layer the technology LEF lacks: OpenROAD warns (ODB-0195), keeps the
    area with no layer and exits 0; the check above must catch both."""
    path = planted(tmp_path, lambda text: text.replace(
        "ANTENNAPARTIALMETALAREA 9.92 LAYER Metal3 ;", "ANTENNAPARTIALMETALAREA 9.92 LAYER Metal9 ;", 1))
    output, written = read_back(path, tmp_path)
    assert "[WARNING ODB-0195] Invalid layer name Metal9 in antenna info for term G0" in output
    kept = partial_lines(written)
    assert ("G0", "ANTENNAPARTIALMETALAREA", "Metal3") not in kept
    assert kept[("G0", "ANTENNAPARTIALMETALAREA", None)] == pytest.approx(9.92, rel=1e-5)


def test_warning_fails_the_check(tmp_path):
    """lef-openroad itself fails when OpenROAD warns reading the abstract: a partial line on a layer
    that the technology LEF lacks (OpenROAD warns ODB-0195 and exits 0)."""
    path = planted(tmp_path, lambda text: text.replace(
        "ANTENNAPARTIALMETALAREA 9.92 LAYER Metal3 ;", "ANTENNAPARTIALMETALAREA 9.92 LAYER Metal9 ;", 1))
    with pytest.raises(LefCheckError, match=r"openroad warned reading .*\n.*ODB-0195.*Metal9"):
        lef_openroad.check(str(path))
