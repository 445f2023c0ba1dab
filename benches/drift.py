#!/usr/bin/env python3
"""A band chosen at one end of the temperature and supply range, held while the die moves to the other end."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss.corebench import TARGET, CoreBench  # noqa: E402
from kedss.measure import MeasureError  # noqa: E402

LOW, HIGH = 0.5, 1.2
COLD = (-40, 1.89)
HOT = (125, 1.71)
VPRE = 0.967


def chosen_band(run, temperature, supply):
    """The lowest band above the target at vpre, as the search picks it."""
    frequencies = run.frequencies([(band, VPRE) for band in range(16)], temperature, supply)
    above = [band for band, frequency in enumerate(frequencies) if frequency > TARGET]
    if not above:
        raise MeasureError(f"no band reaches the target at {temperature} C and {supply} V")
    return above[0]


def control_voltage(run, band, temperature, supply):
    """vctrl at the target in the band, or a value outside the control range where the band cannot reach it."""
    grid = [0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3]
    curve = run.frequencies([(band, volts) for volts in grid], temperature, supply)
    if not all(np.diff(curve) > 0):
        raise MeasureError(f"band {band} does not rise with vctrl at {temperature} C: {curve}")
    if TARGET < curve[0]:
        return grid[0]
    if TARGET > curve[-1]:
        return grid[-1]
    return float(np.interp(TARGET, curve, grid))


def margin_mv(volts):
    """Room inside the control range, negative outside it."""
    return min(volts - LOW, HIGH - volts) * 1e3


def main():
    run = CoreBench()
    results = {}
    for name, start, end in (("cold_to_hot", COLD, HOT), ("hot_to_cold", HOT, COLD)):
        band = chosen_band(run, *start)
        volts = control_voltage(run, band, *end)
        results[name] = (band, volts)
        print(f"{name}_band = {band}")
        print(f"{name}_vctrl_v = {volts:.4g}")
    print(f"margin_mv = {min(margin_mv(volts) for _, volts in results.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
