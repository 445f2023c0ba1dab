import numpy as np

from kedss.measure import MeasureError

BANDS = 16
POINTS = 3
MIN_STEPS_PER_CYCLE = 50
POINT_COUNTS = {"gain": 7, "push": 2, "drift": 4}

# the highest lock point lies 3.8% above the band's frequency at vpre, the lowest the largest step and 4.3%
# below it, and the held band keeps 1% of each room in reserve
TARGET_MHZ = 960.0
LOCK_ABOVE = 0.038
LOCK_BELOW = 0.043
DRIFT_RESERVE = 0.01


class TuningTable:
    """Frequency of every band at the three control voltages, as the vco bench writes it."""

    def __init__(self, vctrl, frequency, steps_per_cycle):
        self.vctrl = vctrl
        self.frequency = frequency
        self.steps_per_cycle = steps_per_cycle


def rows_after_header(path, first):
    """The words of every line below a header line that starts with first."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not lines or lines[0][0] != first:
        raise MeasureError(f"{path}: no header line")
    return lines[1:]


def read_table(path):
    """Rows of band, vctrl (V), frequency (MHz) and time steps per cycle, one header line."""
    lines = rows_after_header(path, "band")
    try:
        rows = np.array([[float(word) for word in line] for line in lines])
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

    # rooms on the band the search stops in at 960 MHz, against the offsets of the highest and lowest lock points
    above = np.flatnonzero(at_vpre > TARGET_MHZ)
    if not above.size:
        raise MeasureError(f"no band reaches {TARGET_MHZ:g} MHz at vpre")
    chosen = above[0]
    room_above = frequency[chosen, -1] / at_vpre[chosen] - 1
    room_below = 1 - frequency[chosen, 0] / at_vpre[chosen]
    allowed = min(room_above - LOCK_ABOVE, room_below - steps.max() - LOCK_BELOW) - DRIFT_RESERVE
    return {
        "fmin_mhz": bottom[0],
        "fmax_mhz": top[-1],
        "overlap_pct": 100 * overlap.min(),
        "step_max_pct": 100 * steps.max(),
        "step_min_pct": 100 * steps.min(),
        **{f"step{band}_pct": 100 * step for band, step in enumerate(steps, start=1)},
        "band13_vpre_mhz": at_vpre[13],
        "band15_vpre_mhz": at_vpre[-1],
        "band0_low_mhz": frequency[0, 0],
        "span_min_pct": 100 * (span / at_vpre).min(),
        "room_band": chosen,
        "room_above_pct": 100 * room_above,
        "room_below_pct": 100 * room_below,
        "drift_allowed_pct": 100 * allowed,
    }


def read_points(path):
    """Rows of name, vctrl (V), temperature (C, or 'corner'), supply (V), frequency (MHz) and time steps per
    cycle, one header line, as the vco bench writes its gain, pushing and drift points."""
    points = {}
    for words in rows_after_header(path, "name"):
        if len(words) != 6 or words[0] not in POINT_COUNTS:
            raise MeasureError(f"{path}: a row is not name, vctrl, temperature, supply, frequency, steps: {words}")
        try:
            volts, supply, hertz, steps = (float(words[index]) for index in (1, 3, 4, 5))
            temperature = None if words[2] == "corner" else float(words[2])
        except ValueError:
            raise MeasureError(f"{path}: a value is not a number: {words}") from None
        if not all(np.isfinite([volts, supply, hertz, steps])) or hertz <= 0:
            raise MeasureError(f"{path}: a point did not oscillate or its measure failed: {words}")
        if steps < MIN_STEPS_PER_CYCLE:
            raise MeasureError(f"{path}: fewer than {MIN_STEPS_PER_CYCLE} time steps a cycle: {words}")
        points.setdefault(words[0], []).append((volts, temperature, supply, hertz))
    for name, count in POINT_COUNTS.items():
        if len(points.get(name, [])) != count:
            raise MeasureError(f"{path}: {count} {name} points expected, got {len(points.get(name, []))}")
    return points


def gain_figures(points, vpre, vdd):
    """Kvco at 0.5 V, 0.6 V, vpre and 1.2 V, pushing at the corner, and drift over both diagonals of temperature
    and supply, all of the band the search stops in at 960 MHz.

    Kvco at 0.5 V and 1.2 V is taken over the 50 mV inside the range, at 0.6 V and vpre over 100 mV about the
    point. Pushing is the change for a supply 50 mV either side of the corner's. Each drift is the frequency
    at 125 C over that at -40 C, the supply falling on one diagonal and rising on the other, and the largest
    change is the fastest of the four ends over the slowest, which the rooms must hold whichever end the search
    ran at."""
    gain = {round(volts, 3): hertz for volts, _, _, hertz in points["gain"]}
    wanted = [0.5, 0.55, 0.65, round(vpre - 0.05, 3), round(vpre + 0.05, 3), 1.15, 1.2]
    if sorted(gain) != sorted(wanted):
        raise MeasureError(f"gain points at {sorted(gain)} V, {wanted} expected")
    kvco = {
        "kvco_0v5_mhz_per_v": (gain[0.55] - gain[0.5]) / 0.05,
        "kvco_0v6_mhz_per_v": (gain[0.65] - gain[0.55]) / 0.1,
        "kvco_vpre_mhz_per_v": (gain[wanted[4]] - gain[wanted[3]]) / 0.1,
        "kvco_1v2_mhz_per_v": (gain[1.2] - gain[1.15]) / 0.05,
    }

    push = {round(supply - vdd, 3): hertz for _, _, supply, hertz in points["push"]}
    if sorted(push) != [-0.05, 0.05]:
        raise MeasureError(f"pushing points at {sorted(push)} V from the corner's supply, -0.05 and 0.05 expected")
    pushing = (push[0.05] - push[-0.05]) / 0.1

    drift = {(temperature, round(supply, 2)): hertz for _, temperature, supply, hertz in points["drift"]}
    ends = [(temperature, supply) for temperature in (-40.0, 125.0) for supply in (1.71, 1.89)]
    if sorted(drift) != ends:
        raise MeasureError(f"drift points at {sorted(drift)}, {ends} expected")
    falling = drift[(125.0, 1.71)] / drift[(-40.0, 1.89)] - 1
    rising = drift[(125.0, 1.89)] / drift[(-40.0, 1.71)] - 1
    return {
        **kvco,
        "kvco_0v5_share": kvco["kvco_0v5_mhz_per_v"] / kvco["kvco_vpre_mhz_per_v"],
        "pushing_mhz_per_v": pushing,
        "pushing_share": pushing / kvco["kvco_vpre_mhz_per_v"],
        "drift_supply_falling_pct": 100 * falling,
        "drift_supply_rising_pct": 100 * rising,
        "drift_pct": 100 * max(abs(falling), abs(rising)),
        "drift_ends_pct": 100 * (max(drift.values()) / min(drift.values()) - 1),
    }
