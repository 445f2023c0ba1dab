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
