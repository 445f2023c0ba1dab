#!/usr/bin/env python3
"""The core netlist closing the loop at N = 24.0, from the chosen band with vctrl and C1 20 mV below lock
and the divided clock 3 ns late."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss.corebench import TARGET, XSPICE_INIT, CoreBench, body, logic_levels, start_levels  # noqa: E402
from kedss.loop import edge_delay, lock_figures, start_figures  # noqa: E402
from kedss.measure import MeasureError, crossings, read_wrdata  # noqa: E402
from kedss.netlist import mosfets  # noqa: E402
from kedss.plots import lock_transient  # noqa: E402
from kedss.stimulus import reference_pwl  # noqa: E402

RATIO = 24
STEPS_PER_CYCLE = 50
RUN = 2e-6
HELD = 0.5e-6
SLICE = 0.1e-6
PERIOD = 25e-9
SETTLE = 0.05e-6
NEVER = 1.0
OFFSET = -0.020
PHASE = 3e-9
CPU_LIMIT = 30 * 60
# the budget is held as a count of Newton iterations, so the same run stops on every machine: 3.86 ms an
# iteration is the cost of the 572-MOSFET core on the tt main run (1628 s for 421,352 iterations)
ITERATION_COST = 3.86e-3
WALL_MINUTES = 75
TRACES = {"ref": "v(xcore.ref)", "fb": "v(xcore.fdiv)", "vctrl": "v(xcore.vctrl)", "boost": "v(boost)",
          "pump_en": "v(pump_en)", "lock": "v(lock)"}


def deck_lines(band, vstart, reference, stop, release, c1_node, vvp):
    """The loop deck above the core: the logic through its bridges, the reference and the start state."""
    step = 1 / (STEPS_PER_CYCLE * TARGET)
    return [
        body(ROOT / "benches/loop.sp"),
        f".include {ROOT / 'benches/cosim/kedss_logic_cosim.spice'}",
        '.model kedss_logic_vvp d_cosim(simulation="ivlng" delay=10p'
        f' sim_args=["./{vvp}" "+band={band}" "+release_ns={release * 1e9:.4f}"])',
        f"vref ref_source 0 {reference}",
        f".ic v(xcore.vctrl)={vstart:.4f} v(xcore.xfilter.{c1_node})={vstart:.4f} v(xcore.ring)=0",
        f".ic {logic_levels(start_levels(band, preset=False, ratio=RATIO))}",
        ".options method=trap bypass=1 klu",
        ".control",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata traces.txt {' '.join(TRACES.values())}",
        "rusage all",
        ".endc",
    ]


def transient_figure(text, name):
    """A figure of ngspice's resource report for the transient alone, operating point left out."""
    match = re.search(rf"(?m)^Transient {name} = (\S+)", text)
    if not match:
        raise MeasureError(f"ngspice reported no transient {name}")
    return float(match[1])


class Run(CoreBench):
    def loop_lines(self, band, vstart, reference, stop, release):
        vvp = self.folder / "kedss_cosim_loop.vvp"
        vvp.unlink(missing_ok=True)
        vvp.symlink_to(ROOT / "build/cosim/kedss_cosim_loop.vvp")
        return deck_lines(band, vstart, reference, stop, release, self.c1_node(), vvp.name)


def main():
    run = Run()
    devices = mosfets(run.found, "kedss_core")
    vpre = run.vpre()
    band, vlock, kvco, _ = run.band_and_lock(vpre)
    window = run.window()

    # the pump held off while the oscillator starts: the first slice corrects the lock voltage for the
    # core's own loads, the second gives the divided clock's phase, and the difference of their
    # iteration counts, which leaves out the operating point and the start, sizes the run
    vstart = vlock + OFFSET
    seconds, iterations = {}, {}
    for name, length in (("lock_point", SLICE), ("slice", 2 * SLICE)):
        free = reference_pwl(SETTLE / 2, SETTLE + length, period=PERIOD, clear_at=SETTLE / 4)
        text, _ = run.simulate(name, run.loop_lines(band, vstart, free, SETTLE + length, NEVER), XSPICE_INIT)
        seconds[name] = transient_figure(text, "analysis time")
        iterations[name] = transient_figure(text, "iterations")
        time, traces = read_wrdata(run.folder / "traces.txt", list(TRACES))
        edges = crossings(time, traces["fb"], run.vdd / 2, "rise")
        later = np.nonzero(edges > SETTLE)[0]
        if later.size < 3 or later[0] == 0:
            raise MeasureError("the divided clock is not running after the start")
        frequency = RATIO * (later.size - 1) / (edges[later[-1]] - edges[later[0]])
        if name == "lock_point":
            vlock = vstart + (TARGET - frequency) / kvco
            vstart = vlock + OFFSET
    cpu_per_us = (seconds["slice"] - seconds["lock_point"]) / (SLICE * 1e6)
    iterations_per_us = (iterations["slice"] - iterations["lock_point"]) / (SLICE * 1e6)

    # the phase is taken at the buffered reference, which lags its source by the edge and the clkbuf
    sources = np.arange(SETTLE / 2, SETTLE + 2 * SLICE, PERIOD)
    delay = edge_delay(sources, crossings(time, traces["ref"], run.vdd / 2, "rise"))
    first = edges[later[0]] - PHASE - delay
    clear = edges[later[0] - 1] + 2e-9
    for name, value in (("devices", devices), ("band", band), ("vpre_v", vpre), ("vlock_v", vlock),
                        ("vstart_v", vstart), ("start_mhz", frequency / 1e6), ("kvco_mhz_per_v", kvco / 1e6),
                        ("window_ns", window * 1e9), ("reference_delay_ns", delay * 1e9),
                        ("cpu_s_per_us", cpu_per_us), ("iterations_per_us", iterations_per_us)):
        print(f"{name} = {value:.6g}")
    stop = first + RUN
    projected = iterations_per_us * stop * 1e6 * ITERATION_COST
    print(f"projected_cpu_min = {projected / 60:.6g}", flush=True)
    if projected > CPU_LIMIT:
        print(f"loop run stopped: {projected / 60:.1f} CPU minutes projected", file=sys.stderr)
        return 1

    # the pump starts on the falling edge of the clearing pulse, so edge 1 gives the first pulse
    reference = reference_pwl(first, stop, period=PERIOD, clear_at=clear)
    # the budget above is in CPU time; the wall time of a loaded machine can run well past it
    text, cpu = run.simulate("loop", run.loop_lines(band, vstart, reference, stop, clear + 0.5e-9), XSPICE_INIT,
                             minutes=WALL_MINUTES)
    time, traces = read_wrdata(run.folder / "traces.txt", list(TRACES))
    figures = lock_figures(time, traces["ref"], traces["fb"], run.vdd / 2, window, stop - HELD, stop)
    figures.update(start_figures(time, traces["ref"], traces["fb"], traces["boost"], traces["pump_en"], run.vdd / 2,
                                 first - 1e-9))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"loop_cpu_s_per_us = {transient_figure(text, 'analysis time') / (stop * 1e6):.6g}")
    print(f"loop_cpu_s = {cpu:.6g}")
    title = f"bench loop, corner {run.corner}, schematic: band {band}, N = {RATIO}"
    lock_transient(run.folder / "lock.png", time, traces, window, title, run.vdd / 2)
    np.savez_compressed(run.folder / "traces.npz", time=time, **traces)
    return 0


if __name__ == "__main__":
    sys.exit(main())
