import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kedss import divider
from kedss.measure import MeasureError

spec = importlib.util.spec_from_file_location("divider_check",
                                              Path(__file__).resolve().parents[1] / "benches/divider_check.py")
divider_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider_check)

PERIOD = 1 / 1.3e9
DELAY = 0.6e-9


def chain_edges(codes, settle=5):
    """Clock edges and output edges of an ideal divider run through codes, after settle periods at 16."""
    ratios = [16] * settle + [16 + code for code in codes]
    starts = np.concatenate(([0], np.cumsum(ratios)))
    clock = np.arange(starts[-1] + 2) * PERIOD
    out = starts * PERIOD + DELAY
    return clock, out


def bit_waves(out, codes, settle=5, step=10e-12, lag=1e-9):
    """p bits that take each code lag after its opening output edge."""
    time = np.arange(0, out[-1] + 5e-9, step)
    code = np.zeros(time.size, dtype=int)
    for edge, value in zip(out[settle:], codes):
        code[time >= edge + lag] = value
    return time, [1.8 * ((code >> bit) & 1) for bit in range(4)]


def test_ratios_of_a_known_sequence():
    codes = [0, 15, 7, 8]
    clock, out = chain_edges(codes, settle=0)
    assert list(divider.ratios(clock, out)) == [16, 31, 23, 24]


def test_ratio_counts_each_clock_edge_once():
    clock, out = chain_edges([8], settle=0)
    both = np.sort(np.concatenate((clock, clock + PERIOD / 2)))
    assert list(divider.ratios(both, out)) == [48]
    assert list(divider.ratios(clock, out)) == [24]


def test_ratios_need_two_edges_and_a_spanning_clock():
    clock, out = chain_edges([3], settle=0)
    with pytest.raises(MeasureError):
        divider.ratios(clock, out[:1])
    with pytest.raises(MeasureError):
        divider.ratios(clock[5:], out)
    with pytest.raises(MeasureError):
        divider.ratios(clock, out[::-1])
    with pytest.raises(MeasureError):
        divider.ratios(clock, np.array([out[0], np.nan]))


def test_ratios_hold_where_the_output_lags_by_a_whole_cycle():
    codes = [0, 15, 3, 12]
    clock, out = chain_edges(codes, settle=0)
    lag = PERIOD + np.array([-5e-12, 4e-12, -3e-12, 5e-12, -4e-12])
    assert list(divider.ratios(clock, out - DELAY + lag)) == [16, 31, 19, 28]


def test_a_period_off_the_clock_grid_reads_zero():
    clock, out = chain_edges([0, 8, 8], settle=0)
    out[2] += 0.4 * PERIOD
    assert list(divider.ratios(clock, out)) == [16, 0, 0]
    out[2] -= 0.2 * PERIOD
    assert list(divider.ratios(clock, out)) == [16, 24, 24]


def test_levels_are_least_significant_first():
    time = np.array([0.0, 1.0])
    one = np.array([1.8, 1.8])
    zero = np.zeros(2)
    assert list(divider.levels(time, [one, zero, zero, zero], [0.5], 1.8)) == [1]
    assert list(divider.levels(time, [zero, zero, zero, one], [0.5], 1.8)) == [8]


def test_a_bit_between_levels_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        divider.levels(time, [np.array([0.0, 1.8])], [0.5], 1.8)
    with pytest.raises(MeasureError):
        divider.levels(time, [np.zeros(2)], [2.0], 1.8)
    with pytest.raises(MeasureError):
        divider.levels(time, [], [0.5], 1.8)


def test_count_check_reads_the_code_of_each_period():
    codes = [0, 15, 7, 8, 3, 12]
    clock, out = chain_edges(codes)
    time, bits = bit_waves(out, codes)
    measured, applied = divider.count_check(clock, out, time, bits, 1.8, skip=5)
    assert list(applied) == codes
    assert list(measured) == [16 + code for code in codes]
    assert divider.errors(measured, applied) == 0


def test_count_check_finds_a_wrong_period():
    codes = [0, 15, 7, 8]
    clock, out = chain_edges(codes)
    time, bits = bit_waves(out, [0, 14, 7, 8])
    measured, applied = divider.count_check(clock, out, time, bits, 1.8, skip=5)
    assert divider.errors(measured, applied) == 1


def test_count_check_leaves_out_an_output_edge_before_the_clock():
    codes = [0, 15, 7, 8]
    clock, out = chain_edges(codes)
    time, bits = bit_waves(out, codes)
    clock = clock + 1e-9
    early = np.concatenate(([0.5e-9], out + 1e-9))
    time = time + 1e-9
    measured, applied = divider.count_check(clock, early, time, bits, 1.8, skip=5)
    assert list(measured) == [16 + code for code in codes]
    assert divider.errors(measured, applied) == 0


def test_errors_need_matching_lists():
    with pytest.raises(MeasureError):
        divider.errors([16, 17], [0])
    with pytest.raises(MeasureError):
        divider.errors([], [])


def test_samples_are_clock_edges_with_mod_high():
    clock = np.array([1.0, 2.0, 3.0, 4.0])
    mod_time = np.array([0.0, 2.5, 2.6, 3.4, 3.5, 5.0])
    mod = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert list(divider.samples(clock, mod_time, mod, 1.8)) == [3.0]


def test_sample_cycles_count_from_the_last_output_edge():
    out = np.array([10.0, 30.0])
    cycles = divider.sample_cycles([5.0, 26.0, 41.0], out, 1.0)
    assert list(cycles) == [16.0, 11.0]
    with pytest.raises(MeasureError):
        divider.sample_cycles([5.0], out, 1.0)


def test_hold_takes_the_least_margin_in_either_order():
    assert divider.hold([1.0, 5.0], [1.5, 7.0]) == pytest.approx(0.5)
    assert divider.hold([1.0, 5.0], [2.0, 5.25]) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        divider.hold([5.0], [1.0])


def test_change_delays_keep_changes_near_the_edge():
    delay = divider.change_delays([10.0, 20.0, 40.0], [11.0, 21.5, 60.0], 5.0)
    assert list(delay) == [1.0, 1.5]
    with pytest.raises(MeasureError):
        divider.change_delays([10.0], [30.0], 5.0)


def test_delay_walks_back_through_the_ripple():
    clock = np.arange(0, 40) * 1.0
    c1 = clock[::2] + 0.2
    c2 = c1[::2] + 0.2
    c3 = c2[::2] + 0.2
    out = c3[1:3] + 0.1
    assert divider.delays(out, [clock, c1, c2, c3]) == pytest.approx([0.7, 0.7])
    with pytest.raises(MeasureError):
        divider.delays([0.1], [clock, c1, c2, c3])


def test_high_time_is_rise_to_fall():
    time = np.arange(0, 100, 0.01)
    value = np.where((time % 10) < 3, 1.8, 0.0)
    rise = divider.edges(time, value, 1.8, "rise")
    fall = divider.edges(time, value, 1.8, "fall")
    assert divider.high_times(rise, fall) == pytest.approx(np.full(rise.size, 3.0), abs=0.02)
    with pytest.raises(MeasureError):
        divider.high_times([5.0], [1.0])


def test_power_of_a_source_that_delivers_current():
    time = np.linspace(0, 10e-9, 101)
    supply = np.full(time.size, 1.8)
    current = np.full(time.size, -1e-3)
    assert divider.average_power(time, supply, current, 1e-9, 9e-9) == pytest.approx(1.8e-3)
    assert divider.average_power(time, supply, -current, 1e-9, 9e-9) == pytest.approx(-1.8e-3)
    with pytest.raises(MeasureError):
        divider.average_power(time, supply, current, 1e-9, 20e-9)


def test_rise_time_from_ten_to_ninety_percent():
    time = np.linspace(0, 10, 1001)
    value = np.clip((time - 2.0) * 0.9, 0, 1.8)
    assert divider.rise_times(time, value, 1.8) == pytest.approx([1.6], abs=0.01)
    with pytest.raises(MeasureError):
        divider.rise_times(time, 1.8 - value, 1.8)


def test_after_start_keeps_the_edges_from_the_first_clock_edge():
    clock = np.array([1.0, 2.0, 3.0])
    assert list(divider.after_start(clock, np.array([0.5, 1.5, 2.5]))) == [1.5, 2.5]
    assert list(divider.after_start(clock, np.array([1.5, 2.5]))) == [1.5, 2.5]
    with pytest.raises(MeasureError):
        divider.after_start(clock, np.array([2.5, 1.5]))


def test_search_finds_the_highest_frequency_that_counts():
    tried = []

    def counts_right(frequency):
        tried.append(frequency)
        return frequency < 2.2e9

    low, high = divider.highest_counting(counts_right, 1.3e9, 4e9, 6)
    assert len(tried) == 6 and all(1.3e9 < frequency < 4e9 for frequency in tried)
    assert low < 2.2e9 <= high
    assert high / low == pytest.approx((4e9 / 1.3e9) ** (1 / 64))


def test_search_ends_near_the_ceiling_when_every_step_counts():
    low, high = divider.highest_counting(lambda frequency: True, 1.3e9, 4e9, 5)
    assert high == 4e9
    assert low == pytest.approx(4e9 / (4e9 / 1.3e9) ** (1 / 32))
    low, high = divider.highest_counting(lambda frequency: False, 1.3e9, 4e9, 5)
    assert low == 1.3e9


def test_search_needs_an_ordered_range():
    with pytest.raises(MeasureError):
        divider.highest_counting(lambda frequency: True, 4e9, 1.3e9, 5)
    with pytest.raises(MeasureError):
        divider.highest_counting(lambda frequency: True, 0.0, 4e9, 5)
    with pytest.raises(MeasureError):
        divider.highest_counting(lambda frequency: True, float("nan"), 4e9, 5)
    with pytest.raises(MeasureError):
        divider.highest_counting(lambda frequency: True, 1.3e9, 4e9, 0)


def test_headroom_over_the_ring():
    assert divider.headroom_pct(2.2e9, 1.1e9) == pytest.approx(100.0)
    assert divider.headroom_pct(1.1e9, 2.2e9) == pytest.approx(-50.0)
    assert divider.headroom_pct(1.21e9, 1.1e9) == pytest.approx(10.0)
    for fmax, ring in ((float("nan"), 1.1e9), (2.2e9, 0.0), (-2.2e9, 1.1e9), (2.2e9, None)):
        with pytest.raises(MeasureError):
            divider.headroom_pct(fmax, ring)


def test_sequence_table_steps_through_the_codes_and_holds_the_last():
    lines = divider_check.sequence_file([0, 9, 6]).splitlines()
    assert lines == ["0 0s 0s 0s 0s 1 -> 1", "1 1s 0s 0s 1s 1 -> 2", "2 0s 1s 1s 0s 1 -> 2"]
