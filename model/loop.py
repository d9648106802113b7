import numpy as np

from model.dac import Dac

A1, A2 = 0.5, 1.0
B1, B2 = 4.0, 2.0                 # a1 b1 = 2, a1 a2 b2 = 1
STEP = 1 / 8                      # quantizer step, in units of the reference
THRESHOLDS = STEP * np.arange(-7, 8)
BOLTZMANN = 1.380649e-23
GAMMA = 1.9                       # excess noise factor of the first OTA


def quantize(value, thresholds=THRESHOLDS):
    """4-bit mid-rise quantizer with levels at odd sixteenths."""
    index = int(np.searchsorted(thresholds, value, side="right"))
    return (2 * index - 15) / 16


class Integrator:
    """Gain and pole of an SC integrator as functions of its output level.

    x[n+1] = pole(x[n]) x[n] + gain(x[n]) a input[n]. The curves come
    from the extracted OTA; with none the integrator is ideal.
    """

    def __init__(self, coefficient, level=None, gain=None, pole=None):
        self.coefficient = coefficient
        if level is None:
            self.curves = None
            return
        level = np.asarray(level, dtype=float)
        gain = np.asarray(gain, dtype=float)
        pole = np.asarray(pole, dtype=float)
        if level.ndim != 1 or level.size < 2 or gain.shape != level.shape or pole.shape != level.shape:
            raise ValueError("an integrator curve needs level, gain and pole of one length, at least 2")
        if not (np.all(np.isfinite(level)) and np.all(np.isfinite(gain)) and np.all(np.isfinite(pole))):
            raise ValueError("an integrator curve must hold finite numbers")
        if np.any(np.diff(level) <= 0):
            raise ValueError("integrator levels must rise")
        self.curves = (level, gain, pole)

    def step(self, state, value):
        if self.curves is None:
            return state + self.coefficient * value
        level, gain, pole = self.curves
        return (np.interp(state, level, pole) * state
                + np.interp(state, level, gain) * self.coefficient * value)


def thermal_sigma(capacitors, temperature):
    """Input-referred noise per sample of the two first-stage
    integrators, in units of the reference (1 V differential).

    Each side samples and transfers once a period, so every capacitor on
    the first integrator's top plates (the DAC, whose MSB group Cs1 takes
    the input) adds 2 kT C of charge on each of two sides. The first OTA's
    own noise, held on Ci1 at the end of phi2, is 2 gamma kT / (beta1
    Ceff) at x1, which a1 refers back to the input.
    """
    energy = BOLTZMANN * (temperature + 273.15)
    sampling = 4 * energy * capacitors["cdac"] / capacitors["cs1"] ** 2
    beta, load = feedback(capacitors)
    amplifier = 2 * GAMMA * energy / (beta * load) / A1 ** 2
    second = np.sqrt(4 * energy / capacitors["cs2"])
    return np.sqrt(sampling + amplifier), second


def feedback(capacitors):
    """Feedback factor of the first OTA in phi2 and its effective load."""
    feedback_capacitor = capacitors["ci1"]
    beta = feedback_capacitor / (feedback_capacitor + capacitors["cdac"] + capacitors["cp1"])
    return beta, capacitors["cl1"] + feedback_capacitor * (1 - beta)


def run(signal, interstage=1, dac=None, integrators=(None, None), thresholds=THRESHOLDS,
        noise=None, seed=0):
    """Runs the 2-2 cascade on signal, in units of the reference.

    Returns a dict of arrays: the digital output y, the DAC level that was
    fed back, the first-stage states x1 and x2, the second-stage states,
    and the quantization errors e1 and e2.
    """
    if interstage not in (1, 4):
        raise ValueError(f"the inter-stage gain must be 1 or 4, got {interstage}")
    if dac is None:
        dac = Dac(interstage=interstage)
    if dac.interstage != interstage:
        raise ValueError("the DAC and the loop have different inter-stage gains")
    first, second = [Integrator(coefficient) if curve is None else curve
                     for coefficient, curve in zip((A1, A2), integrators)]
    signal = np.asarray(signal, dtype=float)
    count = signal.size
    if noise is None:
        noise_first = np.zeros(count)
        noise_second = np.zeros(count)
    else:
        generator = np.random.default_rng(seed)
        noise_first = generator.normal(0.0, noise[0], count)
        noise_second = generator.normal(0.0, noise[1], count)

    names = ("y", "level", "x1", "x2", "z1", "z2", "e1", "e2")
    out = {name: np.empty(count) for name in names}
    x1 = x2 = z1 = z2 = 0.0
    d = float(interstage)
    for n in range(count):
        u = signal[n]

        # Stage 1 quantizer
        w1 = u + B1 * x1 + B2 * x2
        v1 = quantize(w1, thresholds)
        e1 = v1 - w1

        # Stage 2 converts -d e1
        u2 = -d * e1
        w2 = u2 + B1 * z1 + B2 * z2
        v2 = quantize(w2)

        # Adder inside the first loop
        y = v1 + v2 / d
        level = dac.level(y)

        out["y"][n], out["level"][n] = y, level
        out["x1"][n], out["x2"][n], out["z1"][n], out["z2"][n] = x1, x2, z1, z2
        out["e1"][n], out["e2"][n] = e1, v2 - w2

        z1, z2 = z1 + A1 * (u2 - v2), z2 + A2 * z1
        x1, x2 = (first.step(x1, u - level + noise_first[n]),
                  second.step(x2, x1 + noise_second[n]))
    return out
