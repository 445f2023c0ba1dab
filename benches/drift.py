#!/usr/bin/env python3
"""A band chosen at one end of the temperature and supply range, held while the die moves to the other end."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss.corebench import SLOWEST_NEAR_TARGET, TARGET, CoreBench, checked, lowest_band_above  # noqa: E402
from kedss.measure import MeasureError  # noqa: E402

LOW, HIGH = 0.5, 1.2
COLD = (-40, 1.89)
HOT = (125, 1.71)
VPRE = 0.967
GRID = [0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3]


def chosen_band(run, temperature, supply):
    """The lowest band above the target at vpre, as the search picks it."""
    def at_vpre(bands):
        return run.frequencies([(band, VPRE) for band in bands], temperature, supply, slowest=SLOWEST_NEAR_TARGET)

    try:
        band, _ = lowest_band_above(at_vpre)
    except MeasureError as error:
        raise MeasureError(f"{error} at {temperature} C and {supply} V") from None
    return band


def control_voltage(run, band, temperature, supply):
    """vctrl at the target in the band, or the end of the grid where the band cannot reach it."""
    def curve(volts):
        return checked(run.frequencies([(band, value) for value in volts], temperature, supply), len(volts))

    # the two ends settle a target out of reach, so the inner points are run only for one inside
    ends = curve([GRID[0], GRID[-1]])
    if not ends[0] < ends[1]:
        raise MeasureError(f"band {band} does not rise with vctrl at {temperature} C: {ends}")
    if TARGET <= ends[0]:
        return GRID[0]
    if TARGET >= ends[1]:
        return GRID[-1]
    frequencies = np.concatenate([ends[:1], curve(GRID[1:-1]), ends[1:]])
    if not np.all(np.diff(frequencies) > 0):
        raise MeasureError(f"band {band} does not rise with vctrl at {temperature} C: {frequencies}")
    return float(np.interp(TARGET, frequencies, GRID))


def margin_mv(volts):
    """Room inside the control range, negative outside it."""
    return min(volts - LOW, HIGH - volts) * 1e3


def worst_margin_mv(voltages):
    if not voltages:
        raise MeasureError("no control voltage to judge")
    return min(margin_mv(volts) for volts in voltages)


def main():
    run = CoreBench()
    voltages = []
    for name, start, end in (("cold_to_hot", COLD, HOT), ("hot_to_cold", HOT, COLD)):
        band = chosen_band(run, *start)
        volts = control_voltage(run, band, *end)
        voltages.append(volts)
        print(f"{name}_band = {band}")
        print(f"{name}_vctrl_v = {volts:.4g}")
    print(f"margin_mv = {worst_margin_mv(voltages):.4g}")
    print(f"drift_cpu_s = {run.cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
