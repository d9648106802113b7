import json
import subprocess
import sys

import numpy as np
import pytest

from model import analysis, sndr, spectrum
from model.dac import WEIGHTS

CASES = "tests/cases"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "model.sndr", *arguments],
                          capture_output=True, text=True)


# FFT BENCH
def test_window_is_blackman_harris():
    window = spectrum.window(8)
    assert window[0] == pytest.approx(0.35875 - 0.48829 + 0.14128 - 0.01168)
    assert window[4] == pytest.approx(0.35875 + 0.48829 + 0.14128 + 0.01168)


def test_short_record_is_refused():
    with pytest.raises(ValueError, match="needs 18432 samples"):
        spectrum.sndr(np.zeros(1000))


def test_nan_output_is_refused():
    output = spectrum.sine()
    output[5000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        spectrum.sndr(output)


def test_pure_tone_with_known_noise():
    # a tone of 0.125 power and white noise of 1e-8 gives 1e-8 / 16 in band
    generator = np.random.default_rng(0)
    output = spectrum.sine() + generator.normal(0, 1e-4, spectrum.POINTS + spectrum.WARMUP)
    expected = 10 * np.log10(0.125 / (1e-8 * (512 - 5 - 9) / 8192))
    assert abs(spectrum.sndr(output) - expected) < 0.3


# COMMAND LINE
def test_nominal_figures():
    result = run()
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["sndr_db", "sndr_d4_db", "sndr_thermal_db", "sndr_corrected_db"]


def test_measured_file():
    result = run(f"{CASES}/model_measured.json")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["sndr_db"]) < float(figures["sndr_corrected_db"]) - 5


@pytest.mark.parametrize("case, message", [
    ("absent", "cannot read"),
    ("model_garbled", "is not JSON"),
    ("model_short", "weights must hold 5 numbers"),
    ("model_nan", "finite"),
    ("model_negative", "more than 5% from 8.0"),
    ("model_far", "more than 5% from 16.0"),
    ("model_hot", "temperature_c = 150 is outside"),
    ("model_unknown", "unknown keys"),
    ("model_gain", "integrators.x1.gain = 0.2 is outside"),
    ("model_levels", "integrator levels must rise"),
    ("model_no_weights", "no weights"),
])
def test_bad_measurements_fail(case, message):
    result = run(f"{CASES}/{case}.json")
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("fixed, accepted", [(0.56, True), (1.99, True), (2.01, False), (-0.01, False)])
def test_fixed_unit_carries_the_offset(fixed, accepted):
    data = {"weights": [1, 2, 4, 8, 16], "fixed_weight": fixed}
    if accepted:
        assert sndr.measurements(data)["fixed"] == fixed
    else:
        with pytest.raises(sndr.InputError, match="fixed_weight"):
            sndr.measurements(data)


@pytest.mark.parametrize("pole, accepted", [(1.0099, True), (1.0101, False), (0.4999, False)])
def test_pole_range(pole, accepted):
    data = {"weights": [1, 2, 4, 8, 16],
            "integrators": {"x2": {"level": [0.1, 0.3], "gain": [1, 1], "pole": [pole, 0.999]}}}
    if accepted:
        sndr.measurements(data)
    else:
        with pytest.raises(sndr.InputError, match="integrators.x2.pole"):
            sndr.measurements(data)


def test_nan_in_json_text():
    with pytest.raises(sndr.InputError, match="finite"):
        sndr.measurements(json.loads('{"weights": [1, 2, NaN, 8, 16]}'))


# ANALYSIS
@pytest.mark.parametrize("values", [[80.0, 70.0, 75.0], [70.0, 80.0, 75.0]])
def test_summary_in_both_orders(values):
    assert analysis.summary(values) == {"worst": 70.0, "median": 75.0, "best": 80.0}


def test_summary_refuses_nothing():
    with pytest.raises(ValueError):
        analysis.summary([])


@pytest.mark.parametrize("rows, expected", [
    ([(-6.0, 90.0, ()), (-3.0, 93.0, ()), (0.0, 85.0, ())], -3.0),
    ([(-6.0, 90.0, ()), (-3.0, 86.0, ()), (0.0, 97.0, ())], -6.0),
])
def test_overload_stops_at_first_drop(rows, expected):
    assert analysis.overload(rows) == expected


def test_mismatch_by_hand():
    # a 4 x 4 um unit has 0.47% / 4 = 0.1175%; the 16-unit weight averaged
    # over two sides has 0.1175% x 16 / sqrt(32) = 0.332% of a unit
    spread = [analysis.mismatched_weights(np.random.default_rng(seed))[0][4] for seed in range(400)]
    assert np.std(spread) == pytest.approx(0.001175 * 16 / np.sqrt(32), rel=0.1)


def test_unit_area_takes_the_width_offset():
    assert analysis.unit_area(3.5) == pytest.approx(3.65 ** 2)


def test_spread_after_scaling_to_31_lsb():
    # the bench scales the five bits to 31 LSB, which takes about half of
    # the MSB's variance out: sqrt(16 ((15/31)^2 / 16 + 15/961)) = 0.696 of
    # the group's own sigma. Draws scaled the same way must agree.
    predicted = analysis.weight_spread(13.3225)
    draws = []
    for seed in range(2000):
        bits = np.array(analysis.mismatched_weights(np.random.default_rng(seed), 13.3225)[0])
        draws.append(bits * 31 / bits.sum() / np.array(WEIGHTS) - 1)
    measured = np.std(draws, axis=0)
    assert measured == pytest.approx(predicted, rel=0.06)
    assert predicted[4] == pytest.approx(0.696 * 0.0047 / np.sqrt(13.3225 * 32), rel=1e-3)


def test_spread_scales_with_the_share():
    assert analysis.weight_spread(16, 0.5)[0] == pytest.approx(analysis.weight_spread(16)[0] / 2)


def test_systematic_weights_move_every_run():
    plain = analysis.monte_carlo(2, 1e9)
    heavy = analysis.monte_carlo(2, 1e9, systematic=[1, 2, 4, 8, 16.0032])
    assert plain[0][1] > 95
    assert abs(heavy[0][1] - 80.2) < 1.5


@pytest.mark.parametrize("arguments, message", [
    (["--unit-area", "0"], "must be positive"),
    (["--unit-side", "nan"], "must be positive"),
    (["--share", "1.5"], "at most 1"),
    (["--runs", "0"], "must be positive"),
    (["--systematic", f"{CASES}/model_nan.json"], "finite"),
    (["--systematic", f"{CASES}/absent.json"], "cannot read"),
])
def test_bad_monte_carlo_options_fail(arguments, message):
    result = subprocess.run([sys.executable, "-m", "model.analysis", "montecarlo", *arguments],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr


def test_perturb_without_a_draw_keeps_the_figure():
    result = subprocess.run([sys.executable, "-m", "model.analysis", "perturb", "--runs", "2", "--scale", "0",
                             "--measured", f"{CASES}/model_measured.json"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    figure = lines[0].split("sndr ")[1]
    assert lines[1] == f"seed 0: sndr {figure}"
    assert lines[3] == f"scale 0: lowest {figure}, mean {figure}, highest {figure}"


@pytest.mark.parametrize("arguments, message", [
    ([], "needs --measured"),
    (["--measured", f"{CASES}/model_measured.json", "--scale=-1e-7"], "a scale of 0 or more"),
    (["--measured", f"{CASES}/model_garbled.json"], "is not JSON"),
])
def test_bad_perturb_fails(arguments, message):
    result = subprocess.run([sys.executable, "-m", "model.analysis", "perturb", *arguments],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
