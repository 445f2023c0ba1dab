#!/usr/bin/env python3
"""A band chosen at one end of the temperature and supply range, held while the die moves to the other end."""
import sys
from itertools import product
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss.corebench import SLOWEST_NEAR_TARGET, TARGET, CoreBench, checked, lowest_band_above  # noqa: E402
from kedss.measure import MeasureError  # noqa: E402

LOW, HIGH = 0.5, 1.2
TEMPERATURES = (-40, 125)
SUPPLIES = (1.71, 1.89)
COLD = (-40, 1.89)
HOT = (125, 1.71)
VPRE = 0.967
# the ends of the curve, and the guesses that find vctrl between them: 0.02% of frequency is about 1 mV
GRID = [0.4, 1.3]
GUESSES = 6
TOLERANCE = 2e-4

# the lock point at its highest and lowest on the chosen band: the frequency at vpre that the converter fires
# above, and the frequency held. 23.49 is searched at ratio 23 with the converter 1% early, and 23.5 with
# 0.5% down-spread at ratio 24 with the converter 1% late
REFERENCE = 40e6
TVC_ERROR = 0.01
SPREAD = 0.005
LOCK_POINTS = {
    "highest": (23 * REFERENCE * (1 - TVC_ERROR), 23.49 * REFERENCE),
    "lowest": (24 * REFERENCE * (1 + TVC_ERROR), 23.5 * (1 - SPREAD) * REFERENCE),
}


class Measured:
    """The ring's frequencies, each (band, vctrl, temperature, supply) run once and kept for the other cases."""

    def __init__(self, run):
        self.run = run
        self.known = {}

    def frequencies(self, points, temperature, supply, slowest=None):
        keys = [(band, volts, temperature, supply) for band, volts in points]
        missing = list(dict.fromkeys(key for key in keys if key not in self.known))
        if missing:
            found = self.run.frequencies([key[:2] for key in missing], temperature, supply, slowest=slowest)
            self.known.update(zip(missing, checked(found, len(missing))))
        return [self.known[key] for key in keys]

    def curve(self, band, temperature, supply):
        """Every point of one band at one temperature and supply measured so far, by vctrl."""
        return sorted((key[1], frequency) for key, frequency in self.known.items()
                      if key[0] == band and key[2:] == (temperature, supply))


def chosen_band(run, temperature, supply, threshold=TARGET):
    """The lowest band above threshold at vpre, as the search picks it."""
    def at_vpre(bands):
        return run.frequencies([(band, VPRE) for band in bands], temperature, supply, slowest=SLOWEST_NEAR_TARGET)

    try:
        band, _ = lowest_band_above(at_vpre, threshold)
    except MeasureError as error:
        raise MeasureError(f"{error} at {temperature} C and {supply} V") from None
    return band


def bracket(points, target):
    """The measured points nearest the target below and above it, by vctrl."""
    below = max((point for point in points if point[1] < target), default=None)
    above = min((point for point in points if point[1] > target), default=None)
    if below is None or above is None:
        raise MeasureError(f"{target / 1e6:.1f} MHz is not bracketed by {points}")
    return below, above


def on_line(below, above, target, weights=(1.0, 1.0)):
    """vctrl where the straight line between two points, their frequency errors weighted, meets the target."""
    low, high = (below[1] - target) * weights[0], (above[1] - target) * weights[1]
    return below[0] - low * (above[0] - below[0]) / (high - low)


def control_voltage(run, band, temperature, supply, target=TARGET):
    """vctrl at the target in the band, or the end of the grid where the band cannot reach it.

    The guesses are regula falsi with the Illinois weighting: an end of the bracket kept twice in a row has its
    error halved, so a curve that lies flat at one end (the V-to-I off below its threshold) cannot stall them.
    run is a Measured, so the points of the same curve that earlier targets ran serve this one too."""
    ends = run.frequencies([(band, GRID[0]), (band, GRID[-1])], temperature, supply)
    if not ends[0] < ends[1]:
        raise MeasureError(f"band {band} does not rise with vctrl at {temperature} C: {ends}")
    if target <= ends[0]:
        return GRID[0]
    if target >= ends[1]:
        return GRID[-1]

    below, above = bracket(run.curve(band, temperature, supply), target)
    weights, kept = [1.0, 1.0], None
    for _ in range(GUESSES):
        nearest = min((below, above), key=lambda point: abs(point[1] - target))
        if abs(nearest[1] / target - 1) < TOLERANCE:
            return nearest[0]
        volts = round(on_line(below, above, target, weights), 5)
        # a guess within a millivolt of a point is as close as the frequency's own resolution allows
        if min(abs(volts - below[0]), abs(above[0] - volts)) < 1e-3:
            break

        # each guess runs faster than the bracket's lower point, so its run stops at that point's rises with
        # 10% to spare (the ring runs slow for its first cycles), not at the grid end's
        hertz = run.frequencies([(band, volts)], temperature, supply, slowest=0.9 * below[1])[0]
        if not below[1] - TOLERANCE * target < hertz < above[1] + TOLERANCE * target:
            raise MeasureError(f"band {band} falls with vctrl at {temperature} C: {run.curve(band, temperature, supply)}")
        side = 0 if hertz < target else 1
        if side == 0:
            below = (volts, hertz)
        else:
            above = (volts, hertz)
        weights = [1.0, 1.0] if side != kept else [w / 2 if index != side else w for index, w in enumerate(weights)]
        kept = side
    return on_line(below, above, target)


def margin_mv(volts):
    """Room inside the control range, negative outside it."""
    return min(volts - LOW, HIGH - volts) * 1e3


def worst_margin_mv(voltages):
    if not voltages:
        raise MeasureError("no control voltage to judge")
    return min(margin_mv(volts) for volts in voltages)


def held_cases(run):
    """Every start at an end of temperature and supply, held at the other end of temperature with the supply at
    either end, at the highest and the lowest lock point: (point, start, hold, band, vctrl)."""
    cases = []
    for start in product(TEMPERATURES, SUPPLIES):
        for point, (threshold, target) in LOCK_POINTS.items():
            band = chosen_band(run, *start, threshold=threshold)
            for hold in product([t for t in TEMPERATURES if t != start[0]], SUPPLIES):
                cases.append((point, start, hold, band, control_voltage(run, band, *hold, target=target)))
    return cases


def worst_case(cases):
    if not cases:
        raise MeasureError("no held case to judge")
    return min(cases, key=lambda case: margin_mv(case[-1]))


def main():
    bench = CoreBench()
    run = Measured(bench)
    voltages = []
    for name, start, end in (("cold_to_hot", COLD, HOT), ("hot_to_cold", HOT, COLD)):
        band = chosen_band(run, *start)
        volts = control_voltage(run, band, *end)
        voltages.append(volts)
        print(f"{name}_band = {band}")
        print(f"{name}_vctrl_v = {volts:.4g}")
    print(f"margin_mv = {worst_margin_mv(voltages):.4g}")

    cases = held_cases(run)
    for point, start, hold, band, volts in cases:
        print(f"* {point} lock point, band {band} chosen at {start[0]} C and {start[1]} V, "
              f"held at {hold[0]} C and {hold[1]} V: vctrl {volts:.3f} V")
    point, start, hold, band, volts = worst_case(cases)
    print(f"* worst: {point} lock point, band {band} chosen at {start[0]} C and {start[1]} V, held at {hold[0]} C and {hold[1]} V")
    print(f"worst_band = {band}")
    print(f"worst_vctrl_v = {volts:.4g}")
    print(f"worst_margin_mv = {margin_mv(volts):.4g}")
    print(f"drift_points = {len(run.known)}")
    print(f"drift_cpu_s = {bench.cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
