import math


def reference_pwl(first, stop, period=25e-9, edge=0.3e-9, clear_at=1.5e-9, level="{vdd}"):
    """A reference clock from `first` on, after one short pulse at clear_at. Its falling edge is where a wrapper
    can release the pump enable, which also releases the pfd's flops."""
    if not first > clear_at + 1.5e-9:
        raise ValueError(f"the first edge at {first} must come after the clearing pulse at {clear_at}")
    points = [(0, "0"), (clear_at, "0"), (clear_at + edge, level), (clear_at + edge + 0.7e-9, level),
              (clear_at + 2 * edge + 0.7e-9, "0")]
    for index in range(math.ceil((stop - first) / period - 1e-6)):
        start = first + index * period
        high = start + period / 2
        points += [(start, "0"), (start + edge, level), (high, level), (high + edge, "0")]
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"
