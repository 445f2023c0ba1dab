#!/usr/bin/env python3
"""The loop at N = 24.0 from the chosen band, with vctrl and C1 20 mV below lock and the divided clock 3 ns late.

The whole run on transistors, with its preparation, takes over the 30 minutes a corner that the specification
allows, so by default the bench makes its two stand-in runs: the settling run with the oscillator and divider
behavioural, fitted at the corner, and ten reference cycles on transistors from lock. KEDSS_LOOP_RUN=transistor
makes the whole run instead."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss.corebench import TARGET, XSPICE_INIT, CoreBench, body, logic_levels, start_levels  # noqa: E402
from kedss import model  # noqa: E402
from kedss.loop import (correction, cycle_counts, edge_delay, lock_figures, model_error_pct,  # noqa: E402
                        settling_core, start_figures)
from kedss.measure import MeasureError, crossings, phase_errors, read_wrdata  # noqa: E402
from kedss.netlist import mosfets  # noqa: E402
from kedss.plots import lock_transient  # noqa: E402
from kedss.stimulus import reference_pwl  # noqa: E402

RATIO = 24
STEPS_PER_CYCLE = 50
RUN = 2e-6
# the settling runs of 2.5 us held 0.2, 0.9 and 1.3 ppm over their last 0.5 us at tt, slow and fast, and runs of
# 2 us 1.1, 2.9 and 1.7 ppm; a run of 1.6 us read 50.8 ppm at tt, where the tail near the zero was still moving
SETTLING_RUN = 2.0e-6
HELD = 0.5e-6
SLICE = 0.1e-6
PERIOD = 25e-9
SETTLE = 0.05e-6
NEVER = 1.0
OFFSET = -0.020
PHASE = 3e-9
IN_LOCK_CYCLES = 10
IN_LOCK_PHASE = 1.5e-9
# the ten cycles and the run before them that places their start share one step bound, so the lock voltage
# is corrected by the frequency the ring runs at that bound: 30 steps a cycle, as in the search bench
IN_LOCK_STEPS_PER_CYCLE = 30
# the behavioural oscillator leaves no fast node, so the step is set by the edges and this bound
SETTLING_STEP = 0.1e-9
# the oscillator curve for the settling run, about the lock voltage: fine where the loop settles, wide enough for
# the boosted pulses
CURVE = [-0.25, -0.1, -0.04, 0.0, 0.04, 0.1, 0.25]
# the pump's currents for the model, averaged over this much either side of the lock voltage
PUMP_SPAN = 0.05
CPU_LIMIT = 30 * 60
# the budget is held as a count of Newton iterations, so the same run stops on every machine: 3.86 ms an
# iteration is the cost of the 572-MOSFET core on the tt main run (1628 s for 421,352 iterations)
ITERATION_COST = 3.86e-3
WALL_MINUTES = 75
TRACES = {"ref": "v(xcore.ref)", "fb": "v(xcore.fdiv)", "vctrl": "v(xcore.vctrl)", "boost": "v(boost)",
          "pump_en": "v(pump_en)", "lock": "v(lock)"}
IN_LOCK_TRACES = {**TRACES, "out": "v(clk_out)"}


def deck_lines(band, vstart, reference, stop, release, c1_node, vvp, step=None, held="v(xcore.ring)=0",
               traces=TRACES, bias="", bypass=1):
    """The loop deck above the core: the logic through its bridges, the reference and the start state."""
    fixed = 1 / (STEPS_PER_CYCLE * TARGET)
    start = f".ic v(xcore.vctrl)={vstart:.4f} v(xcore.xfilter.{c1_node})={vstart:.4f}"
    return [
        body(ROOT / "benches/loop.sp"),
        f".include {ROOT / 'benches/cosim/kedss_logic_cosim.spice'}",
        '.model kedss_logic_vvp d_cosim(simulation="ivlng" delay=10p'
        f' sim_args=["./{vvp}" "+band={band}" "+release_ns={release * 1e9:.4f}"])',
        f"vref ref_source 0 {reference}",
        f"{start} {held}",
        f".ic {logic_levels(start_levels(band, preset=False, ratio=RATIO))}",
        bias,
        f".options method=trap bypass={bypass} klu",
        ".control",
        f"tran {fixed:.4g} {stop:.4g} 0 {step or fixed:.4g}",
        f"wrdata traces.txt {' '.join(traces.values())}",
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
    def loop_lines(self, band, vstart, reference, stop, release, **options):
        vvp = self.logic("kedss_cosim_loop.vvp")
        return deck_lines(band, vstart, reference, stop, release, self.c1_node(), vvp.name,
                          bias=self.bias_start(), **options)

    def divided_phase(self, name, band, vstart, core=None, **options):
        """With the pump held off and a free reference, the first divided edge after the start and the buffered
        reference's delay behind its source."""
        # one whole divided period after the start, wherever its edges fall
        length = SETTLE + 1.5 * PERIOD
        free = reference_pwl(SETTLE / 2, length, period=PERIOD, clear_at=SETTLE / 4)
        lines = self.loop_lines(band, vstart, free, length, NEVER, **options)
        self.simulate(name, lines, XSPICE_INIT, core=core)
        traces = options.get("traces", TRACES)
        time, values = read_wrdata(self.folder / "traces.txt", list(traces))
        edges = crossings(time, values["fb"], self.vdd / 2, "rise")
        later = np.nonzero(edges > SETTLE)[0]
        if later.size < 1 or later[0] == 0:
            raise MeasureError(f"{name}: the divided clock is not running after the start")
        sources = np.arange(SETTLE / 2, length, PERIOD)
        delay = edge_delay(sources, crossings(time, values["ref"], self.vdd / 2, "rise"))
        return edges[later[0]], edges[later[0] - 1], delay, time, values


def oscillator_curve(run, band, vlock, vlock_core, core_mhz):
    """The band's curve about the core's lock voltage, measured on the oscillator bench with the core's wire loads
    in one stepped run: as measured, and scaled by the frequency that the core's own oscillator gave at vlock."""
    control = [vlock_core + step for step in CURVE]
    guesses = [core_mhz * 1e6 * (1 + 0.4 * step) for step in CURVE]
    bench = run.staircase([(band, volts) for volts in control], guesses, name="vco_curve")
    scale = core_mhz * 1e6 / float(np.interp(vlock, control, bench))
    return (control, [value * scale for value in bench]), (control, list(bench))


def lock_voltage(curve):
    control, frequency = curve
    return float(np.interp(TARGET, frequency, control))


def settling(run, band, curve, window):
    """The settling run: every block on transistors but the oscillator and divider, which follow the curve, from
    20 mV below the curve's own lock voltage."""
    control, frequency = curve
    core = run.folder / "settling_core.spice"
    core.write_text(settling_core((ROOT / "core/kedss_core.spice").read_text(), control, frequency, RATIO,
                                  TARGET))
    vlock = lock_voltage(curve)
    vstart = vlock + OFFSET
    # device bypass let vctrl step by about 1 mV at slow once the phase sat near its offset, and the last 0.5 us
    # read 123 ppm against 25 ppm without it, at the same CPU time
    options = {"step": SETTLING_STEP, "held": "v(xcore.xoscillator.excess)=0", "bypass": 0}
    edge, before, delay, _, _ = run.divided_phase("settling_phase", band, vstart, core=core, **options)
    first = edge - PHASE - delay
    clear = before + 2e-9
    stop = first + SETTLING_RUN
    reference = reference_pwl(first, stop, period=PERIOD, clear_at=clear)
    text, cpu = run.simulate("settling", run.loop_lines(band, vstart, reference, stop, clear + 0.5e-9, **options),
                             XSPICE_INIT, core=core)
    time, traces = read_wrdata(run.folder / "traces.txt", list(TRACES))
    figures = lock_figures(time, traces["ref"], traces["fb"], run.vdd / 2, window, stop - HELD, stop)
    figures.update(start_figures(time, traces["ref"], traces["fb"], traces["boost"], traces["pump_en"], run.vdd / 2,
                                 first - 1e-9))
    slope = np.gradient(frequency, control)
    figures.update({"settling_vlock_v": vlock, "settling_kvco_mhz_per_v": float(np.interp(vlock, control, slope)) / 1e6,
                    "settling_cpu_s": cpu})
    step = edge_errors(time, traces, run.vdd / 2, first, int(SETTLING_RUN / PERIOD))
    title = (f"bench loop, corner {run.corner}, settling run (behavioural oscillator and divider): "
             f"band {band}, N = {RATIO}")
    np.savez_compressed(run.folder / "settling.npz", time=time, **traces)
    return figures, step, (time, traces, title), vstart


def edge_errors(time, traces, threshold, first, count):
    """The phase error at each of `count` reference edges from the one after first, the vctrl just before the
    first of them, and whether the pump was doubled there."""
    ref = crossings(time, traces["ref"], threshold, "rise")
    ref = ref[ref > first - 1e-9]
    errors = phase_errors(ref[:count], crossings(time, traces["fb"], threshold, "rise"))
    if errors.size != min(count, ref.size) or errors.size < 2:
        raise MeasureError(f"{errors.size} of {count} reference edges have a divided edge near them")
    boost = bool(np.interp(ref[0], time, traces["boost"]) > threshold)
    return {"edges": ref[:errors.size], "errors": errors, "boost": boost,
            "vctrl": float(np.interp(ref[0] - 1e-9, time, traces["vctrl"]))}


def block_parameters(run, lock, vpre, windows):
    """What the model needs for the loop's step response besides the band's curve, measured in this run: the
    pump about the lock voltage, R, C1, C2, the window and the reset pulse. The search's and preset's parameters
    play no part in a closed-loop step and are left at neutral values."""
    from kedss import pump

    resistance, c1, c2 = run.filter_elements()
    late, early = windows
    currents = pump.model_currents(run, lock - PUMP_SPAN, lock + PUMP_SPAN)
    return dict(resistance=resistance, c1=c1, c2=c2, window_late=late, window_early=early,
                reset_pulse=run.reset_pulse(), tvc_trip=0.0, vpre=vpre, bias_time=0.0, preset_tau=1e-9,
                corner=run.corner, **currents)


def loop_parameters(band, curve, blocks):
    control, frequency = curve
    return model.Parameters(bands={band: (tuple(control), tuple(frequency))}, **blocks)


def compared(parameters, band, step, c1):
    """model_error_pct of a transistor run's phase errors against the model started from the same state."""
    modelled = model.phase_step(parameters, band, step["vctrl"], c1, step["errors"][0], step["errors"].size,
                                RATIO, step["boost"])
    return model_error_pct(step["errors"], modelled), modelled


def in_lock(run, band, vlock, kvco):
    """Ten reference cycles on transistors from lock with the divided clock late by a phase step."""
    options = {"traces": IN_LOCK_TRACES, "step": 1 / (IN_LOCK_STEPS_PER_CYCLE * TARGET)}
    edge, before, delay, time, values = run.divided_phase("in_lock_phase", band, vlock, **options)
    out = crossings(time, values["out"], run.vdd / 2, "rise")
    out = out[out > SETTLE]
    start = (out.size - 1) / (out[-1] - out[0])

    # the core's own loads move the lock voltage from the bench's, so it is corrected by the measured
    # frequency, and the divided edges, counted in oscillator cycles from the start, move by the same ratio
    vlock_core = vlock + (TARGET - start) / kvco
    edge, before = edge * start / TARGET, before * start / TARGET
    first = edge - IN_LOCK_PHASE - delay
    clear = before + 2e-9
    stop = first + IN_LOCK_CYCLES * PERIOD + PERIOD / 2
    reference = reference_pwl(first, stop, period=PERIOD, clear_at=clear)
    text, cpu = run.simulate("in_lock", run.loop_lines(band, vlock_core, reference, stop, clear + 0.5e-9,
                                                       **options), XSPICE_INIT)
    time, traces = read_wrdata(run.folder / "traces.txt", list(IN_LOCK_TRACES))
    threshold = run.vdd / 2
    fb = crossings(time, traces["fb"], threshold, "rise")
    fb = fb[fb > first - PERIOD / 2]
    ref = crossings(time, traces["ref"], threshold, "rise")
    ref = ref[ref > first - 1e-9]
    after = time > first - 2e-9
    counts = cycle_counts(time[after], traces["out"][after], traces["fb"][after], threshold)
    phase_first, phase_last, moved = correction(ref, fb, IN_LOCK_CYCLES)
    vctrl_start, vctrl_end = np.interp(ref[[0, IN_LOCK_CYCLES]] - 1e-9, time, traces["vctrl"])
    iterations_per_us = transient_figure(text, "iterations") / (stop * 1e6)
    figures = {"in_lock_start_mhz": start / 1e6, "in_lock_vctrl_v": vlock_core,
               "count_min": int(counts.min()), "count_max": int(counts.max()),
               "in_lock_phase_first_ns": phase_first * 1e9, "in_lock_phase_last_ns": phase_last * 1e9,
               "correction_ns": moved * 1e9, "vctrl_step_mv": (vctrl_end - vctrl_start) * 1e3,
               "in_lock_iterations_per_us": iterations_per_us, "in_lock_cpu_s": cpu}
    np.savez_compressed(run.folder / "in_lock.npz", time=time, **traces)
    return figures, edge_errors(time, traces, threshold, first, IN_LOCK_CYCLES + 1)


def transistor_run(run, band, vlock, kvco, windows, vpre):
    """The whole run on transistors, sized by the iteration counts of two slices before it starts, with the
    model from the same start drawn over it."""
    window = min(windows)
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
    for name, value in (("vlock_v", vlock), ("vstart_v", vstart), ("start_mhz", frequency / 1e6),
                        ("reference_delay_ns", delay * 1e9), ("cpu_s_per_us", cpu_per_us),
                        ("iterations_per_us", iterations_per_us)):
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
    figures["loop_cpu_s_per_us"] = transient_figure(text, "analysis time") / (stop * 1e6)
    figures["loop_cpu_s"] = cpu

    # the model from the run's start, its curve scaled by the core's own frequency at vstart
    curve, _ = oscillator_curve(run, band, vstart, vlock, frequency / 1e6)
    step = edge_errors(time, traces, run.vdd / 2, first, int(RUN / PERIOD))
    blocks = block_parameters(run, lock_voltage(curve), vpre, windows)
    figures["model_error_pct"], modelled = compared(loop_parameters(band, curve, blocks), band, step, vstart)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    title = f"bench loop, corner {run.corner}, schematic: band {band}, N = {RATIO}"
    lock_transient(run.folder / "lock.png", time, traces, window, title, run.vdd / 2,
                   model_edges=(step["edges"], modelled))
    np.savez_compressed(run.folder / "traces.npz", time=time, **traces)
    return 0


def main():
    run = Run()
    devices = mosfets(run.found, "kedss_core")
    vpre = run.vpre()
    band, vlock, kvco, _ = run.band_and_lock(vpre)
    windows = run.windows()
    window = min(windows)
    for name, value in (("devices", devices), ("band", band), ("vpre_v", vpre), ("kvco_mhz_per_v", kvco / 1e6),
                        ("window_ns", window * 1e9)):
        print(f"{name} = {value:.6g}", flush=True)
    if os.environ.get("KEDSS_LOOP_RUN") == "transistor":
        return transistor_run(run, band, vlock, kvco, windows, vpre)

    figures, ten = in_lock(run, band, vlock, kvco)
    vlock_core, core_mhz = figures["in_lock_vctrl_v"], figures["in_lock_start_mhz"]
    # the ten cycles ran at their own step bound, so the model follows them on the curve scaled by the frequency
    # the core's ring gave there, and the settling run's oscillator follows the curve as measured
    scaled, measured = oscillator_curve(run, band, vlock, vlock_core, core_mhz)
    settled, step, plot, vstart = settling(run, band, measured, window)
    figures.update(settled)

    # the model from the start of each run, on parameters measured here; both runs start with C1 at vctrl
    blocks = block_parameters(run, lock_voltage(scaled), vpre, windows)
    figures["model_error_pct"], _ = compared(loop_parameters(band, scaled, blocks), band, ten, vlock_core)
    figures["settling_model_error_pct"], modelled = compared(loop_parameters(band, measured, blocks), band, step,
                                                             vstart)
    time, traces, title = plot
    lock_transient(run.folder / "lock.png", time, traces, window, title, run.vdd / 2,
                   model_edges=(step["edges"], modelled))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not figures["count_min"] == figures["count_max"] == RATIO:
        raise MeasureError(f"the divider counted {figures['count_min']} to {figures['count_max']} cycles, not {RATIO}")
    if not figures["correction_ns"] > 0:
        raise MeasureError(f"the phase error moved away from zero by {-figures['correction_ns']:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
