"""Bit-exact twins of kedss_mash and kedss_triangle, one divided clock edge at a time."""

from dataclasses import dataclass

FRACTION_BITS = 20
FRACTION_MASK = (1 << FRACTION_BITS) - 1
WORD_MASK = (1 << 25) - 1
DIVIDER_BASE = 16

# the package's spread constants (rtl/kedss_pkg.sv)
SPREAD_CYCLES = 640
SPREAD_SCALE = 2097
STEP_BITS = 31
LEVEL_BITS = 41
LEVEL_SHIFT = 20

TARGET_RESET = 24 << FRACTION_BITS
DEPTH_MAX = 8


def word(ratio):
    """The 25-bit target word nearest to a ratio N.frac."""
    value = round(ratio * (1 << FRACTION_BITS))
    if not 0 <= value <= WORD_MASK:
        raise ValueError(f"ratio {ratio} does not fit the target word")
    return value


def rounded(target):
    """round(N.frac) as the modulator holds it, a half rounded up."""
    return (target >> FRACTION_BITS) + ((target >> (FRACTION_BITS - 1)) & 1)


@dataclass
class MashState:
    acc1: int = 0
    acc2: int = 0
    carry2_delay: int = 0
    p: int = (TARGET_RESET >> FRACTION_BITS) - DIVIDER_BASE


class Mash:
    """kedss_mash after its handshake: the target and the hold are the loaded shadow register."""

    def __init__(self, state=None):
        self.state = MashState(**vars(state)) if state is not None else MashState()

    def edge(self, target, hold=False, deviation=0):
        """One rising divided edge with the inputs held before it. Returns p after the edge."""
        if not 0 <= target <= WORD_MASK or not 0 <= deviation <= FRACTION_MASK:
            raise ValueError("target or deviation out of range")
        s = self.state
        value = (target - deviation) & WORD_MASK
        integer_mode = (target & FRACTION_MASK) == 0 and deviation == 0
        if hold or integer_mode:
            s.acc1 = s.acc2 = s.carry2_delay = 0
            ratio = rounded(target) if hold else value >> FRACTION_BITS
        else:
            sum1 = s.acc1 + (value & FRACTION_MASK)
            sum2 = s.acc2 + (sum1 & FRACTION_MASK)
            carry1, carry2 = sum1 >> FRACTION_BITS, sum2 >> FRACTION_BITS
            ratio = (value >> FRACTION_BITS) + carry1 + carry2 - s.carry2_delay
            s.acc1, s.acc2, s.carry2_delay = sum1 & FRACTION_MASK, sum2 & FRACTION_MASK, carry2
        s.p = (ratio - DIVIDER_BASE) & 0xF
        return s.p


@dataclass
class TriangleState:
    count: int = 0
    step: int = 0
    level: int = 0
    active: bool = False


def spread_step(target, depth):
    """The deviation step for a depth code, in 2^-40 of the ratio a divided cycle."""
    return ((target >> 10) * depth * SPREAD_SCALE) & ((1 << STEP_BITS) - 1)


class Triangle:
    """kedss_triangle: 1 .. 640 steps down in frequency and 640 .. 1 back, zero only when stopped."""

    def __init__(self, state=None):
        self.state = TriangleState(**vars(state)) if state is not None else TriangleState()

    @property
    def deviation(self):
        """The deviation word that the modulator reads before the next edge, 2^-20 of the ratio."""
        return (self.state.level >> LEVEL_SHIFT) & FRACTION_MASK

    def edge(self, target, enable, depth, abort=False):
        """One rising divided edge. Returns the deviation after it."""
        if not 0 <= depth <= 15 or not 0 <= target <= WORD_MASK:
            raise ValueError("target or depth out of range")
        s = self.state
        level_mask = (1 << LEVEL_BITS) - 1
        if abort:
            s.count, s.level, s.active = 0, 0, False
        elif s.count == 0:
            if enable:
                s.step = spread_step(target, depth)
                s.level, s.count, s.active = s.step, 1, True
            else:
                s.level, s.active = 0, False
        else:
            if s.count < SPREAD_CYCLES:
                s.level = (s.level + s.step) & level_mask
            elif s.count > SPREAD_CYCLES:
                s.level = (s.level - s.step) & level_mask
            s.count = 0 if s.count == 2 * SPREAD_CYCLES - 1 else s.count + 1
        return self.deviation


def ratios(target, cycles, depth=None):
    """Divider ratios N = 16 + p over `cycles` divided edges, from cleared accumulators with the target (and,
    with a depth code, the spread enable) loaded on the edge before the first. The modulator reads the
    triangle's deviation as it stood before each edge, as the registers do."""
    mash, triangle = Mash(MashState()), Triangle()
    out = []
    for _ in range(cycles):
        deviation = triangle.deviation
        out.append(DIVIDER_BASE + mash.edge(target, False, deviation))
        triangle.edge(target, depth is not None, depth or 0)
    return out


def peak_deviation(target, depth):
    """The largest deviation word that the triangle reaches, 2^-20 of the ratio."""
    return (SPREAD_CYCLES * spread_step(target, depth)) >> LEVEL_SHIFT
