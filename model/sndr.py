import argparse
import json
import math
import sys

import numpy as np

from model import loop, spectrum
from model.dac import FIXED, FRACTIONAL, WEIGHTS, Dac

# F, 3.5 um units at tt; cp1 and cl1 as the first stage's hand check gives them
CAPACITORS = {"cs1": 0.4263e-12, "cdac": 0.8526e-12, "cs2": 0.2132e-12, "ci1": 0.8526e-12,
              "cp1": 1.113e-12, "cl1": 1.02e-12}
TEMPERATURE = 27.0
WEIGHT_TOLERANCE = 0.05        # of the binary value
GAIN_RANGE = (0.5, 1.5)
POLE_RANGE = (0.5, 1.01)   # a measured pole can read a little above 1
LEVEL_RANGE = (-2.0, 2.0)      # units of the reference
TEMPERATURE_RANGE = (-40.0, 125.0)
CAPACITOR_RANGE = (1e-15, 1e-10)
KEYS = {"weights", "fractional_weights", "fixed_weight", "integrators", "capacitors_f",
        "temperature_c"}


class InputError(ValueError):
    pass


def _numbers(value, name, count=None):
    if not isinstance(value, list) or not all(
            isinstance(item, (int, float)) and not isinstance(item, bool) for item in value):
        raise InputError(f"{name} must be a list of numbers")
    if count is not None and len(value) != count:
        raise InputError(f"{name} must hold {count} numbers, got {len(value)}")
    if not all(math.isfinite(item) for item in value):
        raise InputError(f"{name} must hold finite numbers, got {value}")
    return [float(item) for item in value]


def _number(value, name, low, high):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise InputError(f"{name} must be a finite number, got {value!r}")
    if not low <= value <= high:
        raise InputError(f"{name} = {value} is outside {low} to {high}")
    return float(value)


def _near_binary(values, nominal, name):
    for value, binary in zip(values, nominal):
        if abs(value / binary - 1) > WEIGHT_TOLERANCE:
            raise InputError(f"{name}: {value} is more than {WEIGHT_TOLERANCE:.0%} from {binary}")
    return values


def measurements(data):
    """Checks the measured values of the first stage and fills in the
    plan's values for those not given."""
    if not isinstance(data, dict):
        raise InputError("the measurements must be a JSON object")
    unknown = set(data) - KEYS
    if unknown:
        raise InputError(f"unknown keys {sorted(unknown)}")
    if "weights" not in data:
        raise InputError("no weights")
    result = {
        "weights": _near_binary(_numbers(data["weights"], "weights", 5), WEIGHTS, "weights"),
        "fractional": _near_binary(
            _numbers(data.get("fractional_weights", list(FRACTIONAL)), "fractional_weights", 2),
            FRACTIONAL, "fractional_weights"),
        # The measured fixed unit also carries the stage's offset, a DC
        # shift of every level, so it is held to its range alone.
        "fixed": _number(data.get("fixed_weight", FIXED), "fixed_weight", 0, 2),
        "temperature": _number(data.get("temperature_c", TEMPERATURE), "temperature_c",
                               *TEMPERATURE_RANGE),
    }

    capacitors = data.get("capacitors_f", CAPACITORS)
    if not isinstance(capacitors, dict) or set(capacitors) != set(CAPACITORS):
        raise InputError(f"capacitors_f must give exactly {sorted(CAPACITORS)}")
    result["capacitors"] = {name: _number(value, f"capacitors_f.{name}", *CAPACITOR_RANGE)
                            for name, value in capacitors.items()}

    curves = data.get("integrators", {})
    if not isinstance(curves, dict) or not set(curves) <= {"x1", "x2"}:
        raise InputError("integrators may give x1 and x2 only")
    integrators = []
    for name, coefficient in (("x1", loop.A1), ("x2", loop.A2)):
        if name not in curves:
            integrators.append(None)
            continue
        curve = curves[name]
        if not isinstance(curve, dict) or set(curve) != {"level", "gain", "pole"}:
            raise InputError(f"integrators.{name} must give level, gain and pole")
        level = _numbers(curve["level"], f"integrators.{name}.level")
        gain = _numbers(curve["gain"], f"integrators.{name}.gain")
        pole = _numbers(curve["pole"], f"integrators.{name}.pole")
        for values, label, (low, high) in ((level, "level", LEVEL_RANGE), (gain, "gain", GAIN_RANGE),
                                           (pole, "pole", POLE_RANGE)):
            for value in values:
                _number(value, f"integrators.{name}.{label}", low, high)
        try:
            integrators.append(loop.Integrator(coefficient, level, gain, pole))
        except ValueError as error:
            raise InputError(f"integrators.{name}: {error}") from None
    result["integrators"] = tuple(integrators)
    return result


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path} is not JSON: {error}") from None
    return measurements(data)


def figures(values, seed=1):
    """The four SNDR figures of the FFT bench at -6 dBFS."""
    signal = spectrum.sine()
    dac = Dac(values["weights"], values["fractional"], values["fixed"], interstage=1)
    plain = loop.run(signal, 1, dac, values["integrators"])
    wide = loop.run(signal, 4, Dac(values["weights"], values["fractional"], values["fixed"], 4),
                    values["integrators"])
    noise = loop.thermal_sigma(values["capacitors"], values["temperature"])
    noisy = loop.run(signal, 1, dac, values["integrators"], noise=noise, seed=seed)
    return {
        "sndr_db": spectrum.sndr(plain["y"]),
        "sndr_d4_db": spectrum.sndr(wide["y"]),
        "sndr_thermal_db": spectrum.sndr(noisy["y"]),
        "sndr_corrected_db": spectrum.sndr(plain["level"]),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sndr",
                                     description="SNDR of the Proposed I cascade at -6 dBFS")
    parser.add_argument("measurements", nargs="?",
                        help="JSON file of measured weights, integrator curves and capacitors")
    parser.add_argument("--seed", type=int, default=1, help="seed of the kT/C noise")
    options = parser.parse_args(arguments)
    try:
        values = read(options.measurements) if options.measurements else measurements(
            {"weights": list(WEIGHTS)})
    except InputError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    for name, value in figures(values, options.seed).items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
