# Datasheet test case

run/ is a trimmed copy of the parts of a `signoff run signoff/rhogate.toml` folder that
`python3 -m rhogate.views.datasheet` reads, from the run of `bash .ci/run` of 2026-12-20 on
commit d98c7d1. Copied whole: spec/values.csv and every post.log (settle and snr benches).
Trimmed, with no value changed:

- report.json: version, name, verdict, release, figures and the spec check only (the tool's
  other checks and the hashes of its inputs left out);
- each run.log: the ngspice title line ("Circuit: ...") and the figure lines `name = number`;
- each bench's run.sp at tt (tt_temp_27 for leak): the title line and the `.param iload` line;
- spec/settle/tt/settle.dat (period 2, the worst step at tt, 15 -> 0, clock edge at 200 ns):
  every sample from 200 ns to 210 ns; from 189.8 ns to 200 ns and from 289.8 ns to 300 ns, every
  tenth sample and the samples on each side of 190, 200, 290 and 300 ns. Those two windows hold
  the last 10 ns of the periods before and after the edge, whose means are V_initial and V_final.
  On this copy the datasheet measures the step at the same t_settle as post.log to the printed
  digit (3.093 ns) and writes the same datasheet as on the whole run folder.

The tests copy run/ into a temporary folder and break the copy (a file deleted, a line garbled
or dropped, a value moved past a limit) where a case needs it.
