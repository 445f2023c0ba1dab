import math

from kedss import model, modulator


def lock_run_start(lock):
    """The index where the last run of True begins, or None if the last value is False."""
    if not lock or not lock[-1]:
        return None
    index = len(lock) - 1
    while index > 0 and lock[index - 1]:
        index -= 1
    return index


def ppm(frequency, hertz):
    if not (hertz > 0 and math.isfinite(frequency)):
        raise ValueError(f"no frequency error for {frequency} against {hertz}")
    return abs(frequency / hertz - 1) * 1e6


def worst_ppm(frequencies, hertz, start, stop=None):
    """The largest error in ppm of the periods from start to stop, infinite if there are none."""
    values = frequencies[start:stop]
    return max((ppm(value, hertz) for value in values), default=math.inf)


def settled_from(frequencies, hertz, limit=model.LOCK_PPM):
    """The first period from which every later one is within limit ppm, or None."""
    settled = None
    for index in range(len(frequencies) - 1, -1, -1):
        if ppm(frequencies[index], hertz) > limit:
            break
        settled = index
    return settled


def expected_band(parameters, target):
    """The lowest band whose divided clock at vpre the tvc reads as faster at the search ratio, or None."""
    needed = modulator.rounded(model.word(target)) * model.REFERENCE_HZ / (1 + parameters.tvc_trip)
    return next((band for band in sorted(parameters.bands) if parameters.curve(band)(parameters.vpre) > needed),
                None)


def double_sum_bounded(ratios, word):
    """Whether the double sum of (ratio - word), in 2^-20 of the ratio, stays within (-1, 0]."""
    if not ratios:
        raise ValueError("no ratios")
    one = 1 << model.FRACTION_BITS
    first = second = 0
    for ratio in ratios:
        first += ratio * one - word
        second += first
        if not -one < second <= 0:
            return False
    return True


def first_frame(starts, after):
    """The first mid-cycle after `after` on which tvc_start rises, or None."""
    return next((mid for mid in range(after + 1, len(starts)) if starts[mid] and not starts[mid - 1]), None)


def frame_ratios(times, ratios, start, period=model.PERIOD):
    """The ratios in force over the frame that starts on mid-cycle `start`: those set at every divided edge
    from the release (reference edge start + 1) to the comparator's edge (start + 6)."""
    return [ratio for time, ratio in zip(times, ratios) if (start + 1) * period <= time <= (start + 6) * period]


def zero_within(times, loaded, deviation, after, edges=2):
    """Whether the deviation reads zero within `edges` divided edges of the first load of the modulator after
    time `after`, and that load's index (None if there is none)."""
    load = next((index for index, time in enumerate(times) if time > after and loaded[index]), None)
    if load is None:
        return False, None
    return any(value == 0 for value in deviation[load:load + edges + 1]), load
