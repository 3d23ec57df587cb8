Run logs of the wake bench's second computation (rhogate/reports/wake.py), written by
write_cases.py in this folder (`python3 tests/cases/wake/write_cases.py`) for tests/test_wake.py,
which checks that the script writes these files unchanged. Each case is FOLDER/spec/BENCH/tt/run.log.

| case | what it is |
|------|------------|
| nominal/ | the wake deck's figures at tt, as a run of the extracted block printed them |
| decap/, cond/ | c_decap_pf and g_c00_ms at tt |
| no_slope/ | the wake log without dvdt_peak_slow_off_v_per_ns |
| garbled/ | i_peak_fast_off_ma with the letter l in place of its exponent's 1 |
| twice/ | t99_fast_off_ns printed twice |
| no_decap_figure/ | a decap log whose figure has another name |

unit_no_kit_dummy.spice is a unit leg whose dummy names a subcircuit that the kit does not
define, so that the unit's saturation run fails.
