import numpy as np

from kedss.measure import MeasureError, crossings

BASE = 16


def _times(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} edges are not finite and increasing")
    return values


def after_start(clock, out):
    """The output edges from the clock's first edge on. An output edge before it comes from the start-up (at
    1.71 V, -40 C and 125 C the output toggled once before the buffered clock's first edge), not from a count."""
    clock = _times("clock", clock)
    out = _times("output", out)
    return out[out >= clock[0]] if clock.size else out


def ratios(clock, out, tolerance=0.25):
    """Clock cycles in each output period: the period over the mean clock period, to the nearest whole cycle.

    The clock edges are not counted between output edges, because an output that lags its clock edge by close
    to a whole cycle (0.76 ns against 0.77 ns at slow and 1.3 GHz) moves an edge from one window to the next
    and reads as a pair of miscounts. A period more than tolerance of a cycle off the clock grid reads 0, which
    no code gives."""
    clock = _times("clock", clock)
    out = _times("output", out)
    if out.size < 2:
        raise MeasureError(f"{out.size} output edges, two needed for a period")
    if clock.size < 2 or clock[0] > out[0] or clock[-1] < out[-1]:
        raise MeasureError("the clock edges do not span the output edges")
    cycles = np.diff(out) / ((clock[-1] - clock[0]) / (clock.size - 1))
    counts = np.rint(cycles).astype(int)
    counts[np.abs(cycles - counts) > tolerance] = 0
    return counts


def levels(time, bits, instants, supply):
    """The code on bits (least significant first) at each instant; a bit between 20% and 80% of supply is an error."""
    if not bits:
        raise MeasureError("no bits given")
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("an instant lies outside the waveform")
    code = np.zeros(instants.size, dtype=int)
    for weight, value in enumerate(bits):
        level = np.interp(instants, time, np.asarray(value, dtype=float)) / supply
        if np.any((level > 0.2) & (level < 0.8)):
            raise MeasureError(f"bit {weight} is between levels at an instant")
        code += (level >= 0.5).astype(int) << weight
    return code


def count_check(clock, out, time, bits, supply, skip=2, settle=10):
    """Ratio of each output period after the first skip, and p read settle clock cycles after its opening edge."""
    out = after_start(clock, out)
    measured = ratios(clock, out)[skip:]
    if measured.size == 0:
        raise MeasureError("no output period left after the start-up")
    period = np.median(np.diff(clock))
    applied = levels(time, bits, np.asarray(out, dtype=float)[skip:-1] + settle * period, supply)
    return measured, applied


def errors(measured, applied):
    measured = np.asarray(measured)
    applied = np.asarray(applied)
    if measured.shape != applied.shape or measured.size == 0:
        raise MeasureError("ratios and codes differ in number, or are empty")
    return int(np.sum(measured != BASE + applied))


def samples(clock, mod_time, mod, supply):
    """Rising clock edges of a cell at which its mod signal is high: the instants the cell reads its p bit."""
    clock = np.asarray(clock, dtype=float)
    level = np.interp(clock, np.asarray(mod_time, dtype=float), np.asarray(mod, dtype=float))
    return clock[level > supply / 2]


def sample_cycles(instants, out, period):
    """Clock cycles from the last output edge before each sampling instant; instants before the first edge are dropped."""
    instants = np.asarray(instants, dtype=float)
    out = np.asarray(out, dtype=float)
    index = np.searchsorted(out, instants, side="right") - 1
    keep = index >= 0
    if not np.any(keep):
        raise MeasureError("no sampling instant follows an output edge")
    return (instants[keep] - out[index[keep]]) / period


def hold(instants, changes):
    """Least time from a sampling instant to the next change of p."""
    instants = np.asarray(instants, dtype=float)
    changes = np.sort(np.asarray(changes, dtype=float))
    index = np.searchsorted(changes, instants, side="right")
    keep = index < changes.size
    if not np.any(keep):
        raise MeasureError("no change of p follows a sampling instant")
    return float(np.min(changes[index[keep]] - instants[keep]))


def change_delays(out, changes, within):
    """Time from each output edge to the first change of p that follows it within the given time."""
    out = np.asarray(out, dtype=float)
    changes = np.sort(np.asarray(changes, dtype=float))
    index = np.searchsorted(changes, out, side="right")
    keep = index < changes.size
    delay = changes[index[keep]] - out[keep]
    delay = delay[delay < within]
    if delay.size == 0:
        raise MeasureError("p never changes after an output edge")
    return delay


def delays(out, chain):
    """Delay of each output edge from the clock edge that made it, walking back through the ripple chain.

    chain lists the rising edges of each cell's clock, input clock first.
    """
    out = np.asarray(out, dtype=float)
    start = out.copy()
    for edges in reversed(chain):
        edges = np.asarray(edges, dtype=float)
        index = np.searchsorted(edges, start, side="left") - 1
        if np.any(index < 0):
            raise MeasureError("an output edge has no clock edge before it")
        start = edges[index]
    return out - start


def high_times(rise, fall):
    """Time from each rising output edge to the next falling one."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    index = np.searchsorted(fall, rise, side="right")
    keep = index < fall.size
    if not np.any(keep):
        raise MeasureError("no falling edge follows a rising one")
    return fall[index[keep]] - rise[keep]


def rise_times(time, value, supply):
    """10% to 90% time of each complete rising edge."""
    low = crossings(time, value, 0.1 * supply, "rise")
    high = crossings(time, value, 0.9 * supply, "rise")
    index = np.searchsorted(low, high, side="right") - 1
    keep = index >= 0
    if not np.any(keep):
        raise MeasureError("no complete rising edge")
    return high[keep] - low[index[keep]]


def average_power(time, voltage, current, start, stop):
    """Mean power delivered by a source between start and stop; ngspice current flows into the source's plus node."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = -np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid) / (stop - start))


def edges(time, value, supply, edge="rise"):
    return crossings(time, value, supply / 2, edge)


def highest_counting(counts_right, low, high, halvings):
    """Bisect in equal frequency ratios between low, which counts right, and high, which is taken to fail
    unrun. Returns the highest frequency that counted right and the lowest that did not (or high)."""
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high) or halvings < 1:
        raise MeasureError(f"no search between {low} and {high} in {halvings} halvings")
    for _ in range(halvings):
        middle = float(np.sqrt(low * high))
        if counts_right(middle):
            low = middle
        else:
            high = middle
    return low, high


def headroom_pct(fmax, ring_top):
    """How far the highest right count lies above the ring's top, in percent."""
    values = np.array([fmax, ring_top], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"frequencies must be positive, got {fmax} and {ring_top}")
    return float(100 * (fmax / ring_top - 1))
