import pytest

from model import codes, spectrum
from model.dac import Dac


def test_first_codes_of_the_run():
    samples = codes.first_samples(4)
    assert [code for _, code in samples] == [18, 17, 20, 16]


def test_inputs_are_the_model_sine():
    samples = codes.first_samples(3)
    assert [value for value, _ in samples] == pytest.approx(list(spectrum.sine()[:3]))


def test_codes_lie_on_the_dac():
    for _, code in codes.first_samples(50):
        assert 0 <= code < Dac().levels.size


def test_no_samples_is_refused():
    with pytest.raises(ValueError):
        codes.first_samples(0)
