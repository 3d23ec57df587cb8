"""The settle bench's convergence run: rewriting a deck's tolerances and its settings"""

import pytest

from rhogate.studies import settle_convergence as convergence

DECK = """* settle
.options reltol=1e-6 vntol=1e-7 abstol=1e-12 method=gear
.param tstep_max = 20p
.param iload = 0.5m
"""


def test_rewrite_replaces_the_options_and_the_time_step():
    deck = convergence.rewrite(DECK, "reltol=1e-3 vntol=1e-7", "100p")
    assert ".options reltol=1e-3 vntol=1e-7\n" in deck
    assert ".param tstep_max = 100p\n" in deck
    assert "reltol=1e-6" not in deck and "20p" not in deck
    assert ".param iload = 0.5m" in deck


@pytest.mark.parametrize("deck", [
    DECK.replace(".options reltol=1e-6", ".options abstol=1e-6"),
    DECK.replace(".param tstep_max = 20p\n", ""),
    DECK + ".options reltol=1e-4\n",
    DECK + ".param tstep_max = 1n\n",
])
def test_rewrite_of_a_deck_without_one_of_each_line_fails(deck):
    with pytest.raises(convergence.ConvergenceError, match="not exactly one"):
        convergence.rewrite(deck, "reltol=1e-3", "100p")


def test_settings_run_from_loosest_to_tightest():
    reltols = [float(options.split()[0].split("=")[1]) for _, options, _ in convergence.SETTINGS]
    assert reltols[-1] == min(reltols)
    assert convergence.SETTINGS[-1][2] == "10p"
