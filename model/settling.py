import argparse
import sys

import numpy as np

from model import analysis

# MiM at cap high, the corner of the worst settling point
AREA_CAPACITANCE = 2.23e-15     # F/um^2
WIDTH_OFFSET = 0.245            # um
SIDE = 3.5                      # um, the drawn unit
LIMIT = 20.0                    # ns, settle_x1 and settle_x2
SUPPLY_LIMIT = 1.5              # mA
GM_EXPONENT = 0.96              # gm against current, from the transconductance step

# PARTS OF A SIDE AT SS, RES AND CAP HIGH, -40 C, 1.62 V
# Units scale with the unit capacitor and the rest stays. The x1 figures
# are the sndr bench's capacitors at tt, the input pair's gate taken at
# its ss, -40 C value; the x2 figures are the nets bench's on the same
# extraction with the switch table's and the OTA's devices added. The
# settling times are the settle bench's at that point and the supply the
# supply bench's at ff, 125 C, 1.98 V, the worst point, in the spec run of
# each build.
BUILDS = {
    "ota": {
        "x1": {"feedback": (32, 41.4e-15), "input": (32, 44.0e-15), "parasitic": 911.8e-15,
               "load": (2, 642.9e-15), "gm": 2.528e-3, "settle_ns": 16.928, "supply_ma": 0.8630},
        "x2": {"feedback": (8, 11.0e-15), "input": (8, 10.7e-15), "parasitic": 308.6e-15,
               "load": (2, 336.5e-15), "gm": 1.0806e-3, "settle_ns": 18.853, "supply_ma": 0.4194},
        "supply_ma": 1.3013,
    },
    "integ": {
        "x1": {"feedback": (32, 42.3e-15), "input": (32, 44.0e-15), "parasitic": 802.3e-15,
               "load": (2, 629.8e-15), "gm": 2.528e-3, "settle_ns": 16.217, "supply_ma": 0.8630},
        "x2": {"feedback": (8, 11.0e-15), "input": (8, 10.7e-15), "parasitic": 245.1e-15,
               "load": (2, 291.9e-15), "gm": 1.0806e-3, "settle_ns": 16.739, "supply_ma": 0.4194},
        "supply_ma": 1.3022,
    },
}
STAGES = BUILDS["ota"]
SUPPLY_MA = STAGES["supply_ma"]
NAMES = ("x1", "x2")


def unit(side):
    if not (np.isfinite(side) and side > 0):
        raise ValueError(f"the unit side must be a positive length, got {side}")
    return AREA_CAPACITANCE * (side + WIDTH_OFFSET) ** 2


def feedback(name, side, build=STAGES):
    """Feedback factor, effective load and time constant in phi2 at the
    stage's measured gm."""
    parts = build[name]
    capacitance = unit(side)
    feedback_capacitor = parts["feedback"][0] * capacitance + parts["feedback"][1]
    input_capacitor = parts["input"][0] * capacitance + parts["input"][1]
    beta = feedback_capacitor / (feedback_capacitor + input_capacitor + parts["parasitic"])
    load = parts["load"][0] * capacitance + parts["load"][1] + feedback_capacitor * (1 - beta)
    return beta, load, load / (beta * parts["gm"])


def settle(name, side, current=1.0, build=STAGES):
    """Settling time scaled from the measured one by the time constant,
    with the OTA's current scaled by current. Slewing scales with C/I as
    the linear part does with C/gm, so one factor takes both."""
    if not (np.isfinite(current) and current > 0):
        raise ValueError(f"the current factor must be positive, got {current}")
    parts = build[name]
    ratio = feedback(name, side, build)[2] / feedback(name, SIDE, build)[2]
    return parts["settle_ns"] * ratio / current ** GM_EXPONENT


def needs(side, base=None, build=STAGES):
    """Current factor of each OTA that brings its settling to the limit,
    at least 1, and the supply current that follows from base, the
    build's own worst supply unless given."""
    base = build["supply_ma"] if base is None else base
    factors = {}
    for name in NAMES:
        factors[name] = max(1.0, (settle(name, side, build=build) / LIMIT) ** (1 / GM_EXPONENT))
    supply = base + sum(build[name]["supply_ma"] * (factors[name] - 1) for name in NAMES)
    return factors, supply


def largest(base=None, build=STAGES, low=SIDE, high=50.0):
    """Largest unit side whose supply current stays within the row."""
    if needs(low, base, build)[1] > SUPPLY_LIMIT:
        raise ValueError(f"a {low} um unit already needs more than {SUPPLY_LIMIT} mA")
    for _ in range(60):
        middle = (low + high) / 2
        if needs(middle, base, build)[1] <= SUPPLY_LIMIT:
            low = middle
        else:
            high = middle
    return low


def report(side, base=None, build=STAGES):
    factors, supply = needs(side, base, build)
    lines = [f"unit {side:.3f} um, {unit(side) * 1e15:.2f} fF at cap high, "
             f"{analysis.unit_area(side):.2f} um^2 for the mismatch, supply {supply:.4f} mA"]
    for name in NAMES:
        beta, load, tau = feedback(name, side, build)
        gm = build[name]["gm"] * factors[name] ** GM_EXPONENT
        lines.append(f"{name}: beta {beta:.4f}, load {load * 1e15:.1f} fF, tau {tau * 1e9:.3f} ns, "
                     f"settle {settle(name, side, build=build):.2f} ns at the same current, "
                     f"current x{factors[name]:.4f}, gm {gm * 1e3:.3f} mS, "
                     f"settle {settle(name, side, factors[name], build):.2f} ns")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.settling",
                                     description="hand model of the first stage's settling against the unit")
    parser.add_argument("sides", nargs="*", type=float, help="drawn unit sides in um")
    parser.add_argument("--supply-ma", type=float,
                        help="the stage's worst supply current with the drawn unit, in place of the build's")
    parser.add_argument("--build", choices=sorted(BUILDS), default="ota",
                        help="the build whose capacitors and figures the model takes")
    options = parser.parse_args(arguments)
    build = BUILDS[options.build]
    try:
        if options.supply_ma is not None and not (np.isfinite(options.supply_ma) and options.supply_ma > 0):
            raise ValueError(f"the supply current must be positive, got {options.supply_ma}")
        sides = options.sides or [SIDE, largest(options.supply_ma, build)]
        print("\n".join(report(side, options.supply_ma, build) for side in sides))
    except ValueError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
