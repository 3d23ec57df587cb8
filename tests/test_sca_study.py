"""Tests of rhogate.sca.study: the plan of each form, and a study that cannot run fails (no
simulation here: the runs themselves are the bench sca's, tests/test_sca_*.py hold their parts)."""

import pytest

from rhogate.sca import pieces, stimulus, study

ENV = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def test_ci_plan_is_u_and_r_over_the_short_form():
    runs, extra = study.plan("ci")
    names = {r["run"] for r in runs}
    assert names == {"U", "R"}
    n = len(extra["design"]["cells"])
    assert n == len(stimulus.CELLS) * stimulus.SHORT_CODES == 180
    for name in names:
        mine = [r for r in runs if r["run"] == name]
        measured = sum(len(r["words"]) - pieces.WARMUP for r in mine)
        assert measured == n
        assert all(r["load"] == "held" and r["period"] == 10e-9 for r in mine)
    assert all(r["gates"] == "drivers" for r in runs if r["run"] == "R")


def test_full_plan_holds_every_set_up_and_the_decomposition():
    runs, extra = study.plan("full")
    names = {r["run"] for r in runs}
    for name in ("U", "R", "F", "L", "R_ideal", "U_packets", "R_packets", "U_500", "R_500"):
        assert name in names
    held = [n for n in names if n.startswith("D_held_c")]
    packets = [n for n in names if n.startswith("D_packets_c")]
    assert len(held) == len(packets) == stimulus.CODES
    assert len(extra["design"]["cells"]) == 720
    assert {r["gates"] for r in runs if r["run"] == "R_ideal"} == {"ideal"}
    assert {r["period"] for r in runs if r["run"] == "R_500"} == {2e-9}
    # F holds code 15 in every cycle, warm-up too
    assert {c for r in runs if r["run"] == "F" for c in r["codes"]} == {15}


@pytest.mark.parametrize("missing", ENV)
def test_outside_a_signoff_run_fails(monkeypatch, tmp_path, missing, capsys):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    assert study.main(["ci"]) == 1
    assert missing in capsys.readouterr().err


def test_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert study.main(["ci"]) == 1
    assert "is no file" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["quick"], ["ci", "full"]])
def test_a_wrong_form_gives_the_usage(argv):
    assert study.main(argv) == 2
