"""Test setup"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# make rhogate importable
sys.path.insert(0, str(ROOT))


def make(*targets):
    """Run make on views in the repository root; fail the test when make fails or a view is missing."""
    result = subprocess.run(["make", "-s", *targets], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"make {' '.join(targets)} exited {result.returncode}:\n{result.stdout}{result.stderr}",
                    pytrace=False)
    missing = [target for target in targets if not (ROOT / target).is_file()]
    if missing:
        pytest.fail(f"make {' '.join(targets)} left no {', '.join(missing)}", pytrace=False)
    return [ROOT / target for target in targets]


def views(cell):
    """A cell's GDS and SPICE, built from source, as paths."""
    gds, spice = make(f"build/gds/{cell}.gds", f"build/spice/{cell}.spice")
    return {"gds": gds, "spice": spice}


@pytest.fixture(scope="session")
def pmos_unit_views():
    """The unit leg's GDS and SPICE, built once a session."""
    return views("rg_pmos_unit")


@pytest.fixture(scope="session")
def guard_ring_views():
    """The guard ring's GDS and SPICE, built once a session."""
    return views("rg_guard_ring")


@pytest.fixture(scope="session")
def leg_array_views():
    """The k = 4 leg array's GDS and SPICE, built once a session."""
    return views("rg_leg_array_k4")


@pytest.fixture(scope="session")
def rail_strap_views():
    """The rail strap's GDS and SPICE, built once a session."""
    return views("rg_rail_strap")


@pytest.fixture(scope="session")
def decap_tile_views():
    """The decap tile's GDS and SPICE, built once a session."""
    return views("rg_decap_tile")
