"""Kit access tests"""

import pytest

from rhogate import kit


def test_values_with_si_suffixes(monkeypatch):
    print("\ncheck: PCell defaults with SI suffixes read in their SI unit and lengths in um")
    table = {"length": "0.78u", "area_cap": "1.5m", "edge_cap": "40p", "plain": 0.13, "count": "3"}
    monkeypatch.setattr(kit, "rules", lambda: table)
    assert kit.value("length") == pytest.approx(0.78e-6)
    assert kit.size("length") == pytest.approx(0.78)
    assert kit.value("area_cap") == pytest.approx(1.5e-3)
    assert kit.value("edge_cap") == pytest.approx(40e-12)
    assert kit.value("plain") == 0.13
    assert kit.value("count") == 3.0


def test_garbled_value_fails(monkeypatch):
    print("\ncheck: a value that is no number fails")
    monkeypatch.setattr(kit, "rules", lambda: {"garbled": "1.5x", "empty": ""})
    with pytest.raises(ValueError):
        kit.value("garbled")
    with pytest.raises(ValueError):
        kit.value("empty")


def test_rule_given_as_text_fails():
    print("\ncheck: a rule read as a plain number refuses a text default")
    with pytest.raises(ValueError):
        kit.rule("ntap1_minLW")


def test_kit_rules_and_layers():
    print("\ncheck: rules and layers are read from the kit by name")
    assert kit.rule("M1_b") == pytest.approx(0.18)
    assert kit.layer("Metal1.pin") == (8, 2)
    with pytest.raises(KeyError):
        kit.layer("Metal9.drawing")
    with pytest.raises(KeyError):
        kit.rule("no_such_rule")


def test_missing_kit_fails(monkeypatch):
    print("\ncheck: a PDK_ROOT without the kit fails with the kit's name")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(RuntimeError, match="ihp-sg13g2"):
        kit.kit_root()


def test_spiceinit_is_the_kits_with_one_thread(tmp_path):
    """A run folder's .spiceinit loads the kit's PSP model and holds ngspice to one thread."""
    kit.write_spiceinit(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert "psp103.osdi" in text
    assert "\nset num_threads=1\n" in text and text.rstrip().endswith("set norefvalue")
