import bisect
import math
import re
from dataclasses import dataclass, field, replace

import numpy as np

from pathlib import Path

from kedss import modulator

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
        index = min(bisect.bisect_right(x, volts), len(x) - 1)
        return y[index - 1] + (volts - x[index - 1]) * (y[index] - y[index - 1]) / (x[index] - x[index - 1])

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
        # the lowest and highest vctrl at the end of a doubled pulse
        self.boosted_low = math.inf
        self.boosted_high = -math.inf

    # controls
    def set_controls(self, band=None, preset=None, pump_en=None, boost=None, tvc_start=None, tvc_reset=None,
                     tvc_compare=None):
        if band is not None:
            self.band = band
        if preset is not None:
            self.preset = bool(preset)
        if pump_en is not None:
            self.pump_en = bool(pump_en)
            # the pfd's flops are held reset while the pump is disabled
            if not self.pump_en:
                self._reset_pfd()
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
                # an edge already overdue, as after a phase step, comes at once and keeps its excess
                at = crossing(curve, segment, needed, length) if needed > 0 else 0.0
                self._move(segment, at, max(needed, 0.0))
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
        if self.boost and segment.current != 0 and length > 0:
            self.boosted_low = min(self.boosted_low, self.v2)
            self.boosted_high = max(self.boosted_high, self.v2)

    # pfd
    def _reset_pfd(self):
        self.up = self.down = False
        self.both_since = self.up_since = self.down_since = None

    def _pair_done(self, error):
        self.last_error = error
        self.errors.append((self.reference_edges[-1] if self.reference_edges else self.time, error))

    def reference_edge(self):
        self.reference_edges.append(self.time)
        # a divided edge that went missing for a whole period leaves up set
        if self.pump_en and not self.up:
            self.up = True
            self.up_since = self.time
            if self.down:
                self._pair_done(self.down_since - self.time)
                self.both_since = self.time
        self._tvc_reference_edge()

    def _divided_edge(self):
        self.cycles -= self.ratio
        self.divided_edges.append(self.time)
        if self.pump_en and not self.down:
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


# the logic, as the RTL keeps it

def logic_constants(package):
    """The counts of the RTL package: every `localparam int NAME = value;`."""
    found = {name: int(value) for name, value in
             re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", Path(package).read_text())}
    missing = {"BIAS_CYCLES", "PRESET_CYCLES", "LOCK_CYCLES", "LOSS_CYCLES", "RECOVERY_CYCLES",
               "RECOVERY_STEPS", "HANDSHAKE_CYCLES"} - set(found)
    if missing:
        raise ModelError(f"{package} lacks {sorted(missing)}")
    return found


class Reference:
    """kedss_regs, kedss_sequencer and kedss_lock_detector: every register, updated on each falling reference
    edge from the values before it, as the RTL does."""

    def __init__(self, constants, target_word, spread_enable=False, depth=4):
        self.constants = constants
        # registers
        self.target, self.spread_enable, self.depth = target_word, spread_enable, depth
        self.retarget = self.respread = False
        self.ack_meta = self.ack_sync = self.active_meta = self.spreading = 0
        self.pending, self.timer = False, 0
        self.request = 0
        self.sent = dict(target=modulator.TARGET_RESET, hold=True, spread=False, depth=4, abort=True)
        self.state, self.band, self.count, self.steps = "BIAS", 0, 0, 0
        self.framing, self.slot, self.recovering, self.late_seen = False, 0, False, False
        self.preset, self.pump_en, self.boost = True, False, False
        self.tvc_start, self.tvc_reset, self.tvc_compare = False, True, False
        self.lock, self.hold, self.launch, self.search_error = False, True, False, False
        self.done_armed = False
        self.inside = self.outside_run = 0
        self.write = None

    def write_target(self, target_word):
        """A TARGET write, taken at the next falling edge."""
        self.write = target_word

    def falling_edge(self, outside, late, faster, done, ack, spread_active):
        c = self.constants
        busy = bool(self.request ^ self.ack_sync)
        send = (self.launch or self.pending) and not busy
        waiting = busy or self.pending
        idle = not busy and not self.pending and not self.launch
        timeout = waiting and not self.launch and self.timer == c["HANDSHAKE_CYCLES"] - 1
        lock_hit = self.pump_en and not outside and self.inside == c["LOCK_CYCLES"] - 1
        loss_hit = self.pump_en and outside and self.outside_run == c["LOSS_CYCLES"] - 1

        # sequencer
        state, band, steps, framing = self.state, self.band, self.steps, self.framing
        count = self.count + 1
        slot = (self.slot + 1) % 8
        recovering, launch, error = self.recovering, False, self.search_error
        if self.state == "BIAS":
            if self.count == c["BIAS_CYCLES"]:
                state, framing, launch = "SEARCH", False, True
        elif self.state == "SEARCH":
            if not self.framing:
                if self.count >= c["PRESET_CYCLES"] and idle:
                    framing, slot = True, 0
            elif self.slot == 5:
                # done as it stood before the comparator's edge: a window that closes after it was read open
                if faster and self.done_armed:
                    state, framing, count, steps, launch = "BOOST", False, 1, 0, True
                elif self.band == 15:
                    state, framing, error, launch = "ERROR", False, True, True
                else:
                    band = self.band + 1
        elif self.state == "BOOST":
            if self.recovering:
                if self.count == c["PRESET_CYCLES"]:
                    recovering, count = False, 1
            elif lock_hit:
                state, steps, launch = "LOCK", 0, True
            elif self.count == c["RECOVERY_CYCLES"]:
                if self.steps == c["RECOVERY_STEPS"] or self.band in (0, 15):
                    state, error, launch = "ERROR", True, True
                else:
                    # toward the sign of the last phase error outside the window
                    band = self.band + 1 if self.late_seen else self.band - 1
                    steps, recovering, count = self.steps + 1, True, 1
        elif self.state in ("LOCK", "SPREAD"):
            if loss_hit:
                state, count, launch = "BOOST", 1, True
            else:
                if self.state == "LOCK" and self.spreading:
                    state = "SPREAD"
                if self.state == "SPREAD" and not self.spreading and idle:
                    state = "LOCK"
                if self.respread:
                    launch = True
        if timeout and self.state != "ERROR" and state != "ERROR":
            state, framing, recovering, error, launch = "ERROR", False, False, True, True
        if self.retarget and self.state != "BIAS":
            state, band, count, steps = "SEARCH", 0, 1, 0
            framing, recovering, launch, error = False, False, True, False
        if not framing:
            slot = 0
        closed = (state == "BOOST" and not recovering) or state in ("LOCK", "SPREAD")
        frame_open = state == "SEARCH" and framing and slot != 7

        # lock detector
        if not self.pump_en:
            inside, outside_run = 0, 0
        elif outside:
            inside, outside_run = 0, min(self.outside_run + 1, c["LOSS_CYCLES"])
        else:
            inside, outside_run = min(self.inside + 1, c["LOCK_CYCLES"]), 0

        # registers: the transfer reads the values from before this edge
        if self.launch and busy:
            self.pending = True
        if send:
            self.pending = False
            self.sent = dict(target=self.target, hold=self.hold, spread=self.spread_enable and self.lock,
                             depth=self.depth, abort=not self.lock)
            self.request ^= 1
        if not waiting or self.launch or send:
            self.timer = 0
        elif self.timer != c["HANDSHAKE_CYCLES"]:
            self.timer += 1
        self.ack_meta, self.ack_sync = ack, self.ack_meta
        self.active_meta, self.spreading = spread_active, self.active_meta
        self.retarget = self.write is not None
        if self.write is not None:
            self.target, self.write = self.write, None
        self.respread = False
        if self.pump_en and outside:
            self.late_seen = late
        self.state, self.band, self.count, self.steps = state, band, count, steps
        self.framing, self.slot, self.recovering = framing, slot, recovering
        self.boost = closed and state == "BOOST" and outside and self.pump_en
        self.preset, self.pump_en = not closed, closed
        self.tvc_start, self.tvc_reset = frame_open, not frame_open
        self.tvc_compare = frame_open and slot == 5
        self.done_armed = bool(done) if frame_open and slot == 5 else self.done_armed and frame_open
        self.lock = state in ("LOCK", "SPREAD")
        self.hold = state in ("BIAS", "SEARCH", "ERROR")
        self.launch, self.search_error = launch, error
        self.inside, self.outside_run = inside, outside_run

    def controls(self):
        return dict(band=self.band, preset=self.preset, pump_en=self.pump_en, boost=self.boost,
                    tvc_start=self.tvc_start, tvc_reset=self.tvc_reset, tvc_compare=self.tvc_compare)


class Divided:
    """kedss_mash's side of the handshake with the modulator twins, on each rising divided edge."""

    def __init__(self, target_word=modulator.TARGET_RESET, hold=True):
        self.meta = self.sync = self.seen = self.ack_delay = self.ack = 0
        self.target, self.hold, self.spread, self.depth, self.abort = target_word, hold, False, 4, True
        self.mash = modulator.Mash()
        self.mash.state.p = modulator.rounded(target_word) - 16
        self.triangle = modulator.Triangle()

    def snapshot(self):
        mash, triangle = self.mash.state, self.triangle.state
        return ((mash.acc1, mash.acc2, mash.carry2_delay, mash.p),
                (triangle.count, triangle.step, triangle.level, triangle.active),
                (self.target, self.hold, self.spread, self.depth, self.abort))

    def restore(self, snapshot):
        mash, triangle, (self.target, self.hold, self.spread, self.depth, self.abort) = snapshot
        self.mash = modulator.Mash(modulator.MashState(*mash))
        self.triangle = modulator.Triangle(modulator.TriangleState(*triangle))

    def rising_edge(self, request, sent, replay=False):
        """One edge: the modulator steps on the values from before it. Returns the ratio after it.

        With replay, the handshake is left out and `sent` (or None) is what this edge loads."""
        deviation = self.triangle.deviation
        p = self.mash.edge(self.target, self.hold, deviation)
        self.triangle.edge(self.target, self.spread, self.depth, self.abort or self.hold)
        if replay:
            loaded = sent is not None
        else:
            loaded = self.sync != self.seen
            self.ack, self.ack_delay = self.ack_delay, self.seen
            self.meta, self.sync = request, self.meta
            if loaded:
                self.seen = 1 - self.seen
        self.loaded = dict(sent) if loaded else None
        if loaded:
            self.target, self.hold, self.spread = sent["target"], sent["hold"], sent["spread"]
            self.depth, self.abort = sent["depth"], sent["abort"]
        return 16 + p

    @property
    def spread_active(self):
        return int(self.triangle.state.active)


@dataclass
class Record:
    """What a run keeps for each reference edge: its time, the oscillator cycles counted up to it, and at the
    mid-cycle after it the pfd's outside level, the logic's state and the divided edges counted so far."""
    edges: list = field(default_factory=list)
    cycles: list = field(default_factory=list)
    outside: list = field(default_factory=list)
    state: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    divided_count: list = field(default_factory=list)
    snapshots: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)


class Loop:
    """The plant and both sides of the logic, from one reference edge to the next."""

    def __init__(self, parameters, constants, plant, reference, divided, edge_index=0, replay=None):
        self.parameters = parameters
        self.constants = constants
        self.plant = plant
        self.reference = reference
        self.divided = divided
        self.edge_index = edge_index
        # another run's loads of the modulator, by divided edge, and the offset of its edge count
        self.replay = replay
        self.record = Record(edges=[edge_index * PERIOD], cycles=[plant.total_cycles])
        self.plant.set_controls(**reference.controls())

    def _divided_edge(self):
        index = len(self.plant.divided_edges) - 1
        if self.replay is not None:
            loads, offset = self.replay
            self.plant.set_ratio(self.divided.rising_edge(None, loads.get(index + offset), replay=True))
            return
        if self.reference.pump_en:
            self.record.snapshots[index] = self.divided.snapshot()
        self.plant.set_ratio(self.divided.rising_edge(self.reference.request, self.reference.sent))
        if self.divided.loaded is not None:
            self.record.loads[index] = self.divided.loaded

    def _run_to(self, time):
        while self.plant.advance(time) is not None:
            self._divided_edge()

    def period(self):
        """From just after reference edge k to just after edge k + 1, with the falling edge between."""
        k = self.edge_index
        plant, reference = self.plant, self.reference
        self._run_to((k + 0.5) * PERIOD)
        outside, late = plant.outside()
        reference.falling_edge(outside, late, plant.faster, plant.done, self.divided.ack,
                               self.divided.spread_active)
        plant.set_controls(**reference.controls())
        self.record.outside.append(outside)
        self.record.state.append(reference.state)
        self.record.lock.append(reference.lock)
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
    bias_end: float
    search_end: float
    acquisition_end: float
    divide: float
    band: int
    vctrl: float
    state: str
    flag_before_settling: bool
    lock_cycles_needed: int
    boosted_low: float = math.inf
    boosted_high: float = -math.inf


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


def in_lock(parameters, constants, target_word, band, edge_index=0, snapshot=None, spread_depth=None, replay=None):
    """A loop in exact lock in a band, with a divided edge on reference edge edge_index, the modulator in the
    snapshot's state before it (running from cleared accumulators if none), and with spread_depth, the
    triangle running from its start in SPREAD."""
    reference = Reference(constants, target_word, spread_enable=spread_depth is not None, depth=spread_depth or 4)
    reference.state, reference.band, reference.lock = "LOCK", band, True
    reference.preset, reference.pump_en, reference.hold = False, True, False
    divided = Divided(target_word, hold=False)
    divided.abort = False
    if snapshot is not None:
        divided.restore(snapshot)
    if spread_depth is not None:
        reference.state, reference.spreading, reference.active_meta = "SPREAD", 1, 1
        divided.spread, divided.depth = True, spread_depth
    reference.sent = dict(target=divided.target, hold=divided.hold, spread=divided.spread, depth=divided.depth,
                          abort=divided.abort)
    frequency = ratio(target_word - divided.triangle.deviation) * REFERENCE_HZ
    plant = Plant(parameters, band, lock_voltage(parameters, band, frequency), time=edge_index * PERIOD)
    loop = Loop(parameters, constants, plant, reference, divided, edge_index=edge_index, replay=replay)

    # the divided edge on the start edge, which the pfd has already paired with it
    plant.divided_edges.append(plant.time)
    loop._divided_edge()
    return loop


def reference_run(parameters, constants, target_word, band, start_edge, periods, snapshot, loads, first):
    """A run started in exact lock at reference edge start_edge, the modulator as the snapshot had it before
    divided edge `first` and loaded as `loads` has it from there: the per-period frequency that lock is judged
    against."""
    loop = in_lock(parameters, constants, target_word, band, start_edge, snapshot, replay=(loads, first))
    for _ in range(periods):
        loop.period()
    return np.diff(loop.record.cycles) / PERIOD


def judge(loop, target_word, case, start_time, confirm):
    """Lock time of a finished run: the later of the flag and the settling, from start_time."""
    parameters, constants, record = loop.parameters, loop.constants, loop.record
    frequency = np.diff(record.cycles) / PERIOD
    states = record.state[:len(frequency)]
    searching = [index for index, state in enumerate(states) if state in ("BIAS", "SEARCH")]
    after = searching[-1] + 1 if searching else 0
    closed = [index for index, state in enumerate(states) if state in ("BOOST", "LOCK", "SPREAD") and index >= after]
    band = loop.reference.band
    common = dict(case=case, band=band, vctrl=loop.plant.v2, state=loop.reference.state,
                  divide=ratio(target_word), boosted_low=loop.plant.boosted_low,
                  boosted_high=loop.plant.boosted_high)
    never = Outcome(locked=False, lock_time=math.inf, flag_time=math.inf, settle_time=math.inf,
                    bias_end=math.inf, search_end=math.inf, acquisition_end=math.inf, flag_before_settling=False,
                    lock_cycles_needed=0, **common)
    if not closed or not record.lock[-1]:
        return never
    first_closed = closed[0]
    flag = len(record.lock) - 1
    while flag > 0 and record.lock[flag - 1]:
        flag -= 1

    # the modulator's ratios line up with a reference run only after the last cycle slip, once it runs
    offsets = np.asarray(record.divided_count[:len(frequency)]) - np.arange(len(frequency))
    start = first_closed
    slips = np.nonzero(np.diff(offsets[first_closed:]))[0]
    if slips.size:
        start = first_closed + int(slips[-1]) + 1

    def running(index):
        snapshot = record.snapshots.get(record.divided_count[index] - 1)
        return snapshot is not None and not snapshot[2][1]

    while start < len(frequency) - 1 and not running(start):
        start += 1
    # an integer target's reference run is a constant, unless spread runs after the lock
    first_edge = round(record.edges[0] / PERIOD)
    first = record.divided_count[start] - 1
    reference = np.ones(len(frequency))
    reference[start:] = reference_run(parameters, constants, target_word, band, first_edge + start,
                                      len(frequency) - start, record.snapshots[first], record.loads, first)
    settle = settled_from(frequency, reference, record.outside, start)
    if settle is None or len(frequency) - max(settle, flag) < confirm:
        return never
    outside = np.nonzero(np.asarray(record.outside[:len(frequency)], dtype=bool))[0]
    last_outside = int(outside[-1]) + 1 if outside.size else first_closed
    at = lambda index: record.edges[index] - start_time
    bias = next((index for index, state in enumerate(states) if state != "BIAS"), 0)
    return Outcome(locked=True, lock_time=max(at(flag), at(settle)), flag_time=at(flag), settle_time=at(settle),
                   bias_end=at(bias), search_end=at(first_closed), acquisition_end=at(max(last_outside, first_closed)),
                   flag_before_settling=flag < settle,
                   lock_cycles_needed=max(settle - last_outside + 1, 0), **common)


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
    divided = Divided()
    plant = Plant(shifted, 0, 0.0, ratio=16 + divided.mash.state.p, asleep_until=parameters.bias_time)
    loop = Loop(shifted, constants, plant, Reference(constants, target_word), divided)
    case = f"cold start to {ratio(target_word):.6f}, tvc {trip_offset * 100:+.0f}%"
    return run_until_locked(loop, target_word, case, 0.0, horizon, confirm)


def retarget(parameters, constants, old_word, new_word, old_band, trip_offset=0.0, settle_periods=100,
             horizon=HORIZON, confirm=CONFIRM, spread_depth=None):
    """A TARGET write from lock at old_word (in SPREAD with spread_depth, if given, the triangle taken to its
    bottom first), timed from the falling edge that takes the write."""
    shifted = replace(parameters, tvc_trip=parameters.tvc_trip + trip_offset)
    loop = in_lock(shifted, constants, old_word, old_band, spread_depth=spread_depth)
    periods = settle_periods
    if spread_depth is not None:
        periods += modulator.SPREAD_CYCLES * old_word // new_word
    for _ in range(periods):
        loop.period()
    start = (loop.edge_index + 0.5) * PERIOD
    loop.reference.write_target(new_word)
    loop.record = Record(edges=[loop.edge_index * PERIOD], cycles=[loop.plant.total_cycles])
    case = (f"retarget from {ratio(old_word):.6f}{' in spread' if spread_depth else ''} to {ratio(new_word):.6f},"
            f" tvc {trip_offset * 100:+.0f}%")
    return run_until_locked(loop, new_word, case, start, horizon, confirm)


# the model's rows at one corner

def targets(step=1 / 64, low=18.0, high=24.0):
    count = int(round((high - low) / step))
    return [word(low + index * step) for index in range(count + 1)]


def sweep(parameters, constants, words=None, offsets=(0.01, -0.01), spread_depth=4):
    """Cold starts to every target with the tvc's decision point moved by each offset, then the retargets
    18.0 to 24.0 and back, and 24.0 in spread to 18.0, each with the same offsets."""
    outcomes = []
    chosen = {}
    for target_word in words or targets():
        for offset in offsets:
            outcome = cold_start(parameters, constants, target_word, offset)
            outcomes.append(outcome)
            if outcome.locked:
                chosen.setdefault(target_word, outcome.band)
    low, high = word(18.0), word(24.0)
    for old, new, depth in ((low, high, None), (high, low, None), (high, low, spread_depth)):
        if old not in chosen:
            raise ModelError(f"no cold start to {ratio(old):.1f} locked, so no retarget starts from it")
        for offset in offsets:
            outcomes.append(retarget(parameters, constants, old, new, chosen[old], offset, spread_depth=depth))
    return outcomes


# the lock flag against the spread of Kvco/N

KVCO_SCALES = (0.7, 1.3)
SCALED_STEP = 1 / 8


def scaled(parameters, factor):
    """The corner's parameters with every band's slope multiplied by factor about its frequency at vpre."""
    bands = {}
    for band, curve in parameters.bands.items():
        centre = curve(parameters.vpre)
        bands[band] = Curve(curve.volts, tuple(centre + factor * (hertz - centre) for hertz in curve.hertz))
    return replace(parameters, bands=bands)


def scale_label(factor):
    return f"kvco_{factor:.1f}".replace(".", "p")


def kvco_spread(parameters, constants, factors=KVCO_SCALES, step=SCALED_STEP):
    """Cold starts and retargets in `step` steps with every band's curve scaled by each factor: the figures of
    each scaling under its label, and every outcome."""
    figures, cases, outcomes = {}, {}, []
    for factor in factors:
        label = scale_label(factor)
        curves = scaled(parameters, factor)
        found = sweep(curves, constants, targets(step))
        worst = max(found, key=lambda outcome: outcome.lock_time)
        needed = max(found, key=lambda outcome: outcome.lock_cycles_needed)
        (normal, _, normal_case), (boost, _, boost_case) = margins(curves, found)
        figures.update({f"lock_us_{label}": worst.lock_time * 1e6 if worst.locked else HORIZON * 1e6,
                        f"lock_cycles_needed_{label}": needed.lock_cycles_needed,
                        f"flag_before_settling_{label}": sum(outcome.flag_before_settling for outcome in found),
                        f"model_unlocked_{label}": sum(not outcome.locked for outcome in found),
                        f"pm_normal_deg_{label}": normal, f"pm_boost_deg_{label}": boost})
        cases.update({f"lock_us_{label}": worst.case, f"lock_cycles_needed_{label}": needed.case,
                      f"pm_normal_deg_{label}": normal_case, f"pm_boost_deg_{label}": boost_case})
        outcomes += found
    return figures, cases, outcomes


def boosted_room(outcomes, compliance):
    """The smaller distance in volts from the ends of vctrl under doubled pulses, over every outcome, to the ends
    of the pump's compliance (low, high); negative where a pulse left it."""
    low = min((outcome.boosted_low for outcome in outcomes), default=math.inf)
    high = max((outcome.boosted_high for outcome in outcomes), default=-math.inf)
    if not (math.isfinite(low) and math.isfinite(high)):
        raise ModelError("no case ran a doubled pulse, so the pump's compliance is not judged")
    bottom, top = compliance
    return min(top - high, low - bottom), low, high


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


# spread

def spread_depth(parameters, constants, target_word, band, depth=4, triangles=2):
    """The output's down-spread in percent: a triangle fitted to the per-period frequency over whole
    triangles of spread from lock, its depth taken from the fit's top."""
    loop = in_lock(parameters, constants, target_word, band, spread_depth=depth)
    for _ in range(2 * modulator.SPREAD_CYCLES * triangles):
        loop.period()
    frequency = np.diff(loop.record.cycles) / PERIOD
    divided = np.asarray(loop.record.divided_count[:len(frequency)], dtype=float)

    # the triangle's phase follows the divided edges: 0 at its top, 1 at its bottom
    position = np.mod(divided - divided[0], 2 * modulator.SPREAD_CYCLES) / modulator.SPREAD_CYCLES
    shape = np.where(position <= 1, position, 2 - position)
    basis = np.column_stack([np.ones_like(shape), shape])
    (top, swing), *_ = np.linalg.lstsq(basis, frequency, rcond=None)
    return -swing / top * 100


def margins(parameters, outcomes):
    """The worst phase margin with the pump normal and doubled, over the bands that the locked cases used, each
    band at its smallest and largest Kvco/N: (margin, unity-gain Hz, case) for each."""
    spans = {}
    for outcome in outcomes:
        if outcome.locked:
            gain = parameters.curve(outcome.band).gain(outcome.vctrl) / outcome.divide
            low, high = spans.get(outcome.band, (gain, gain))
            spans[outcome.band] = (min(low, gain), max(high, gain))
    if not spans:
        raise ModelError("no case locked, so no band's loop gain is known")
    worst = {}
    for boosted in (False, True):
        found = []
        for band, ends in sorted(spans.items()):
            for gain in sorted(set(ends)):
                margin, unity = phase_margin(parameters, gain, 1.0, boosted)
                found.append((margin, unity, f"band {band}, Kvco/N {gain / 1e6:.2f} MHz/V"))
        worst[boosted] = min(found)
    return worst[False], worst[True]


def summary(parameters, constants, outcomes, spread_words):
    """The model's figures at a corner, each worst with the case that set it."""
    figures, cases = {}, {}
    worst = max(outcomes, key=lambda outcome: outcome.lock_time)
    figures["lock_us"] = worst.lock_time * 1e6 if worst.locked else HORIZON * 1e6
    cases["lock_us"] = worst.case + ("" if worst.locked else f": no lock within {HORIZON * 1e6:g} us")
    if worst.locked:
        figures.update(lock_bias_us=worst.bias_end * 1e6,
                       lock_search_us=(worst.search_end - worst.bias_end) * 1e6,
                       lock_acquisition_us=(worst.acquisition_end - worst.search_end) * 1e6,
                       lock_settling_us=(worst.lock_time - worst.acquisition_end) * 1e6,
                       lock_flag_us=worst.flag_time * 1e6)
    figures["model_cases"] = len(outcomes)
    figures["model_unlocked"] = sum(not outcome.locked for outcome in outcomes)
    figures["flag_before_settling"] = sum(outcome.flag_before_settling for outcome in outcomes)
    needed = max(outcomes, key=lambda outcome: outcome.lock_cycles_needed)
    figures["lock_cycles_needed"] = needed.lock_cycles_needed
    cases["lock_cycles_needed"] = needed.case

    (normal, unity_normal, normal_case), (boost, unity_boost, boost_case) = margins(parameters, outcomes)
    figures.update(pm_normal_deg=normal, unity_normal_mhz=unity_normal / 1e6,
                   pm_boost_deg=boost, unity_boost_mhz=unity_boost / 1e6)
    cases.update(pm_normal_deg=normal_case, pm_boost_deg=boost_case)

    bands = {}
    for outcome in outcomes:
        if outcome.locked and outcome.case.startswith("cold start"):
            bands.setdefault(word(outcome.divide), outcome.band)
    depths = []
    for target_word in spread_words:
        if target_word not in bands:
            raise ModelError(f"no cold start to {ratio(target_word):.6f} locked, so its spread is not known")
        depths.append((spread_depth(parameters, constants, target_word, bands[target_word]), target_word))
    depth, target_word = max(depths, key=lambda item: abs(item[0] - 0.5))
    figures["spread_depth_pct"] = depth
    cases["spread_depth_pct"] = f"spread code 4 in lock at {ratio(target_word):.6f}"
    return figures, cases


# the transistor runs' comparison

def phase_step(parameters, band, vctrl, c1, first_error, edges, divide=24, boost_first=False):
    """The model's phase error at each of `edges` reference edges, started with vctrl and the C1 node as given
    and the divided clock first_error late at the first edge (at PERIOD), the pump doubled in each cycle after
    one outside the window, as BOOST does, and at the first edge as boost_first says."""
    curve = parameters.curve(band)

    def run(late, count):
        plant = Plant(parameters, band, vctrl, c1, ratio=divide)
        plant.cycles = divide - cycles(curve, Segment(vctrl, c1, 0.0, False, parameters), PERIOD + late)
        plant.set_controls(pump_en=True, preset=False, boost=boost_first)
        for edge in range(1, count + 1):
            while plant.advance(edge * PERIOD) is not None:
                pass
            plant.reference_edge()
            while plant.advance((edge + 0.5) * PERIOD) is not None:
                pass
            plant.set_controls(boost=plant.outside()[0])
        while plant.advance((count + 0.95) * PERIOD) is not None:
            pass
        return [error for _, error in plant.errors]

    # an up pulse speeds the ring while it lasts, so the start is moved until the first edge's error is the one
    # given
    late = first_error
    for _ in range(4):
        late += first_error - run(late, 1)[0]
    errors = run(late, edges)
    if len(errors) < edges:
        raise ModelError(f"{len(errors)} of {edges} reference edges found a divided edge in the model")
    return np.array(errors[:edges])
