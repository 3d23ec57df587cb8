Garbled settle.dat files, written for tests/test_settle_measure.py: each must make the
settle bench's measurement (rhogate/measure/settle.py) fail with a clear message.

| file | what is wrong |
|------|---------------|
| garbled.dat | a value that is not a number |
| nan.dat | a value of nan |
| short_row.dat | a row with five fields under a six-column header |
| no_vvdd.dat | no v(vvdd) column |
| time_back.dat | time falls between two rows |
| empty.dat | nothing |
