"""The datasheet's circuit-level SNR (architecture, section 12) on the test case of
tests/test_datasheet.py, whose run folder holds spec/sca/tt/command.log of a run of the bench sca:
the section's table and the row's line, the phase of the code edges that the row holds at, the
row at and just past its limit with signoff/pending holding its row or not, both mismatches of
the row's judgement and signoff/pending, the least ratio and the floor's rule on either side,
and a missing or garbled log, which must fail and write nothing"""

import json
import re
import shutil

import pytest

from conftest import ROOT
from rhogate.views import datasheet
from test_datasheet import CASE, PENDING, PULSED_REPORT, drop_line, edit, fails, generate, table_line

SCA = ("spec", "sca", "tt", "command.log")
KEY = datasheet.SNR_CIRCUIT_KEY
PENDING_ROW = f"{KEY}    circuit-level SNR reduction (the project's own stretch row) not yet at least 10\n"
SET_BY = "least ratio set by attacker (d) minimum filtered"
NOT_JUDGED = "not judged (unprotected SNR within 3 standard errors of its floor): none"
APART = ("With the code edge 0.3 ns before the data edge, or half a cycle after it, the least ratio falls below 10, "
         "set by attacker (d), the minimum")


@pytest.fixture
def run(tmp_path):
    """A copy of the case's run folder that a test may break."""
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


def log(run):
    return run.joinpath(*SCA)


def printed(run, name):
    return float(re.search(rf"^{name} = (\S+)$", log(run).read_text(), re.MULTILINE).group(1))


def set_figure(run, name, text):
    """One figure line of the log, name = text."""
    old = re.search(rf"^{name} = \S+$", log(run).read_text(), re.MULTILINE).group(0)
    edit(log(run), old + "\n", f"{name} = {text}\n")


def set_ratio(run, attacker, ratio):
    """The attacker's SNR_R moved so that SNR_U / SNR_R is ratio, both printed as the study
    prints them (6 significant digits); attacker as in the figure names, e.g. d_minimum_filt."""
    u = printed(run, f"u_{attacker}")
    set_figure(run, f"x_{attacker}", f"{u / ratio:.6g}")
    set_figure(run, f"ratio_{attacker}", f"{ratio:.6g}")


def set_least(run, ratio, words=None):
    """The row's figure everywhere the run holds it: the log's ratio_least (and, given words, its
    line of the attacker that sets it), values.csv and signoff's figure in report.json."""
    text = f"{ratio:.6g}"
    set_figure(run, "ratio_least", text)
    if words:
        edit(log(run), SET_BY, f"least ratio set by attacker {words}")
    edit(run / "spec" / "values.csv", "snr_reduction_circuit,tt,11.5542,", f"snr_reduction_circuit,tt,{text},")
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.snr_reduction_circuit"] = float(text)
    (run / "report.json").write_text(json.dumps(report, indent=2))


def pending_file(tmp_path, with_row):
    """The case's open items, with or without the circuit-level row."""
    path = tmp_path / "pending"
    path.write_text(PENDING.read_text() + (PENDING_ROW if with_row else ""))
    return path


def circuit_part(run, pending=PENDING):
    """The circuit-level part of the SNR section, written by the generator's own function from
    what it gathers from the run (no plot drawn)."""
    config = datasheet.read_config(ROOT / datasheet.CONFIG)
    data = datasheet.gather(str(run), config, ROOT / datasheet.SNR_REPORT, ROOT / datasheet.RTL,
                            PULSED_REPORT, pending)
    return "\n".join(datasheet.circuit_snr_part(data))


def row_line(text):
    lines = [line for line in text.splitlines() if line.startswith("Row snr_reduction_circuit:")]
    assert len(lines) == 1
    print(f"  {lines[0]}")
    return lines[0]


# -- the case -------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """The whole datasheet of the unbroken case, generated once."""
    folder = tmp_path_factory.mktemp("case")
    shutil.copytree(CASE / "run", folder / "run")
    code, text = generate(folder, folder / "run")
    assert code == 0
    return text


def test_the_circuit_level_part_of_the_case(case):
    text = case.split("### The circuit level", 1)[1].split("\n## ", 1)[0]
    assert ("The sca bench (row snr_reduction_circuit, stretch, the project's own row; a command bench, "
            "`python3 -m rhogate.sca.study ci`), at tt and 100 MHz, on CI's short form of the designed stimulus, "
            "180 designed cycles: 8 inverters of core devices, each into 1 pF, with a held 0.5 mA sink beside "
            "them.") in text
    assert "a random code each cycle reaching G0, G1, G2, G3 through gate drivers fed from the same VDD" in text
    assert "the leak is the count of rising outputs, HW(x_prev and not x)" in text
    assert "Each attacker's noise is sigma = 1e-3 of its own class step in U." in text
    assert "Read from spec/sca/tt/command.log of the run." in text
    assert "In set-up R the code edges fall with the data edges, 100 ps after the clock edge." in text
    assert APART + ", so the row is met only with aligned edges." in text
    assert table_line(text, "(a) charge", "raw") == [
        "(a) charge", "raw", "229548 +- 1379", "0.03096", "810.1 +- 166", "283.3", "yes", "14.40"]
    assert table_line(text, "(d) minimum", "filtered") == [
        "(d) minimum", "filtered", "1.771 +- 0.016", "0.02424", "0.1533 +- 0.095", "11.55", "yes", "9.184"]
    assert len([line for line in text.splitlines() if re.match(r"\| \([a-d]\) ", line)]) == 8
    assert "Left out of the least ratio (SNR_U within 3 standard errors of floor_U): none." in text
    assert row_line(text) == (
        "Row snr_reduction_circuit: the least ratio SNR_U / SNR_R over the judged attackers is 11.5542 "
        "(ratio_least), set by attacker (d) minimum filtered; the limit is at least 10: met, margin 1.554. "
        "tests/cases/datasheet/pending holds no row of it.")
    assert "docs/circuit-leakage-study.md" in text
    assert "adds the set-ups F (a fixed code) and L (the LFSR's stream), the packet load, 500 MHz" in text


def test_the_row_the_load_and_the_files_of_the_case(case):
    line = table_line(case, "snr_reduction_circuit", "`")
    print(f"  {line}")
    assert line[2:] == ["tt only; the code and data edges together, 100 ps after the clock edge", "11.55",
                        "11.55", "11.55", "at least 10", "1.554", "met", "stretch, the project's own row"]
    assert ("- snr_reduction_circuit runs with the code and data edges together, 100 ps after the clock edge. "
            + APART + ", so the row is met only with aligned edges.") in case
    assert table_line(case, "sca")[1].startswith("no deck of its own (a command bench")
    assert table_line(case, "sca_full")[1] == "not in this run"
    assert "spec/skew/tt/post.log; spec/sca/tt/command.log;" in case


# -- the row at and just past its limit, and signoff/pending --------------------------------

@pytest.mark.parametrize("ratio, with_row, said", [
    (10.0, False, "is 10 (ratio_least), set by attacker (d) minimum filtered; the limit is at least 10: met, "
                  "margin 0. pending holds no row of it."),
    (9.99999, True, "is 9.99999 (ratio_least), set by attacker (d) minimum filtered; the limit is at least 10: "
                    "**not met**, short by 0.000010000. The row stands in pending as "
                    "`stretch:snr_reduction_circuit` (\"circuit-level SNR reduction (the project's own stretch row) "
                    "not yet at least 10\"), and no release is cut while it is there."),
])
def test_the_row_at_and_just_past_its_limit(tmp_path, run, ratio, with_row, said):
    set_ratio(run, "d_minimum_filt", ratio)
    set_least(run, ratio)
    text = circuit_part(run, pending_file(tmp_path, with_row))
    assert said in row_line(text)
    # "met only with aligned edges" is said of a met row, never of an unmet one
    tail = ", so the row is met only with aligned edges." if ratio >= 10 else "."
    assert APART + tail in text.splitlines()


def test_a_met_row_left_in_signoff_pending_fails(tmp_path, run, capsys):
    fails(tmp_path, run, capsys, "the row snr_reduction_circuit is met in the run (snr_reduction_circuit = 11.5542 "
                                 "(at least 10)), but pending still holds stretch:snr_reduction_circuit: drop the row",
          "--pending", pending_file(tmp_path, True))


def test_an_unmet_row_missing_from_signoff_pending_fails(tmp_path, run, capsys):
    set_ratio(run, "d_minimum_filt", 9.99999)
    set_least(run, 9.99999)
    fails(tmp_path, run, capsys, "the row is unmet and pending lacks its row stretch:snr_reduction_circuit "
                                 "(snr_reduction_circuit = 9.99999 (at least 10) in the run)",
          "--pending", pending_file(tmp_path, False))


def test_the_row_given_twice_in_signoff_pending_fails(tmp_path, run, capsys):
    pending = pending_file(tmp_path, True)
    pending.write_text(pending.read_text() + PENDING_ROW)
    fails(tmp_path, run, capsys, "pending: the row stretch:snr_reduction_circuit is given 2 times",
          "--pending", pending)


# -- the least ratio and the floor's rule on either side ------------------------------------

@pytest.mark.parametrize("attacker, words", [
    ("a_charge_raw", "(a) charge raw"),         # the first attacker of the log
    ("d_minimum_raw", "(d) minimum raw"),       # beside the one the case sets by
])
def test_the_least_ratio_of_another_attacker_in_either_place(run, attacker, words):
    set_ratio(run, attacker, 10.5)
    set_least(run, 10.5, words)
    text = circuit_part(run)
    assert f"is 10.5 (ratio_least), set by attacker {words}; the limit is at least 10: met, margin 0.5000. " \
        "tests/cases/datasheet/pending holds no row of it." in row_line(text)


@pytest.mark.parametrize("attacker", ["a_charge_raw", "d_minimum_raw"])
def test_a_least_ratio_that_is_not_the_least_fails(tmp_path, run, capsys, attacker):
    set_ratio(run, attacker, 10.5)
    fails(tmp_path, run, capsys, "ratio_least = 11.5542 is not the least ratio of the judged attackers, 10.5 of "
                                 f"({attacker[0]}) {attacker.split('_')[1]} raw")


def leave_out_time_raw(run, se_u, judged, line="(c) time raw"):
    """Attacker (c) raw with another standard error of SNR_U (SNR_U 65488.8 and floor 0.0593441,
    so 3 se_u = 65488.7 is the floor's rule), its judged flag and the line of those left out."""
    set_figure(run, "se_u_c_time_raw", f"{se_u:.6g}")
    set_figure(run, "judged_c_time_raw", str(judged))
    edit(log(run), NOT_JUDGED, NOT_JUDGED.replace(": none", f": {line}"))


def test_an_attacker_within_three_standard_errors_of_its_floor_is_left_out(run):
    leave_out_time_raw(run, 22000, 0)
    text = circuit_part(run)
    assert table_line(text, "(c) time", "raw")[2:7] == [
        "65489 +- 22000", "0.05934", "3739 +- 599", "17.51", "no: within 3 SE of its floor"]
    assert "Left out of the least ratio (SNR_U within 3 standard errors of floor_U): (c) time raw." in text
    assert "set by attacker (d) minimum filtered" in row_line(text)


@pytest.mark.parametrize("se_u, judged, said", [
    # u - floor_u = 65488.74; 3 se_u 5 below it (the attacker is judged) and 5 above it (left
    # out), each past the rounding of the printed figures (about 1.3 here)
    (21827.9, 0, "judged_c_time_raw = 0, but u_c_time_raw - floor_u_c_time_raw = 65488.7 is above 3 x "
                 "se_u_c_time_raw = 65483.7"),
    (21831.3, 1, "judged_c_time_raw = 1, but u_c_time_raw - floor_u_c_time_raw = 65488.7 is within 3 x "
                 "se_u_c_time_raw = 65493.9"),
])
def test_a_judged_flag_just_past_the_floors_rule_fails(tmp_path, run, capsys, se_u, judged, said):
    set_figure(run, "se_u_c_time_raw", f"{se_u:.6g}")
    if judged == 0:
        set_figure(run, "judged_c_time_raw", "0")
        edit(log(run), NOT_JUDGED, NOT_JUDGED.replace(": none", ": (c) time raw"))
    fails(tmp_path, run, capsys, said)


@pytest.mark.parametrize("se_u, judged", [(21827.9, 1), (21831.3, 0)])
def test_a_judged_flag_on_the_right_side_of_the_floors_rule_passes(run, se_u, judged):
    set_figure(run, "se_u_c_time_raw", f"{se_u:.6g}")
    if judged == 0:
        set_figure(run, "judged_c_time_raw", "0")
        edit(log(run), NOT_JUDGED, NOT_JUDGED.replace(": none", ": (c) time raw"))
    text = circuit_part(run)
    assert ("no: within 3 SE" in table_line(text, "(c) time", "raw")[6]) is (judged == 0)


# -- a missing or garbled log ---------------------------------------------------------------

def test_a_missing_log_fails(tmp_path, run, capsys):
    log(run).unlink()
    fails(tmp_path, run, capsys, "spec/sca/tt/command.log: no such file")


@pytest.mark.parametrize("name, said", [
    ("u_a_charge_raw", "spec/sca/tt/command.log: no figure u_a_charge_raw"),
    ("se_x_c_time_filt", "spec/sca/tt/command.log: no figure se_x_c_time_filt"),
    ("floor_u_d_minimum_raw", "spec/sca/tt/command.log: no figure floor_u_d_minimum_raw"),
    ("judged_b_peak_raw", "spec/sca/tt/command.log: no figure judged_b_peak_raw"),
    ("ratio_e_b_peak_filt", "spec/sca/tt/command.log: no figure ratio_e_b_peak_filt"),
    ("cycles", "spec/sca/tt/command.log: no figure cycles"),
    ("ratio_least", "spec/sca/tt: no figure ratio_least"),
])
def test_a_missing_figure_fails(tmp_path, run, capsys, name, said):
    drop_line(log(run), rf"^{name} = ")
    fails(tmp_path, run, capsys, said)


GARBLED = {
    "a garbled figure line": (
        lambda run: edit(log(run), "u_a_charge_raw = 229548\n", "u_a_charge_raw = 2295x8\n"),
        "spec/sca/tt/command.log:66: garbled figure line 'u_a_charge_raw = 2295x8'"),
    "a figure printed twice": (
        lambda run: edit(log(run), "ratio_b_peak_raw = 47.4808\n", "ratio_b_peak_raw = 47.4808\n" * 2),
        "ratio_b_peak_raw printed twice"),
    "a set-by line without its kind": (
        lambda run: edit(log(run), SET_BY, "least ratio set by attacker (d) minimum"),
        "spec/sca/tt/command.log:131: garbled line 'least ratio set by attacker (d) minimum'"),
    "a set-by line naming no attacker of the study": (
        lambda run: edit(log(run), SET_BY, "least ratio set by attacker (a) minimum filtered"),
        "garbled line 'least ratio set by attacker (a) minimum filtered' (no attacker '(a) minimum filtered')"),
    "no set-by line": (
        lambda run: drop_line(log(run), r"^least ratio set by"),
        "spec/sca/tt/command.log: no line 'least ratio set by attacker (X) NAME KIND'"),
    "the set-by line twice": (
        lambda run: edit(log(run), SET_BY, SET_BY + "\n" + SET_BY),
        "the line 'least ratio set by attacker (X) NAME KIND' is given 2 times"),
    "a set-by line naming an attacker whose ratio is not the least": (
        lambda run: edit(log(run), SET_BY, "least ratio set by attacker (b) peak raw"),
        "the least ratio is set by (b) peak raw, whose ratio is 47.4808; ratio_least = 11.5542"),
    "a line of those left out without its colon": (
        lambda run: edit(log(run), NOT_JUDGED, NOT_JUDGED.replace(": none", " none")),
        "spec/sca/tt/command.log:132: garbled line"),
    "no line of those left out": (
        lambda run: drop_line(log(run), r"^not judged"),
        "no line 'not judged (unprotected SNR within N standard errors of its floor): ...'"),
    "a line of those left out that the judged figures contradict": (
        lambda run: edit(log(run), NOT_JUDGED, NOT_JUDGED.replace(": none", ": (b) peak filtered")),
        "the line 'not judged ...' names (b) peak filtered; the judged figures leave out none"),
    "a judged flag that is neither 1 nor 0": (
        lambda run: set_figure(run, "judged_a_charge_filt", "2"),
        "judged_a_charge_filt = 2, not 1 or 0"),
    "a ratio that is not SNR_U / SNR_R": (
        lambda run: set_figure(run, "ratio_b_peak_raw", "94.9616"),
        "ratio_b_peak_raw = 94.9616 is not u_b_peak_raw / x_b_peak_raw = 47.4807"),
    "SNR_U and SNR_R swapped": (
        lambda run: (set_figure(run, "u_c_time_filt", "4516.03"), set_figure(run, "x_c_time_filt", "1.05329e+06")),
        "ratio_c_time_filt = 233.235 is not u_c_time_filt / x_c_time_filt = 0.00428755"),
    "a count of cycles that is no whole number": (
        lambda run: set_figure(run, "cycles", "180.5"),
        "cycles = 180.5 is not a whole number"),
    "a value of values.csv that is not the log's ratio_least": (
        lambda run: edit(run / "spec" / "values.csv", "snr_reduction_circuit,tt,11.5542,",
                         "snr_reduction_circuit,tt,11.5543,"),
        "spec/values.csv gives snr_reduction_circuit at 'tt' as 11.5543, spec/sca/tt printed ratio_least = 11.5542"),
    "signoff's figure of the row another": (
        lambda run: edit(run / "report.json", '"spec.snr_reduction_circuit": 11.5542',
                         '"spec.snr_reduction_circuit": 11.5543'),
        "report.json gives spec.snr_reduction_circuit = 11.5543; the worst value of snr_reduction_circuit"),
    "no value of the row in values.csv, nor in report.json": (
        lambda run: (drop_line(run / "spec" / "values.csv", r"^snr_reduction_circuit,"),
                     edit(run / "report.json", ',\n    "spec.snr_reduction_circuit": 11.5542', "")),
        "spec/values.csv: no value of the row snr_reduction_circuit at tt, though spec/sca/tt/command.log gives "
        "ratio_least = 11.5542"),
}


@pytest.mark.parametrize("case_name", list(GARBLED))
def test_a_garbled_log_fails(tmp_path, run, capsys, case_name):
    change, message = GARBLED[case_name]
    change(run)
    fails(tmp_path, run, capsys, message)


# -- the study's load ------------------------------------------------------------------------

LOAD = """* a load
.subckt sca_load8 vp vn x0 x1
Xi0 x0 y0 vp vn sca_inv
Xi1 x1 y1 vp vn sca_inv
Cl0 y0 vn 1p
Cl1 y1 vn {second}
.ends sca_load8
"""


def test_the_load_of_the_study():
    assert datasheet.sca_load(ROOT / datasheet.SCA_LOAD) == (8, pytest.approx(1e-12))


@pytest.mark.parametrize("second, said", [
    ("2p", "sca_load8 holds 2 inverters and 2 capacitors (1e-12, 2e-12 F), not one equal capacitor an inverter"),
    ("1q", "load.sp:6: garbled capacitor 'Cl1 y1 vn 1q'"),
])
def test_a_load_of_unequal_or_garbled_capacitors_fails(tmp_path, second, said):
    path = tmp_path / "load.sp"
    path.write_text(LOAD.format(second=second))
    with pytest.raises(datasheet.DatasheetError, match=re.escape(said)):
        datasheet.sca_load(path)
    with pytest.raises(datasheet.DatasheetError, match="none.sp: no such file"):
        datasheet.sca_load(tmp_path / "none.sp")
