# Datasheet test case

run/ is a trimmed copy of the parts of a `signoff run signoff/rhogate.toml` folder that
`python3 -m rhogate.views.datasheet` reads, from the run of `bash .ci/run` of 2026-12-20 on
commit d98c7d1. Copied whole: spec/values.csv and every post.log (settle and snr benches).
Trimmed, with no value changed:

- report.json: version, name, verdict, release, figures and the spec check only (the tool's
  other checks and the hashes of its inputs left out);
- each run.log: the ngspice title line ("Circuit: ...") and the figure lines `name = number`;
- each bench's run.sp at tt (tt_temp_27 for leak): the title line and the `.param iload` line;
- spec/settle/tt/settle.dat is not from the run: it is a made-up waveform of the worst step at
  tt (period 2, 15 -> 0, clock edge at 200 ns), written by write_settle.py in this folder
  (`python3 tests/cases/datasheet/write_settle.py`). It holds that step's V_initial, V_final,
  gate edge (201.178 ns) and t_settle (3.09308 ns, as post.log prints it) as one exponential,
  over the two 10 ns windows whose means give V_initial and V_final and the first 10 ns after
  the clock edge. The datasheet measures the step on it at post.log's t_settle to the printed
  digit. The run's own waveform is not committed.

The tests copy run/ into a temporary folder and break the copy (a file deleted, a line garbled
or dropped, a value moved past a limit) where a case needs it.
