import argparse

from model import loop, spectrum
from model.dac import Dac


def first_samples(count, interstage=1):
    """Input and DAC code of the first count samples of the -6 dBFS run,
    from the loop's reset state."""
    if count < 1:
        raise ValueError(f"the count must be at least 1, got {count}")
    signal = spectrum.sine()[:count]
    dac = Dac(interstage=interstage)
    output = loop.run(signal, interstage, dac)
    return [(float(value), dac.code(y)) for value, y in zip(signal, output["y"])]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.codes",
                                     description="inputs and DAC codes of the -6 dBFS run from reset")
    parser.add_argument("count", type=int, help="number of samples")
    options = parser.parse_args(arguments)
    try:
        samples = first_samples(options.count)
    except ValueError as error:
        parser.error(str(error))
    for value, code in samples:
        print(f"{value:.6f} {code}")


if __name__ == "__main__":
    main()
