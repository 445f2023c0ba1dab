import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from kedss import model

ROOT = Path(__file__).resolve().parents[1]
CONSTANTS = model.logic_constants(ROOT / "rtl/kedss_pkg.sv")
VOLTS = (0.4, 0.5, 0.65, 0.8, 0.967, 1.1, 1.25)


def band_table(top=1430e6, step=1.056, gain=0.42):
    """Sixteen bands a step apart, each tuning by `gain` of its frequency a volt about vpre."""
    return {band: (VOLTS, tuple(top / step ** (15 - band) * (1 + gain * (v - 0.967)) for v in VOLTS))
            for band in range(16)}


def parameters(**changes):
    values = dict(bands=band_table(), up=24e-6, down=24e-6, up_boost=48e-6, down_boost=48e-6, resistance=20e3,
                  c1=31e-12, c2=0.84e-12, window_late=2.9e-9, window_early=2.9e-9, reset_pulse=0.3e-9,
                  tvc_trip=0.0, vpre=0.967, bias_time=0.1e-6, preset_tau=40e-9)
    values.update(changes)
    return model.Parameters(**values)


# curves and parameters

def test_curve_interpolates_and_extends_its_end_segments():
    curve = model.Curve((0.5, 1.0, 1.2), (600e6, 800e6, 900e6))
    assert curve(0.75) == pytest.approx(700e6)
    assert curve(1.3) == pytest.approx(950e6)
    assert curve(0.4) == pytest.approx(560e6)
    assert curve.gain(0.6) == pytest.approx(400e6)
    assert curve.gain(1.1) == pytest.approx(500e6)
    assert curve.voltage(850e6) == pytest.approx(1.1)


@pytest.mark.parametrize("volts, hertz", [
    ((0.5,), (600e6,)),
    ((0.5, 1.0), (600e6, 500e6)),
    ((1.0, 0.5), (600e6, 700e6)),
    ((0.5, 1.0), (600e6, float("nan"))),
    ((0.5, 1.0, 1.2), (600e6, 700e6)),
])
def test_curve_refuses_a_garbled_table(volts, hertz):
    with pytest.raises(model.ModelError):
        model.Curve(volts, hertz)


@pytest.mark.parametrize("name, value", [("up", 0.0), ("c1", -1e-12), ("window_late", float("nan")),
                                         ("resistance", "20k"), ("tvc_trip", 1.0), ("bias_time", -1e-9)])
def test_parameters_refuse_a_missing_or_garbled_value(name, value):
    with pytest.raises(model.ModelError):
        parameters(**{name: value})


def test_parameters_round_trip_through_a_dictionary():
    original = parameters()
    again = model.Parameters.from_dict(original.to_dict())
    assert again.to_dict() == original.to_dict()
    assert again.curve(7)(0.9) == original.curve(7)(0.9)
    with pytest.raises(model.ModelError):
        original.curve(16)


# filter

def test_one_pump_pulse_into_the_filter_matches_the_closed_form():
    p = parameters()
    charge, width = 24e-6 * 2e-9, 2e-9
    pulse = model.Segment(0.9, 0.9, charge / width, False, p)
    v2, v1 = pulse.state(width)
    after = model.Segment(v2, v1, 0.0, False, p)

    # the charge spreads over C1 + C2, and the voltage across R follows I R C1 / (C1 + C2) with the time
    # constant of R and C1 in series with C2, rising during the pulse and falling after it
    total = p.c1 + p.c2
    tau = p.resistance * p.c1 * p.c2 / total
    across = charge / width * p.resistance * p.c1 / total * (1 - math.exp(-width / tau))
    for time in (0.0, 5e-9, 20e-9, 100e-9):
        difference = across * math.exp(-time / tau)
        expected_v2 = 0.9 + charge / total + p.c1 * difference / total
        expected_v1 = 0.9 + charge / total - p.c2 * difference / total
        got_v2, got_v1 = after.state(time)
        assert got_v2 == pytest.approx(expected_v2, abs=1e-9)
        assert got_v1 == pytest.approx(expected_v1, abs=1e-9)
        assert after.voltage(time) == pytest.approx(got_v2, abs=1e-12)
    late_v2, late_v1 = after.state(1e-6)
    assert p.c1 * late_v1 + p.c2 * late_v2 == pytest.approx(total * 0.9 + charge, rel=1e-12)


def test_segment_area_is_the_integral_of_its_voltage():
    p = parameters()
    segment = model.Segment(1.0, 0.9, 30e-6, False, p)
    times = np.linspace(0, 25e-9, 20001)
    values = [segment.voltage(time) for time in times]
    assert segment.area(25e-9) == pytest.approx(np.trapezoid(values, times), rel=1e-9)
    preset = model.Segment(1.2, 1.1, 0.0, True, p)
    values = [preset.voltage(time) for time in times]
    assert preset.area(25e-9) == pytest.approx(np.trapezoid(values, times), rel=1e-9)
    assert preset.state(10 * p.preset_tau)[0] == pytest.approx(p.vpre, abs=1e-4)


# loop dynamics

def phase_errors_after_a_step(p, step, periods):
    loop = model.in_lock(p, CONSTANTS, model.word(24.0), 8)
    # the divided clock moved early by `step`: the ring has already run that much further
    loop.plant.cycles += step * loop.parameters.curve(8)(loop.plant.v2)
    for _ in range(periods):
        loop.period()
    return np.array([error for _, error in loop.plant.errors])


def test_a_small_phase_step_decays_at_the_rate_of_the_loop_equation():
    # C2 tiny and the loop slow against the reference, so the second-order continuous loop holds, and damped
    # just past critical, so the slow root moves by a fifth when the loop gain doubles
    p = parameters(c2=0.03e-12, up=4e-6, down=4e-6, resistance=47.6e3, window_late=10e-9, window_early=10e-9,
                   reset_pulse=0.0)
    kvco = p.curve(8).gain(p.curve(8).voltage(960e6))
    errors = phase_errors_after_a_step(p, 50e-12, 400)
    assert errors[0] == pytest.approx(-50e-12, rel=0.02)

    # s^2 + (Icp Kv R / N) s + Icp Kv / (N C) = 0, with Kv in Hz/V
    damping = p.up * kvco * p.resistance / 24
    natural = p.up * kvco / (24 * (p.c1 + p.c2))
    slow = (damping - math.sqrt(damping ** 2 - 4 * natural)) / 2
    assert damping ** 2 > 4 * natural
    tail = np.abs(errors[150:350])
    rate = -np.polyfit(np.arange(tail.size) * model.PERIOD, np.log(tail), 1)[0]
    assert rate == pytest.approx(slow, rel=0.03)


def test_the_phase_step_moves_the_right_way_and_scales_with_the_pump():
    p = parameters(window_late=10e-9, window_early=10e-9)
    for sign in (1, -1):
        errors = phase_errors_after_a_step(p, sign * 50e-12, 60)
        assert errors[0] == pytest.approx(-sign * 50e-12, rel=0.02)
        assert abs(errors[-1]) < abs(errors[0]) / 5
    weak = phase_errors_after_a_step(replace(p, up=12e-6, down=12e-6), 50e-12, 20)
    strong = phase_errors_after_a_step(p, 50e-12, 20)
    assert abs(weak[10]) > abs(strong[10]) * 1.2


# tvc

@pytest.mark.parametrize("offset, faster", [(0.01, False), (-0.01, True)])
def test_the_tvc_calls_a_divided_clock_faster_only_past_its_decision_point(offset, faster):
    p = parameters(tvc_trip=0.002)
    band = 8
    frequency = 24 * model.REFERENCE_HZ / (1 + offset)
    vctrl = p.curve(band).voltage(frequency)
    plant = model.Plant(p, band, vctrl, ratio=24)
    plant.set_controls(preset=False, pump_en=False, tvc_reset=False)
    for k in range(1, 9):
        plant.set_controls(tvc_start=k - 1 in range(0, 7), tvc_compare=k - 1 == 5)
        while plant.advance(k * model.PERIOD) is not None:
            pass
        plant.reference_edge()
        while plant.advance((k + 0.5) * model.PERIOD) is not None:
            pass
    assert plant.done
    assert plant.faster == faster


# lock measurement

def test_settling_needs_every_later_period_inside_the_limit():
    reference = np.full(10, 960e6)
    good = reference * (1 + 10e-6)
    outside = [False] * 10
    assert model.settled_from(good, reference, outside, 0) == 0
    off = good.copy()
    off[3] = 960e6 * (1 + 60e-6)
    assert model.settled_from(off, reference, outside, 0) == 4
    assert model.settled_from(reference * (1 + 60e-6), reference, outside, 0) is None
    late = list(outside)
    late[6] = True
    assert model.settled_from(good, reference, late, 2) == 7


def test_a_fractional_run_started_in_lock_is_locked_at_once():
    p = parameters()
    target = model.word(21.3)
    loop = model.in_lock(p, CONSTANTS, target, 6)
    outcome = model.run_until_locked(loop, target, "in lock", 0.0, 3e-6, model.CONFIRM)
    assert outcome.locked
    assert outcome.settle_time < 2 * model.PERIOD


def test_a_fractional_run_60_ppm_off_is_not_locked():
    p = parameters()
    target = model.word(21.3)
    loop = model.in_lock(p, CONSTANTS, target, 6)
    for _ in range(80):
        loop.period()
    frequency = np.diff(loop.record.cycles) / model.PERIOD
    assert model.settled_from(frequency, frequency * (1 + 60e-6), loop.record.outside, 0) is None
    assert model.settled_from(frequency, frequency * (1 + 20e-6), loop.record.outside, 0) == 0


def test_an_integer_target_gives_the_same_lock_time_with_and_without_the_reference_run():
    p = parameters()
    target = model.word(24.0)
    outcome = model.cold_start(p, CONSTANTS, target)
    assert outcome.locked
    shifted = replace(p, tvc_trip=p.tvc_trip)
    divided = model.Divided()
    plant = model.Plant(shifted, 0, 0.0, ratio=24, asleep_until=p.bias_time)
    loop = model.Loop(shifted, CONSTANTS, plant, model.Reference(CONSTANTS, target), divided)
    for _ in range(round(outcome.lock_time / model.PERIOD) + model.CONFIRM + 5):
        loop.period()
    frequency = np.diff(loop.record.cycles) / model.PERIOD
    constant = model.settled_from(frequency, np.full(frequency.size, 960e6), loop.record.outside,
                                  loop.record.state.index("BOOST"))
    assert loop.record.edges[constant] == pytest.approx(outcome.settle_time)


# sequence

def test_a_cold_start_searches_up_to_the_lowest_band_above_the_target():
    p = parameters()
    outcome = model.cold_start(p, CONSTANTS, model.word(24.0))
    bands = sorted(p.bands)
    expected = min(band for band in bands if p.curve(band)(p.vpre) > 960e6)
    assert outcome.locked
    assert outcome.band == expected
    assert outcome.bias_end == pytest.approx(CONSTANTS["BIAS_CYCLES"] * model.PERIOD, abs=model.PERIOD)
    assert outcome.search_end > outcome.bias_end + (expected + 1) * 8 * model.PERIOD
    assert outcome.lock_time < 8e-6


def test_a_target_that_no_band_reaches_ends_in_error():
    p = parameters(bands=band_table(top=1430e6 * 0.6))
    outcome = model.cold_start(p, CONSTANTS, model.word(24.0), horizon=8e-6)
    assert not outcome.locked
    assert outcome.state == "ERROR"


def test_a_band_that_fires_but_cannot_hold_the_target_ends_in_error():
    # every band is fast at vpre but cannot come down to the target within the control range
    flat = {band: ((0.0, 0.967, 2.0), (1.08 * 960e6, 1.1 * 960e6, 1.12 * 960e6)) for band in range(16)}
    p = parameters(bands=flat)
    outcome = model.cold_start(p, CONSTANTS, model.word(24.0), horizon=30e-6)
    assert not outcome.locked
    assert outcome.state == "ERROR"


def test_a_retarget_from_spread_locks():
    p = parameters()
    outcome = model.retarget(p, CONSTANTS, model.word(24.0), model.word(18.0), 8, spread_depth=4)
    assert outcome.locked
    assert outcome.band == 3
    assert outcome.lock_time < 8e-6


# margins, spread and jitter

def test_the_margin_falls_when_the_loop_gain_rises_far_past_its_design():
    p = parameters()
    nominal, unity = model.phase_margin(p, 400e6, 24)
    assert 55 < nominal < 80
    assert 0.5e6 < unity < 2e6
    doubled, doubled_unity = model.phase_margin(p, 400e6, 24, boosted=True)
    assert doubled_unity == pytest.approx(2 * unity, rel=0.3)
    assert model.phase_margin(p, 4000e6, 24)[0] < nominal - 10


def test_margins_take_the_worst_band_in_either_order():
    p = parameters()
    common = dict(locked=True, lock_time=1e-6, flag_time=1e-6, settle_time=1e-6, bias_end=0, search_end=0,
                  acquisition_end=0, divide=24.0, state="LOCK", flag_before_settling=False, lock_cycles_needed=0)
    low = model.Outcome(case="a", band=2, vctrl=0.9, **common)
    high = model.Outcome(case="b", band=14, vctrl=0.9, **common)
    first = model.margins(p, [low, high])
    second = model.margins(p, [high, low])
    assert first == second
    alone = [model.margins(p, [outcome])[0][0] for outcome in (low, high)]
    assert first[0][0] == pytest.approx(min(alone))
    assert alone[0] != pytest.approx(alone[1])


@pytest.mark.parametrize("code, depth", [(4, 0.5), (8, 1.0)])
def test_spread_depth_follows_the_depth_code(code, depth):
    p = parameters()
    assert model.spread_depth(p, CONSTANTS, model.word(24.0), 8, depth=code, triangles=1) == \
        pytest.approx(depth, abs=0.01)


def test_mash_jitter_falls_with_the_loop_bandwidth():
    p = parameters()
    wide = model.mash_jitter(p, 400e6, 24)
    narrow = model.mash_jitter(replace(p, up=6e-6, down=6e-6), 400e6, 24)
    assert 5e-12 < wide < 200e-12
    assert narrow < wide / 2


# comparison with the transistor runs

def test_the_phase_step_starts_at_the_given_error_and_decays():
    p = parameters()
    vctrl = p.curve(8).voltage(960e6)
    errors = model.phase_step(p, 8, vctrl, vctrl, 1.5e-9, 11)
    assert errors[0] == pytest.approx(1.5e-9, abs=1e-13)
    assert np.all(np.diff(errors[:8]) < 0)
    early = model.phase_step(p, 8, vctrl, vctrl, -1.5e-9, 11)
    assert early[0] == pytest.approx(-1.5e-9, abs=1e-13)
    assert np.all(np.diff(early[:8]) > 0)


@pytest.mark.parametrize("change", ["pump", "kvco"])
def test_a_doubled_pump_or_kvco_moves_the_step_response_past_twenty_percent(change):
    from kedss.loop import model_error_pct

    p = parameters()
    vctrl = p.curve(8).voltage(960e6)
    nominal = model.phase_step(p, 8, vctrl, vctrl, 1.5e-9, 11)
    if change == "pump":
        changed = replace(p, up=2 * p.up, down=2 * p.down, up_boost=2 * p.up_boost, down_boost=2 * p.down_boost)
    else:
        volts, hertz = p.bands[8].volts, p.bands[8].hertz
        middle = p.curve(8)(vctrl)
        changed = replace(p, bands={**p.bands, 8: (volts, tuple(middle + 2 * (h - middle) for h in hertz))})
    assert model_error_pct(nominal, nominal) == 0
    assert model_error_pct(nominal, model.phase_step(changed, 8, vctrl, vctrl, 1.5e-9, 11)) > 20


# the spread of Kvco/N and the doubled pulses

def test_a_scaled_curve_keeps_its_frequency_at_vpre_and_scales_its_slope():
    p = parameters()
    for factor in (0.7, 1.3):
        steeper = model.scaled(p, factor)
        for band in (0, 8, 15):
            original, changed = p.curve(band), steeper.curve(band)
            assert changed(p.vpre) == pytest.approx(original(p.vpre), rel=1e-12)
            assert changed.gain(1.0) == pytest.approx(factor * original.gain(1.0), rel=1e-9)
    assert model.scale_label(0.7) == "kvco_0p7"
    assert model.scale_label(1.3) == "kvco_1p3"


def test_the_pfd_is_held_clear_while_the_pump_is_disabled():
    p = parameters()
    plant = model.Plant(p, 8, 0.967)
    plant.set_controls(pump_en=True)
    plant.reference_edge()
    assert plant.up
    plant.set_controls(pump_en=False)
    assert not plant.up and not plant.down
    plant.reference_edge()
    plant._divided_edge()
    assert not plant.up and not plant.down and plant.errors == []


def outcome_with(low, high):
    common = dict(locked=True, lock_time=1e-6, flag_time=1e-6, settle_time=1e-6, bias_end=0, search_end=0,
                  acquisition_end=0, divide=24.0, state="LOCK", flag_before_settling=False, lock_cycles_needed=0,
                  case="c", band=8, vctrl=0.9)
    return model.Outcome(boosted_low=low, boosted_high=high, **common)


def test_the_boosted_room_takes_the_nearer_end_in_either_order():
    first = [outcome_with(0.40, 1.10), outcome_with(0.70, 1.35)]
    room, low, high = model.boosted_room(first, (0.25, 1.50))
    assert (low, high) == (0.40, 1.35)
    assert room == pytest.approx(0.15)
    assert model.boosted_room(list(reversed(first)), (0.25, 1.50)) == (room, low, high)
    below = model.boosted_room([outcome_with(0.20, 1.00)], (0.25, 1.50))[0]
    assert below == pytest.approx(-0.05)


def test_the_boosted_room_refuses_outcomes_with_no_doubled_pulse():
    with pytest.raises(model.ModelError):
        model.boosted_room([outcome_with(math.inf, -math.inf)], (0.25, 1.50))
    with pytest.raises(model.ModelError):
        model.boosted_room([], (0.25, 1.50))


def test_a_doubled_pulse_lifts_vctrl_by_its_charge_over_c2():
    p = parameters()
    plant = model.Plant(p, 8, 0.967)
    plant.set_controls(pump_en=True, boost=True)
    plant.reference_edge()
    plant.advance(plant.time + 1e-9)
    # 48 uA for 1 ns into 0.84 pF, less the little that R passes to C1 meanwhile
    assert plant.boosted_high - 0.967 == pytest.approx(48e-6 * 1e-9 / 0.84e-12, rel=0.1)
    assert plant.boosted_low == pytest.approx(plant.boosted_high)


def test_the_kvco_spread_prints_each_scaling_and_slows_the_shallow_loop():
    p = parameters()
    figures, cases, outcomes = model.kvco_spread(p, CONSTANTS, step=3)
    assert len(outcomes) == 2 * (3 * 2 + 6)
    for label in ("kvco_0p7", "kvco_1p3"):
        assert figures[f"model_unlocked_{label}"] == 0
        assert 0 < figures[f"lock_us_{label}"] < 12
        assert f"lock_cycles_needed_{label}" in cases
    assert figures["pm_normal_deg_kvco_0p7"] != pytest.approx(figures["pm_normal_deg_kvco_1p3"], abs=0.5)
