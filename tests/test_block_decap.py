"""Decap of the central block: at least the specification's 20 pF at typical"""

import pytest

from rhogate.blocks.rhogate_k4 import DECAP_MIN_FF, TILES, TILE_SIDE, check_decap
from rhogate.primitives.rg_decap_tile import SIDE, capacitance_ff

# Sides one grid step apart across the limit: three tiles of 66.63 um give 20.004 pF and
# three of 66.62 um give 19.998 pF by the kit's closed form
JUST_ENOUGH_UM = 66.63
JUST_SHORT_UM = 66.62


def test_block_tiles_are_the_tile_cell():
    print(f"\ncheck: the block draws its tiles at the tile cell's side, {SIDE:g} um")
    assert TILE_SIDE == SIDE


def test_block_decap_at_least_20_pf():
    total = check_decap()
    print(f"\ncheck: {TILES} tiles of {TILE_SIDE:g} um give {total / 1000:.4f} pF at typical")
    assert total >= DECAP_MIN_FF


def test_decap_just_enough_passes():
    total = check_decap(3, JUST_ENOUGH_UM)
    print(f"\ncheck: 3 tiles of {JUST_ENOUGH_UM:g} um give {total / 1000:.4f} pF and pass")
    assert 20000.0 <= total < 20010.0


def test_decap_just_short_fails():
    print(f"\ncheck: 3 tiles of {JUST_SHORT_UM:g} um, {3 * capacitance_ff(JUST_SHORT_UM) / 1000:.4f} pF, "
          f"are refused")
    with pytest.raises(ValueError, match="less than 20 pF"):
        check_decap(3, JUST_SHORT_UM)


def test_decap_one_tile_fewer_fails():
    print(f"\ncheck: {TILES - 1} tiles of {TILE_SIDE:g} um are refused")
    with pytest.raises(ValueError, match="less than 20 pF"):
        check_decap(TILES - 1, TILE_SIDE)


def test_decap_garbled_side_fails():
    print("\ncheck: a side that is not a number is refused")
    with pytest.raises(TypeError):
        check_decap(3, "67u")
