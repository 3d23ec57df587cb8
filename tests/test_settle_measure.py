"""The settle bench's measurement (rhogate/measure/settle.py) on waveforms written here

Each waveform is a chain of first-order steps of VVDD after gate edges, sampled every 10 ps,
so t_settle has a closed form: tau * ln(100) from the gate edge, for a band of 1%.
"""

import math
import shutil
from pathlib import Path

import pytest

from rhogate.measure import settle

CASES = Path(__file__).parent / "cases" / "settle"
VDD = 1.2
PERIOD = 100e-9
GATE_DELAY = 0.15e-9     # clock edge to the gate's VDD / 2 crossing
SAMPLE = 10e-12


def waveform(codes, taus, levels, glitch=None):
    """Columns for a chain of code periods: codes[k] held in period k, VVDD moving to
    levels[k] with time constant taus[k] from the gate edge of period k (k >= 1).
    glitch = (period, time after the gate edge, height in volts) adds a 20 ps pulse."""
    time, vvdd, gates = [], [], [[] for _ in range(4)]
    count = int(round(len(codes) * PERIOD / SAMPLE))
    for index in range(count + 1):
        t = index * SAMPLE
        k = min(int(t / PERIOD), len(codes) - 1)
        edge = k * PERIOD + GATE_DELAY
        code = codes[k] if (k == 0 or t >= edge) else codes[k - 1]
        if k == 0:
            v = levels[0]
        else:
            start = levels[k - 1]
            v = start if t < edge else levels[k] + (start - levels[k]) * math.exp(-(t - edge) / taus[k])
        if glitch and k == glitch[0] and 0 <= t - edge - glitch[1] < 20e-12:
            v += glitch[2]
        time.append(t)
        vvdd.append(v)
        for bit in range(4):
            gates[bit].append(0.0 if code >> bit & 1 else VDD)
    columns = {"time": time, "v(vvdd)": vvdd}
    columns.update({f"v(g{bit})": gates[bit] for bit in range(4)})
    return columns


def write_run(folder, columns, periods, period_ns=100):
    """A run folder as the bench leaves it: settle.dat and the clock in run.log."""
    names = settle.COLUMNS
    lines = [" ".join(names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    (folder / settle.DATA).write_text("\n".join(lines) + "\n")
    (folder / settle.LOG).write_text(f"code_period_ns = {period_ns}\ncode_periods = {periods}\n")
    return folder


def test_one_step_settles_in_tau_ln100(tmp_path):
    tau = 0.6e-9
    write_run(tmp_path, waveform([0, 15], [None, tau], [1.1700, 1.1730]), 2)
    (step,) = settle.measure(str(tmp_path), VDD)
    assert (step["from"], step["to"]) == (0, 15)
    assert step["step"] == pytest.approx(3e-3, rel=1e-3)
    assert step["t_settle"] == pytest.approx(tau * math.log(100), rel=0.01)


def test_falling_step_settles_in_tau_ln100(tmp_path):
    """A step down (15 -> 0) is measured like a step up: the band is on |V - V_final|."""
    tau = 0.9e-9
    write_run(tmp_path, waveform([15, 0], [None, tau], [1.1730, 1.1700]), 2)
    (step,) = settle.measure(str(tmp_path), VDD)
    assert (step["from"], step["to"]) == (15, 0)
    assert step["step"] < 0
    assert step["t_settle"] == pytest.approx(tau * math.log(100), rel=0.01)


@pytest.mark.parametrize("fraction, counted", [(1.02, True), (0.98, False)])
def test_late_excursion_just_past_the_band(tmp_path, fraction, counted):
    """An excursion at 30 ns of 1.02 times the band sets t_settle; one of 0.98 does not."""
    tau, step = 0.6e-9, 200e-6
    band = 0.01 * step
    write_run(tmp_path, waveform([7, 8], [None, tau], [1.1700, 1.1700 + step],
                                 glitch=(1, 30e-9, fraction * band)), 2)
    (found,) = settle.measure(str(tmp_path), VDD)
    if counted:
        assert 30e-9 < found["t_settle"] < 30.03e-9
    else:
        assert found["t_settle"] == pytest.approx(tau * math.log(100), rel=0.01)


@pytest.mark.parametrize("step, verdict", [(10.2e-6, "pass"), (9.8e-6, "fail")])
def test_step_just_past_the_least_measurable(tmp_path, capsys, step, verdict):
    """A step of 10.2 uV is measured; one of 9.8 uV, whose 1% band is under 0.1 uV, fails."""
    write_run(tmp_path, waveform([7, 8], [None, 0.6e-9], [1.17, 1.17 + step]), 2)
    status = settle.main(["settle", str(tmp_path), str(VDD)])
    err = capsys.readouterr().err
    assert status == (0 if verdict == "pass" else 1)
    if verdict == "fail":
        assert "step 1: |V_final - V_initial| = 9.8 uV, under the 10 uV" in err


def test_step_never_settled_reads_the_whole_period(tmp_path):
    """A step whose VVDD is still moving by more than the band at the period's end."""
    write_run(tmp_path, waveform([0, 15], [None, 60e-9], [1.17, 1.173]), 2)
    (found,) = settle.measure(str(tmp_path), VDD)
    assert found["t_settle"] == pytest.approx(PERIOD - GATE_DELAY, rel=1e-3)


@pytest.mark.parametrize("taus, worst_period", [([None, 0.5e-9, 1.0e-9], 2), ([None, 1.0e-9, 0.5e-9], 1)])
def test_worst_step_in_both_orders(tmp_path, taus, worst_period):
    write_run(tmp_path, waveform([7, 15, 14], taus, [1.170, 1.171, 1.1708]), 3)
    found = settle.measure(str(tmp_path), VDD)
    slowest = settle.worst(found)
    assert slowest["period"] == worst_period
    assert slowest["t_settle"] == pytest.approx(1.0e-9 * math.log(100), rel=0.01)
    printed = dict(settle.figures(found))
    assert printed["t_settle_ns"] == pytest.approx(1e9 * slowest["t_settle"])
    assert (printed["worst_step_from"], printed["worst_step_to"]) == \
        ((7, 15) if worst_period == 1 else (15, 14))


def test_equal_steps_name_the_first():
    found = [{"period": 1, "t_settle": 2e-9}, {"period": 2, "t_settle": 2e-9}]
    assert settle.worst(found)["period"] == 1


def test_main_prints_figures(tmp_path, capsys):
    write_run(tmp_path, waveform([0, 15], [None, 0.6e-9], [1.17, 1.173]), 2)
    assert settle.main(["settle", str(tmp_path), str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "t_settle_ns = 2.76" in out
    assert "s01_c00_c15_t_settle_ns = " in out


def test_code_that_does_not_change_fails(tmp_path, capsys):
    write_run(tmp_path, waveform([7, 7], [None, 0.6e-9], [1.17, 1.173]), 2)
    assert settle.main(["settle", str(tmp_path), str(VDD)]) == 1
    assert "the code did not change" in capsys.readouterr().err


def test_waveform_shorter_than_the_clock_fails(tmp_path, capsys):
    write_run(tmp_path, waveform([0, 15], [None, 0.6e-9], [1.17, 1.173]), 3)
    assert settle.main(["settle", str(tmp_path), str(VDD)]) == 1
    assert "before the end of 3 code periods" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("garbled.dat", "unparsed line"),
    ("nan.dat", "not finite"),
    ("short_row.dat", "fields where the header has"),
    ("no_vvdd.dat", "no column v(vvdd)"),
    ("time_back.dat", "time falls"),
    ("empty.dat", "empty"),
])
def test_garbled_waveforms_fail(tmp_path, capsys, case, message):
    shutil.copy(CASES / case, tmp_path / settle.DATA)
    (tmp_path / settle.LOG).write_text("code_period_ns = 100\ncode_periods = 2\n")
    assert settle.main(["settle", str(tmp_path), str(VDD)]) == 1
    assert message in capsys.readouterr().err


def test_rows_printed_with_the_same_time_keep_the_last(tmp_path):
    """The solver's steps at a breakpoint can be closer than the file prints time: of rows with
    the same time, the last stands, and the result is as without the earlier ones."""
    columns = waveform([0, 15], [None, 0.6e-9], [1.17, 1.173])
    plain = tmp_path / "plain"
    plain.mkdir()
    write_run(plain, columns, 2)
    index = 10050   # 100.5 ns, inside the settling of the step
    # a row with the time of row index and a VVDD 1 mV off, printed before it
    doubled = {name: values[:index] + [values[index] if name == "time" else values[index] + 1e-3]
               + values[index:] for name, values in columns.items()}
    twice = tmp_path / "twice"
    twice.mkdir()
    write_run(twice, doubled, 2)
    read = settle.read_waveforms(str(twice / settle.DATA))
    assert len(read["time"]) == len(columns["time"])
    assert read["v(vvdd)"][index] == pytest.approx(columns["v(vvdd)"][index], abs=1e-9)
    assert settle.measure(str(twice), VDD)[0]["t_settle"] == pytest.approx(
        settle.measure(str(plain), VDD)[0]["t_settle"], rel=1e-9)


def test_missing_waveform_fails(tmp_path, capsys):
    (tmp_path / settle.LOG).write_text("code_period_ns = 100\ncode_periods = 2\n")
    assert settle.main(["settle", str(tmp_path), str(VDD)]) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("log, message", [
    (None, "run.log: no such file"),
    ("code_period_ns = 100\n", "printed no code_periods"),
    ("code_period_ns = 100\ncode_periods = 2.5\n", "do not make a clock"),
    ("code_period_ns = nan\ncode_periods = 2\n", "garbled figure line"),
])
def test_missing_or_garbled_clock_fails(tmp_path, capsys, log, message):
    write_run(tmp_path, waveform([0, 15], [None, 0.6e-9], [1.17, 1.173]), 2)
    if log is None:
        (tmp_path / settle.LOG).unlink()
    else:
        (tmp_path / settle.LOG).write_text(log)
    assert settle.main(["settle", str(tmp_path), str(VDD)]) == 1
    assert message in capsys.readouterr().err


def test_no_folder_is_a_usage_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert settle.main(["settle"]) == 2
