import numpy as np

from kedss.measure import MeasureError


def _curve(volts, current):
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts.ndim != 1 or volts.shape != current.shape or volts.size < 2:
        raise MeasureError("a sweep needs equal, one-dimensional voltage and current arrays")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(current))):
        raise MeasureError("a sweep sample is not a number")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("the sweep voltage must rise")
    return volts, current


def mismatch_pct(volts, up, dn, low=0.5, high=1.2):
    """Worst |up - dn| over the mean of the two, in percent, across low..high on the output."""
    volts, up = _curve(volts, up)
    _, dn = _curve(volts, dn)
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    if volts[0] > low + 1e-9 or volts[-1] < high - 1e-9 or np.count_nonzero(inside) < 2:
        raise MeasureError(f"the sweep {volts[0]:.3f}..{volts[-1]:.3f} V does not cover {low}..{high} V")
    up, dn = np.abs(up[inside]), np.abs(dn[inside])
    if np.any(up + dn <= 0):
        raise MeasureError("no current flows in part of the sweep")
    return float(np.max(np.abs(up - dn) / ((up + dn) / 2)) * 100)


def at(volts, current, point):
    """The current at one output voltage, interpolated."""
    volts, current = _curve(volts, current)
    if not volts[0] <= point <= volts[-1]:
        raise MeasureError(f"{point} V lies outside the sweep")
    return float(np.interp(point, volts, np.abs(current)))


def compliance(volts, current, centre=0.85, drop=0.1):
    """Lowest and highest output voltage around centre at which the current is still within drop of its centre value."""
    volts, current = _curve(volts, current)
    current = np.abs(current)
    nominal = at(volts, current, centre)
    inside = np.abs(current - nominal) <= drop * nominal
    index = int(np.argmin(np.abs(volts - centre)))
    if not inside[index]:
        raise MeasureError("the current at the centre is not within its own band")
    low = index
    while low > 0 and inside[low - 1]:
        low -= 1
    high = index
    while high < volts.size - 1 and inside[high + 1]:
        high += 1
    return float(volts[low]), float(volts[high])


def tone_amplitude(time, value, frequency, start, periods):
    """Amplitude of the sinusoid at frequency in value, over whole periods from start, after a straight line is taken out."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasureError("the waveform is empty or broken")
    if frequency <= 0 or periods < 1:
        raise MeasureError("a tone needs a positive frequency and one whole period at least")
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform {time[0]:.3g}..{time[-1]:.3g} s does not cover {start:.3g}..{stop:.3g} s")
    samples = 64 * periods
    grid = start + np.arange(samples) * (stop - start) / samples
    level = np.interp(grid, time, value)
    trend = np.polyfit(grid - start, level, 1)
    rest = level - np.polyval(trend, grid - start)
    return float(2 * abs(np.mean(rest * np.exp(-2j * np.pi * frequency * grid))))


def spur_dbc(kvco, amplitude, reference):
    """Reference spur of a sinusoidal control ripple: kvco in Hz/V, amplitude in V, reference in Hz."""
    if kvco <= 0 or reference <= 0:
        raise MeasureError("the oscillator gain and the reference must be positive")
    if amplitude <= 0:
        raise MeasureError("the ripple amplitude must be positive")
    return float(20 * np.log10(kvco * amplitude / (2 * reference)))
