"""The seed sweep of the leakage study's 3-standard-error agreement: its counts on a small run,
and inputs that must fail"""

import pytest

from conftest import ROOT
from rhogate.model import leakage
from rhogate.studies import snr_seeds

TT = str(ROOT / "tests" / "cases" / "leakage" / "cond_tt_run.log")
SMALL = leakage.BATCHES * leakage.BYTES * 2      # the least count the model takes


def test_sweep_counts_each_seed_as_the_study_does():
    """Two seeds at the least count: each seed's count is that of the study's own check."""
    table = leakage.read_table(TT)
    outside, points = snr_seeds.seed_sweep(table, 2, SMALL)
    assert points == 117
    for seed in range(2):
        study = leakage.study(table, SMALL, leakage.SIGMAS, seed)
        assert outside[seed] == len(leakage.disagreements(study))


def test_command_prints_counts(capsys):
    assert snr_seeds.main(["snr_seeds", TT, "--seeds", "1", "--samples", str(SMALL)]) == 0
    out = capsys.readouterr().out
    assert "seeds = 1\n" in out and "points_a_study = 117\n" in out
    assert "seeds_with_a_point_outside = " in out


@pytest.mark.parametrize("args, says", [
    (["--seeds", "0"], "--seeds 0: at least one seed"),
    (["--samples", "100"], "100 samples: at least"),
])
def test_bad_counts_fail(capsys, args, says):
    assert snr_seeds.main(["snr_seeds", TT] + args) == 1
    assert capsys.readouterr().err.startswith(f"snr-seeds: FAIL {says}")


def test_missing_table_fails(capsys):
    assert snr_seeds.main(["snr_seeds", "no_such_table.log"]) == 1
    assert "snr-seeds: FAIL no_such_table.log: no such file" in capsys.readouterr().err
