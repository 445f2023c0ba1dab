#!/usr/bin/env python3
"""The sampled loop model at one corner, on block parameters measured at that corner in this run."""
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss import model  # noqa: E402
from kedss.corebench import CoreBench  # noqa: E402
from kedss.measure import MeasureError  # noqa: E402

# the control range and where the measured shape of one band fills in between the ends of every other
LOW, HIGH = 0.5, 1.2
SHAPE = (0.65, 0.8, 1.1)
# searches run at round(N.frac) from 18 to 24, the tvc's decision point moved by up to 1% either way, and
# band recovery steps twice at most
SEARCH_RATIOS = range(18, 25)
TVC_OFFSET = 0.01
RECOVERY = 2
SPREAD_TARGETS = (18.0, 21.375, 24.0)
NOISE_CORNERS = ("slow",)


def chosen_band(at_vpre, search_ratio, trip):
    """The band a search stops on: the lowest whose divided clock at vpre reads faster than the reference."""
    for band, frequency in enumerate(at_vpre):
        if (search_ratio * model.REFERENCE_HZ / frequency - 1) < trip:
            return band
    return None


def reachable(at_vpre, trip):
    """Every band that a search to a target from 18.0 to 24.0 or a band recovery after it can use."""
    chosen = [chosen_band(at_vpre, ratio, trip + offset) for ratio in SEARCH_RATIOS
              for offset in (TVC_OFFSET, -TVC_OFFSET)]
    found = [band for band in chosen if band is not None]
    if not found:
        raise MeasureError("no band reaches any target at vpre")
    return list(range(max(min(found) - RECOVERY, 0), min(max(found) + RECOVERY, 15) + 1))


def shaped(ends, shape):
    """A band's curve from its frequencies at LOW, vpre and HIGH, and the shape of a fully measured band."""
    (low, vpre, high), (shape_volts, shape_hertz) = ends, shape
    volts = [LOW, *[v for v in shape_volts if LOW < v < vpre[0]], vpre[0],
             *[v for v in shape_volts if vpre[0] < v < HIGH], HIGH]
    reference = dict(zip(shape_volts, shape_hertz))
    hertz = []
    for v in volts:
        if v == LOW:
            hertz.append(low)
        elif v == HIGH:
            hertz.append(high)
        elif v == vpre[0]:
            hertz.append(vpre[1])
        else:
            # the same share of the way between the measured points as the shape band
            lower, upper = (LOW, vpre[0]) if v < vpre[0] else (vpre[0], HIGH)
            share = (reference[v] - reference[lower]) / (reference[upper] - reference[lower])
            start, end = (low, vpre[1]) if v < vpre[0] else (vpre[1], high)
            hertz.append(start + share * (end - start))
    return tuple(volts), tuple(hertz)


def band_curves(run, vpre, trip):
    """Every band at vpre, and the curve from LOW to HIGH of every band that a target can reach."""
    at_vpre = run.bands_at(vpre)
    bands = reachable(at_vpre, trip)
    middle = bands[len(bands) // 2]

    # vctrl moves three times: up to HIGH, down to LOW, then the shape band's inner points
    points = [(band, HIGH) for band in reversed(bands)] + [(band, LOW) for band in bands]
    points += [(middle, volts) for volts in SHAPE]
    slope = 0.45
    guesses = [0.85 * at_vpre[band] * (1 + slope * (volts - vpre)) for band, volts in points]
    measured = dict(zip(points, run.staircase(points, guesses, name="vco_curves")))
    shape_volts = (LOW, *SHAPE[:2], vpre, SHAPE[2], HIGH)
    shape = (shape_volts, tuple(measured[(middle, v)] if v != vpre else at_vpre[middle] for v in shape_volts))
    curves = {}
    for band in range(16):
        if band in bands:
            ends = (measured[(band, LOW)], (vpre, at_vpre[band]), measured[(band, HIGH)])
            curves[band] = shaped(ends, (shape[0], shape[1]))
        else:
            # a band that only the search passes through needs its frequency near vpre alone
            curves[band] = ((vpre - 0.05, vpre + 0.05), (at_vpre[band] * 0.98, at_vpre[band] * 1.02))
    return curves, bands, middle, shape


def bias_and_preset(run, vpre):
    """The bias's settling time, and the preset's time constant taken from its slower end of the range."""
    from kedss import preset

    run.simulate("preset", preset.deck_lines(c1=run.c1_node()))
    found = preset.read(run.folder / "preset.txt")
    tau = max(found["preset_low_s"] / math.log((vpre - LOW) / preset.TOLERANCE),
              found["preset_high_s"] / math.log((HIGH - vpre) / preset.TOLERANCE))
    return found["bias_settle_s"], tau


def measure(run):
    """Every parameter the model takes, measured on this corner's transistors, with the CPU seconds of each
    measurement."""
    from kedss import pump, tvc

    spent = {}

    def timed(name, measurement, *arguments, **options):
        before = run.cpu
        value = measurement(*arguments, **options)
        spent[f"{name}_cpu_s"] = run.cpu - before
        return value

    vpre = timed("vpre", run.vpre)
    trip = timed("tvc", tvc.trip_point, run)
    curves, bands, middle, _ = timed("vco", band_curves, run, vpre, trip)
    currents = timed("pump", pump.model_currents, run, sweep=pump.COMPLIANCE_SWEEP)
    compliance = pump.read_compliance(run.folder)
    resistance, c1, c2 = timed("filter", run.filter_elements)
    late, early = timed("window", run.windows)
    bias_time, preset_tau = timed("preset", bias_and_preset, run, vpre)
    reset_pulse = timed("reset", run.reset_pulse)
    parameters = model.Parameters(
        bands=curves, resistance=resistance, c1=c1, c2=c2, window_late=late, window_early=early,
        reset_pulse=reset_pulse, tvc_trip=trip, vpre=vpre, bias_time=bias_time, preset_tau=preset_tau,
        corner=run.corner, source=os.environ.get("KEDSS_SOURCE", "model bench"), **currents)
    return parameters, bands, middle, spent, compliance


def main():
    run = CoreBench()
    parameters, bands, middle, spent, compliance = measure(run)
    (run.folder / "parameters.json").write_text(json.dumps(parameters.to_dict(), indent=1) + "\n")
    measured_cpu = run.cpu
    for name, value in (("vpre_v", parameters.vpre), ("tvc_trip_pct", parameters.tvc_trip * 100),
                        ("window_late_ns", parameters.window_late * 1e9),
                        ("window_early_ns", parameters.window_early * 1e9),
                        ("reset_pulse_ns", parameters.reset_pulse * 1e9),
                        ("pump_up_ua", parameters.up * 1e6), ("pump_down_ua", parameters.down * 1e6),
                        ("pump_up_boost_ua", parameters.up_boost * 1e6),
                        ("pump_down_boost_ua", parameters.down_boost * 1e6),
                        ("filter_r_kohm", parameters.resistance / 1e3), ("filter_c1_pf", parameters.c1 * 1e12),
                        ("filter_c2_pf", parameters.c2 * 1e12), ("bias_us", parameters.bias_time * 1e6),
                        ("preset_tau_ns", parameters.preset_tau * 1e9),
                        ("compliance_low_v", compliance[0]), ("compliance_high_v", compliance[1]),
                        ("bands_lowest", bands[0]),
                        ("bands_highest", bands[-1]), *spent.items()):
        print(f"{name} = {value:.6g}", flush=True)

    started = time.process_time()
    constants = model.logic_constants(ROOT / "rtl/kedss_pkg.sv")
    outcomes = model.sweep(parameters, constants)
    figures, cases = model.summary(parameters, constants, outcomes, [model.word(n) for n in SPREAD_TARGETS])

    # the lock flag, the lock time and the margins with every band's Kvco at 0.7 and 1.3 of its own
    spread_figures, spread_cases, spread_outcomes = model.kvco_spread(parameters, constants)
    figures.update(spread_figures)
    cases.update(spread_cases)
    figures["flag_before_settling_nominal"] = figures["flag_before_settling"]
    figures["flag_before_settling"] += sum(spread_figures[f"flag_before_settling_{model.scale_label(factor)}"]
                                           for factor in model.KVCO_SCALES)
    figures["lock_cycles"] = constants["LOCK_CYCLES"]
    figures["pm_spread_deg"] = min(value for name, value in spread_figures.items() if name.startswith("pm_"))
    room, low, high = model.boosted_room(outcomes, compliance)
    figures.update(boosted_vctrl_low_v=low, boosted_vctrl_high_v=high, boosted_room_mv=room * 1e3)
    figures["boosted_room_mv_kvco_spread"] = model.boosted_room(spread_outcomes, compliance)[0] * 1e3
    figures["model_cpu_s"] = time.process_time() - started
    figures["measure_cpu_s"] = measured_cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
        if name in cases:
            print(f"* {name} set by: {cases[name]}")

    # jitter_integer is judged at slow alone and jitter_fractional gates nothing, so in CI the estimate runs at
    # slow; KEDSS_NOISE=all runs it at every corner (make model-cases)
    if run.corner in NOISE_CORNERS or os.environ.get("KEDSS_NOISE") == "all":
        jitter(run, parameters, outcomes)
    return 0


def jitter(run, parameters, outcomes):
    """The jitter estimate at 960 MHz, in the band and at the lock voltage that the cold start to 24.0 found."""
    from kedss import noise
    from kedss.plots import phase_noise

    locked = [outcome for outcome in outcomes if outcome.locked and outcome.case.startswith("cold start to 24.0")]
    if not locked:
        raise MeasureError("no cold start to 24.0 locked, so the jitter has no lock point")
    band, vctrl = locked[0].band, locked[0].vctrl
    found = noise.estimate(run, parameters, band, vctrl)
    print(f"* {found['note']}; band {band}, vctrl {vctrl:.3f} V")
    for name, value in found["figures"].items():
        print(f"{name} = {value:.6g}")
    title = f"bench model, corner {run.corner}, schematic: phase noise at 960 MHz by source, an estimate"
    phase_noise(run.folder / "phase_noise.png", found["frequency"], found["densities"], found["ring"], title)


if __name__ == "__main__":
    sys.exit(main())
