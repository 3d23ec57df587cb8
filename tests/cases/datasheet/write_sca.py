"""Writes the circuit-level SNR part of the datasheet's test case, for tests/test_datasheet.py and
tests/test_datasheet_circuit_snr.py (run from the repository's root:
python3 tests/cases/datasheet/write_sca.py COMMAND_LOG).

COMMAND_LOG is the command.log of one run of the bench sca (`signoff sim signoff/rhogate.toml sca
--corner tt`, spec/sca/tt/command.log of its run folder). It writes, under run/:

- spec/sca/tt/command.log: that log, line for line, with every absolute path cut to its part
  from build/ on (ngspice's "Simulation output goes to rawfile: ..." and "Comments and warnings
  go to log-file: ..." lines name the run folder's place on the machine that ran it);
- spec/values.csv: the line of the row snr_reduction_circuit at tt, its value the text of the
  log's ratio_least as printed, appended after the other rows (an earlier line of the row is
  dropped first);
- report.json: signoff's figure spec.snr_reduction_circuit, the same value.

The values.csv line and the report.json figure are in the form signoff writes for the other rows
of the case; a run folder of signoff run with the row in it had not been seen when the case was
written. The other files of the case are left as they are.
"""

import csv
import io
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
RUN = os.path.join(HERE, "run")
SPEC = os.path.join(RUN, "spec")
ROW = "snr_reduction_circuit"
LOG = os.path.join(SPEC, "sca", "tt", "command.log")
# an absolute path up to the run folder's build/: the part cut from the log
ABSOLUTE = re.compile(r"(?<![\w.])/\S*?/(?=build/)")
LEAST = re.compile(r"^ratio_least = (\S+)$", re.MULTILINE)


def copy_log(source):
    with open(source) as handle:
        text = handle.read()
    text = ABSOLUTE.sub("", text)
    if re.search(r"(?<![\w.])/(?:work|tmp|root|home|opt)\b", text):
        sys.exit(f"{source}: an absolute path is left after the cut")
    os.makedirs(os.path.dirname(LOG), exist_ok=True)
    with open(LOG, "w") as handle:
        handle.write(text)
    found = LEAST.findall(text)
    if len(found) != 1:
        sys.exit(f"{source}: {len(found)} lines ratio_least = ..., not one")
    return found[0]


def write_values(value):
    path = os.path.join(SPEC, "values.csv")
    with open(path, newline="") as handle:
        lines = [line for line in csv.reader(handle) if line[0] != ROW]
    lines.append([ROW, "tt", value, "", "layout"])
    # signoff ends each line of values.csv with CR LF, as Python's csv module does
    text = io.StringIO()
    csv.writer(text).writerows(lines)
    with open(path, "w", newline="") as handle:
        handle.write(text.getvalue())


def write_report(value):
    path = os.path.join(RUN, "report.json")
    with open(path) as handle:
        report = json.load(handle)
    report["figures"][f"spec.{ROW}"] = float(value)
    with open(path, "w") as handle:
        handle.write(json.dumps(report, indent=2))


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    value = copy_log(argv[1])
    write_values(value)
    write_report(value)


if __name__ == "__main__":
    main(sys.argv)
