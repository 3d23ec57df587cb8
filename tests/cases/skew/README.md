Cases of the skew bench's second computation (rhogate/reports/skew.py), written for
tests/test_skew_report.py. The post script's own tests (tests/test_skew_measure.py) make their raw
files at test time with tests/skew_waves.py and keep nothing here.

| folder | what it is |
|--------|------------|
| runs/cond/ | spec/cond/tt/run.log: the cond bench's tt table of docs/benches.md (section cond), the codes the check reads and a few others |
| runs/decap/ | spec/decap/tt/run.log: the decap bench's tt figure, 20.2765 pF |
| runs/skew/ | spec/skew/tt/run.log (the lines the deck prints: edge_time_ns, load_ma) and post.log (the post script's figures of a first run of the bench at tt, rounded) |

The tests write the cases whose excursion is a chosen ratio of the RC form, or whose side, figure
or line is wrong, into a temporary folder from copies of these.
