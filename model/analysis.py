import argparse
import sys

import numpy as np

from model import loop, sndr, spectrum
from model.dac import FIXED, FRACTIONAL, WEIGHTS, Dac

# Proposed I, d = 4, from Table I of the paper: overload level in dBFS and
# the output swing of the four amplifiers
TABLE_I = {"overload_dbfs": 0.50, "swing": (0.15, 0.10, 0.15, 0.10)}
MISMATCH = 0.0047        # MiM sigma of dC/C times sqrt(area in um^2)
UNIT_AREA = 16.0         # um^2, 4 x 4 um unit
WIDTH_OFFSET = 0.15      # um, the kit's sw_cap_mim_dw at nominal, added to each side


def summary(values):
    """Worst, median and best of a list of SNDR figures."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("a summary needs finite figures")
    return {"worst": float(values.min()), "median": float(np.median(values)),
            "best": float(values.max())}


def level_dbfs(amplitude):
    return 20 * np.log10(amplitude)


def sweep(interstage, levels):
    """SNDR and the peak of each amplifier's output at each input level."""
    rows = []
    for level in levels:
        out = loop.run(spectrum.sine(amplitude=10 ** (level / 20)), interstage)
        try:
            sndr = spectrum.sndr(out["y"])
        except ValueError:
            sndr = float("nan")
        settled = slice(spectrum.WARMUP, None)
        swing = tuple(float(np.abs(out[name][settled]).max()) for name in ("x1", "x2", "z1", "z2"))
        rows.append((level, sndr, swing))
    return rows


def overload(rows, reference=-6.0, drop=6.0):
    """Highest input level at which the SNDR stays within drop dB of the
    line of slope 1 through the SNDR at the reference level, with every
    level below it inside too."""
    line = {level: sndr for level, sndr, _ in rows}
    if reference not in line:
        raise ValueError(f"the sweep has no point at {reference} dBFS")
    base = line[reference] - reference
    highest = None
    for level, sndr, _ in sorted(rows):
        if level < reference:
            continue
        if not np.isfinite(sndr) or sndr < base + level - drop:
            break
        highest = level
    return highest


def table_i(levels=None):
    if levels is None:
        levels = np.round(np.arange(-6.0, 3.01, 0.25), 2)
    lines = ["| d | overload (dBFS) | x1 | x2 | z1 | z2 | at |",
             "|---|---|---|---|---|---|---|"]
    paper = TABLE_I["swing"]
    lines.append(f"| 4, paper | {TABLE_I['overload_dbfs']:.2f} | "
                 + " | ".join(f"{value:.2f}" for value in paper) + " | |")
    for interstage in (4, 1):
        rows = sweep(interstage, levels)
        highest = overload(rows)
        for level, _, swing in rows:
            if level in (-6.0, 0.0):
                lines.append(f"| {interstage} | {highest:.2f} | "
                             + " | ".join(f"{value:.3f}" for value in swing)
                             + f" | {level:.0f} dBFS |")
    return "\n".join(lines)


def sensitivity(errors=(1e-4, 2e-4, 1e-3)):
    """SNDR at d = 1 with one bit weight off by each relative error."""
    lines = ["| bit | " + " | ".join(f"{error:g}" for error in errors) + " |",
             "|---|" + "---|" * len(errors)]
    signal = spectrum.sine()
    for bit, nominal in enumerate(WEIGHTS):
        figures = []
        for error in errors:
            weights = list(WEIGHTS)
            weights[bit] = nominal * (1 + error)
            out = loop.run(signal, 1, Dac(weights))
            figures.append(spectrum.sndr(out["y"]))
        lines.append(f"| {int(nominal)} units | " + " | ".join(f"{value:.1f}" for value in figures) + " |")
    return "\n".join(lines)


def signal_bins(bins=(31, 53, 67, 79, 89, 97, 101, 103, 107, 109, 113, 127, 131, 151, 163, 173,
                       181, 191)):
    """SNDR of the ideal d = 1 loop with the sine in each prime bin."""
    return [(bin_, spectrum.sndr(loop.run(spectrum.sine(signal_bin=bin_), 1)["y"], signal_bin=bin_))
            for bin_ in bins]


def mismatched_weights(generator, unit_area=UNIT_AREA):
    """Bit, fractional and fixed weights of a differential DAC whose units
    each carry the kit's MiM mismatch. A weight is the mean of its two
    sides, because both sides switch together."""
    sigma = MISMATCH / np.sqrt(unit_area)
    sides = []
    for _ in range(2):
        bits = [float(np.sum(1 + sigma * generator.standard_normal(int(nominal))))
                for nominal in WEIGHTS]
        fractional = [nominal * (1 + sigma / np.sqrt(nominal) * generator.standard_normal())
                      for nominal in FRACTIONAL]
        fixed = FIXED * (1 + sigma * generator.standard_normal())
        sides.append((bits, fractional, fixed))
    bits = [(a + b) / 2 for a, b in zip(sides[0][0], sides[1][0])]
    fractional = [(a + b) / 2 for a, b in zip(sides[0][1], sides[1][1])]
    fixed = (sides[0][2] + sides[1][2]) / 2
    return bits, fractional, fixed


def unit_area(side):
    """Area of a square MiM unit as the kit's mismatch takes it, in um^2."""
    return (side + WIDTH_OFFSET) ** 2


def monte_carlo(runs=40, unit_area=UNIT_AREA, systematic=None):
    """SNDR of the nominal code and through the DAC levels in each run.
    systematic, when given, holds five measured bit weights in LSB whose
    errors every run carries on top of its draw."""
    signal = spectrum.sine()
    scale = np.ones(len(WEIGHTS)) if systematic is None else np.asarray(systematic) / np.asarray(WEIGHTS)
    figures = []
    for seed in range(runs):
        bits, fractional, fixed = mismatched_weights(np.random.default_rng(seed), unit_area)
        out = loop.run(signal, 1, Dac(np.asarray(bits) * scale, fractional, fixed))
        figures.append((seed, spectrum.sndr(out["y"]), spectrum.sndr(out["level"])))
    return figures


def weight_spread(unit_area=UNIT_AREA, share=1.0):
    """Standard deviation of each bit's weight error once the five bits are
    scaled to hold 31 LSB, as the DAC step bench scales them. Each unit
    carries the kit's mismatch on the MiM part (share) of its charge, and
    a weight is the mean of its two sides."""
    sigma = share * MISMATCH / np.sqrt(unit_area) / np.sqrt(2)
    total = sum(WEIGHTS)
    return [float(sigma * np.sqrt((1 - units / total) ** 2 / units + (total - units) / total ** 2))
            for units in WEIGHTS]


def perturbed(values, scale, runs=8):
    """sndr_db of a measurement with every bit weight moved by a relative
    draw of sigma scale, one run a seed."""
    signal = spectrum.sine()
    figures = []
    for seed in range(runs):
        generator = np.random.default_rng(seed)
        weights = [weight * (1 + scale * generator.standard_normal()) for weight in values["weights"]]
        dac = Dac(weights, values["fractional"], values["fixed"])
        figures.append(spectrum.sndr(loop.run(signal, 1, dac, values["integrators"])["y"]))
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.analysis")
    parser.add_argument("study", choices=("table1", "sensitivity", "montecarlo", "bins", "spread",
                                                  "perturb"))
    parser.add_argument("--runs", type=int, default=40)
    parser.add_argument("--unit-area", type=float, default=UNIT_AREA,
                        help="area of a unit in um^2, each side drawn plus 0.15 um")
    parser.add_argument("--unit-side", type=float,
                        help="drawn side of a square unit in um, in place of --unit-area")
    parser.add_argument("--share", type=float, default=1.0,
                        help="the MiM's share of a unit's charge, for spread")
    parser.add_argument("--systematic", help="the sndr bench's sndr.json of a nominal run, whose "
                        "weight errors every run carries")
    parser.add_argument("--measured", help="the sndr bench's sndr.json, for perturb")
    parser.add_argument("--scale", type=float, default=1e-7, help="relative sigma of perturb's draws")
    options = parser.parse_args(arguments)
    area = unit_area(options.unit_side) if options.unit_side is not None else options.unit_area
    if not (np.isfinite(area) and area > 0) or not 0 < options.share <= 1 or options.runs < 1:
        print("analysis: the unit area, the share and the runs must be positive, the share at most 1",
              file=sys.stderr)
        return 1
    if options.study == "perturb":
        if not options.measured or not (np.isfinite(options.scale) and options.scale >= 0):
            print("analysis: perturb needs --measured FILE and a scale of 0 or more", file=sys.stderr)
            return 1
        try:
            values = sndr.read(options.measured)
        except sndr.InputError as error:
            print(f"analysis: {error}", file=sys.stderr)
            return 1
        figures = perturbed(values, options.scale, options.runs)
        print(f"unperturbed: sndr {sndr.figures(values)['sndr_db']:.2f} dB")
        for seed, figure in enumerate(figures):
            print(f"seed {seed}: sndr {figure:.2f} dB")
        print(f"scale {options.scale:g}: lowest {min(figures):.2f} dB, mean {np.mean(figures):.2f} dB, "
              f"highest {max(figures):.2f} dB")
        return 0
    systematic = None
    if options.systematic:
        try:
            systematic = sndr.read(options.systematic)["weights"]
        except sndr.InputError as error:
            print(f"analysis: {error}", file=sys.stderr)
            return 1
    if options.study == "table1":
        print(table_i())
    elif options.study == "sensitivity":
        print(sensitivity())
    elif options.study == "spread":
        print(f"unit area {area:.4g} um^2, MiM share {options.share:.4g}")
        for bit, deviation in enumerate(weight_spread(area, options.share)):
            print(f"B{bit}: {deviation:.3e}")
    elif options.study == "bins":
        for bin_, figure in signal_bins():
            print(f"bin {bin_}: sndr {figure:.2f} dB")
    else:
        figures = monte_carlo(options.runs, area, systematic)
        print(f"unit area {area:.4g} um^2")
        for seed, plain, corrected in figures:
            print(f"seed {seed:2d}: sndr {plain:.1f} dB, corrected {corrected:.1f} dB")
        for name, values in (("sndr", [row[1] for row in figures]),
                             ("corrected", [row[2] for row in figures])):
            result = summary(values)
            print(f"{name}: worst {result['worst']:.1f} dB, median {result['median']:.1f} dB, "
                  f"best {result['best']:.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
