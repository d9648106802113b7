import argparse
import math
import pathlib
import re
import sys

import numpy as np

from model.dac import WEIGHTS

FIGURES = ("sndr_db", "sndr_corrected_db", "msb_error",
           "weight_0", "weight_1", "weight_2", "weight_3", "weight_4")
POINT_FIGURES = ("sndr_db", "sndr_corrected_db", "msb_error")
LINE = re.compile(r"^(\w+) = (\S+)$")
WORST = 5
POINTS = [f"{process}_temp_{temperature}_vdd_{vdd}" for process in ("tt", "ss", "ff")
          for temperature in (-40, 125) for vdd in ("1.62", "1.98")]


class SampleError(ValueError):
    pass


def parse(text, name, wanted=FIGURES):
    """Figures of one run of the sndr bench, from its command.log."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = LINE.match(line)
        if not match:
            raise SampleError(f"{name}: cannot read the line '{line}'")
        key, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SampleError(f"{name}: {key} = {value} is not a number") from None
        if not math.isfinite(number):
            raise SampleError(f"{name}: {key} = {value} is not finite")
        if key in found:
            raise SampleError(f"{name}: {key} is printed twice")
        found[key] = number
    missing = [key for key in wanted if key not in found]
    if missing:
        raise SampleError(f"{name}: no {', '.join(missing)}")
    return found


def read(folder, count):
    """Figures of samples 1 to count of a run's sndr folder."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise SampleError(f"{folder} is not a folder")
    samples = {}
    for sample in range(1, count + 1):
        log = folder / f"tt_sample_{sample}" / "command.log"
        try:
            text = log.read_text(encoding="utf-8")
        except OSError:
            raise SampleError(f"sample {sample}: cannot read {log}") from None
        samples[sample] = parse(text, f"sample {sample}")
    extra = sorted(int(path.name.rsplit("_", 1)[1]) for path in folder.glob("tt_sample_*")
                   if re.fullmatch(r"tt_sample_\d+", path.name)
                   and int(path.name.rsplit("_", 1)[1]) > count)
    if extra:
        raise SampleError(f"the folder holds sample {extra[0]}, beyond the {count} expected")
    return samples


def read_points(folder):
    """Figures of the twelve points of the sndr row."""
    folder = pathlib.Path(folder)
    points = {}
    for point in POINTS:
        log = folder / point / "command.log"
        try:
            text = log.read_text(encoding="utf-8")
        except OSError:
            raise SampleError(f"point {point}: cannot read {log}") from None
        points[point] = parse(text, f"point {point}", POINT_FIGURES)
    return points


def table_points(points):
    lines = ["| point | msb_error | sndr_db | sndr_corrected_db |", "|---|---|---|---|"]
    for point, figures in points.items():
        process, _, temperature, _, vdd = point.split("_")
        lines.append(f"| {process}, {temperature} C, {vdd} V | {figures['msb_error']:.3e} | "
                     f"{figures['sndr_db']:.2f} dB | {figures['sndr_corrected_db']:.2f} dB |")
    return "\n".join(lines)


def errors(figures):
    """Each bit's weight against its binary value, a fraction."""
    return [figures[f"weight_{bit}"] / nominal - 1 for bit, nominal in enumerate(WEIGHTS)]


def distribution(values):
    values = np.asarray(values, dtype=float)
    return float(values.min()), float(np.median(values)), float(values.max())


def worst(samples, count=WORST):
    """The samples of lowest sndr_db, lowest first; a tie goes to the lower sample."""
    return sorted(samples, key=lambda sample: (samples[sample]["sndr_db"], sample))[:count]


def table(samples):
    lines = ["| figure | worst | median | best |", "|---|---|---|---|"]
    for name in ("sndr_db", "sndr_corrected_db"):
        low, middle, high = distribution([figures[name] for figures in samples.values()])
        lines.append(f"| {name} | {low:.2f} dB | {middle:.2f} dB | {high:.2f} dB |")

    lines += ["", "| sample | sndr_db | sndr_corrected_db | msb_error | MSB weight error | "
              "next bit weight error |", "|---|---|---|---|---|---|"]
    for sample in worst(samples):
        figures = samples[sample]
        bits = errors(figures)
        lines.append(f"| {sample} | {figures['sndr_db']:.2f} dB | {figures['sndr_corrected_db']:.2f} dB | "
                     f"{figures['msb_error']:.3e} | {bits[4]:+.3e} | {bits[3]:+.3e} |")

    lines += ["", table_spread(samples)]

    lines += ["", "| sample | sndr_db | sndr_corrected_db |", "|---|---|---|"]
    for sample, figures in sorted(samples.items()):
        lines.append(f"| {sample} | {figures['sndr_db']:.2f} dB | {figures['sndr_corrected_db']:.2f} dB |")
    return "\n".join(lines)


def table_spread(samples):
    """Mean and standard deviation over the samples of each bit's weight error."""
    lines = ["| bit, units | mean error | standard deviation |", "|---|---|---|"]
    spread = np.array([errors(figures) for figures in samples.values()])
    for bit, nominal in enumerate(WEIGHTS):
        column = spread[:, bit]
        deviation = f"{np.std(column, ddof=1):.3e}" if column.size > 1 else "-"
        lines.append(f"| B{bit}, {int(nominal)} | {column.mean():+.3e} | {deviation} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.samples",
                                     description="distribution of the sndr bench's Monte Carlo samples")
    parser.add_argument("folder", help="the run's spec/sndr folder")
    parser.add_argument("--count", type=int, default=40, help="samples the run must hold")
    parser.add_argument("--points", action="store_true", help="also list the twelve points of the sndr row")
    options = parser.parse_args(arguments)
    if options.count < 1:
        print("samples: the count must be at least 1", file=sys.stderr)
        return 1
    try:
        samples = read(options.folder, options.count)
        points = read_points(options.folder) if options.points else None
    except SampleError as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1
    print(table(samples))
    if points:
        print()
        print(table_points(points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
