"""Layout check"""

import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from rhogate import kit
from rhogate.checks import layout_check
from rhogate.checks.layout_check import CHECKS, EDGE_CELL, LEG_CELL


def layer(layout, name):
    return layout.layer(*kit.layer(name))


def results_of(path):
    """What each check found and its problems, printed as the command prints them."""
    _, results = layout_check.run_checks(str(path))
    for name in CHECKS:
        found, problems = results[name]
        print(f"  {name}: {found}")
        for problem in problems:
            print(f"  {name}: {problem}")
    return results


def command(path):
    """The check as make layout-check runs it, on the given file."""
    result = subprocess.run([sys.executable, "-m", "rhogate.checks.layout_check", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    print(f"  exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print("  |", line)
    return result


def assert_only_fails(path, failing):
    """The named check reports problems, each on a line that begins with FAIL and its
    name, and the command exits 1; the other checks pass."""
    results = results_of(path)
    for name in CHECKS:
        problems = results[name][1]
        if name == failing:
            assert problems, f"{name} passed a layout it must fail"
        else:
            assert problems == [], f"{name} failed too"
    result = command(path)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    for problem in results[failing][1]:
        assert f"FAIL {failing}: {problem}" in lines


def copy_of(gds, folder, name, change):
    """Copy of the GDS with one change made to its top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cell())
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def cut_across(layout, top, name, ring):
    """Erase one grid step of a layer in the top cell across the right side of a ring
    polygon, halfway up it."""
    step = round(kit.rule("grid") / layout.dbu)
    outer = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    middle = outer.center().y
    cut = db.Box(hole.right, middle, outer.right, middle + step)
    print(f"  cut {name} across {layout_check.um_box(layout, cut)}")
    index = layer(layout, name)
    kept = db.Region(top.shapes(index)) - db.Region(cut)
    top.shapes(index).clear()
    top.shapes(index).insert(kept)


def ring_of(layout, top, tap, metal):
    """The n-tap or p-tap ring polygon on Activ, or on the Metal1 that straps it."""
    shapes = layout_check.drawn(layout, top)
    region = shapes[tap]
    if metal:
        region = shapes["metal"].interacting(shapes["contact"].inside(region))
    rings = [polygon for polygon in region.each() if polygon.holes()]
    assert len(rings) == 1, f"{tap} {'Metal1' if metal else 'Activ'}: {len(rings)} rings"
    return rings[0]


def without_finger(layout, top, end):
    """Flatten the rg_leg at the grid centre into the top and erase the gate poly over the
    active of its source-side (first) or drain-side (last) dummy finger."""
    leg = layout.cell(LEG_CELL)
    active, poly = layer(layout, "Activ.drawing"), layer(layout, "GatPoly.drawing")

    # fingers in the cell, left to right: source-side dummy, leg, drain-side dummy
    fingers = db.Region(leg.begin_shapes_rec(poly)) & db.Region(leg.begin_shapes_rec(active))
    fingers = sorted(fingers.each(), key=lambda finger: finger.bbox().center().x)
    finger = fingers[0] if end == "source" else fingers[-1]

    # flatten the centre leg, then erase that finger in the top
    instance = next(instance for instance in top.each_inst()
                    if instance.cell.name == LEG_CELL and instance.trans.disp == db.Vector(0, 0))
    where = instance.cplx_trans
    instance.flatten()
    gone = db.Region(finger).transformed(where)
    print(f"  erased the {end}-side dummy gate at {layout_check.um_box(layout, gone.bbox())}")
    kept = db.Region(top.shapes(poly)) - gone
    top.shapes(poly).clear()
    top.shapes(poly).insert(kept)


def mirrored(layout, top):
    """Mirror the top cell in x (x to -x), its instances and shapes alike."""
    top.transform(db.Trans(db.Trans.M90))


def fingers_per_active(path):
    layout, top = layout_check.read_top(str(path))
    actives = layout_check.read_actives(layout, layout_check.drawn(layout, top))
    return sorted(len(active["fingers"]) for active in actives)


def test_clean_build_passes(leg_array_views):
    print("\ncheck: the built array passes finger dummies, edge dummies and guard ring")
    results = results_of(leg_array_views["gds"])
    for name in CHECKS:
        assert results[name][1] == [], f"{name} failed"


def test_command_passes(leg_array_views):
    print("\ncheck: the command exits 0 and prints a passing line per check")
    result = command(leg_array_views["gds"])
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    for name in CHECKS:
        assert any(line.startswith(f"{name}: pass;") for line in lines), f"no passing line for {name}"


def test_n_tap_activ_gap_fails(leg_array_views, tmp_path):
    print("\ncheck: a gap of one grid step across the n-tap ring's Activ fails guard ring")

    def change(layout, top):
        cut_across(layout, top, "Activ.drawing", ring_of(layout, top, "n_tap", False))

    assert_only_fails(copy_of(leg_array_views["gds"], tmp_path, "n_tap_gap", change), "guard ring")


def test_p_tap_metal_gap_fails(leg_array_views, tmp_path):
    print("\ncheck: a gap of one grid step across the p-tap ring's Metal1 fails guard ring")

    def change(layout, top):
        cut_across(layout, top, "Metal1.drawing", ring_of(layout, top, "p_tap", True))

    assert_only_fails(copy_of(leg_array_views["gds"], tmp_path, "p_tap_metal_gap", change), "guard ring")


def test_edge_dummy_deleted_fails(leg_array_views, tmp_path):
    print(f"\ncheck: the {EDGE_CELL} right of the centre row deleted fails edge dummies")

    def change(layout, top):
        dummies = [instance for instance in top.each_inst()
                   if instance.cell.name == EDGE_CELL and instance.trans.disp.y == 0]
        doomed = max(dummies, key=lambda instance: instance.trans.disp.x)
        print(f"  deleted {EDGE_CELL} at {layout_check.um_point(layout, db.Point() + doomed.trans.disp)}")
        doomed.delete()

    assert_only_fails(copy_of(leg_array_views["gds"], tmp_path, "edge_dummy_deleted", change), "edge dummies")


@pytest.mark.parametrize("end", ["drain", "source"])
def test_dummy_finger_removed_fails(leg_array_views, tmp_path, end):
    print(f"\ncheck: one unit without its {end}-side dummy finger fails finger dummies")
    path = copy_of(leg_array_views["gds"], tmp_path, f"no_{end}_dummy",
                   lambda layout, top: without_finger(layout, top, end))
    assert fingers_per_active(path).count(2) == 1, "the damaged copy has no active of two fingers"
    assert_only_fails(path, "finger dummies")


def test_mirrored_copy_passes(leg_array_views, tmp_path):
    print("\ncheck: a copy mirrored in x passes all three checks")
    results = results_of(copy_of(leg_array_views["gds"], tmp_path, "mirrored", mirrored))
    for name in CHECKS:
        assert results[name][1] == [], f"{name} failed on the mirrored copy"


@pytest.mark.parametrize("end", ["drain", "source"])
def test_mirrored_without_dummy_fails(leg_array_views, tmp_path, end):
    print(f"\ncheck: a copy without one {end}-side dummy finger, mirrored in x, fails finger dummies")

    def change(layout, top):
        without_finger(layout, top, end)
        mirrored(layout, top)

    path = copy_of(leg_array_views["gds"], tmp_path, f"mirrored_no_{end}_dummy", change)
    assert_only_fails(path, "finger dummies")


def test_missing_gds_fails(tmp_path):
    print("\ncheck: a missing GDS exits non-zero with a message")
    result = command(tmp_path / "missing.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_gds_fails(tmp_path):
    print("\ncheck: a garbled GDS (a few bytes of text) exits non-zero with a message")
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    result = command(path)
    assert result.returncode != 0
    assert "not a GDS stream" in result.stderr


def test_second_top_cell_fails(leg_array_views, tmp_path):
    print("\ncheck: a GDS with a stray second top cell exits non-zero with a message")
    layout = db.Layout()
    layout.read(str(leg_array_views["gds"]))
    layout.create_cell("stray")
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    result = command(path)
    assert result.returncode != 0
    assert "2 top cells" in result.stderr
