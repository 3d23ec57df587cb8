"""The gate_cap deck in ngspice on a stand-in block with known gate capacitors

The deck runs as signoff runs it, in shape (tests/test_benches.py's simulate): a header with
.temp 27, .param vdd=1.2, the stand-in's parameters and an .include of
tests/cases/gate_cap/standin_gate_cap.spice, then the deck after its title line. The stand-in is
the conductance table of the other bench tests with capacitors on the gate pins: one to VSS in
every state, one to VDD that a switch connects while the pin's leg is on, one from G0 to G1, and
one on GB that counts only while VVDD is held up. Each of the ten figures has a closed form.
"""

import pytest

from test_benches import FIGURE_LINE, figures, simulate, table_of_weights, table_params, void_reasons

STANDIN = "gate_cap/standin_gate_cap.spice"
PINS = ["g0", "g1", "g2", "g3", "gb"]
NAMES = [f"c_{pin}_{state}_ff" for pin in PINS for state in ("0v", "vdd")]

# The stand-in's capacitors in fF, every value distinct, so that a swapped pin or state reads
# another value: to VSS always, to VDD while the leg is on, G0 to G1, and GB's while VVDD is up
C_FIX = {"g0": 20.0, "g1": 28.0, "g2": 35.0, "g3": 67.0, "gb": 108.0}
C_ON = {"g0": 1.1, "g1": 2.3, "g2": 4.7, "g3": 9.1, "gb": 63.0}
C_G0_G1 = 5.3
C_GB_UP = 3.9


def params():
    """The stand-in's table (the binary header of the other bench tests) and capacitors in F."""
    found = table_params(table_of_weights([1, 2, 4, 8]))
    found.update({f"c_fix_{pin}": 1e-15 * value for pin, value in C_FIX.items()})
    found.update({f"c_on_{pin}": 1e-15 * value for pin, value in C_ON.items()})
    found.update({"c_g0_g1": 1e-15 * C_G0_G1, "c_gb_up": 1e-15 * C_GB_UP})
    return found


def expected():
    """Each figure in closed form: the pin's own capacitor, its channel's while at 0 V, the
    G0-G1 capacitor on both of them, and GB's VVDD capacitor in both of GB's states (VVDD is up
    in both: code 0 with the bias leg on, code 15 with it off)."""
    figures_ff = {}
    for pin in PINS:
        shared = C_G0_G1 if pin in ("g0", "g1") else C_GB_UP if pin == "gb" else 0.0
        figures_ff[f"c_{pin}_0v_ff"] = C_FIX[pin] + C_ON[pin] + shared
        figures_ff[f"c_{pin}_vdd_ff"] = C_FIX[pin] + shared
    return figures_ff


def run(folder, append=(), standin=STANDIN):
    status, output = simulate("gate_cap", folder, standin, params(), append=append)
    reasons = void_reasons(status, output)
    if reasons:
        raise RuntimeError("gate_cap void: " + "; ".join(reasons))
    return figures(output, NAMES)


def test_ten_figures_in_closed_form(tmp_path):
    """ngspice prints 12 digits (numdgt); the AC solve of ideal capacitors through a 1 ohm switch
    at 1 MHz moves a figure by far under 1e-6 of itself."""
    print("\ncheck: each pin's figure is its own capacitors, at 0 V with its channel's, at VDD without")
    found = run(tmp_path)
    for name, value in expected().items():
        print(f"  {name} = {found[name]:.6f} (closed form {value:.6f})")
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_states_and_pins_differ(tmp_path):
    """A swapped state or pin reads another value: each pin's 0 V figure is above its VDD figure by
    its channel's capacitor, and no two pins read alike."""
    print("\ncheck: 0 V reads the channel more than VDD on every pin; the pins read apart")
    found = run(tmp_path)
    for pin in PINS:
        assert found[f"c_{pin}_0v_ff"] - found[f"c_{pin}_vdd_ff"] == pytest.approx(C_ON[pin], rel=1e-5)
    at_0v = [found[f"c_{pin}_0v_ff"] for pin in PINS]
    assert len({round(value, 3) for value in at_0v}) == len(PINS)


def test_bias_off_holds_vvdd_up(tmp_path):
    """GB at VDD with code 15: VVDD stays up, so GB's VVDD capacitor counts. Were the code legs
    left off, the 1 mA sink would pull VVDD down through 1 nS and the figure would lose it."""
    print(f"\ncheck: c_gb_vdd_ff holds the {C_GB_UP} fF that counts only with VVDD up")
    found = run(tmp_path)
    assert found["c_gb_vdd_ff"] == pytest.approx(C_FIX["gb"] + C_GB_UP, rel=1e-6)


@pytest.mark.parametrize("frequency", ["1e5", "1e7"])
def test_frequency_by_at(tmp_path, frequency):
    """signoff's --at f_ac=... appends .param f_ac after the deck; the deck then runs its AC point
    there, and ideal capacitors read the same."""
    print(f"\ncheck: with .param f_ac={frequency} appended the figures are unchanged")
    found = run(tmp_path, append=[f".param f_ac={frequency}"])
    for name, value in expected().items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_missing_cell_fails(tmp_path):
    """A stand-in without rhogate_k4: the run is void and prints no figure, never a zero."""
    print("\ncheck: gate_cap on a stand-in that lacks rhogate_k4 is void with no figure")
    with pytest.raises(RuntimeError, match="unknown subckt"):
        run(tmp_path, standin="bench_standin_no_k4.spice")
    _status, output = simulate("gate_cap", tmp_path, "bench_standin_no_k4.spice", params())
    assert not any(FIGURE_LINE.fullmatch(line.strip()) for line in output.splitlines())
    with pytest.raises(ValueError, match="not printed"):
        figures(output, NAMES)


def test_garbled_or_missing_figure_raises():
    print("\ncheck: a gate_cap log with a garbled or missing figure raises")
    lines = [f"{name} = {value}" for name, value in expected().items()]
    with pytest.raises(ValueError, match="without a number"):
        figures("\n".join(lines[:-1] + ["c_gb_vdd_ff = nan"]), NAMES)
    with pytest.raises(ValueError, match="not printed: c_gb_vdd_ff"):
        figures("\n".join(lines[:-1]), NAMES)
