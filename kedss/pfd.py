import numpy as np

from kedss.measure import MeasureError, crossings


def _pulse(time, value, level, after, name, pending):
    """The first pulse from after on. With pending, one already high at after begins there."""
    if pending and np.interp(after, time, value) > level:
        start = after
    else:
        rises = crossings(time, value, level, "rise")
        rises = rises[rises > after]
        if rises.size == 0:
            raise MeasureError(f"no {name} pulse after {after * 1e9:g} ns")
        start = rises[0]
    falls = crossings(time, value, level, "fall")
    falls = falls[falls > start]
    if falls.size == 0:
        raise MeasureError(f"the {name} pulse from {start * 1e9:g} ns does not end")
    return start, falls[0]


def _pair(time, traces, level, after, pending=False):
    reference = crossings(time, traces["ref"], level, "rise")
    reference = reference[reference > after]
    feedback = crossings(time, traces["fb"], level, "rise")
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError(f"no ref edge after {after * 1e9:g} ns, or no fb edge")
    applied = feedback[np.argmin(np.abs(feedback - reference[0]))] - reference[0]
    up_on, up_off = _pulse(time, traces["up"], level, after, "up", pending)
    dn_on, dn_off = _pulse(time, traces["dn"], level, after, "dn", pending)
    pulse = (up_off - up_on) - (dn_off - dn_on)
    return {"applied": applied, "pulse": pulse, "error": pulse - applied}, max(up_off, dn_off)


def first_pulses(time, traces, level):
    """The first up and dn pulses after en rises, against the phase error applied at the pfd's inputs, and the
    pair after them.

    traces holds ref, fb, en, up and dn. pulse is the up width less the dn width, error is pulse less the
    applied error (the fb edge nearest the first ref edge after en, less that ref edge), next_error is the same
    for the second pair, and held counts the up and dn edges seen while en was low, with a pulse still high when
    en rises. Such a pulse is taken to begin as en rises."""
    missing = [name for name in ("ref", "fb", "en", "up", "dn") if name not in traces]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} trace")
    time = np.asarray(time, dtype=float)
    for name, value in traces.items():
        if np.shape(value) != time.shape:
            raise MeasureError(f"the {name} trace has {np.size(value)} points against {time.size} times")

    enabled = crossings(time, traces["en"], level, "rise")
    if enabled.size != 1:
        raise MeasureError(f"en rises {enabled.size} times, once expected")
    start = enabled[0]
    first, end = _pair(time, traces, level, start, pending=True)
    second, _ = _pair(time, traces, level, end)

    held = 0
    for name in ("up", "dn"):
        rises = crossings(time, traces[name], level, "rise")
        held += int(np.count_nonzero(rises < start))
        held += int(np.interp(start, time, traces[name]) > level)
    return {**first, "next_error": second["error"], "held": held}


def worst(values):
    """The value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"finite values expected, got {values!r}")
    return float(values[np.argmax(np.abs(values))])
