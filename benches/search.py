#!/usr/bin/env python3
"""Band search on transistors toward N = 24.0, from two bands below the band that holds it, vctrl preset to vpre."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss import tvc  # noqa: E402
from kedss.corebench import (SLOWEST_NEAR_TARGET, TARGET, XSPICE_INIT, CoreBench, body, logic_levels,  # noqa: E402
                             start_levels)
from kedss.measure import MeasureError, crossings, read_wrdata  # noqa: E402

FRAME = 8 * 25e-9
FRAMES = 6
# coarser than the usual 50 steps a cycle: at 30 the ring runs 0.3% slow against 50 at tt, and at 25 another
# 0.11 to 0.19% slow (bands 8 to 10 at tt, 13 to 15 at slow), a small part of the 1% decision step. From 30 to
# 25 the decision point in the core moved by under 0.02% at tt and slow, and the chosen bands stayed
STEPS_PER_CYCLE = 25
RATIO = 24
# frames whose period difference lies within a band's step of equal periods give the decision point
NEAR = 0.06
# the decision point may lie this far from equal periods, so a band that close to the target may go either way
TOLERANCE = 0.005
TRACES = {"pump_en": "v(pump_en)", "band_3": "v(band_3)", "band_2": "v(band_2)", "band_1": "v(band_1)",
          "band_0": "v(band_0)", "vctrl": "v(xcore.vctrl)", "faster": "v(xcore.faster)", "done": "v(xcore.done)",
          "ref": "v(xcore.ref)", "compare": "v(xcore.tcompare)", "cap_ref": "v(xcore.xtvc.cap_ref)",
          "cap_div": "v(xcore.xtvc.cap_div)", "fdiv": "v(xcore.fdiv)", "release": "v(xcore.xtvc.release)"}


def chosen_band(time, traces, threshold):
    """The band code on the logic's outputs when the pump is enabled, and that time."""
    fired = crossings(time, traces["pump_en"], threshold, "rise")
    if fired.size == 0:
        raise MeasureError("the comparator never fired")
    index = int(np.searchsorted(time, fired[0]))
    band = sum(int(traces[f"band_{bit}"][index] > threshold) << bit for bit in range(4))
    return band, float(fired[0])


def decision_margins(time, traces, threshold):
    """cap_div less cap_ref at each reference rise inside a compare pulse, the edge that clocks the comparator.

    Positive reads as faster, since the shorter divided window discharges its capacitor less."""
    rises = crossings(time, traces["ref"], threshold, "rise")
    compare = np.interp(rises, time, traces["compare"]) > threshold
    if not compare.any():
        raise MeasureError("no reference edge inside a compare pulse")
    edges = rises[compare]
    return edges, np.interp(edges, time, traces["cap_div"]) - np.interp(edges, time, traces["cap_ref"])


def frames(time, traces, threshold, ratio=RATIO):
    """Every frame that reached its comparator's edge, as (band, oscillator Hz, period difference, trip point).

    The period difference is two divided periods from the first divided edge after the release, against the
    two reference periods from the edge that released the counters. The trip point is the period difference
    at which the capacitor difference at the comparator's edge would be zero, from the swing of the
    reference capacitor, so it leaves out the comparator's own offset."""
    releases = crossings(time, traces["release"], threshold, "rise")
    reference = crossings(time, traces["ref"], threshold, "rise")
    divided = crossings(time, traces["fdiv"], threshold, "rise")
    edges, differences = decision_margins(time, traces, threshold)
    found = []
    for release in releases:
        later = edges[edges > release]
        if later.size == 0:
            continue
        opening = reference[reference <= release]
        first = divided[divided > release]
        if opening.size == 0 or np.sum(reference > opening[-1]) < 2 or first.size < 3 or first[2] > later[0]:
            raise MeasureError(f"the frame released at {release * 1e9:.2f} ns has no complete windows")
        index = int(np.searchsorted(reference, opening[-1]))
        reference_window = reference[index + 2] - reference[index]
        divided_window = first[2] - first[0]
        shift = divided_window / reference_window - 1
        edge = int(np.searchsorted(edges, later[0]))
        precharged = np.interp(release, time, traces["cap_ref"])
        swing = precharged - np.interp(later[0], time, traces["cap_ref"])
        if not swing > 0:
            raise MeasureError(f"the reference capacitor did not fall in the frame released at {release * 1e9:.2f} ns")
        sample = int(np.searchsorted(time, release))
        band = sum(int(traces[f"band_{bit}"][sample] > threshold) << bit for bit in range(4))
        found.append((band, 2 * ratio / divided_window, shift, shift + differences[edge] / swing))
    if not found:
        raise MeasureError("no frame reached its comparator's edge")
    return found


def bands_above(found, target=TARGET, tolerance=TOLERANCE):
    """How many bands the last frame's band lies above the lowest band that ran more than the tolerance above
    the target, or -1 when the last band ran more than the tolerance below it.

    A band within the tolerance of the target may be taken or passed. The search steps up a band a frame, so
    every band up to the lowest one above the target is among the frames, provided the first did not run
    above it."""
    bands = [band for band, *_ in found]
    if bands != list(range(bands[0], bands[0] + len(bands))):
        raise MeasureError(f"the frames did not step up one band at a time: {bands}")
    if found[0][1] > target * (1 + tolerance):
        raise MeasureError(f"the first band, {bands[0]}, already runs above the target")
    if found[-1][1] < target * (1 - tolerance):
        return -1
    above = [band for band, frequency, *_ in found if frequency > target * (1 + tolerance)]
    return bands[-1] - min(above) if above else 0


def decision_point(found, near=NEAR):
    """The trip point farthest from equal periods among the frames near them."""
    trips = [trip for _, _, shift, trip in found if abs(shift) <= near]
    if not trips:
        raise MeasureError(f"no frame lies within {near:.0%} of equal periods")
    return max(trips, key=abs)


def holding_band(band, measured, target=TARGET, tolerance=TOLERANCE):
    """The lowest band that holds the target at vpre: more than the decision point's tolerance above it, so that
    the search cannot pass it, on frequencies with the core's wire loads (CoreBench.band_walk toward the target
    and tolerance gives band and measured). The search starts two bands below it.

    On the oscillator's own bench, without those loads, band 14 at slow read above the target but ran 1.5% slow
    in the core, and band 4 at fast ran 0.01% above it, which the search may pass, so each search ran four
    frames where three show the same decisions. The walk's answer is checked against the bands it measured."""
    clear = target * (1 + tolerance)
    if band not in measured or not measured[band] > clear or (band - 1 in measured and measured[band - 1] > clear):
        raise MeasureError(f"band {band} is not the lowest band above {clear / 1e6:.1f} MHz in {measured}")
    if band > 0 and band - 1 not in measured:
        raise MeasureError(f"the band below band {band} was not measured: {measured}")
    return band


def transient_iterations(text):
    match = re.search(r"(?m)^Transient iterations = (\d+)", text)
    if not match:
        raise MeasureError("ngspice reported no transient iterations")
    return int(match[1])


def main():
    run = CoreBench()
    vpre = run.vpre()
    walked, measured = run.band_walk(vpre, TARGET * (1 + TOLERANCE))
    holding = holding_band(walked, measured)
    start = max(holding - 2, 0)

    vvp = run.logic("kedss_cosim_search.vvp")
    step = 1 / (STEPS_PER_CYCLE * TARGET)
    stop = (FRAMES + 1) * FRAME
    lines = [
        body(ROOT / "benches/loop.sp"),
        f".include {ROOT / 'benches/cosim/kedss_logic_cosim.spice'}",
        f'.model kedss_logic_vvp d_cosim(simulation="ivlng" delay=10p sim_args=["./{vvp.name}" "+band={start}"])',
        "vref ref_source 0 pulse(0 {vdd} 5n 0.3n 0.3n 12.2n 25n)",
        f".ic v(xcore.ring)=0 {logic_levels(start_levels(start, preset=True))}",
        run.bias_start(),
        # device bypass stays off: it skips the tvc's switches while their 2 pF capacitors move by less than
        # reltol a step, which moved the tvc's capacitor difference by 8 mV in its own testbench
        # the operating point with the preset closed fails gmin stepping and then converges by source stepping
        # (56 s of 58 at tt), so it goes straight to source stepping
        ".options method=trap bypass=0 klu gminsteps=0",
        ".control",
        f"stop when v(pump_en) > {run.vdd / 2}",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata traces.txt {' '.join(TRACES.values())}",
        "rusage all",
        ".endc",
    ]
    text, cpu = run.simulate("search", lines, XSPICE_INIT, allowed=[r"^tran simulation interrupted$"])
    time, traces = read_wrdata(run.folder / "traces.txt", list(TRACES))
    band, fired = chosen_band(time, traces, run.vdd / 2)
    _, decisions = decision_margins(time, traces, run.vdd / 2)
    found = frames(time, traces, run.vdd / 2)
    if found[-1][0] != band:
        raise MeasureError(f"the last frame ran band {found[-1][0]}, the logic chose band {band}")

    low, high = run.frequencies([(band, 0.5), (band, 1.2)], slowest=SLOWEST_NEAR_TARGET)
    margin = min(high - TARGET, TARGET - low) / TARGET * 100

    # the comparator's own share of the decision point, from the tvc testbench at this corner
    trip_text, _ = run.simulate("tvc_trip", tvc.trip_lines(), allowed=tvc.ALLOWED)
    comparator = tvc.read_trip(trip_text) - tvc.capacitor_trip(trip_text)
    capacitors = decision_point(found)
    figures = [("band_start", start), ("band_holding", holding), ("band_chosen", band),
               ("bands_above", bands_above(found)), ("fire_us", fired * 1e6), ("f_low_mhz", low / 1e6),
               ("f_high_mhz", high / 1e6), ("band_margin_pct", margin),
               ("decision_min_mv", np.min(np.abs(decisions)) * 1e3),
               ("core_trip_pct", capacitors * 100), ("comparator_pct", comparator * 100),
               ("decision_pct", (capacitors + comparator) * 100)]
    for frame_band, frequency, shift, trip in found:
        figures += [(f"band{frame_band}_core_mhz", frequency / 1e6), (f"band{frame_band}_shift_pct", shift * 100),
                    (f"band{frame_band}_trip_pct", trip * 100)]
    figures += [("search_iterations", transient_iterations(text)), ("search_cpu_s", cpu), ("bench_cpu_s", run.cpu)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
