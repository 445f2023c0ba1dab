#!/usr/bin/env python3
"""Band search on transistors toward N = 24.0, from two bands below the band that holds it, vctrl preset to vpre."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss.corebench import (TARGET, XSPICE_INIT, CoreBench, body, logic_levels, lowest_band_above,  # noqa: E402
                             start_levels)
from kedss.measure import MeasureError, crossings, read_wrdata  # noqa: E402

FRAME = 8 * 25e-9
FRAMES = 6
# coarser than the usual 50 steps a cycle: at 30 the ring runs 0.3% slow against 50 at tt, a small part of
# the 1% decision step. The smallest decision margin moved by under 1 mV at tt and fast, and every decision
# kept its sign by 10 mV or more
STEPS_PER_CYCLE = 30
TRACES = {"pump_en": "v(pump_en)", "band_3": "v(band_3)", "band_2": "v(band_2)", "band_1": "v(band_1)",
          "band_0": "v(band_0)", "vctrl": "v(xcore.vctrl)", "faster": "v(xcore.faster)", "done": "v(xcore.done)",
          "ref": "v(xcore.ref)", "compare": "v(xcore.tcompare)", "cap_ref": "v(xcore.xtvc.cap_ref)",
          "cap_div": "v(xcore.xtvc.cap_div)"}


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


def transient_iterations(text):
    match = re.search(r"(?m)^Transient iterations = (\d+)", text)
    if not match:
        raise MeasureError("ngspice reported no transient iterations")
    return int(match[1])


def main():
    run = CoreBench()
    vpre = run.vpre()
    holding, _ = lowest_band_above(lambda bands: run.frequencies([(band, vpre) for band in bands]))
    start = max(holding - 2, 0)

    vvp = run.folder / "kedss_cosim_search.vvp"
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(ROOT / "build/cosim/kedss_cosim_search.vvp")
    step = 1 / (STEPS_PER_CYCLE * TARGET)
    stop = (FRAMES + 1) * FRAME
    lines = [
        body(ROOT / "benches/loop.sp"),
        f".include {ROOT / 'benches/cosim/kedss_logic_cosim.spice'}",
        f'.model kedss_logic_vvp d_cosim(simulation="ivlng" delay=10p sim_args=["./{vvp.name}" "+band={start}"])',
        "vref ref_source 0 pulse(0 {vdd} 5n 0.3n 0.3n 12.2n 25n)",
        f".ic v(xcore.ring)=0 {logic_levels(start_levels(start, preset=True))}",
        ".options method=trap bypass=1 klu",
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

    low, high = run.frequencies([(band, 0.5), (band, 1.2)])
    margin = min(high - TARGET, TARGET - low) / TARGET * 100
    for name, value in (("band_start", start), ("band_holding", holding), ("band_chosen", band),
                        ("fire_us", fired * 1e6), ("f_low_mhz", low / 1e6), ("f_high_mhz", high / 1e6),
                        ("band_margin_pct", margin), ("decision_min_mv", np.min(np.abs(decisions)) * 1e3),
                        ("search_iterations", transient_iterations(text)), ("search_cpu_s", cpu),
                        ("bench_cpu_s", run.cpu)):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
