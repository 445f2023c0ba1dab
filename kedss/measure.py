import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns written by ngspice's wrdata: a time column before every vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value need the same length, two samples at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample is not a number")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(edges, start=None, stop=None):
    """Cycles per second between the first and last edge inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges in the window, two needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference, feedback):
    """Feedback edge less the nearest reference edge, for every reference edge that has one within half a period."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("too few edges for a phase error")
    half = np.median(np.diff(reference)) / 2
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < half:
            errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no feedback edge lies near a reference edge")
    return np.array(errors)


def filter_elements(frequency, admittance):
    """R, C1 and C2 of a series R and C1 with C2 across them, fitted to the admittance seen at vctrl.

    Low frequencies see C1 + C2, high ones C2 in parallel with R, and the fit takes every point."""
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.shape != admittance.shape or frequency.size < 6 or not np.all(np.isfinite(admittance)):
        raise MeasureError("the admittance needs six finite points or more, one a frequency")
    omega = 2 * np.pi * frequency
    low, high = np.argmin(frequency), np.argmax(frequency)
    total = admittance[low].imag / omega[low]
    c2 = admittance[high].imag / omega[high]
    conductance = admittance[high].real
    if not (total > c2 > 0 and conductance > 0):
        raise MeasureError("the admittance does not look like R and C1 with C2 across them")

    def model(values):
        resistance, c1, c2 = np.exp(values)
        s = 1j * omega
        return s * c2 + 1 / (resistance + 1 / (s * c1))

    def residual(values):
        ratio = model(values) / admittance
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    fit = least_squares(residual, np.log([1 / conductance, total - c2, c2]), xtol=1e-12, ftol=1e-12)
    worst = np.max(np.abs(residual(fit.x)))
    if not fit.success or worst > 0.02:
        raise MeasureError(f"R, C1 and C2 fit the admittance only to {worst * 100:.1f}%")
    return tuple(float(value) for value in np.exp(fit.x))
