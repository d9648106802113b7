import numpy as np

WEIGHTS = (1.0, 2.0, 4.0, 8.0, 16.0)   # units, LSB first
FRACTIONAL = (0.25, 0.5)                # units, only with d = 4
FIXED = 1.0                             # units
UNITS_PER_REFERENCE = 16


def check_weights(values, count, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (count,):
        raise ValueError(f"{name} must hold {count} weights, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be finite numbers, got {values.tolist()}")
    if np.any(values <= 0):
        raise ValueError(f"{name} must be positive, got {values.tolist()}")
    return values


class Dac:
    """Levels of the first-stage DAC, in units of the reference.

    Each bit puts its weight on REFP when set and on REFN when clear, and
    the fixed unit always sits on REFP, so with binary weights code k of
    d = 1 gives (k - 15) / 8. With d = 4 two fractional bits extend the
    code, and code m gives (2m - 123) / 64.
    """

    def __init__(self, weights=WEIGHTS, fractional=FRACTIONAL, fixed=FIXED, interstage=1):
        self.weights = check_weights(weights, 5, "the bit weights")
        self.fractional = check_weights(fractional, 2, "the fractional weights")
        self.fixed = float(check_weights([fixed], 1, "the fixed unit")[0])
        if interstage not in (1, 4):
            raise ValueError(f"the inter-stage gain must be 1 or 4, got {interstage}")
        self.interstage = interstage
        if interstage == 1:
            bits = self.weights
        else:
            bits = np.concatenate([self.fractional, self.weights])
        codes = np.arange(2 ** bits.size)
        signs = 2 * ((codes[:, None] >> np.arange(bits.size)) & 1) - 1
        self.levels = (signs @ bits + self.fixed) / UNITS_PER_REFERENCE
        if interstage == 1:
            self.levels = self.levels[:31]

    def code(self, value):
        """Code of a digital output, which must lie on the DAC's grid."""
        if self.interstage == 1:
            scaled = 8 * value + 15
        else:
            scaled = (64 * value + 123) / 2
        code = int(round(scaled))
        if abs(scaled - code) > 1e-9 or not 0 <= code < self.levels.size:
            raise ValueError(f"output {value} has no code of the DAC")
        return code

    def level(self, value):
        return self.levels[self.code(value)]


def nominal(interstage=1):
    return Dac(interstage=interstage)
