# Datasheet test case

run/ is a trimmed copy of the parts of a `signoff run signoff/rhogate.toml` folder that
`python3 -m rhogate.views.datasheet` reads, from the run of `bash .ci/run` of 2026-12-20 on
commit d98c7d1, with made-up logs of the benches of the integrator's figures of architecture, section 11 added.

## Copied from the run

Copied whole: the settle and snr benches' post.log files. Trimmed, with no value changed:

- report.json: version, name, verdict, release, figures and the spec check only (the tool's
  other checks and the hashes of its inputs left out);
- spec/values.csv: every line of the run (the rows monotonic to decap);
- each run.log of cond, drop, leak at 27 C (spec/leak/CORNER_temp_27), decap, settle and snr:
  the ngspice title line ("Circuit: ...") and the figure lines `name = number`;
- each of these benches' run.sp at tt (tt_temp_27 for leak): the title line and the
  `.param iload` line.

## Made up

Nothing below comes from a simulation.

- spec/settle/tt/settle.dat: a made-up waveform of the worst step at tt (period 2, 15 -> 0,
  clock edge at 200 ns), written by write_settle.py in this folder
  (`python3 tests/cases/datasheet/write_settle.py`). It holds that step's V_initial, V_final,
  gate edge (201.178 ns) and t_settle (3.09308 ns, as post.log prints it) as one exponential,
  over the two 10 ns windows whose means give V_initial and V_final and the first 10 ns after
  the clock edge. The datasheet measures the step on it at post.log's t_settle to the printed
  digit. The run's own waveform is not committed.
- The benches of the integrator's figures of architecture, section 11, which had not run when this case was written,
  written by write_release.py in this folder (`python3 tests/cases/datasheet/write_release.py`),
  with plausible values near the probe figures of *rhogate-primitives: architecture*, section 11:
  - spec/load_range/CORNER/run.log and post.log, spec/gate_cap/CORNER/run.log,
    spec/leak/CORNER_temp_125/run.log, spec/settle_pulsed/tt/run.log and post.log,
    spec/wake/CORNER/run.log, spec/skew/tt/run.log and post.log, each with a first line that
    says it is made up;
  - the run.sp of each of these at tt (tt_temp_125 for leak): a title line, and for skew a
    `.param iload = 0.5m` line; the real decks may differ;
  - in spec/values.csv, the lines of the rows load_range, leak_hot, gate_cap, settling_pulsed,
    wake and skew, after the copied lines;
  - in report.json, the figures spec.load_range, spec.leak_hot, spec.gate_cap,
    spec.settling_pulsed, spec.wake and spec.skew, and the spec check's item settling_pulsed.
    For a figure row (no limit) the case gives the row's greatest value: what signoff writes
    there for such a row had not been seen in a run when the case was written, and the
    generator takes any of the row's values.
- pulsed-full.txt, beside run/: a made-up report in the form that `make settle-pulsed` writes
  (header comments naming generator, command, run and date; each corner's figures prefixed by
  the corner; four conv_ lines), also written by write_release.py.

## The circuit-level SNR

Written by write_sca.py in this folder (`python3 tests/cases/datasheet/write_sca.py
COMMAND_LOG`) from the command.log of one run of the bench sca, `signoff sim
signoff/rhogate.toml sca --corner tt` of the main branch at the time (the
log does not name its commit), CI's short form of U and R, 180 cycles:

- spec/sca/tt/command.log: that log line for line, with the run folder's absolute path cut to
  its part from build/ on in ngspice's eight "Simulation output goes to rawfile: ..." and
  "Comments and warnings go to log-file: ..." lines; no figure changed;
- spec/values.csv: the line of the row snr_reduction_circuit at tt, the log's ratio_least as
  printed (11.5542);
- report.json: signoff's figure spec.snr_reduction_circuit, the same value.

The values.csv line and the report.json figure are made up in the form signoff writes for the
other rows; no run folder of `signoff run` with the row in it had been seen. The run of
d98c7d1 that the rest of run/ comes from had no bench sca.

pending, beside run/: the project's open items of signoff/pending as they stood, without the row
stretch:snr_reduction_circuit, since the case's run meets that row (11.5542 against at least
10). The tests add the row where a case needs it.

The tests copy run/ into a temporary folder and break the copy (a file deleted, a line garbled
or dropped, a value moved past a limit or to another corner) where a case needs it; the tests
of the report of make settle-pulsed break a copy of pulsed-full.txt; the tests of the
circuit-level SNR (tests/test_datasheet_circuit_snr.py) break the copy's command.log, values.csv
and report.json, and write their own open items.
