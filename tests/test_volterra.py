# ---------------------------------------------------------------------------
# test_volterra.py  Volterra model against closed-form answers
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from labsweet.noise import BOLTZMANN
from labsweet.volterra import Control, Device, Network, Stage, iip3_dbm, taylor_fit

G1   = 0.05
G2   = 0.3
G3   = -0.2
RS   = 50.0
LOAD = 100.0
EMF  = 0.03
F_LOW, F_HIGH = 2.0e9, 2.1e9


def transconductor(g2=0.0, g3=G3, capacitance=0.0):
    """in -> out, g1 v + g2 v^2 + g3 v^3 into the load; in sees the source alone."""
    network = Network(("in", "out"), [[0, 0], [G1, 0]], [[0, 0], [0, capacitance]])
    device = Device("m", drain="out", source=None, controls=(Control("vgs", "in"),),
                    coefficients={(2,): g2, (3,): g3})
    return Stage(network, [device], "in", "out", source_resistance=RS, load_resistance=LOAD,
                 load_capacitance=0.0)


def im3_closed_form(g1, g3, amplitude):
    return 20 * math.log10(0.75 * abs(g3) * amplitude ** 2 / g1)


# ------------------------------------------------------------------ memoryless cases
@pytest.mark.parametrize("f1, f2", [(F_LOW, F_HIGH), (F_HIGH, F_LOW)], ids=["f1<f2", "f1>f2"])
def test_transconductor_im3(f1, f2):
    result = transconductor().two_tone(f1, f2, EMF)
    assert result.im3_dbc == pytest.approx(im3_closed_form(G1, G3, EMF), abs=1e-6)
    assert result.im3_2f1_f2_dbc == pytest.approx(result.im3_2f2_f1_dbc, abs=1e-9)
    assert abs(result.tone_f1) == pytest.approx(G1 * LOAD * EMF / 2, rel=1e-9)
    assert result.tone_gain_db == pytest.approx(20 * math.log10(G1 * LOAD), abs=1e-9)


def test_sign_of_g3_sets_the_phase():
    expansive = transconductor(g3=abs(G3)).two_tone(F_LOW, F_HIGH, EMF)
    compressive = transconductor(g3=-abs(G3)).two_tone(F_LOW, F_HIGH, EMF)
    # with both tones at zero phase, a compressive g3 puts the product against the tone
    assert (compressive.product_2f1_f2 / compressive.tone_f1).real < 0
    assert (expansive.product_2f1_f2 / expansive.tone_f1).real > 0
    assert compressive.paths[("m", "gate")][0] == pytest.approx(compressive.product_2f1_f2)


def test_im3_rises_two_db_per_db():
    stage = transconductor()
    low = stage.two_tone(F_LOW, F_HIGH, EMF).im3_dbc
    high = stage.two_tone(F_LOW, F_HIGH, 2 * EMF).im3_dbc
    assert high - low == pytest.approx(20 * math.log10(4), abs=1e-9)


def test_second_order_interaction():
    """Two memoryless stages in cascade: the second's g2 acting on the first's
    second-order output gives a3 = -2 R2 g2b R1^2 g1a g2a, the factor 2 included."""
    r1, r2, g1a, g2a, g1b, g2b = 80.0, 120.0, 0.04, 0.5, 0.03, 0.4
    network = Network(("in", "x", "out"),
                      [[0, 0, 0], [g1a, 1 / r1, 0], [0, g1b, 0]], np.zeros((3, 3)))
    devices = [Device("a", "x", None, (Control("vgs", "in"),), {(2,): g2a, (3,): 0.0}),
               Device("b", "out", None, (Control("vgs", "x"),), {(2,): g2b, (3,): 0.0})]
    stage = Stage(network, devices, "in", "out", source_resistance=RS, load_resistance=r2,
                  load_capacitance=0.0)
    result = stage.two_tone(F_LOW, F_HIGH, EMF)
    a1 = r2 * g1b * r1 * g1a
    a3 = 2 * r2 * g2b * r1 ** 2 * g1a * g2a
    assert result.im3_dbc == pytest.approx(20 * math.log10(0.75 * a3 * EMF ** 2 / a1), abs=1e-6)
    kinds = {kind for (_, kind), value in result.paths.items() if abs(value[0]) > 0}
    assert kinds == {"difference", "sum"}


def test_output_pole_weights_the_products():
    """A load pole: the product at 2f1-f2 against the tone at f1 carries the ratio of the impedances."""
    capacitance = 1e-12
    result = transconductor(capacitance=capacitance).two_tone(F_LOW, F_HIGH, EMF)

    def impedance(frequency):
        return abs(1 / (1 / LOAD + 2j * math.pi * frequency * capacitance))

    expected_low = 0.75 * abs(G3) * EMF ** 3 * impedance(2 * F_LOW - F_HIGH)
    expected_high = 0.75 * abs(G3) * EMF ** 3 * impedance(2 * F_HIGH - F_LOW)
    reference = G1 * EMF * impedance(F_HIGH)
    assert result.im3_2f1_f2_dbc == pytest.approx(20 * math.log10(expected_low / reference), abs=1e-6)
    assert result.im3_2f2_f1_dbc == pytest.approx(20 * math.log10(expected_high / reference), abs=1e-6)
    assert result.im3_dbc == pytest.approx(result.im3_2f1_f2_dbc)
    swapped = transconductor(capacitance=capacitance).two_tone(F_HIGH, F_LOW, EMF)
    assert swapped.im3_2f2_f1_dbc == pytest.approx(result.im3_2f1_f2_dbc, abs=1e-9)
    assert swapped.im3_dbc == pytest.approx(result.im3_dbc, abs=1e-9)


def test_iip3():
    assert iip3_dbm(-25.0, -60.0) == pytest.approx(5.0)


# ------------------------------------------------------------------ linear and noise
def test_gain_and_s11():
    stage = transconductor()
    assert abs(stage.gain([1e9])[0]) == pytest.approx(G1 * LOAD, rel=1e-12)
    network = Network(("in", "out"), [[1 / 150.0, 0], [G1, 0]], np.zeros((2, 2)))
    matched = Stage(network, [], "in", "out", source_resistance=RS, load_resistance=LOAD, load_capacitance=0)
    assert matched.s11([1e9])[0] == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("temp_c", [290 - 273.15, 85.0])
def test_noise_figure_of_a_shunt_resistor(temp_c):
    """A shunt R at the input in front of a noiseless amplifier: F = 1 + (Rs / R) T / 290."""
    shunt = 200.0
    frequencies = np.array([0.3e9, 2.4e9])
    noise = np.zeros((2, 2, 2))
    noise[:, 0, 0] = 4 * BOLTZMANN * (temp_c + 273.15) / shunt
    network = Network(("in", "out"), [[1 / shunt, 0], [G1, 0]], np.zeros((2, 2)),
                      noise_frequencies=frequencies, noise=noise)
    stage = Stage(network, [], "in", "out", source_resistance=RS, load_resistance=LOAD,
                  load_capacitance=0, temp_c=temp_c)
    factor = 1 + RS / shunt * (temp_c + 273.15) / 290
    np.testing.assert_allclose(stage.noise_figure_db([0.3e9, 1e9]), 10 * math.log10(factor), atol=1e-9)
    with pytest.raises(ValueError, match="outside the noise data"):
        stage.noise_figure_db([3e9])


# ------------------------------------------------------------------ DC fit
def test_taylor_fit_recovers_coefficients():
    grid = np.meshgrid(np.linspace(-0.024, 0.024, 13), np.linspace(-0.05, 0.05, 9))
    x, y = (axis.ravel() for axis in grid)
    current = 0.06 * x + 0.004 * y + 0.03 * x ** 2 + 0.024 * x * y - 0.08 * x ** 3 + 0.028 * x ** 2 * y
    fit = taylor_fit([x, y], current, 5)
    assert fit[(1, 0)] == pytest.approx(0.06, rel=1e-6)
    assert fit[(3, 0)] == pytest.approx(-0.08, rel=1e-4)
    assert fit[(2, 1)] == pytest.approx(0.028, rel=1e-4)
    assert abs(fit[(0, 3)]) < 1e-6


def test_taylor_fit_refuses_bad_data():
    x = np.linspace(-1, 1, 40)
    with pytest.raises(ValueError, match="NaN"):
        taylor_fit([x], np.where(x > 0.5, np.nan, x), 3)
    with pytest.raises(ValueError, match="too few"):
        taylor_fit([x[:5]], x[:5], 3)


# ------------------------------------------------------------------ bad parameters
def test_missing_coefficient_fails():
    with pytest.raises(ValueError, match=r"lacks coefficient \(3,\)"):
        Device("m", "out", None, (Control("vgs", "in"),), {(2,): 0.0})


def test_nan_coefficient_fails():
    with pytest.raises(ValueError, match="nan"):
        Device("m", "out", None, (Control("vgs", "in"),), {(2,): 0.0, (3,): float("nan")})


def test_nan_or_missing_network_fails():
    with pytest.raises(ValueError, match="NaN"):
        Network(("in", "out"), [[0, 0], [np.nan, 0]], np.zeros((2, 2)))
    with pytest.raises(ValueError, match="missing"):
        Network(("in", "out"), [[0, 0], [G1, 0]], None)
    with pytest.raises(ValueError, match="noise needs both"):
        Network(("in", "out"), np.zeros((2, 2)), np.zeros((2, 2)), noise=np.zeros((1, 2, 2)))


def test_unknown_node_and_missing_temperature_fail():
    network = Network(("in", "out"), [[0, 0], [G1, 0]], np.zeros((2, 2)))
    device = Device("m", "mid", None, (Control("vgs", "in"),), {(2,): 0.0, (3,): G3})
    with pytest.raises(ValueError, match="node mid"):
        Stage(network, [device], "in", "out")
    with pytest.raises(ValueError, match="temperature is missing"):
        Stage(network, [], "in", "out", temp_c=None)


def test_frequency_outside_the_fitted_band_fails():
    network = Network(("in", "out"), [[0, 0], [G1, 0]], np.zeros((2, 2)), band=(0.1e9, 5e9))
    device = Device("m", "out", None, (Control("vgs", "in"),), {(2,): 0.1, (3,): G3})
    stage = Stage(network, [device], "in", "out", load_resistance=LOAD, load_capacitance=0)
    assert stage.two_tone(F_LOW, F_HIGH, EMF).im3_dbc == pytest.approx(im3_closed_form(G1, G3, EMF), abs=0.1)
    # 20 MHz spacing puts the difference tone below the band
    with pytest.raises(ValueError, match="outside the band"):
        stage.two_tone(0.30e9, 0.32e9, EMF)


def test_noise_figure_without_noise_data_fails():
    with pytest.raises(ValueError, match="noise is missing"):
        transconductor().noise_figure_db([1e9])
