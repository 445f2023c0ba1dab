import os
from dataclasses import replace

import cocotb

import corners
from closed_loop import SPREAD, STATUS, TARGET, ClosedLoop, cold_plant
from kedss import model, modulator
from measures import (double_sum_bounded, expected_band, first_frame, frame_ratios, lock_run_start, settled_from,
                      worst_ppm, zero_within)

CONSTANTS = model.logic_constants(os.environ.get("KEDSS_PACKAGE", corners.ROOT / "rtl" / "kedss_pkg.sv"))
BIAS_CYCLES = CONSTANTS["BIAS_CYCLES"]
PRESET_CYCLES = CONSTANTS["PRESET_CYCLES"]
LOCK_CYCLES = CONSTANTS["LOCK_CYCLES"]
LOSS_CYCLES = CONSTANTS["LOSS_CYCLES"]
RECOVERY_CYCLES = CONSTANTS["RECOVERY_CYCLES"]
SPREAD_CYCLES = CONSTANTS["SPREAD_CYCLES"]

T = model.PERIOD
LOCK_TIME = 8e-6
CONTROL_RANGE = (0.5, 1.2)
# periods a run may take to its lock flag, periods run after it, and the periods judged from 8 us on
HORIZON = 480 + LOCK_CYCLES
CONFIRM = 100
LOCK_PERIODS = round(LOCK_TIME / T)
SETTLED = 40
SPREAD_ON = (4 << 4) | 1
SPREAD_OFF = 4 << 4
REFUSED, LOSS, SEARCH_ERROR = 1 << 3, 1 << 1, 1 << 2
LIMIT = dict(timeout_time=2000, timeout_unit="us")


class Checks:
    """Every failed expectation of a case, raised together at its end."""

    def __init__(self, dut):
        self.log = dut._log
        self.failures = []

    def expect(self, condition, message):
        if not condition:
            self.failures.append(message)
            self.log.error(message)
        return bool(condition)

    def finish(self):
        if self.failures:
            raise AssertionError("; ".join(self.failures[:6]))


def locked(loop):
    return loop.record.lock[-1]


async def cold_start(dut, parameters, target=24.0, spread=False, watch=False):
    """Reset, the target (and spread) written in BIAS, and periods until the lock flag or the horizon."""
    loop = ClosedLoop(dut, parameters, watch=watch)
    await loop.reset(cold_plant(parameters))
    if target != 24.0:
        loop.write(TARGET, model.word(target), mid=1)
    if spread:
        loop.write(SPREAD, SPREAD_ON, mid=2)
    await loop.run_until(locked, HORIZON)
    return loop


async def retarget(loop, target):
    """A TARGET write, and periods until the lock flag rises again. Returns the write's mid-cycle."""
    mid = loop.mid
    loop.write(TARGET, model.word(target), mid=mid)
    await loop.run_until(lambda run: run.mid > mid + 2 and locked(run), HORIZON)
    return mid


async def check_lock(checks, loop, target, band, start, what, settle=True):
    """The flag within 8 us of mid-cycle `start`, in the band expected, with vctrl in the control range at the
    flag. With settle (an integer target without spread), the run goes on to 8 us plus 40 periods, and every
    period from 8 us on must be within 40 ppm with the phase inside the window."""
    record = loop.record
    flag = lock_run_start(record.lock)
    if not checks.expect(flag is not None, f"{what}: no lock flag within {HORIZON} periods"):
        return
    took = (flag - start) * T
    checks.expect(took < LOCK_TIME, f"{what}: lock flag {took * 1e6:.2f} us after the start")
    checks.expect(loop.plant.band == band, f"{what}: locked in band {loop.plant.band}, expected {band}")
    low, high = CONTROL_RANGE
    checks.expect(low <= loop.plant.v2 <= high, f"{what}: vctrl {loop.plant.v2:.3f} V at the flag")
    loop.dut._log.info("%s: band %d, flag %.2f us after the start, vctrl %.3f V", what, loop.plant.band,
                       took * 1e6, loop.plant.v2)
    if not settle:
        return
    first = start + LOCK_PERIODS
    end = first + SETTLED
    if loop.mid < end:
        await loop.run(end - loop.mid)
    ppm = worst_ppm(loop.frequencies(), target * model.REFERENCE_HZ, first, end)
    checks.expect(ppm <= model.LOCK_PPM, f"{what}: {ppm:.1f} ppm at 8 us")
    checks.expect(not any(record.outside[first:end]), f"{what}: phase outside the window at 8 us")
    checks.expect(all(record.lock[flag:end]) and not any(record.loss[flag:end]), f"{what}: lock not held")


async def hold_lock(checks, loop, target, periods, what):
    """Periods in lock: no loss, and the last 40 within 40 ppm of the integer target's frequency."""
    start = loop.mid
    await loop.run(periods)
    record = loop.record
    checks.expect(all(record.lock[start:]), f"{what}: lock flag fell")
    checks.expect(not any(record.loss[start:]), f"{what}: loss of lock")
    ppm = worst_ppm(loop.frequencies(), target * model.REFERENCE_HZ, -SETTLED)
    checks.expect(ppm <= model.LOCK_PPM, f"{what}: {ppm:.1f} ppm over the last 40 periods")


# cold starts

@cocotb.test(**LIMIT)
async def cold_start_to_24_at_slow(dut):
    checks = Checks(dut)
    parameters = corners.parameters("slow")
    loop = await cold_start(dut, parameters, 24.0)
    record = loop.record
    checks.expect(record.first("state", "SEARCH") == BIAS_CYCLES, f"SEARCH not on mid-cycle {BIAS_CYCLES}")
    await check_lock(checks, loop, 24.0, expected_band(parameters, 24.0), 0, "cold start to 24.0 at slow")
    checks.finish()


@cocotb.test(**LIMIT)
async def cold_start_to_18_with_spread_at_fast(dut):
    checks = Checks(dut)
    parameters = corners.parameters("fast")
    loop = await cold_start(dut, parameters, 18.0, spread=True, watch=True)
    record = loop.record
    await check_lock(checks, loop, 18.0, expected_band(parameters, 18.0), 0, "cold start to 18.0 at fast",
                     settle=False)
    checks.expect(await loop.run_until(lambda run: run.state() == "SPREAD", 40), "no SPREAD after the lock")
    spreading = loop.mid

    # through the bottom of the triangle and on for a tenth of a period
    reached = await loop.run_until(lambda run: SPREAD_CYCLES in run.record.count[-2:], 2 * SPREAD_CYCLES)
    checks.expect(reached, "the triangle never reached its bottom")
    await loop.run(SPREAD_CYCLES // 10)
    checks.expect(all(state == "SPREAD" for state in record.state[spreading:]), "SPREAD left")
    checks.expect(not any(record.loss[spreading:]), "loss of lock in spread")
    low, high = min(record.vctrl[spreading:]), max(record.vctrl[spreading:])
    checks.expect(CONTROL_RANGE[0] <= low and high <= CONTROL_RANGE[1],
                  f"vctrl {low:.3f} to {high:.3f} V in spread, outside the control range")
    peak = max(record.deviation)
    checks.expect(peak == modulator.peak_deviation(model.word(18.0), 4), f"peak deviation {peak}")
    bottom = min(loop.frequencies()[spreading:])
    dut._log.info("spread at fast: vctrl %.3f to %.3f V, lowest period %.2f MHz", low, high, bottom / 1e6)
    checks.finish()


# retargets and queued writes

@cocotb.test(**LIMIT)
async def retarget_18_to_24_and_back_at_fast(dut):
    checks = Checks(dut)
    parameters = corners.parameters("fast")
    loop = await cold_start(dut, parameters, 18.0)
    await check_lock(checks, loop, 18.0, expected_band(parameters, 18.0), 0, "cold start to 18.0")
    for old, new in ((18.0, 24.0), (24.0, 18.0)):
        what = f"retarget {old} to {new}"
        mid = await retarget(loop, new)
        start = first_frame(loop.record.tvc_start, mid)
        ratios = frame_ratios(loop.record.divided, loop.record.ratio, start) if start is not None else []
        checks.expect(ratios and all(ratio == int(new) for ratio in ratios),
                      f"{what}: first frame measured ratios {ratios}")
        await check_lock(checks, loop, new, expected_band(parameters, new), mid, what)
    checks.finish()


@cocotb.test(**LIMIT)
async def writes_1_to_8_cycles_apart_at_slow(dut):
    # band 0 at vpre under the preset gives the slowest divided clock of the design, so each transfer is long
    checks = Checks(dut)
    parameters = corners.parameters("slow")
    loop = ClosedLoop(dut, parameters)
    await loop.reset(cold_plant(parameters))
    await loop.run_until(lambda run: run.state() == "SEARCH", BIAS_CYCLES + 2)
    for apart in range(1, 9):
        first = loop.mid + 2
        loop.write(TARGET, model.word(18.0), mid=first)
        loop.write(TARGET, model.word(24.0), mid=first + apart)
        await loop.run_until(lambda run: first_frame(run.record.tvc_start, first + apart) is not None, 80)
        start = first_frame(loop.record.tvc_start, first + apart)
        if not checks.expect(start is not None, f"{apart} apart: no frame after the second write"):
            continue
        await loop.run(8)
        ratios = frame_ratios(loop.record.divided, loop.record.ratio, start)
        checks.expect(ratios and all(ratio == 24 for ratio in ratios),
                      f"{apart} apart: first frame measured ratios {ratios}")
        edges = [time for time in loop.record.divided if (start + 1) * T <= time <= (start + 6) * T]
        if len(edges) > 1:
            dut._log.info("%d apart: divided clock %.2f MHz in the first frame", apart,
                          (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6)
        value = await loop.read(TARGET)
        checks.expect(value == model.word(24.0), f"{apart} apart: TARGET reads {value:#x}")
        # the next pair lands on a search that is running
        await loop.run_until(lambda run: run.state() == "SEARCH", 4)
    await loop.run_until(locked, HORIZON)
    await check_lock(checks, loop, 24.0, expected_band(parameters, 24.0), first + apart, "lock after the last pair")
    checks.finish()


@cocotb.test(**LIMIT)
async def target_written_in_cycles_1_and_31(dut):
    checks = Checks(dut)
    parameters = corners.parameters("fast")
    loop = ClosedLoop(dut, parameters)
    await loop.reset(cold_plant(parameters))
    loop.write(TARGET, model.word(20.0), mid=1)
    loop.write(TARGET, model.word(18.0), mid=31)
    await loop.run_until(locked, HORIZON)
    record = loop.record
    checks.expect(record.first("state", "SEARCH") == BIAS_CYCLES, "the write in cycle 1 cut BIAS short")
    checks.expect(record.state[32] == "SEARCH" and record.band[32] == 0 and record.preset[32],
                  "the write in cycle 31 did not restart the search at band 0 under the preset")
    start = first_frame(loop.record.tvc_start, 31)
    checks.expect(start is not None and start >= 32 + PRESET_CYCLES,
                  f"first frame after the second write on mid-cycle {start}")
    if start is not None:
        ratios = frame_ratios(loop.record.divided, loop.record.ratio, start)
        checks.expect(ratios and all(ratio == 18 for ratio in ratios), f"first frame measured ratios {ratios}")
    await check_lock(checks, loop, 18.0, expected_band(parameters, 18.0), 0,
                     "cold start with writes in cycles 1 and 31")
    checks.finish()


# calibration that cannot succeed

def saturated(target_hz, vpre, shares):
    """A band curve at the given shares of the target at -100 V, 0.5 V, vpre, 1.2 V and 100 V: nearly flat
    outside the control range, which stands for the filter's rails that the model leaves out."""
    return model.Curve((-100.0, 0.5, vpre, 1.2, 100.0), tuple(share * target_hz for share in shares))


@cocotb.test(**LIMIT)
async def band_that_cannot_hold_the_target_ends_in_error(dut):
    checks = Checks(dut)
    parameters = corners.parameters("tt")
    target = 22.0
    fires = expected_band(parameters, target)
    assert fires is not None and 1 <= fires <= 14, f"band {fires} for {target} leaves no band below it"

    # the band that fires runs fast over the whole range, the one below it slow
    hertz = target * model.REFERENCE_HZ
    bands = dict(parameters.bands)
    bands[fires] = saturated(hertz, parameters.vpre, (1.030, 1.031, 1.04, 1.045, 1.046))
    bands[fires - 1] = saturated(hertz, parameters.vpre, (0.90, 0.93, 0.95, 0.96, 0.961))
    parameters = replace(parameters, bands=bands)
    loop = await cold_start(dut, parameters, target)
    record = loop.record
    boost = record.first("state", "BOOST")
    if not checks.expect(boost is not None and record.band[boost] == fires, f"BOOST not reached at band {fires}"):
        checks.finish()
    steps = (boost + RECOVERY_CYCLES, boost + 2 * RECOVERY_CYCLES + PRESET_CYCLES)
    error = boost + 3 * RECOVERY_CYCLES + 2 * PRESET_CYCLES
    await loop.run_until(lambda run: run.state() == "ERROR", error + 20 - loop.mid)
    checks.expect(record.first("state", "ERROR") == error,
                  f"ERROR on mid-cycle {record.first('state', 'ERROR')}, expected {error}")
    checks.expect(record.band[steps[0]] == fires - 1 and record.band[steps[0] - 1] == fires,
                  "first step not down, toward the early phase error")
    checks.expect(record.band[steps[1]] == fires and record.band[steps[1] - 1] == fires - 1,
                  "second step not up, toward the late phase error")
    checks.expect(not any(record.lock), "lock flag raised")
    status = await loop.read(STATUS)
    checks.expect(status & SEARCH_ERROR and (status >> 8) & 7 == 5 and (status >> 4) & 15 == fires,
                  f"STATUS {status:#x}")
    checks.expect(loop.plant.preset and not loop.plant.pump_en, "loop not opened in ERROR")
    await loop.run(20)
    checks.expect(loop.state() == "ERROR", "ERROR left")
    checks.finish()


@cocotb.test(**LIMIT)
async def target_that_no_band_reaches_ends_in_error(dut):
    checks = Checks(dut)
    parameters = corners.parameters("slow")
    # every band scaled so that band 15 at vpre runs 10% below 24.0
    top = max(parameters.bands)
    scale = 0.9 * 24 * model.REFERENCE_HZ / parameters.curve(top)(parameters.vpre)
    bands = {band: (curve.volts, tuple(value * scale for value in curve.hertz))
             for band, curve in parameters.bands.items()}
    parameters = replace(parameters, bands=bands)
    loop = ClosedLoop(dut, parameters)
    await loop.reset(cold_plant(parameters))
    await loop.run_until(lambda run: run.state() == "ERROR", BIAS_CYCLES + 40 + 16 * 8 + 10)
    record = loop.record
    start = first_frame(loop.record.tvc_start, 0)
    error = record.first("state", "ERROR")
    checks.expect(start is not None and error == start + 15 * 8 + 6,
                  f"ERROR on mid-cycle {error}, first frame on {start}")
    checks.expect("BOOST" not in record.state, "BOOST reached")
    status = await loop.read(STATUS)
    checks.expect(status & SEARCH_ERROR and (status >> 8) & 7 == 5 and (status >> 4) & 15 == 15,
                  f"STATUS {status:#x}")
    await loop.run(40)
    checks.expect(loop.state() == "ERROR" and loop.plant.preset and not loop.plant.pump_en,
                  "ERROR left or the loop closed")
    checks.finish()


# spread

def shift_phase(plant):
    # The divided edge moves by half a period, far outside the window. The step is kept inside the period,
    # because the plant takes an overdue edge at once and drops the cycles past it.
    plant.cycles = (plant.cycles + plant.ratio / 2) % plant.ratio


@cocotb.test(**LIMIT)
async def triangle_at_its_bottom_aborted_by_retarget_and_loss_of_lock(dut):
    checks = Checks(dut)
    parameters = corners.parameters("tt")
    loop = await cold_start(dut, parameters, 24.0, spread=True, watch=True)
    record = loop.record
    at_bottom = lambda run: run.state() == "SPREAD" and SPREAD_CYCLES in run.record.count[-2:]

    checks.expect(await loop.run_until(at_bottom, 2 * SPREAD_CYCLES), "the triangle never reached its bottom")
    mid = await retarget(loop, 22.0)
    zero, load = zero_within(record.divided, record.loaded, record.deviation, (mid + 0.5) * T)
    checks.expect(zero, "retarget: deviation not zero within 2 divided cycles of the load")
    relocked = lock_run_start(record.lock)
    if load is not None and relocked is not None:
        searching = [value for time, value in zip(record.divided[load + 3:], record.deviation[load + 3:])
                     if time < relocked * T]
        checks.expect(not any(searching), "deviation while searching")
    await check_lock(checks, loop, 22.0, expected_band(parameters, 22.0), mid, "retarget from the bottom",
                     settle=False)

    checks.expect(await loop.run_until(at_bottom, 2 * SPREAD_CYCLES + 40), "no second bottom")
    mid = loop.mid
    loop.disturb = (loop.edge + 1, shift_phase)
    checks.expect(await loop.run_until(lambda run: run.record.loss[-1], 2 * LOSS_CYCLES + 4), "no loss of lock")
    checks.expect(loop.state() == "BOOST", f"{loop.state()} after the loss of lock")
    await loop.run(12)
    zero, _ = zero_within(record.divided, record.loaded, record.deviation, (mid + 0.5) * T)
    checks.expect(zero, "loss of lock: deviation not zero within 2 divided cycles of the load")
    checks.finish()


@cocotb.test(**LIMIT)
async def spread_on_then_off_at_24(dut):
    checks = Checks(dut)
    parameters = corners.parameters("tt")
    loop = await cold_start(dut, parameters, 24.0, watch=True)
    record = loop.record
    await check_lock(checks, loop, 24.0, expected_band(parameters, 24.0), 0, "cold start to 24.0 at tt")
    loop.write(SPREAD, SPREAD_ON)
    checks.expect(await loop.run_until(lambda run: run.state() == "SPREAD", 20), "no SPREAD after the enable")
    await loop.run(SPREAD_CYCLES // 2)
    loop.write(SPREAD, SPREAD_OFF)
    stopped = await loop.run_until(lambda run: run.state() == "LOCK", 2 * SPREAD_CYCLES + 20)
    checks.expect(stopped, "SPREAD never left after the enable was cleared")
    last = max(index for index, value in enumerate(record.deviation) if value)
    edge = len(record.divided)
    await hold_lock(checks, loop, 24.0, 300, "after spread")
    # the modulator reads the last step on the edge after it, and is integer from the next
    after = record.ratio[last + 2:]
    checks.expect(record.count[last] == 0 and record.count[last - 1] == 2 * SPREAD_CYCLES - 1,
                  "the triangle stopped before the end of its period")
    checks.expect(len(record.ratio) - edge > 250 and all(ratio == 24 for ratio in after),
                  f"ratio after the stop: {sorted(set(after))}")
    checks.expect(not any(record.deviation[last + 1:]), "deviation after the stop")
    checks.finish()


# registers

@cocotb.test(**LIMIT)
async def refused_writes_and_sticky_bits_through_rdata(dut):
    checks = Checks(dut)
    parameters = corners.parameters("tt")
    loop = await cold_start(dut, parameters, 24.0)
    band = loop.plant.band
    await loop.run(10)

    status = await loop.read(STATUS)
    checks.expect(status == (3 << 8) | (band << 4) | 1, f"STATUS {status:#x} in LOCK at band {band}")
    checks.expect(await loop.read(TARGET) == model.word(24.0), "TARGET read back")
    checks.expect(await loop.read(SPREAD) == 4 << 4, "SPREAD read back")
    checks.expect(await loop.read(3) == 0, "address 3 reads 0")

    async def refused(address, data, what):
        before = await loop.read(address)
        loop.write(address, data)
        status = await loop.read(STATUS)
        checks.expect(status & REFUSED, f"{what}: refused bit clear")
        checks.expect(await loop.read(address) == before, f"{what}: register changed")
        checks.expect((status >> 8) & 7 == 3, f"{what}: left LOCK")
        loop.write(STATUS, 0)
        checks.expect(await loop.read(STATUS) & REFUSED, f"{what}: writing 0 cleared the refused bit")
        loop.write(STATUS, LOSS)
        checks.expect(await loop.read(STATUS) & REFUSED, f"{what}: clearing loss cleared the refused bit")
        loop.write(STATUS, REFUSED)
        checks.expect(not await loop.read(STATUS) & REFUSED, f"{what}: refused bit not cleared")

    for bit in range(25, 32):
        await refused(TARGET, model.word(20.0) | 1 << bit, f"TARGET with bit {bit}")
    await refused(TARGET, model.word(18.0) - 1, "TARGET below 18.0")
    await refused(TARGET, model.word(24.0) + 1, "TARGET above 24.0")
    await refused(SPREAD, (9 << 4) | 1, "SPREAD depth 9")

    # a loss of lock, forced through the plant, is sticky until cleared
    loop.disturb = (loop.edge + 1, shift_phase)
    await loop.run_until(lambda run: run.record.loss[-1], 2 * LOSS_CYCLES + 4)
    checks.expect(await loop.read(STATUS) & LOSS, "loss bit clear after a loss of lock")
    await loop.run_until(locked, HORIZON)
    status = await loop.read(STATUS)
    checks.expect(status & LOSS and status & 1, f"STATUS {status:#x} after the relock")
    loop.write(STATUS, REFUSED)
    checks.expect(await loop.read(STATUS) & LOSS, "clearing refused cleared the loss bit")
    loop.write(STATUS, LOSS)
    status = await loop.read(STATUS)
    checks.expect(not status & LOSS and not loop.record.loss[-1], "loss bit not cleared")
    checks.expect(status == (3 << 8) | (loop.plant.band << 4) | 1, f"STATUS {status:#x} at the end")
    checks.finish()


# modulator

KNOWN_20_25 = [20, 20, 21, 20, 20, 21, 20, 20]


def released(loop, after=0):
    """The ratios from the first divided edge that follows the modulator's release (a load that clears hold)
    after divided edge `after`."""
    record = loop.record
    load = next((index for index in range(after, len(record.hold)) if record.loaded[index] and
                 not record.hold[index]), None)
    return (None, []) if load is None else (load, record.ratio[load + 1:])


@cocotb.test(**LIMIT)
async def mash_known_answers_and_double_sum(dut):
    checks = Checks(dut)
    parameters = corners.parameters("tt")
    loop = await cold_start(dut, parameters, 20.25, watch=True)
    await loop.run(400)
    load, ratios = released(loop)
    checks.expect(ratios[:64] == KNOWN_20_25 * 8, f"20.25 from its release: {ratios[:16]}")
    checks.expect(len(ratios) > 400 and double_sum_bounded(ratios, model.word(20.25)), "20.25: double sum")

    word = model.word(21.37)
    edges = len(loop.record.ratio)
    await retarget(loop, 21.37)
    await loop.run(1000)
    load, ratios = released(loop, edges)
    checks.expect(load is not None and ratios[:256] == modulator.ratios(word, 256),
                  "21.37 from its release: not the twin's sequence")
    checks.expect(len(ratios) > 1000 and double_sum_bounded(ratios, word), "21.37: double sum")
    checks.expect(min(ratios) == 20 and max(ratios) == 23, f"21.37 ratios {min(ratios)} to {max(ratios)}")
    checks.finish()


# lock flag

async def lock_flag_after_40_ppm(dut, corner):
    checks = Checks(dut)
    parameters = corners.parameters(corner)
    for target in (24.0, 18.0):
        loop = await cold_start(dut, parameters, target)
        flag = lock_run_start(loop.record.lock)
        if not checks.expect(flag is not None, f"{target}: no lock flag"):
            continue
        await loop.run(CONFIRM)
        frequencies = loop.frequencies()
        hertz = target * model.REFERENCE_HZ
        ppm = worst_ppm(frequencies, hertz, flag)
        settled = settled_from(frequencies, hertz)
        dut._log.info("%s %.1f: flag on mid-cycle %d, within 40 ppm from period %s, worst after the flag %.1f ppm",
                      corner, target, flag, settled, ppm)
        checks.expect(ppm <= model.LOCK_PPM,
                      f"{target}: flag on mid-cycle {flag} with {ppm:.0f} ppm after it, within 40 ppm from {settled}")
    checks.finish()


@cocotb.test(**LIMIT)
async def lock_flag_never_before_40_ppm_at_tt(dut):
    await lock_flag_after_40_ppm(dut, "tt")


@cocotb.test(**LIMIT)
async def lock_flag_never_before_40_ppm_at_slow(dut):
    await lock_flag_after_40_ppm(dut, "slow")


@cocotb.test(**LIMIT)
async def lock_flag_never_before_40_ppm_at_fast(dut):
    await lock_flag_after_40_ppm(dut, "fast")


# the model's twin of the logic

@cocotb.test(**LIMIT)
async def rtl_and_model_twin_agree_on_cold_starts(dut):
    checks = Checks(dut)
    for corner in corners.CORNERS:
        parameters = corners.parameters(corner)
        for target in (24.0, 18.0):
            loop = await cold_start(dut, parameters, target)
            await loop.run(model.CONFIRM)
            record = loop.record
            rtl = (loop.plant.band, record.first("state", "BOOST"), lock_run_start(record.lock))
            outcome = model.cold_start(parameters, CONSTANTS, model.word(target))
            twin = (outcome.band, round(outcome.search_end / T) if outcome.locked else None,
                    round(outcome.flag_time / T) if outcome.locked else None)
            dut._log.info("%s %.1f: band, BOOST and LOCK mid-cycles: RTL %s, twin %s", corner, target, rtl, twin)
            checks.expect(rtl == twin, f"{corner} {target}: RTL {rtl}, twin {twin} (band, BOOST, LOCK)")
    checks.finish()
