import numpy as np

from kedss.measure import MeasureError, crossings, mean_frequency, phase_errors


def lock_figures(time, reference, feedback, threshold, window, start, stop):
    """Frequency error of the divided clock against the reference, and the phase error, over [start, stop]."""
    if not stop > start:
        raise MeasureError("the held interval is empty")
    reference_edges = crossings(time, reference, threshold, "rise")
    feedback_edges = crossings(time, feedback, threshold, "rise")
    reference_held = reference_edges[(reference_edges >= start) & (reference_edges <= stop)]
    feedback_held = feedback_edges[(feedback_edges >= start - 5e-9) & (feedback_edges <= stop + 5e-9)]
    if reference_held.size < 4:
        raise MeasureError(f"{reference_held.size} reference edges in the held interval")
    ratio = mean_frequency(feedback_edges, start, stop) / mean_frequency(reference_edges, start, stop)
    errors = phase_errors(reference_held, feedback_held)
    if errors.size < reference_held.size - 1:
        raise MeasureError("a reference edge has no divided edge near it, so the loop is not locked")
    worst = float(np.max(np.abs(errors)))
    return {
        "frequency_error_ppm": abs(ratio - 1.0) * 1e6,
        "frequency_offset_ppm": (ratio - 1.0) * 1e6,
        "phase_error_max_ns": worst * 1e9,
        "window_margin_ns": (window - worst) * 1e9,
    }


def start_figures(time, reference, feedback, boost, enable, threshold, start):
    """The phase error at the first reference edge from start, and the reference edges from start at which
    the pump was enabled and boosted (each such edge gives one doubled pulse)."""
    for name, trace in (("feedback", feedback), ("boost", boost), ("enable", enable)):
        if len(trace) != len(time):
            raise MeasureError(f"the {name} trace has {len(trace)} points against {len(time)} times")
    edges = crossings(time, reference, threshold, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} reference edges after {start * 1e9:g} ns")
    first = phase_errors(edges[:2], crossings(time, feedback, threshold, "rise"))
    on = (np.interp(edges, time, boost) > threshold) & (np.interp(edges, time, enable) > threshold)
    return {"start_phase_ns": float(first[0]) * 1e9, "boosted_pulses": int(np.count_nonzero(on))}


def edge_delay(source, buffered):
    """The median delay from each source edge to the nearest buffered edge, which must follow it."""
    delays = phase_errors(source, buffered)
    if delays.size < len(source) // 2 + 1 or np.any(delays < 0):
        raise MeasureError(f"{delays.size} of {len(source)} source edges have a buffered edge after them")
    return float(np.median(delays))


def cycle_counts(time, fast, divided, threshold):
    """Rising edges of the fast clock in each period of the divided clock, rising edge to rising edge."""
    fast_edges = crossings(time, fast, threshold, "rise")
    divided_edges = crossings(time, divided, threshold, "rise")
    if divided_edges.size < 2:
        raise MeasureError(f"{divided_edges.size} divided edges, two needed for a count")
    if fast_edges.size == 0 or fast_edges[0] > divided_edges[0] or fast_edges[-1] < divided_edges[-1]:
        raise MeasureError("the fast clock does not span the divided periods")
    counts = np.diff(np.searchsorted(fast_edges, divided_edges))
    return counts.astype(int)


def correction(reference_edges, feedback_edges, cycles):
    """The phase error at the first reference edge and at the one `cycles` later, and how far it moved toward
    zero (negative when it grew)."""
    errors = phase_errors(reference_edges[:cycles + 1], feedback_edges)
    if errors.size != cycles + 1:
        raise MeasureError(f"{errors.size} of {cycles + 1} reference edges have a divided edge near them")
    first, last = float(errors[0]), float(errors[-1])
    if first == 0:
        raise MeasureError("the start has no phase error to correct")
    return first, last, np.sign(first) * (first - last)


def settling_core(text, control, frequency, ratio, center):
    """The core netlist with the oscillator, its buffer and the divider replaced by a phase integrator with the
    given frequency curve and a fixed ratio, for the settling run alone.

    The integrator holds the phase in oscillator cycles away from a clock at center, so its node stays small, and
    trap integration keeps it to the step's truncation error. The divided clock rises where that phase passes a
    multiple of the ratio, with edges of about 0.1 ns."""
    replaced = ("xvco ", "xoutbuf ", "xdivider ", "cest_ring ", "cest_clk_div ")
    lines = [line for line in text.splitlines() if not line.lower().startswith(replaced)]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1 or len(lines) != len(text.splitlines()) - len(replaced):
        raise MeasureError("the core netlist does not have the one oscillator, buffer and divider expected")
    if len(control) < 2 or np.any(np.diff(control) <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the oscillator curve must rise with vctrl")
    lines.insert(ends[0], "xoscillator vctrl fdiv clk_out vss kedss_oscillator_divider")
    table = ", ".join(f"{volts:.6g}, {hertz - center:.9g}" for volts, hertz in zip(control, frequency))
    lines += [
        "",
        ".subckt kedss_oscillator_divider vctrl fdiv clk_out vss",
        "* phase in cycles away from the centre clock: 1 nF charged by the frequency offset in nA per Hz",
        f"bexcess vss excess i = 1e-9 * pwl(v(vctrl, vss), {table})",
        "cexcess excess vss 1n",
        f"bdivided fdiv vss v = {{vdd}} * 0.5 * (1 + tanh(80 * sin(6.283185307 * ({center:.9g} * time"
        f" + v(excess, vss)) / {ratio})))",
        "rclk_out clk_out vss 1meg",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def model_error_pct(transistor, modelled):
    """The largest difference between the model's and the transistors' phase error at the same reference
    edges, as a share of the transistors' error at the first."""
    transistor = np.asarray(transistor, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if transistor.ndim != 1 or transistor.shape != modelled.shape or transistor.size < 2:
        raise MeasureError(f"{transistor.size} transistor and {modelled.size} model phase errors to compare")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(modelled))) or transistor[0] == 0:
        raise MeasureError("the phase errors to compare need a finite step at the first edge")
    return float(np.max(np.abs(modelled - transistor)) / abs(transistor[0]) * 100)
