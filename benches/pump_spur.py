#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss import pump  # noqa: E402
from kedss.corebench import CoreBench  # noqa: E402
from kedss.measure import read_wrdata  # noqa: E402

TARGET = 960e6
VCTRL = 0.95
FIRST_BAND = 8
BAND_STEP = 1.055
LOW, HIGH = pump.CONTROL_RANGE
# each gain is a central difference over 0.1 V, so the curve is read either side of the three points
DELTA = 0.05
WIDE = pump.COMPLIANCE_SWEEP
LEAK_STEP = 0.1
# the core's wire estimate on vctrl; the oscillator's input is not in the load
VCTRL_LOAD = 15e-15
# below the kit's junction leakage at every corner, so the leakage is the pump's and not the simulator's
LEAK_GMIN = 1e-15


def band_search(run):
    """The band nearest TARGET at VCTRL and every band measured on the way, from FIRST_BAND."""
    seen = {}
    wanted = [FIRST_BAND]
    while wanted:
        # band 8 runs at 680 MHz at slow, and a guess on the low side only waits longer
        guesses = [0.85 * expected(seen, band) for band in wanted] if seen else [550e6]
        seen.update(zip(wanted, run.staircase([(band, VCTRL) for band in wanted], guesses,
                                              name=f"vco_bands{len(seen)}")))
        wanted = pump.bands_to_measure(seen, TARGET, BAND_STEP)
    return pump.nearest_band(seen, TARGET), seen


def expected(seen, band):
    known = min(seen, key=lambda code: abs(code - band))
    return seen[known] * BAND_STEP ** (band - known)


def band_curve(run, band, at_vctrl):
    """The band's frequency either side of LOW, VCTRL and HIGH, in one stepped run."""
    volts = [point + side for point in (LOW, VCTRL, HIGH) for side in (-DELTA, DELTA)]
    # low guesses: the gain is at most 0.5 of the frequency a volt, and none is raised above VCTRL
    guesses = [at_vctrl * (1 + 0.5 * min(0.0, point - VCTRL)) for point in volts]
    return volts, run.staircase([(band, point) for point in volts], guesses, name="vco_curve")


def dc_extra(vdd, points):
    """Control lines after the current sweeps: the admittances at the three points, then the leakage."""
    level = f"{vdd:.4f}"
    lines = []
    for index, volts in enumerate(points):
        lines += [f"alter vout dc={volts:.4f}", f"alter vfilter dc={volts:.4f}", "ac lin 1 40meg 40meg",
                  f"wrdata pump_admittance{index}.txt i(vsense)", f"wrdata filter_admittance{index}.txt i(vfilter)"]
    lines += ["alter ven_in dc=0", f"option gmin={LEAK_GMIN:g}"]
    sweep = f"dc vout {LOW:.4f} {HIGH + LEAK_STEP / 2:.4f} {LEAK_STEP:.4f}"
    lines += [sweep, "wrdata pump_leak_idle.txt i(vsense)",
              f"alter vup_in dc={level}", "alter vupb_in dc=0", sweep, "wrdata pump_leak_up.txt i(vsense)",
              "alter vup_in dc=0", f"alter vupb_in dc={level}",
              f"alter vdn_in dc={level}", "alter vdnb_in dc=0", sweep, "wrdata pump_leak_dn.txt i(vsense)"]
    return lines


def filter_lines():
    """The filter on a node of its own, held by a source for its admittance, its preset open as in lock."""
    return [*pump.logic("preset", 0), "vfilter filtered 0 dc 0.85 ac 1",
            "xfilter filtered vpre preset vdd 0 filter"]


def current_figures(folder, points):
    """The DC figures, and the up current at each of points."""
    volts, up, dn, up_doubled, dn_doubled = pump.read_currents(folder)
    figures = {"mismatch_normal_pct": pump.mismatch_pct(volts, up, dn),
               "mismatch_boost_pct": pump.mismatch_pct(volts, up_doubled, dn_doubled)}
    figures["mismatch_pct"] = max(figures["mismatch_normal_pct"], figures["mismatch_boost_pct"])
    for name, current in (("i_up_ua", up), ("i_dn_ua", dn), ("i_up_boost_ua", up_doubled),
                          ("i_dn_boost_ua", dn_doubled)):
        figures[name] = pump.at(volts, current, VCTRL) * 1e6
    figures["compliance_low_v"], figures["compliance_high_v"] = pump.doubled_compliance(volts, up_doubled,
                                                                                         dn_doubled)

    leaks = []
    for state in ("idle", "up", "dn"):
        _, current = read_wrdata(folder / f"pump_leak_{state}.txt", ["out"])
        leaks.append(float(np.max(np.abs(current["out"]))))
    figures["leak_off_na"] = max(leaks) * 1e9
    return figures, [pump.at(volts, up, point) for point in points]


def main():
    run = CoreBench()
    vdd = run.vdd

    band, seen = band_search(run)
    volts, frequencies = band_curve(run, band, seen[band])
    lock, gains = pump.lock_gains(volts, frequencies, seen[band], VCTRL, TARGET)
    points = (LOW, lock, HIGH)
    labels = ("low", "lock", "high")

    run.simulate("pump_dc", pump.current_lines(vdd, *WIDE, elements=filter_lines(), extra=dc_extra(vdd, points)))
    figures, currents = current_figures(run.folder, points)

    run.simulate("pump_charge", pump.charge_lines(points))
    for index, (label, (time, current, up)) in enumerate(zip(labels, pump.read_charges(run.folder, len(points)))):
        impedance = 1 / (pump.read_admittance(run.folder / f"pump_admittance{index}.txt")
                         + pump.read_admittance(run.folder / f"filter_admittance{index}.txt")
                         + 2j * np.pi * pump.REFERENCE * VCTRL_LOAD)
        charge = pump.cycle_charge(time, current)
        edge = pump.rising_edge(time, up, vdd / 2)
        ripple = abs(impedance * pump.locked_fundamental(time, current, edge))
        figures[f"charge_{label}_fc"] = charge * 1e15
        figures[f"offset_{label}_ns"] = charge / currents[index] * 1e9
        figures[f"ripple_{label}_uv"] = ripple * 1e6
        figures[f"spur_{label}_dbc"] = pump.spur_dbc(gains[index], ripple, pump.REFERENCE)

    figures["charge_max_fc"] = pump.largest_magnitude([figures[f"charge_{label}_fc"] for label in labels])
    figures["offset_max_ns"] = abs(pump.largest_magnitude([figures[f"offset_{label}_ns"] for label in labels]))
    figures["ripple_uv"] = figures["ripple_lock_uv"]
    figures["spur_dbc"] = max(figures[f"spur_{label}_dbc"] for label in labels)
    figures.update({"kvco_band": band, "f_vco_mhz": seen[band] / 1e6, "vlock_v": lock,
                    "kvco_low_mhz_per_v": gains[0] / 1e6, "kvco_mhz_per_v": gains[1] / 1e6,
                    "kvco_high_mhz_per_v": gains[2] / 1e6, "cpu_s": run.cpu})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
