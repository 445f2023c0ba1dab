#!/usr/bin/env python3
"""Figures of the divider bench, from the waveforms its deck wrote."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss import divider  # noqa: E402
from kedss.measure import MeasureError, read_wrdata  # noqa: E402

COUNT = ["clk", "out", "p0", "p1", "p2", "p3", "c1", "c2", "c3", "mo0", "mo1", "mo2", "mo3"]
POWER = ["clk", "out", "supply", "current"]
POWER_CODE = 8


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    power_time, power_wave = read_wrdata(folder / "divider_power.txt", POWER)
    supply = float(np.median(power_wave["supply"]))
    time, wave = read_wrdata(folder / "divider_count.txt", COUNT)

    # ratio of every period against the p that was applied
    clock = divider.edges(time, wave["clk"], supply)
    out = divider.after_start(clock, divider.edges(time, wave["out"], supply))
    bits = [wave[f"p{bit}"] for bit in range(4)]
    measured, applied = divider.count_check(clock, out, time, bits, supply)
    count_errors = divider.errors(measured, applied)

    # sampling instants of p and their distance from the out edges and from the next change of p
    period = float(np.median(np.diff(clock)))
    chain = [clock] + [divider.edges(time, wave[f"c{cell}"], supply) for cell in (1, 2, 3)]
    instants = np.sort(np.concatenate([divider.samples(chain[cell], time, wave[f"mo{cell}"], supply)
                                       for cell in range(4)]))
    instants = instants[instants > out[2]]
    cycles = divider.sample_cycles(instants, out, period)
    changes = np.concatenate([divider.edges(time, value, supply, edge) for value in bits for edge in ("rise", "fall")])
    hold_ns = divider.hold(instants, changes) * 1e9
    p_delay = divider.change_delays(out[2:], changes, 10 * period)

    delay = divider.delays(out[2:], chain)
    high = divider.high_times(out[2:], divider.edges(time, wave["out"], supply, "fall"))
    rise = divider.rise_times(time[time > out[2] - period], wave["out"][time > out[2] - period], supply)

    # power at 960 MHz with p = 8, over whole output periods
    time, wave = power_time, power_wave
    clock = divider.edges(time, wave["clk"], supply)
    out = divider.after_start(clock, divider.edges(time, wave["out"], supply))
    power_ratios = divider.ratios(clock, out)[2:]
    if power_ratios.size < 4:
        raise MeasureError(f"{power_ratios.size} output periods in the power run")
    count_errors += int(np.sum(power_ratios != divider.BASE + POWER_CODE))
    power = divider.average_power(time, wave["supply"], wave["current"], out[2], out[-1])

    every = np.concatenate([measured, power_ratios])
    print(f"count_errors = {count_errors}")
    print(f"periods = {every.size}")
    print(f"p_values = {np.unique(applied).size}")
    print(f"ratio_min = {every.min()}")
    print(f"ratio_max = {every.max()}")
    print(f"delay_ns = {np.mean(delay) * 1e9:.4f}")
    print(f"delay_spread_ps = {np.ptp(delay) * 1e12:.3f}")
    print(f"high_ns = {high.min() * 1e9:.3f}")
    print(f"rise_ps = {rise.max() * 1e12:.1f}")
    print(f"sample_min_cycles = {cycles.min():.2f}")
    print(f"sample_max_cycles = {cycles.max():.2f}")
    print(f"hold_ns = {hold_ns:.3f}")
    print(f"p_delay_ns = {np.mean(p_delay) * 1e9:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        sys.exit(f"divider_check: {error}")
