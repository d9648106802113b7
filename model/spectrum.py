import numpy as np

POINTS = 16384
WARMUP = 2048
OSR = 16
SIGNAL_BIN = 103                  # prime, near a fifth of the band
AMPLITUDE = 0.5                   # -6 dBFS of the 1.0 reference
SIDE_BINS = 4                     # main lobe of the window
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


def window(points=POINTS):
    phase = 2 * np.pi * np.arange(points) / points
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def sine(amplitude=AMPLITUDE, signal_bin=SIGNAL_BIN, points=POINTS, warmup=WARMUP):
    n = np.arange(-warmup, points)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / points)


def sndr(output, signal_bin=SIGNAL_BIN, points=POINTS, warmup=WARMUP, osr=OSR):
    """SNDR in dB of the samples after the warm-up, in the band fs / (2 OSR).

    The signal is summed over its bin and SIDE_BINS either side, and the
    bins up to SIDE_BINS from DC are left out of the noise.
    """
    output = np.asarray(output, dtype=float)
    if output.size != points + warmup:
        raise ValueError(f"the FFT bench needs {points + warmup} samples, got {output.size}")
    if not np.all(np.isfinite(output)):
        raise ValueError("the output holds a value that is not finite")
    band = points // (2 * osr)
    if not SIDE_BINS < signal_bin - SIDE_BINS and signal_bin + SIDE_BINS <= band:
        raise ValueError(f"signal bin {signal_bin} is not inside the band of {band} bins")
    power = np.abs(np.fft.rfft(output[warmup:] * window(points))) ** 2
    signal = power[signal_bin - SIDE_BINS:signal_bin + SIDE_BINS + 1].sum()
    noise = power[SIDE_BINS + 1:band + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise ValueError("no signal or no noise in the band")
    return 10 * np.log10(signal / noise)


def closed_form(order=4, step=1 / 8, amplitude=AMPLITUDE, osr=OSR):
    """Ideal SNDR of a noise transfer (1 - z^-1)^order on a uniform
    quantization error of the given step."""
    noise = step ** 2 / 12 * np.pi ** (2 * order) / ((2 * order + 1) * osr ** (2 * order + 1))
    return 10 * np.log10(amplitude ** 2 / 2 / noise)
