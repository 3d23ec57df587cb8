Leakage study reports, written for tests/test_snr_plot.py. good.txt was written by
`python3 -m rhogate.model.leakage tests/cases/snr_plot/made_up_table.txt --samples 1e5`
from made_up_table.txt, a made-up cond table (G(c) = 32.515 + 0.5169 c mS, not a
simulation); every other file is good.txt with one change, which its first line names. The
short ones keep the header and the first three rows only: they fail before the set of
curves is looked at.

| file | what is changed | the plot's reader |
|------|-----------------|-------------------|
| edge_values.txt | an estimate below zero, and a standard error of 0 with z nan | reads it; the estimate is not drawn |
| no_paper_k6.txt | the rows of paper k=6 uniform left out | fails: a missing curve |
| missing_sigma.txt | literal k=3 uniform at sigma 0.1 left out | fails: a curve without every sigma |
| garbled_number.txt | a sampled value that is not a number | fails |
| nan_closed.txt | a closed form of nan | fails |
| zero_closed.txt | a closed form of 0 | fails: not above zero |
| negative_error.txt | a standard error of -0.001 | fails: below zero |
| short_row.txt | a row without its standard error | fails: five columns |
| no_error_column.txt | the standard error column left out of the column line and every row | fails: a missing column |
| unknown_curve.txt | a misspelt curve name | fails |
| row_twice.txt | a row given twice | fails |
| no_samples.txt | no `samples =` line in the header | fails |
| no_rows.txt | the column line and no rows | fails |
| no_table.txt | the header alone | fails |
