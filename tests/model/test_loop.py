import numpy as np
import pytest

from model import loop, spectrum
from model.dac import WEIGHTS, Dac

FOURTH_DIFFERENCE = [1, -4, 6, -4, 1]


@pytest.fixture(scope="module")
def signal():
    return spectrum.sine()


@pytest.fixture(scope="module")
def ideal(signal):
    return loop.run(signal, 1)


def shaped(out, interstage):
    return np.convolve(out["e2"], FOURTH_DIFFERENCE)[:out["e2"].size] / interstage


# CLOSED FORM
def test_closed_form_by_hand():
    # (1/8)^2 / 12 x pi^8 / (9 x 16^9) = 1.998e-11 of noise against 0.125
    assert spectrum.closed_form() == pytest.approx(97.96, abs=0.01)


def test_ideal_loop_reads_closed_form(ideal):
    assert abs(spectrum.sndr(ideal["y"]) - 98.0) < 1.0


def test_ideal_d4_reads_closed_form(signal):
    out = loop.run(signal, 4)
    expected = spectrum.closed_form(step=loop.STEP / 4)
    assert abs(spectrum.sndr(out["y"]) - expected) < 1.0


# EQUATION 2
@pytest.mark.parametrize("interstage", [1, 4])
def test_output_is_input_plus_shaped_e2(signal, interstage):
    out = loop.run(signal, interstage)
    assert np.max(np.abs(out["y"] - signal - shaped(out, interstage))) < 1e-12


@pytest.mark.parametrize("interstage", [1, 4])
def test_e1_cancels(signal, ideal, interstage):
    generator = np.random.default_rng(7)
    thresholds = loop.THRESHOLDS + 0.05 * loop.STEP * generator.uniform(-1, 1, loop.THRESHOLDS.size)
    plain = loop.run(signal, interstage)
    moved = loop.run(signal, interstage, thresholds=thresholds)
    assert np.max(np.abs(moved["e1"] - plain["e1"])) > 0.1
    assert np.max(np.abs(moved["y"] - signal - shaped(moved, interstage))) < 1e-12
    assert abs(spectrum.sndr(moved["y"]) - spectrum.sndr(plain["y"])) < 1.0


# SIGN
@pytest.mark.parametrize("value", [0.3, -0.3])
def test_dc_input_gives_dc_output_of_same_sign(value):
    out = loop.run(np.full(4096, value), 1)
    assert np.mean(out["y"][2048:]) == pytest.approx(value, abs=1e-3)


# DAC WEIGHTS
@pytest.mark.parametrize("error, expected", [(1e-4, 86.0), (2e-4, 80.0)])
def test_msb_weight_error(signal, error, expected):
    weights = list(WEIGHTS)
    weights[4] *= 1 + error
    out = loop.run(signal, 1, Dac(weights))
    assert abs(spectrum.sndr(out["y"]) - expected) <= 1.5


def test_correction_restores_msb_error(signal):
    weights = list(WEIGHTS)
    weights[4] *= 1 + 2e-4
    out = loop.run(signal, 1, Dac(weights))
    assert spectrum.sndr(out["y"]) < 82
    assert abs(spectrum.sndr(out["level"]) - 98.0) < 1.5


@pytest.mark.parametrize("weights, message", [
    ([1, 2, 4, 8], "must hold 5 weights"),
    ([1, 2, 4, 8, 16, 32], "must hold 5 weights"),
    ([1, 2, float("nan"), 8, 16], "finite"),
    ([1, 2, 4, -8, 16], "positive"),
])
def test_bad_weights_are_refused(weights, message):
    with pytest.raises(ValueError, match=message):
        Dac(weights)


def test_code_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="no code"):
        Dac().code(0.01)


def test_levels_by_hand():
    dac = Dac()
    assert dac.levels[0] == -15 / 8 and dac.levels[15] == 0 and dac.levels[30] == 15 / 8
    assert Dac(interstage=4).level(5 / 64) == 5 / 64


# INTEGRATORS
def test_flat_curves_equal_ideal(signal, ideal):
    curve = loop.Integrator(loop.A1, [-1, 1], [1, 1], [1, 1])
    out = loop.run(signal, 1, integrators=(curve, None))
    assert np.array_equal(out["y"], ideal["y"])


# A pole of 0.7 moves an NTF zero to 0.7, and |1 - 0.7| is above the
# band-edge |1 - exp(-j pi / 16)| = 0.196, so the in-band noise rises.
def test_leaky_integrator_costs_sndr(signal, ideal):
    curve = loop.Integrator(loop.A1, [-1, 1], [1, 1], [0.7, 0.7])
    out = loop.run(signal, 1, integrators=(curve, None))
    assert spectrum.sndr(out["y"]) < spectrum.sndr(ideal["y"]) - 3


def test_falling_levels_are_refused():
    with pytest.raises(ValueError, match="must rise"):
        loop.Integrator(loop.A1, [1, -1], [1, 1], [1, 1])


# THERMAL NOISE
MERGED = {"cs1": 0.58e-12, "cdac": 1.15e-12, "cs2": 0.29e-12, "ci1": 1.15e-12, "cp1": 0.6e-12,
          "cl1": 0.8e-12}


def test_thermal_sigma_by_hand():
    # 4 kT Cdac / Cs1^2 at 300.15 K with the MSB group of 0.58 pF in a DAC of
    # 1.15 pF, and the OTA's 2 gamma kT / (beta1 Ceff) over a1^2 with
    # beta1 = 1.15 / (1.15 + 1.15 + 0.6) = 0.39655 and Ceff = 0.8 + 1.15 x
    # 0.60345 = 1.49397 pF
    first, second = loop.thermal_sigma(MERGED, 27.0)
    energy = 1.380649e-23 * 300.15
    sampling = 4 * energy * 1.15e-12 / 0.58e-12 ** 2
    amplifier = 2 * 1.9 * energy / (0.396552 * 1.493966e-12) / 0.25
    assert first ** 2 == pytest.approx(sampling + amplifier, rel=1e-5)
    assert second ** 2 == pytest.approx(4 * 1.380649e-23 * 300.15 / 0.29e-12, rel=1e-9)


def test_merged_kt_c_is_eight_kt_over_cs1():
    # with a DAC of twice the MSB group the sampling term is 8 kT / Cs1
    quiet = dict(MERGED, cdac=2 * MERGED["cs1"], cl1=1.0)
    first, _ = loop.thermal_sigma(quiet, 27.0)
    beta, load = loop.feedback(quiet)
    amplifier = 2 * 1.9 * 1.380649e-23 * 300.15 / (beta * load) / 0.25
    assert first ** 2 - amplifier == pytest.approx(8 * 1.380649e-23 * 300.15 / 0.58e-12, rel=1e-9)


def test_amplifier_noise_falls_with_load():
    light, _ = loop.thermal_sigma(MERGED, 27.0)
    heavy, _ = loop.thermal_sigma(dict(MERGED, cl1=2 * MERGED["cl1"]), 27.0)
    assert heavy < light


def test_thermal_sndr_by_hand(signal):
    # in-band white noise sigma^2 / OSR against 0.125 of signal
    noise = loop.thermal_sigma(MERGED, 27.0)
    out = loop.run(signal, 1, noise=noise, seed=1)
    expected = 10 * np.log10(0.125 / (noise[0] ** 2 / spectrum.OSR))
    assert abs(spectrum.sndr(out["y"]) - expected) < 0.5


def test_noise_repeats_with_its_seed(signal):
    noise = (1e-3, 1e-3)
    first = loop.run(signal[:3000], 1, noise=noise, seed=3)
    again = loop.run(signal[:3000], 1, noise=noise, seed=3)
    other = loop.run(signal[:3000], 1, noise=noise, seed=4)
    assert np.array_equal(first["y"], again["y"]) and not np.array_equal(first["y"], other["y"])
