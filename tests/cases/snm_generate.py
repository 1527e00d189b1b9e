"""Writes the snm_* cases: half-cell transfer curves as measure.snm reads them from the snm bench."""

from pathlib import Path

HERE = Path(__file__).parent


def falling(start, stop, low=0.0, high=1.0):
    """Inverter output: high up to start, falling linearly to low at stop."""
    return lambda x: low + (high - low) * min(1.0, max(0.0, 1.0 - (x - start) / (stop - start)))


def step(trip_mv):
    return lambda millivolts: 1.0 if millivolts < trip_mv else 0.0


def write_case(name, points, probes, volts=1.0):
    """probes: (true half, complement half) pairs of functions of the sweep point, which is volts per unit."""
    header = ["v-sweep"] + [f"{half}{index}" for index in range(len(probes)) for half in ("t", "c")]
    with open(HERE / f"snm_{name}.txt", "w") as handle:
        handle.write(" ".join(header) + "\n")
        for point in points:
            values = [point * volts] + [curve(point) for pair in probes for curve in pair]
            handle.write(" ".join(f"{value:.7e}" for value in values) + "\n")


def main():
    coarse = [index * 0.005 for index in range(201)]

    # linear halves, 5 mV steps: true falls from 0.2 to 0.7 V, complement from 0.4 to 0.9 V
    skewed = (falling(0.2, 0.7), falling(0.4, 0.9))
    symmetric = (falling(0.25, 0.75), falling(0.25, 0.75))
    write_case("pwl", coarse, [skewed])
    write_case("pwl_swapped", coarse, [skewed[::-1]])
    write_case("pwl_pair", coarse, [symmetric, skewed])
    write_case("pwl_pair_reversed", coarse, [skewed, symmetric])

    # hold curves in sleep: the low level and the sweep start at a 0.3 V source line, and
    # the box of 0.7 V scales the squares of the two cases above by 0.7
    vssc = [0.3 + index * 0.005 for index in range(141)]
    write_case("vssc", vssc, [(falling(0.475, 0.825, 0.3), falling(0.475, 0.825, 0.3)),
                              (falling(0.44, 0.79, 0.3), falling(0.58, 0.93, 0.3))])

    # read with drooped bitlines: the high level stops below the 1 V sweep. Falling at a slope of 2
    # from 0.8 V, the square runs from (0, 0.6) to (0.2, 0.8), and from 0.6 V from (1/15, 7/15) to (0.2, 0.6)
    drooped = (falling(0.2, 0.6, high=0.8), falling(0.2, 0.6, high=0.8))
    deeper = (falling(0.2, 0.5, high=0.6), falling(0.2, 0.5, high=0.6))
    write_case("droop", coarse, [drooped])
    write_case("droop_pair", coarse, [drooped, deeper])
    write_case("droop_pair_reversed", coarse, [deeper, drooped])

    # both halves fall only to 0.5 V, so the curves cross once and no lobe is left
    write_case("monostable", coarse, [(lambda x: 1.0 - 0.5 * x, lambda x: 1.0 - 0.5 * x)])

    # ideal steps on a 1 mV grid, tripped by the sweep in whole millivolts
    fine = list(range(1001))
    write_case("step_symmetric", fine, [(step(500), step(500))], volts=1e-3)
    write_case("step_unequal", fine, [(step(300), step(500))], volts=1e-3)


if __name__ == "__main__":
    main()
