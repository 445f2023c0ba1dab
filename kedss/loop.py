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
