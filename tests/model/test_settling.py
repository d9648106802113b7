import subprocess
import sys

import pytest

from model import settling


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "model.settling", *arguments],
                          capture_output=True, text=True)


def test_drawn_unit_by_hand():
    # 2.23 fF/um^2 x 3.745^2 = 31.28 fF; Ci1 = 32 x 31.28 + 41.4 = 1042.3 fF,
    # beta1 = 1042.3 / (1042.3 + 1045.0 + 911.8) = 0.3475, load 642.9 + 62.6
    # + 1042.3 x 0.6525 = 1385.6 fF, tau = 1385.6 fF / (0.3475 x 2.528 mS)
    assert settling.unit(3.5) == pytest.approx(31.28e-15, rel=1e-3)
    beta, load, tau = settling.feedback("x1", 3.5)
    assert beta == pytest.approx(0.3475, abs=1e-4)
    assert load == pytest.approx(1385.6e-15, rel=1e-3)
    assert tau == pytest.approx(1.577e-9, rel=1e-3)
    assert settling.settle("x1", 3.5) == pytest.approx(16.928)
    assert settling.settle("x2", 3.5) == pytest.approx(18.853)


def test_current_shortens_the_settling():
    assert settling.settle("x1", 3.5, 2.0) == pytest.approx(16.928 / 2 ** 0.96)


def test_drawn_unit_needs_no_current():
    factors, supply = settling.needs(3.5)
    assert factors == {"x1": 1.0, "x2": 1.0}
    assert supply == settling.SUPPLY_MA


def test_largest_unit_meets_the_supply_row():
    side = settling.largest()
    assert settling.needs(side)[1] == pytest.approx(1.5, abs=1e-6)
    assert settling.needs(side + 0.01)[1] > 1.5
    assert settling.needs(side - 0.01)[1] < 1.5
    for name, factor in settling.needs(side)[0].items():
        assert settling.settle(name, side, factor) == pytest.approx(20.0)


def test_less_headroom_gives_a_smaller_unit():
    assert settling.largest(1.45) < settling.largest(1.3013)


@pytest.mark.parametrize("arguments, message", [
    (["0"], "positive length"),
    (["nan"], "positive length"),
    (["--supply-ma", "-1"], "must be positive"),
    (["--supply-ma", "1.6"], "already needs more than 1.5 mA"),
])
def test_bad_arguments_fail(arguments, message):
    result = run(*arguments)
    assert result.returncode == 1
    assert message in result.stderr


def test_bad_current_factor_fails():
    with pytest.raises(ValueError, match="must be positive"):
        settling.settle("x1", 3.5, 0.0)


def test_integrators_floorplans_leave_more_room():
    # Cp1 802.3 fF on the integ build: beta1 = 1043.2 / (1043.2 + 1045.0 + 802.3)
    integ = settling.BUILDS["integ"]
    assert settling.feedback("x1", 3.5, integ)[0] == pytest.approx(0.3609, abs=1e-4)
    assert settling.settle("x2", 3.5, build=integ) == pytest.approx(16.739)
    assert settling.largest(build=integ) > settling.largest()
    assert settling.needs(3.5, build=integ)[1] == 1.3022


def test_unknown_build_fails():
    result = run("--build", "nokit")
    assert result.returncode == 2
    assert "invalid choice" in result.stderr
