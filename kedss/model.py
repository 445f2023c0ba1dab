import math
from dataclasses import dataclass, field, replace

import numpy as np

REFERENCE_HZ = 40e6
PERIOD = 1 / REFERENCE_HZ
FRACTION_BITS = 20
# the pfd's outside and late levels are valid this long after the reference edge
OUTSIDE_VALID = 5e-9
LOCK_PPM = 40.0


class ModelError(ValueError):
    pass


def word(ratio):
    """N.frac as the TARGET register's word, NINT [24:20] and NFRAC [19:0]."""
    return int(round(ratio * (1 << FRACTION_BITS)))


def ratio(target_word):
    return target_word / (1 << FRACTION_BITS)


@dataclass(frozen=True)
class Curve:
    """One band's measured frequency against vctrl, linear between points and along the end segments beyond."""
    volts: tuple
    hertz: tuple

    def __post_init__(self):
        volts, hertz = np.asarray(self.volts, float), np.asarray(self.hertz, float)
        if volts.ndim != 1 or volts.size < 2 or volts.shape != hertz.shape:
            raise ModelError(f"a curve needs two points or more, got {self.volts!r} and {self.hertz!r}")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
            raise ModelError("a curve point is not a number")
        if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0) or hertz[0] <= 0:
            raise ModelError(f"frequency must rise with vctrl: {self.hertz!r} at {self.volts!r}")

    def __call__(self, volts):
        x, y = self.volts, self.hertz
        if volts <= x[0]:
            # far below the measured points, as from a cold start, the ring is only kept running
            return max(y[0] + (volts - x[0]) * (y[1] - y[0]) / (x[1] - x[0]), 0.01 * y[0])
        if volts >= x[-1]:
            return y[-1] + (volts - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
        return float(np.interp(volts, x, y))

    def gain(self, volts):
        """Kvco in Hz/V: the slope of the segment that holds volts."""
        x, y = self.volts, self.hertz
        index = int(np.clip(np.searchsorted(x, volts) - 1, 0, len(x) - 2))
        return (y[index + 1] - y[index]) / (x[index + 1] - x[index])

    def voltage(self, hertz):
        """vctrl at which the band runs at hertz, along the end segments beyond the measured points."""
        x, y = self.volts, self.hertz
        if hertz <= y[0]:
            return x[0] + (hertz - y[0]) * (x[1] - x[0]) / (y[1] - y[0])
        if hertz >= y[-1]:
            return x[-1] + (hertz - y[-1]) * (x[-1] - x[-2]) / (y[-1] - y[-2])
        return float(np.interp(hertz, y, x))


@dataclass
class Parameters:
    """Everything the model takes from the corner's block benches."""
    bands: dict
    up: float
    down: float
    up_boost: float
    down_boost: float
    resistance: float
    c1: float
    c2: float
    window_late: float
    window_early: float
    reset_pulse: float
    tvc_trip: float
    vpre: float
    bias_time: float
    preset_tau: float
    corner: str = ""
    source: str = ""

    def __post_init__(self):
        self.bands = {int(band): curve if isinstance(curve, Curve) else Curve(tuple(curve[0]), tuple(curve[1]))
                      for band, curve in self.bands.items()}
        for name in ("up", "down", "up_boost", "down_boost", "resistance", "c1", "c2", "window_late",
                     "window_early", "vpre", "preset_tau"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive number, got {value!r}")
        for name in ("reset_pulse", "bias_time"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must be zero or more, got {value!r}")
        if not (isinstance(self.tvc_trip, (int, float)) and abs(self.tvc_trip) < 0.1):
            raise ModelError(f"tvc_trip is a relative period difference, got {self.tvc_trip!r}")

    def curve(self, band):
        try:
            return self.bands[band]
        except KeyError:
            raise ModelError(f"band {band} was not measured at corner {self.corner or '?'}") from None

    def currents(self, boosted):
        return (self.up_boost, self.down_boost) if boosted else (self.up, self.down)

    def to_dict(self):
        data = {name: getattr(self, name) for name in self.__dataclass_fields__ if name != "bands"}
        data["bands"] = {str(band): [list(curve.volts), list(curve.hertz)] for band, curve in sorted(self.bands.items())}
        return data

    @classmethod
    def from_dict(cls, data):
        data = dict(data)
        return cls(bands={int(band): tuple(curve) for band, curve in data.pop("bands").items()}, **data)


# filter and oscillator between two events

@dataclass(frozen=True)
class Segment:
    """vctrl over an interval with a constant pump current into R, C1 and C2, or with the preset closed.

    With the pump, the total charge grows linearly and the difference across R settles exponentially at the
    pole of C1 in series with C2. With the preset, vctrl and C1 both relax to vpre with the preset's time
    constant."""
    v2: float
    v1: float
    current: float
    preset: bool
    parameters: Parameters

    def _terms(self):
        p = self.parameters
        if self.preset:
            return p.vpre, 0.0, self.v2 - p.vpre, 1 / p.preset_tau
        total = p.c1 + p.c2
        pole = total / (p.resistance * p.c1 * p.c2)
        held = self.current * p.resistance * p.c1 / total
        start = self.v2 - self.v1
        # v2 = (charge + c1 * difference) / total
        base = (p.c1 * self.v1 + p.c2 * self.v2 + p.c1 * held) / total
        return base, self.current / total, p.c1 * (start - held) / total, pole

    def voltage(self, time):
        base, ramp, decay, rate = self._terms()
        return base + ramp * time + decay * math.exp(-rate * time)

    def area(self, time):
        """The integral of vctrl from the start of the interval."""
        base, ramp, decay, rate = self._terms()
        return base * time + ramp * time * time / 2 + decay * -math.expm1(-rate * time) / rate

    def state(self, time):
        p = self.parameters
        if self.preset:
            fall = math.exp(-time / p.preset_tau)
            return p.vpre + (self.v2 - p.vpre) * fall, p.vpre + (self.v1 - p.vpre) * fall
        total = p.c1 + p.c2
        pole = total / (p.resistance * p.c1 * p.c2)
        charge = p.c1 * self.v1 + p.c2 * self.v2 + self.current * time
        held = self.current * p.resistance * p.c1 / total
        difference = held + (self.v2 - self.v1 - held) * math.exp(-pole * time)
        return (charge + p.c1 * difference) / total, (charge - p.c2 * difference) / total


def cycles(curve, segment, time):
    """Oscillator cycles over [0, time] of a segment, with the band's curve taken as the chord between the
    voltages at its ends (the curve is linear between measured points, and a segment moves vctrl little)."""
    start, end = segment.v2, segment.voltage(time)
    frequency = curve(start)
    slope = (curve(end) - frequency) / (end - start) if abs(end - start) > 1e-9 else curve.gain(start)
    return frequency * time + slope * (segment.area(time) - start * time)


def crossing(curve, segment, needed, length):
    """The time within [0, length] at which the segment's cycles reach needed, by Newton's method."""
    start = segment.v2
    end = segment.voltage(length)
    frequency = curve(start)
    slope = (curve(end) - frequency) / (end - start) if abs(end - start) > 1e-9 else curve.gain(start)
    time = min(max(needed / max(frequency, 1.0), 0.0), length)
    for _ in range(30):
        value = frequency * time + slope * (segment.area(time) - start * time) - needed
        rate = frequency + slope * (segment.voltage(time) - start)
        step = value / rate
        time = min(max(time - step, 0.0), length)
        if abs(step) < 1e-16:
            break
    return time


# the analog plant: oscillator, divider, pfd, pump, filter and tvc

class Plant:
    """The loop's analog blocks, advanced in time between the logic's events.

    The divider counts `ratio` oscillator cycles from each divided edge, the ratio being the one set at or
    after that edge. Controls take effect when they are set."""

    def __init__(self, parameters, band, vctrl, c1=None, time=0.0, cycles_done=0.0, ratio=24, asleep_until=0.0):
        self.parameters = parameters
        self.time = time
        # before the bias settles the ring does not run and the preset holds nothing
        self.asleep_until = asleep_until
        self.v2 = vctrl
        self.v1 = vctrl if c1 is None else c1
        self.cycles = cycles_done
        self.ratio = ratio
        self.band = band
        self.preset = False
        self.pump_en = False
        self.boost = False
        # pfd: up and dn flip-flops, and the time both were set
        self.up = False
        self.down = False
        self.both_since = None
        self.up_since = None
        self.down_since = None
        self.last_error = 0.0
        self.errors = []
        self.reference_edges = []
        self.divided_edges = []
        self.total_cycles = 0.0
        # tvc
        self.tvc_reset = True
        self.tvc_start = False
        self.tvc_compare = False
        self.released = None
        self.divided_window = []
        self.faster = False
        self.done = False

    # controls
    def set_controls(self, band=None, preset=None, pump_en=None, boost=None, tvc_start=None, tvc_reset=None,
                     tvc_compare=None):
        if band is not None:
            self.band = band
        if preset is not None:
            self.preset = bool(preset)
        if pump_en is not None:
            self.pump_en = bool(pump_en)
        if boost is not None:
            self.boost = bool(boost)
        if tvc_start is not None:
            self.tvc_start = bool(tvc_start)
        if tvc_compare is not None:
            self.tvc_compare = bool(tvc_compare)
        if tvc_reset is not None:
            self.tvc_reset = bool(tvc_reset)
            if self.tvc_reset:
                self.released = None
                self.divided_window = []
                self.faster = False
                self.done = False

    def set_ratio(self, value):
        if not 16 <= value <= 31:
            raise ModelError(f"the divider counts 16 to 31, not {value}")
        self.ratio = value

    # pump current now
    def current(self):
        if not self.pump_en or self.preset:
            return 0.0
        up, down = self.parameters.currents(self.boost)
        return up * self.up - down * self.down

    def _next_internal(self):
        if self.both_since is not None:
            return self.both_since + self.parameters.reset_pulse
        return math.inf

    def advance(self, until):
        """Run to `until`, or to the first divided edge before it, whose time is returned."""
        if until < self.time - 1e-18:
            raise ModelError(f"time runs backwards: {until} after {self.time}")
        curve = self.parameters.curve(self.band)
        if self.time < self.asleep_until:
            self.time = min(until, self.asleep_until)
        while self.time < until:
            stop = min(until, self._next_internal())
            length = stop - self.time
            segment = Segment(self.v2, self.v1, self.current(), self.preset, self.parameters)
            gained = cycles(curve, segment, length)
            needed = self.ratio - self.cycles
            if gained >= needed:
                at = crossing(curve, segment, needed, length)
                self._move(segment, at, needed)
                self._divided_edge()
                return self.time
            self._move(segment, length, gained)
            if self.both_since is not None and self.time >= self._next_internal() - 1e-18:
                self._reset_pfd()
        return None

    def _move(self, segment, length, gained):
        self.v2, self.v1 = segment.state(length)
        self.time += length
        self.cycles += gained
        self.total_cycles += gained

    # pfd
    def _reset_pfd(self):
        self.up = self.down = False
        self.both_since = self.up_since = self.down_since = None

    def _pair_done(self, error):
        self.last_error = error
        self.errors.append((self.reference_edges[-1] if self.reference_edges else self.time, error))

    def reference_edge(self):
        self.reference_edges.append(self.time)
        if self.up:
            # a divided edge went missing for a whole period: up stays set
            pass
        else:
            self.up = True
            self.up_since = self.time
            if self.down:
                self._pair_done(self.down_since - self.time)
                self.both_since = self.time
        self._tvc_reference_edge()

    def _divided_edge(self):
        self.cycles -= self.ratio
        self.divided_edges.append(self.time)
        if not self.down:
            self.down = True
            self.down_since = self.time
            if self.up:
                self._pair_done(self.time - self.up_since)
                self.both_since = self.time
        self._tvc_divided_edge()

    def outside(self):
        """outside and late as the pfd gives them, valid from OUTSIDE_VALID after the last reference edge."""
        p = self.parameters
        if self.up and not self.down:
            return True, True
        error = self.last_error
        return bool(error > p.window_late or -error > p.window_early), bool(error > 0)

    # tvc
    def _tvc_reference_edge(self):
        if self.tvc_reset:
            return
        if self.tvc_compare and self.released is not None:
            self._decide()
        if self.tvc_start and self.released is None:
            self.released = self.time

    def _tvc_divided_edge(self):
        if self.tvc_reset or self.released is None or len(self.divided_window) >= 3:
            return
        self.divided_window.append(self.time)
        if len(self.divided_window) == 3:
            self.done = True

    def _decide(self):
        # a divided window still open at the comparator reads as faster, as a partly discharged capacitor does
        if len(self.divided_window) < 3:
            self.faster = True
            return
        divided = (self.divided_window[2] - self.divided_window[0]) / 2
        self.faster = (divided - PERIOD) / PERIOD < self.parameters.tvc_trip


# the logic's rules, as the RTL keeps them

def logic_constants(package):
    """The counts of the RTL package: every `localparam int NAME = value;`."""
    import re
    from pathlib import Path
    found = {name: int(value) for name, value in
             re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", Path(package).read_text())}
    if not found:
        raise ModelError(f"{package} has no integer constants")
    return found


class Mash:
    """The MASH 1-1 of the divided clock, bit for bit as kedss_mash: p is registered on each divided edge."""
    MASK = (1 << FRACTION_BITS) - 1

    def __init__(self, target_word, hold=True):
        self.target = target_word
        self.hold = hold
        self.deviation = 0
        self.acc1 = self.acc2 = self.carry2 = 0
        self.p = self.rounded() - 16

    def rounded(self):
        return (self.target >> FRACTION_BITS) + ((self.target >> (FRACTION_BITS - 1)) & 1)

    def state(self):
        return (self.acc1, self.acc2, self.carry2, self.p)

    def restore(self, state):
        self.acc1, self.acc2, self.carry2, self.p = state

    def edge(self):
        """One divided edge: the ratio for the period that starts here."""
        word = self.target - self.deviation
        integer_mode = (self.target & self.MASK) == 0 and self.deviation == 0
        if self.hold or integer_mode:
            self.acc1 = self.acc2 = self.carry2 = 0
            self.p = (self.rounded() if self.hold else word >> FRACTION_BITS) - 16
        else:
            sum1 = self.acc1 + (word & self.MASK)
            sum2 = self.acc2 + (sum1 & self.MASK)
            carry1, carry2 = sum1 >> FRACTION_BITS, sum2 >> FRACTION_BITS
            self.p = (word >> FRACTION_BITS) + carry1 + carry2 - self.carry2 - 16
            self.acc1, self.acc2, self.carry2 = sum1 & self.MASK, sum2 & self.MASK, carry2
        return 16 + self.p


@dataclass
class Record:
    """What a run keeps for each reference edge: its time, the oscillator cycles counted up to it, and at the
    mid-cycle after it the pfd's outside level and the logic's state."""
    edges: list = field(default_factory=list)
    cycles: list = field(default_factory=list)
    outside: list = field(default_factory=list)
    state: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    divided_count: list = field(default_factory=list)
    mash: dict = field(default_factory=dict)
    released: int = 0


class Sequencer:
    """The sequencer, lock detector and handshake of the RTL, mid-cycle by mid-cycle.

    transfer is the reference cycles from a launch until the divided clock has the new target and its
    acknowledge is back, and the hold reaches the modulator `hold_edges` divided edges after a launch."""

    def __init__(self, constants, target_word, transfer=8, hold_edges=3):
        self.constants = constants
        self.target = target_word
        self.transfer = transfer
        self.hold_edges = hold_edges
        self.state = "BIAS"
        self.count = 0
        self.band = 0
        self.slot = None
        self.inside = 0
        self.outside_run = 0
        self.boost_cycles = 0
        self.steps = 0
        self.preset_left = 0
        self.transfer_left = 0
        self.lock = False
        self.error = False
        self.boost = False
        self.spread = False

    def retarget(self, target_word):
        self.target = target_word
        self.state = "SEARCH"
        self.band = 0
        self.count = 0
        self.slot = None
        self.steps = 0
        self.lock = False
        self.error = False
        self.transfer_left = self.transfer

    def closed(self):
        return self.state in ("BOOST", "LOCK", "SPREAD")

    def mid_cycle(self, outside, late, faster, done):
        """One falling reference edge: the next state and the controls that the logic registers there."""
        c = self.constants
        self.count += 1
        launch = False
        self.transfer_left = max(self.transfer_left - 1, 0)

        # lock detector
        if self.closed():
            if outside:
                self.inside, self.outside_run = 0, self.outside_run + 1
            else:
                self.inside, self.outside_run = self.inside + 1, 0
        else:
            self.inside = self.outside_run = 0

        if self.state == "BIAS":
            if self.count >= c["BIAS_CYCLES"]:
                self.state, self.count, self.slot = "SEARCH", 0, None
                self.transfer_left = self.transfer
        elif self.state == "SEARCH":
            if self.slot is None:
                if self.count >= c["PRESET_CYCLES"] and self.transfer_left == 0:
                    self.slot = 0
            elif self.slot == 5:
                if faster and done:
                    self.state, self.slot, launch = "BOOST", None, True
                    self.boost_cycles = 0
                elif self.band == 15:
                    self.state, self.slot, self.error = "ERROR", None, True
                else:
                    self.band += 1
                    self.slot = 6
            else:
                self.slot = (self.slot + 1) % 8
        elif self.state == "PRESET":
            self.preset_left -= 1
            if self.preset_left <= 0:
                self.state, self.boost_cycles = "BOOST", 0
        elif self.state == "BOOST":
            self.boost_cycles += 1
            if self.inside >= c["LOCK_CYCLES"]:
                self.state, self.lock = "LOCK", True
            elif self.boost_cycles >= c["RECOVERY_CYCLES"]:
                self._recover(late)
        elif self.state in ("LOCK", "SPREAD"):
            if self.outside_run >= c["LOSS_CYCLES"]:
                self.state, self.lock, self.boost_cycles, self.inside = "BOOST", False, 0, 0
        self.boost = self.state == "BOOST" and outside
        return launch

    def _recover(self, late):
        # toward the sign of the phase error: a late divided clock needs a faster band
        if self.steps >= self.constants["RECOVERY_STEPS"] or self.band in (0, 15):
            self.state, self.error = "ERROR", True
            return
        self.band += 1 if late else -1
        self.steps += 1
        self.state, self.preset_left = "PRESET", self.constants["PRESET_CYCLES"]

    def controls(self):
        framing = self.state == "SEARCH" and self.slot is not None
        open_loop = self.state in ("BIAS", "SEARCH", "PRESET", "ERROR")
        return dict(band=self.band, preset=open_loop, pump_en=not open_loop, boost=self.boost,
                    tvc_start=framing and self.slot != 7, tvc_reset=not framing or self.slot == 7,
                    tvc_compare=framing and self.slot == 5)


class Loop:
    """The plant, the sequencer and the modulator run together from one reference edge to the next."""

    def __init__(self, parameters, constants, target_word, plant, sequencer, mash, edge_index=0):
        self.parameters = parameters
        self.constants = constants
        self.plant = plant
        self.sequencer = sequencer
        self.mash = mash
        self.edge_index = edge_index
        self.record = Record(edges=[edge_index * PERIOD], cycles=[plant.total_cycles])
        self.hold_release = None
        self.plant.set_controls(**sequencer.controls())

    def _divided_edge(self):
        count = len(self.plant.divided_edges)
        if self.hold_release is not None and count >= self.hold_release:
            self.mash.hold, self.hold_release = False, None
            self.record.released = count
        self.record.mash[count - 1] = self.mash.state()
        self.plant.set_ratio(self.mash.edge())

    def _run_to(self, time):
        while self.plant.advance(time) is not None:
            self._divided_edge()

    def period(self):
        """From just after reference edge k to just after edge k + 1, with the mid-cycle between."""
        k = self.edge_index
        plant, sequencer = self.plant, self.sequencer
        self._run_to((k + 0.5) * PERIOD)
        outside, late = plant.outside()
        launch = sequencer.mid_cycle(outside, late, plant.faster, plant.done)
        if launch and sequencer.state == "BOOST":
            self.hold_release = len(plant.divided_edges) + sequencer.hold_edges
        plant.set_controls(**sequencer.controls())
        if sequencer.state in ("BIAS", "SEARCH"):
            self.mash.hold = True
        self.record.outside.append(outside)
        self.record.state.append(sequencer.state)
        self.record.lock.append(sequencer.lock)
        self.record.divided_count.append(len(plant.divided_edges))

        self._run_to((k + 1) * PERIOD)
        plant.reference_edge()
        self.record.edges.append((k + 1) * PERIOD)
        self.record.cycles.append(plant.total_cycles)
        self.edge_index = k + 1


# lock time

@dataclass
class Outcome:
    """One case: what set its lock time, apart by phase of the sequence, from the reset or the write."""
    case: str
    locked: bool
    lock_time: float
    flag_time: float
    settle_time: float
    search_end: float
    acquisition_end: float
    band: int
    vctrl: float
    state: str
    flag_before_settling: bool
    lock_cycles_needed: int


def settled_from(frequency, reference, outside, start):
    """The first index from start on after which every period stays within LOCK_PPM of the reference run and
    every phase error inside the window, or None."""
    error = np.abs(np.asarray(frequency) / np.asarray(reference) - 1) * 1e6
    good = (error <= LOCK_PPM) & ~np.asarray(outside[:len(error)], dtype=bool)
    good[:start] = False
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    return int(bad[-1] + 1) if bad.size else start


def lock_voltage(parameters, band, frequency):
    return parameters.curve(band).voltage(frequency)


def reference_run(parameters, constants, target_word, band, start_edge, periods, mash_state):
    """A run started in exact lock at reference edge start_edge, the modulator in mash_state there: the
    per-period frequency that lock is judged against."""
    loop = in_lock(parameters, constants, target_word, band, start_edge, mash_state)
    for _ in range(periods):
        loop.period()
    return np.diff(loop.record.cycles) / PERIOD


def judge(loop, target_word, case, start_time, confirm):
    """Lock time of a finished run: the later of the flag and the settling, from start_time."""
    parameters, constants, record = loop.parameters, loop.constants, loop.record
    frequency = np.diff(record.cycles) / PERIOD
    states = record.state[:len(frequency)]
    closed = [index for index, state in enumerate(states) if state in ("BOOST", "LOCK", "SPREAD")]
    band = loop.sequencer.band
    common = dict(case=case, band=band, vctrl=loop.plant.v2, state=loop.sequencer.state)
    never = Outcome(locked=False, lock_time=math.inf, flag_time=math.inf, settle_time=math.inf,
                    search_end=math.inf, acquisition_end=math.inf, flag_before_settling=False,
                    lock_cycles_needed=0, **common)
    if not closed or not record.lock[-1]:
        return never
    first_closed = closed[0]
    flag = len(record.lock) - 1
    while flag > 0 and record.lock[flag - 1]:
        flag -= 1

    # the modulator's ratios line up with a reference run only after the last cycle slip
    offsets = np.asarray(record.divided_count[:len(frequency)]) - np.arange(len(frequency))
    start = first_closed
    slips = np.nonzero(np.diff(offsets[first_closed:]))[0]
    if slips.size:
        start = first_closed + int(slips[-1]) + 1
    while start < len(frequency) - 1 and record.divided_count[start] - 1 < record.released:
        start += 1
    fractional = target_word & Mash.MASK
    if fractional:
        first_edge = round(record.edges[0] / PERIOD)
        divided = record.divided_count[start] - 1
        reference = np.full(len(frequency), np.nan)
        reference[start:] = reference_run(parameters, constants, target_word, band, first_edge + start,
                                          len(frequency) - start, record.mash[divided])
    else:
        reference = np.full(len(frequency), ratio(target_word) * REFERENCE_HZ)
    settle = settled_from(frequency, np.where(np.isnan(reference), 1.0, reference), record.outside, start)
    if settle is None or len(frequency) - max(settle, flag) < confirm:
        return never
    outside = np.nonzero(np.asarray(record.outside[:len(frequency)], dtype=bool))[0]
    last_outside = int(outside[-1]) + 1 if outside.size else first_closed
    # inside samples in a row that the flag would need to rise no earlier than the settling
    run_start = last_outside
    needed = max(settle - run_start + 1, 0)
    at = lambda index: record.edges[index] - start_time
    return Outcome(locked=True, lock_time=max(at(flag), at(settle)), flag_time=at(flag), settle_time=at(settle),
                   search_end=at(first_closed), acquisition_end=at(max(last_outside, first_closed)),
                   flag_before_settling=flag < settle, lock_cycles_needed=needed, **common)


def run_until_locked(loop, target_word, case, start_time, horizon, confirm):
    """Periods until the lock is judged with `confirm` periods in lock behind it, or the horizon."""
    limit = int(round((start_time + horizon) / PERIOD))
    checked = 0
    while loop.edge_index < limit:
        loop.period()
        lock = loop.record.lock
        if len(lock) - checked >= confirm and len(lock) > confirm and all(lock[-confirm:]):
            checked = len(lock)
            outcome = judge(loop, target_word, case, start_time, confirm)
            if outcome.locked:
                return outcome
    return judge(loop, target_word, case, start_time, confirm)


HORIZON = 12e-6
CONFIRM = 40


def cold_start(parameters, constants, target_word, trip_offset=0.0, horizon=HORIZON, confirm=CONFIRM):
    """Reset released at time 0 with C1 and C2 empty and the bias off."""
    shifted = replace(parameters, tvc_trip=parameters.tvc_trip + trip_offset)
    mash = Mash(target_word)
    plant = Plant(shifted, 0, 0.0, ratio=16 + mash.p, asleep_until=parameters.bias_time)
    loop = Loop(shifted, constants, target_word, plant, Sequencer(constants, target_word), mash)
    case = f"cold start to {ratio(target_word):.6f}, tvc {trip_offset * 100:+.0f}%"
    return run_until_locked(loop, target_word, case, 0.0, horizon, confirm)


def in_lock(parameters, constants, target_word, band, edge_index=0, mash_state=None):
    """A loop in exact lock at a target in a band, with a divided edge on reference edge edge_index and the
    modulator in mash_state before it (cleared accumulators if none)."""
    vctrl = lock_voltage(parameters, band, ratio(target_word) * REFERENCE_HZ)
    mash = Mash(target_word, hold=False)
    if mash_state is not None:
        mash.restore(mash_state)
    plant = Plant(parameters, band, vctrl, time=edge_index * PERIOD)
    plant.set_ratio(mash.edge())
    sequencer = Sequencer(constants, target_word)
    sequencer.state, sequencer.lock, sequencer.band = "LOCK", True, band
    return Loop(parameters, constants, target_word, plant, sequencer, mash, edge_index=edge_index)


def retarget(parameters, constants, old_word, new_word, old_band, trip_offset=0.0, settle_periods=200,
             horizon=HORIZON, confirm=CONFIRM, spread=None):
    """A TARGET write from lock at old_word (with the triangle at `spread` deviation, if given), timed from the
    mid-cycle at which the write is taken."""
    shifted = replace(parameters, tvc_trip=parameters.tvc_trip + trip_offset)
    loop = in_lock(shifted, constants, old_word, old_band)
    if spread is not None:
        loop.mash.deviation = spread
        loop.sequencer.state = "SPREAD"
    for _ in range(settle_periods):
        loop.period()
    start = loop.edge_index * PERIOD + PERIOD / 2
    loop.mash.target, loop.mash.deviation = new_word, 0
    loop.sequencer.retarget(new_word)
    loop.record = Record(edges=[loop.edge_index * PERIOD], cycles=[loop.plant.total_cycles])
    case = (f"retarget from {ratio(old_word):.6f}{' in spread' if spread else ''} to {ratio(new_word):.6f}, "
            f"tvc {trip_offset * 100:+.0f}%")
    return run_until_locked(loop, new_word, case, start, horizon, confirm)


# sampled open-loop gain

def open_loop(parameters, kvco, divide, boosted=False):
    """The loop gain per reference period, from the phase error at one edge to the divided edge's move at the
    next: the pump's charge Icp·e at the edge into R, C1 and C2, the oscillator over the period, and the
    error's own memory 1/(z − 1). kvco in Hz/V."""
    import control
    from scipy.linalg import expm

    p = parameters
    up, down = p.currents(boosted)
    pump = (up + down) / 2
    a = np.array([[-1 / (p.resistance * p.c2), 1 / (p.resistance * p.c2)],
                  [1 / (p.resistance * p.c1), -1 / (p.resistance * p.c1)]])
    augmented = np.zeros((4, 4))
    augmented[:2, :2] = a * PERIOD
    augmented[:2, 2:] = np.eye(2) * PERIOD
    exponential = expm(augmented)
    transition, integral = exponential[:2, :2], exponential[:2, 2:]
    kick = np.array([[pump / p.c2], [0.0]])
    output = (PERIOD * kvco / divide) * integral[:1, :]
    correction = control.ss(transition, transition @ kick, output, output @ kick, PERIOD)
    return correction * control.tf([1], [1, -1], PERIOD)


def phase_margin(parameters, kvco, divide, boosted=False):
    """Phase margin in degrees and the unity-gain frequency in Hz of the sampled loop."""
    import control
    _, margin, _, crossover = control.margin(open_loop(parameters, kvco, divide, boosted))
    if not np.isfinite(margin):
        raise ModelError(f"the loop gain never crosses unity (Kvco {kvco / 1e6:.0f} MHz/V, N {divide:.3f})")
    return float(margin), float(crossover) / (2 * math.pi)


def responses(parameters, kvco, divide, frequency, boosted=False):
    """The sampled loop at each frequency (Hz): the open-loop gain, the closed loop seen by the reference and
    the divided clock (to the output's timing, so N times this is the transfer of phase), and the high-pass
    seen by the oscillator's own phase."""
    system = open_loop(parameters, kvco, divide, boosted)
    gain = np.asarray(system(np.exp(2j * math.pi * np.asarray(frequency) * PERIOD)), dtype=complex).ravel()
    return {"open": gain, "reference": gain / (1 + gain), "oscillator": 1 / (1 + gain)}


def mash_jitter(parameters, kvco, divide, low=10e3, high=20e6, points=2000):
    """Integrated rms timing jitter (s) that the MASH 1-1's quantization leaves at the output, through the loop.

    The second-order modulator moves the divided edge by T_vco (1 − z⁻¹)·ε, ε white with variance 1/12 at
    the reference rate, and the loop passes that edge to the output with its closed-loop response."""
    frequency = np.geomspace(low, high, points)
    oscillator_period = PERIOD / divide
    one_sided = 2 * oscillator_period ** 2 * (2 * np.sin(math.pi * frequency * PERIOD)) ** 2 / 12 * PERIOD
    closed = np.abs(responses(parameters, kvco, divide, frequency)["reference"]) ** 2
    return math.sqrt(np.trapezoid(one_sided * closed, frequency))


# the model's rows at one corner

def targets(step=1 / 64, low=18.0, high=24.0):
    count = int(round((high - low) / step))
    return [word(low + index * step) for index in range(count + 1)]


def sweep(parameters, constants, words=None, offsets=(0.01, -0.01)):
    """Cold starts to every target with the tvc's decision point moved by each offset, then the retargets
    18.0 to 24.0 and back, and one from spread, each with the same offsets."""
    outcomes = []
    chosen = {}
    for target_word in words or targets():
        for offset in offsets:
            outcome = cold_start(parameters, constants, target_word, offset)
            outcomes.append(outcome)
            if outcome.locked:
                chosen.setdefault(target_word, outcome.band)
    low, high = word(18.0), word(24.0)
    for old, new in ((low, high), (high, low)):
        if old not in chosen:
            raise ModelError(f"no cold start to {ratio(old):.1f} locked, so no retarget starts from it")
        for offset in offsets:
            outcomes.append(retarget(parameters, constants, old, new, chosen[old], offset))
    return outcomes
