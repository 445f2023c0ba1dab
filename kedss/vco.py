import numpy as np

from kedss.measure import MeasureError

BANDS = 16
POINTS = 3
MIN_STEPS_PER_CYCLE = 50


class TuningTable:
    """Frequency of every band at the three control voltages, as the vco bench writes it."""

    def __init__(self, vctrl, frequency, steps_per_cycle):
        self.vctrl = vctrl
        self.frequency = frequency
        self.steps_per_cycle = steps_per_cycle


def read_table(path):
    """Rows of band, vctrl (V), frequency (MHz) and time steps per cycle, one header line."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not lines or lines[0][0] != "band":
        raise MeasureError(f"{path}: no header line")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if rows.shape != (BANDS * POINTS, 4):
        raise MeasureError(f"{path}: {rows.shape} values, {BANDS * POINTS} rows of 4 expected")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")

    band = rows[:, 0].reshape(BANDS, POINTS)
    vctrl = rows[:, 1].reshape(BANDS, POINTS)
    if not np.array_equal(band, np.repeat(np.arange(BANDS), POINTS).reshape(BANDS, POINTS)):
        raise MeasureError(f"{path}: bands out of order")
    if not (np.allclose(vctrl, vctrl[0]) and np.all(np.diff(vctrl[0]) > 0)):
        raise MeasureError(f"{path}: every band needs the same rising control voltages")
    frequency = rows[:, 2].reshape(BANDS, POINTS)
    if np.any(frequency <= 0):
        raise MeasureError(f"{path}: a point did not oscillate or its measure failed")
    steps = rows[:, 3].reshape(BANDS, POINTS)
    if np.any(steps < MIN_STEPS_PER_CYCLE):
        raise MeasureError(f"{path}: fewer than {MIN_STEPS_PER_CYCLE} time steps a cycle")
    return TuningTable(vctrl[0], frequency, steps)


def figures(table, vpre):
    """Range, overlap, step and span figures of the band plan.

    Span is the change over the control range as a share of the frequency at vpre. Overlap is
    the shared part of two adjacent bands as a share of the larger span of the two. Steps are
    taken at vpre.
    """
    vctrl, frequency = table.vctrl, table.frequency
    middle = int(np.argmin(np.abs(vctrl - vpre)))
    if abs(vctrl[middle] - vpre) > 1e-3 or middle in (0, len(vctrl) - 1):
        raise MeasureError(f"vpre {vpre} V is not an inner point of the table")

    bottom = frequency.min(axis=1)
    top = frequency.max(axis=1)
    span = top - bottom
    at_vpre = frequency[:, middle]
    if np.any(np.diff(at_vpre) <= 0):
        raise MeasureError("band frequencies at vpre do not rise with the band code")

    overlap = (top[:-1] - bottom[1:]) / np.maximum(span[:-1], span[1:])
    steps = at_vpre[1:] / at_vpre[:-1] - 1
    return {
        "fmin_mhz": bottom[0],
        "fmax_mhz": top[-1],
        "overlap_pct": 100 * overlap.min(),
        "step_max_pct": 100 * steps.max(),
        "step_min_pct": 100 * steps.min(),
        "band15_vpre_mhz": at_vpre[-1],
        "band0_low_mhz": frequency[0, 0],
        "span_min_pct": 100 * (span / at_vpre).min(),
    }
