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
    """Amplitude of the sinusoid at frequency in value, over whole periods from start, with the drift taken out.

    The drift is the straight line through the means of the first and the last period, which is exact for a
    periodic ripple on a ramp. A line fitted to every sample is not: it follows a sawtooth ripple and takes part
    of it away, the more so the fewer periods there are."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform is empty or broken")
    if frequency <= 0 or periods < 2 or periods != int(periods):
        raise MeasureError("a tone needs a positive frequency and two whole periods at least")
    periods = int(periods)
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform {time[0]:.3g}..{time[-1]:.3g} s does not cover {start:.3g}..{stop:.3g} s")
    samples = 64
    grid = start + np.arange(samples * periods) / (samples * frequency)
    level = np.interp(grid, time, value)
    means = level.reshape(periods, samples).mean(axis=1)
    slope = (means[-1] - means[0]) * frequency / (periods - 1)
    rest = level - slope * (grid - start)
    return float(2 * abs(np.mean(rest * np.exp(-2j * np.pi * frequency * grid))))


def steady_tone(time, value, frequency, start, periods, tolerance=0.02):
    """tone_amplitude over the window, once each half of it gives the same amplitude as the whole within tolerance.

    A ripple that is still settling, or a drift that still bends, makes the halves disagree with the whole."""
    if periods < 4 or periods % 2:
        raise MeasureError("the settling check needs an even number of periods, four at least")
    whole = tone_amplitude(time, value, frequency, start, periods)
    half = periods // 2
    for first in (start, start + half / frequency):
        part = tone_amplitude(time, value, frequency, first, half)
        if abs(part - whole) > tolerance * whole:
            raise MeasureError(f"the tone is not steady: {part:.4g} over {half} periods from {first:.4g} s, "
                               f"{whole:.4g} over the whole window")
    return whole


def cycle_frequency(first, last, cycles):
    """Frequency from the times of two rising edges that lie cycles apart."""
    if not (np.isfinite(first) and np.isfinite(last)) or cycles < 1 or last <= first:
        raise MeasureError(f"edges at {first!r} and {last!r} s give no frequency over {cycles} cycles")
    return float(cycles / (last - first))


def _bands(measured):
    if not measured:
        raise MeasureError("no band has been measured")
    codes = sorted(measured)
    frequencies = np.array([measured[code] for code in codes], dtype=float)
    if any(code not in range(16) for code in codes):
        raise MeasureError(f"a band code lies outside 0..15: {codes}")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError(f"a band frequency is not a positive number: {measured}")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError(f"the frequency does not rise with the band: {measured}")
    return codes, frequencies


def bands_to_measure(measured, target, step=1.055):
    """Bands still needed before two adjacent bands are known to lie either side of target (or an end band
    is known to be nearest). Empty when none is needed.

    measured maps band code to frequency, and step is the expected ratio from one band to the next. The guess
    starts from the measured band nearest the target and never leaves the bands that the measured ones
    leave open, so the search ends."""
    codes, frequencies = _bands(measured)
    below = [code for code, frequency in zip(codes, frequencies) if frequency <= target]
    above = [code for code, frequency in zip(codes, frequencies) if frequency > target]
    low = below[-1] if below else -1
    high = above[0] if above else 16
    if high == low + 1 or low == 15 or high == 0:
        return []
    nearest = int(np.argmin(np.abs(np.log(frequencies / target))))
    guess = codes[nearest] + np.log(target / frequencies[nearest]) / np.log(step)
    first = int(np.clip(np.floor(guess), low, high - 1))
    return [code for code in (first, first + 1) if 0 <= code <= 15 and code not in measured]


def nearest_band(measured, target):
    """The measured band whose frequency lies nearest target."""
    codes, frequencies = _bands(measured)
    return codes[int(np.argmin(np.abs(frequencies - target)))]


def spur_dbc(kvco, amplitude, reference):
    """Reference spur of a sinusoidal control ripple: kvco in Hz/V, amplitude in V, reference in Hz."""
    if kvco <= 0 or reference <= 0:
        raise MeasureError("the oscillator gain and the reference must be positive")
    if amplitude <= 0:
        raise MeasureError("the ripple amplitude must be positive")
    return float(20 * np.log10(kvco * amplitude / (2 * reference)))
