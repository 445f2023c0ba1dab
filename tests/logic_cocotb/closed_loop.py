from dataclasses import dataclass, field

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from kedss import model

# the simulator runs at 1 ps a step
STEP = 1e-12
PERIOD_STEPS = 25000

STATES = ("BIAS", "SEARCH", "BOOST", "LOCK", "SPREAD", "ERROR")
TARGET, SPREAD, STATUS = 0, 1, 2


class LoopError(RuntimeError):
    pass


@dataclass
class Record:
    """What the run keeps. Reference edge k is at plant time k T. Mid-cycle k (the falling edge after edge k)
    gives one entry of each per-mid-cycle list, read after the edge."""
    cycles: list = field(default_factory=list)
    state: list = field(default_factory=list)
    band: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    loss: list = field(default_factory=list)
    boost: list = field(default_factory=list)
    preset: list = field(default_factory=list)
    tvc_start: list = field(default_factory=list)
    outside: list = field(default_factory=list)
    status: list = field(default_factory=list)
    vctrl: list = field(default_factory=list)
    # per divided edge: plant time and the ratio set after it, and the modulator's registers if watched
    divided: list = field(default_factory=list)
    ratio: list = field(default_factory=list)
    deviation: list = field(default_factory=list)
    count: list = field(default_factory=list)
    hold: list = field(default_factory=list)
    loaded: list = field(default_factory=list)

    def first(self, name, value, start=0):
        values = getattr(self, name)
        return next((index for index in range(start, len(values)) if values[index] == value), None)


class ClosedLoop:
    """kedss_logic closed around the model's Plant.

    The bench owns the clocks. Events are taken in the plant's time order: divided edges (p is read after each
    and sets the ratio of the period it starts), the pfd's levels 5 ns after each reference edge, the falling
    reference edge (the logic's registered outputs go to the plant there) and the rising reference edge."""

    def __init__(self, dut, parameters, watch=False):
        self.dut = dut
        self.parameters = parameters
        self.plant = None
        self.origin = 0
        self.now = 0
        self.edge = 0
        self.fall_at = None
        self.driven = {}
        self.pending = {}
        self.writes = []
        self.reads = []
        self.release_write = False
        # with watch, the triangle's and the modulator's registers are read after every divided edge
        self.watch = watch
        self.req_seen = False
        self.disturb = None
        self.levels = False
        self.reading = None
        self.record = Record()

    # time and drives
    async def _at(self, steps):
        # every event gets a step of its own, so no write lands in a read-only phase
        if self.fall_at is not None and self.fall_at <= max(steps, self.now + 1):
            # the divided clock's falling edge is the bench's own, and goes first
            fall = max(self.fall_at, self.now + 1)
            await Timer(fall - self.now)
            self.now = fall
            self.dut.div_clk.value = 0
            self.fall_at = None
        steps = max(steps, self.now + 1)
        await Timer(steps - self.now)
        self.now = steps
        for name, value in self.pending.items():
            if self.driven.get(name) != value:
                getattr(self.dut, name).value = value
                self.driven[name] = value
        self.pending.clear()

    def _steps(self, time):
        return self.origin + int(round(time / STEP))

    def _tvc_levels(self):
        self.pending["faster"] = int(self.plant.faster)
        self.pending["done"] = int(self.plant.done)

    # reset and start
    async def reset(self, plant):
        """Reset the logic, then start the plant at its time 0 on the rising reference edge before mid-cycle
        0, the first falling edge at which the reference domain is out of reset."""
        window = max(plant.parameters.window_late, plant.parameters.window_early)
        if window >= model.OUTSIDE_VALID:
            raise LoopError(f"a window of {window * 1e9:.2f} ns leaves outside unsettled at 5 ns")
        dut = self.dut
        self.now = int(get_sim_time("step"))
        self.fall_at = None
        base = (self.now // PERIOD_STEPS + 2) * PERIOD_STEPS
        for name, value in (("ref_clk", 0), ("div_clk", 0), ("rst_n", 0), ("addr", STATUS), ("wdata", 0),
                            ("write", 0), ("outside", 0), ("late", 0), ("faster", 0), ("done", 0)):
            getattr(dut, name).value = value
            self.driven[name] = value
        self.pending.clear()
        for k in range(3):
            await self._at(base + k * PERIOD_STEPS)
            dut.ref_clk.value = 1
            await self._at(base + k * PERIOD_STEPS + PERIOD_STEPS // 2)
            dut.ref_clk.value = 0
        # released 2 ns after a rising edge, so the domain leaves reset on the second falling edge after it
        await self._at(base + 3 * PERIOD_STEPS)
        dut.ref_clk.value = 1
        await self._at(base + 3 * PERIOD_STEPS + 2000)
        dut.rst_n.value = 1
        for k in (3, 4):
            await self._at(base + k * PERIOD_STEPS + PERIOD_STEPS // 2)
            dut.ref_clk.value = 0
            await self._at(base + (k + 1) * PERIOD_STEPS)
            dut.ref_clk.value = 1
        self.origin = base + 5 * PERIOD_STEPS

        self.plant = plant
        self.edge = 0
        self.writes, self.reads = [], []
        self.req_seen = False
        self.record = Record(cycles=[plant.total_cycles])
        await ReadOnly()
        self._apply_controls()

    def _apply_controls(self):
        dut = self.dut
        self.plant.set_controls(band=dut.band.value.to_unsigned(), preset=bool(dut.preset.value),
                                pump_en=bool(dut.pump_en.value), boost=bool(dut.boost.value),
                                tvc_start=bool(dut.tvc_start.value), tvc_reset=bool(dut.tvc_reset.value),
                                tvc_compare=bool(dut.tvc_compare.value))
        self._tvc_levels()

    # the plant between reference edges
    async def _run_to(self, time, valid=None):
        """Advance the plant to `time` with every divided edge on the way. With `valid`, the pfd's levels are
        driven at that time, before any later edge.

        The plant is advanced only between the times that the model's own loop uses (its falling and rising
        reference edges), because its oscillator steps take vctrl as a chord over each step, so other stops
        would move its edges. The pfd's levels cannot change between 5 ns and the falling edge while the
        window is under 5 ns, so they are read at the first stop past 5 ns."""
        plant = self.plant
        while True:
            hit = plant.advance(time)
            if valid is not None and (hit is None or hit >= valid):
                await self._pfd_levels(valid)
                valid = None
            if hit is None:
                break
            await self._divided_edge(hit)
        await self._at(self._steps(time))

    async def _pfd_levels(self, time):
        dut = self.dut
        await self._at(self._steps(time))
        if self.release_write:
            dut.write.value = 0
            dut.addr.value = STATUS
            dut.wdata.value = 0
            self.release_write = False
        outside, late = self.plant.outside()
        dut.outside.value = int(outside)
        dut.late.value = int(late)
        self.levels = outside
        self.reading = None
        if self.writes and self.writes[0][0] <= self.edge:
            _, address, data = self.writes.pop(0)
            dut.addr.value = address
            dut.wdata.value = data
            dut.write.value = 1
            self.release_write = True
        elif self.reads:
            self.reading = self.reads.pop(0)
            dut.addr.value = self.reading[0]
            await ReadOnly()
            self.reading[1].append(dut.rdata.value.to_unsigned())

    async def _divided_edge(self, time):
        dut, plant = self.dut, self.plant
        steps = self._steps(time)
        if self.fall_at is not None and self.fall_at > steps:
            # the ring sped up past the estimated half period: the high phase ends just before this edge
            self.fall_at = steps
        self._tvc_levels()
        await self._at(steps)
        dut.div_clk.value = 1
        await ReadOnly()
        ratio = 16 + dut.p.value.to_unsigned()
        plant.set_ratio(ratio)
        record = self.record
        record.divided.append(time)
        record.ratio.append(ratio)
        if self.watch:
            record.deviation.append(dut.u_triangle.deviation.value.to_unsigned())
            record.count.append(dut.u_triangle.count.value.to_unsigned())
            record.hold.append(bool(dut.u_mash.hold.value))
            seen = bool(dut.u_mash.req_seen.value)
            record.loaded.append(seen != self.req_seen)
            self.req_seen = seen
        frequency = plant.parameters.curve(plant.band)(plant.v2)
        self.fall_at = self._steps(time + 0.5 * ratio / frequency)

    # one reference period, from just after edge k to just after edge k + 1
    async def period(self):
        dut, plant, record = self.dut, self.plant, self.record
        k = self.edge

        await self._run_to((k + 0.5) * model.PERIOD, valid=k * model.PERIOD + model.OUTSIDE_VALID)
        dut.ref_clk.value = 0
        if self.reading is not None:
            dut.addr.value = STATUS
        await ReadOnly()
        self._apply_controls()
        status = dut.rdata.value.to_unsigned()
        record.status.append(status)
        record.state.append(STATES[(status >> 8) & 7] if (status >> 8) & 7 < len(STATES) else "?")
        record.band.append(plant.band)
        record.lock.append(bool(dut.lock.value))
        record.loss.append(bool(dut.loss_of_lock.value))
        record.boost.append(plant.boost)
        record.preset.append(plant.preset)
        record.tvc_start.append(plant.tvc_start)
        record.outside.append(self.levels)
        record.vctrl.append(plant.v2)

        await self._run_to((k + 1) * model.PERIOD)
        dut.ref_clk.value = 1
        if self.disturb is not None and self.disturb[0] == k + 1:
            self.disturb[1](plant)
            self.disturb = None
        plant.reference_edge()
        self._tvc_levels()
        record.cycles.append(plant.total_cycles)
        self.edge = k + 1

    # what a test uses
    @property
    def mid(self):
        """The mid-cycle that the next period ends on."""
        return self.edge

    def write(self, address, data, mid=None):
        """A bus write, taken on mid-cycle `mid` (or the next free one)."""
        at = self.edge if mid is None else mid
        if at < self.edge:
            raise LoopError(f"mid-cycle {at} has passed")
        self.writes.append((at, address, data))
        self.writes.sort(key=lambda item: item[0])

    async def read(self, address):
        """A bus read through rdata, made 5 ns after the next reference edge on which the bus is free."""
        box = []
        self.reads.append((address, box))
        for _ in range(len(self.writes) + len(self.reads) + 2):
            await self.period()
            if box:
                return box[0]
        raise LoopError("the read was never made")

    async def run(self, periods):
        for _ in range(periods):
            await self.period()

    async def run_until(self, condition, limit):
        """Periods until condition(self) holds after one, at most limit; True if it held."""
        for _ in range(limit):
            await self.period()
            if condition(self):
                return True
        return False

    def state(self):
        return self.record.state[-1] if self.record.state else "BIAS"

    def frequencies(self):
        """Output frequency averaged over each reference period, in Hz, one for each period run."""
        cycles = self.record.cycles
        return [(cycles[index + 1] - cycles[index]) / model.PERIOD for index in range(len(cycles) - 1)]


def cold_plant(parameters):
    """The plant of the model's cold start: C1 and C2 empty, the bias off for its settling time, band 0 and
    the divider at the reset ratio."""
    return model.Plant(parameters, 0, 0.0, ratio=24, asleep_until=parameters.bias_time)
