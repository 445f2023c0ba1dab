import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kedss.measure import MeasureError

spec = importlib.util.spec_from_file_location("search", Path(__file__).resolve().parents[1] / "benches/search.py")
search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(search)


def traces(code_before, code_after, fire):
    time = np.linspace(0, 2e-6, 2001)
    out = {"pump_en": np.where(time > fire, 1.8, 0.0)}
    for bit in range(4):
        before = 1.8 * ((code_before >> bit) & 1)
        after = 1.8 * ((code_after >> bit) & 1)
        out[f"band_{bit}"] = np.where(time < fire + 0.2e-6, before, after)
    return time, out


def test_band_at_the_firing_edge():
    time, levels = traces(10, 3, 1e-6)
    band, fired = search.chosen_band(time, levels, 0.9)
    assert band == 10
    assert fired == pytest.approx(1e-6, abs=2e-9)


def test_bit_order_is_not_swapped():
    time, levels = traces(1, 0, 0.5e-6)
    assert search.chosen_band(time, levels, 0.9)[0] == 1
    time, levels = traces(8, 0, 0.5e-6)
    assert search.chosen_band(time, levels, 0.9)[0] == 8


def test_no_fire_fails():
    time, levels = traces(5, 5, 3e-6)
    with pytest.raises(MeasureError):
        search.chosen_band(time, levels, 0.9)


def frame(cap_ref, cap_div, compare_from=130e-9, compare_to=155e-9):
    time = np.linspace(0, 200e-9, 20001)
    ref = np.where((time % 25e-9) < 12.5e-9, 1.8, 0.0)
    ref[time < 5e-9] = 0.0
    compare = np.where((time > compare_from) & (time < compare_to), 1.8, 0.0)
    # both capacitors jump by the comparator's kick just after the edge that clocks it
    kick = np.where(time > 150.5e-9, 0.09, 0.0)
    return time, {"ref": ref, "compare": compare, "cap_ref": cap_ref - kick, "cap_div": cap_div - kick}


def test_decision_margin_is_read_at_the_compare_edge():
    time, levels = frame(1.148, 1.120)
    edges, margins = search.decision_margins(time, levels, 0.9)
    assert edges == pytest.approx([150e-9], abs=0.02e-9)
    assert margins == pytest.approx([-0.028], abs=1e-6)


def test_decision_margin_sign_in_both_orders():
    _, faster = search.decision_margins(*frame(1.120, 1.148), 0.9)
    _, slower = search.decision_margins(*frame(1.148, 1.120), 0.9)
    assert faster[0] == pytest.approx(0.028, abs=1e-6)
    assert slower[0] == pytest.approx(-0.028, abs=1e-6)


def test_no_compare_pulse_fails():
    time, levels = frame(1.1, 1.2, compare_from=1, compare_to=2)
    with pytest.raises(MeasureError):
        search.decision_margins(time, levels, 0.9)


def test_garbled_reference_fails():
    time, levels = frame(1.1, 1.2)
    levels["ref"][100] = np.nan
    with pytest.raises(MeasureError):
        search.decision_margins(time, levels, 0.9)
    with pytest.raises(MeasureError):
        search.decision_margins(time[:-1], frame(1.1, 1.2)[1], 0.9)


def test_iterations_from_the_resource_report():
    assert search.transient_iterations("Transient iterations = 79569\nTransient timepoints = 17050\n") == 79569
    with pytest.raises(MeasureError):
        search.transient_iterations("Total iterations = 12\n")


def edges(time, rises, high_for, slope=0.1e-9):
    """A 1.8 V clock with 0.1 ns ramps rising at each given time."""
    points, levels = [0.0], [0.0]
    for rise in rises:
        points += [rise, rise + slope, rise + high_for, rise + high_for + slope]
        levels += [0.0, 1.8, 1.8, 0.0]
    return np.interp(time, points, levels)


def ramp(time, start, stop, low):
    return np.interp(time, [0, start, stop, 1], [1.8, 1.8, low, low])


def core_frame(shift, difference, swing=0.7, band=9):
    """One frame: release 0.3 ns after the reference edge at 30 ns, the first divided edge 8 ns later, the
    comparator clocked by the reference edge at 155 ns."""
    time = np.linspace(0, 220e-9, 22001)
    period = 25e-9 * (1 + shift)
    first = 38.3e-9
    traces = {
        "ref": edges(time, 5e-9 + 25e-9 * np.arange(9), 12.5e-9),
        "release": edges(time, [30.3e-9], 150e-9),
        "fdiv": edges(time, first + period * np.arange(8), period / 2),
        "compare": edges(time, [143e-9], 25e-9),
        "cap_ref": ramp(time, 30.5e-9, 80.5e-9, 1.8 - swing),
        "cap_div": ramp(time, first + 0.2e-9, first + 0.2e-9 + 2 * period, 1.8 - swing + difference),
        "pump_en": np.zeros_like(time),
    }
    for bit in range(4):
        traces[f"band_{bit}"] = np.full_like(time, 1.8 * ((band >> bit) & 1))
    return time, traces


def test_frame_period_difference_and_trip():
    time, traces = core_frame(-0.02, 0.0105)
    (band, frequency, shift, trip), = search.frames(time, traces, 0.9)
    assert band == 9
    assert shift == pytest.approx(-0.02, abs=2e-5)
    assert frequency == pytest.approx(24 / (25e-9 * 0.98), rel=2e-5)
    assert trip == pytest.approx(-0.02 + 0.0105 / 0.7, abs=5e-5)


def test_frame_signs_in_both_orders():
    slower = search.frames(*core_frame(0.03, -0.0175), 0.9)[0]
    faster = search.frames(*core_frame(-0.03, 0.0245), 0.9)[0]
    assert slower[2] == pytest.approx(0.03, abs=2e-5) and slower[3] == pytest.approx(0.005, abs=5e-5)
    assert faster[2] == pytest.approx(-0.03, abs=2e-5) and faster[3] == pytest.approx(0.005, abs=5e-5)


def test_frame_without_divided_windows_fails():
    time, traces = core_frame(0.01, 0.0)
    traces["fdiv"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        search.frames(time, traces, 0.9)
    time, traces = core_frame(0.01, 0.0)
    traces["fdiv"][5000] = np.nan
    with pytest.raises(MeasureError):
        search.frames(time, traces, 0.9)


def test_bands_above_counts_from_the_lowest_band_above_the_target():
    assert search.bands_above([(8, 900e6, 0, 0), (9, 950e6, 0, 0), (10, 1000e6, 0, 0)]) == 0
    assert search.bands_above([(8, 900e6, 0, 0), (9, 965e6, 0, 0), (10, 1010e6, 0, 0)]) == 1
    assert search.bands_above([(4, 880e6, 0, 0), (5, 930e6, 0, 0), (6, 950e6, 0, 0)]) == -1


def test_a_band_within_the_tolerance_may_be_passed_or_taken():
    assert search.bands_above([(3, 910e6, 0, 0), (4, 960.04e6, 0, 0), (5, 1004e6, 0, 0)]) == 0
    assert search.bands_above([(3, 910e6, 0, 0), (4, 958e6, 0, 0)]) == 0
    assert search.bands_above([(3, 910e6, 0, 0), (4, 966e6, 0, 0), (5, 1012e6, 0, 0)]) == 1


def test_bands_above_needs_a_start_below_the_target_and_single_steps():
    with pytest.raises(MeasureError):
        search.bands_above([(8, 970e6, 0, 0), (9, 1020e6, 0, 0)])
    with pytest.raises(MeasureError):
        search.bands_above([(8, 900e6, 0, 0), (10, 1000e6, 0, 0)])


def test_decision_point_takes_the_farthest_near_frame_in_both_orders():
    near = [(8, 0, 0.081, 0.02), (9, 0, 0.024, 0.003), (10, 0, -0.030, -0.004)]
    assert search.decision_point(near) == pytest.approx(-0.004)
    assert search.decision_point([near[0], near[2], near[1]]) == pytest.approx(-0.004)
    with pytest.raises(MeasureError):
        search.decision_point([near[0]])


def test_the_holding_band_runs_clear_of_the_decision_tolerance():
    # band 9 at 960.1 MHz may be passed by the search, so band 10 holds the target
    measured = {8: 909e6, 9: 960.1e6, 10: 1013.9e6}
    assert search.holding_band(10, measured, target=960e6, tolerance=0.005) == 10
    # 0.6% above is clear of the tolerance, so band 10 is not the lowest
    with pytest.raises(MeasureError):
        search.holding_band(10, {9: 966e6, 10: 1020e6}, target=960e6, tolerance=0.005)
    assert search.holding_band(9, {8: 915e6, 9: 966e6}, target=960e6, tolerance=0.005) == 9


def test_the_holding_band_refuses_an_answer_its_measurements_do_not_show():
    with pytest.raises(MeasureError):
        search.holding_band(10, {9: 900e6}, target=960e6)
    with pytest.raises(MeasureError):
        search.holding_band(10, {10: 1000e6}, target=960e6)
    with pytest.raises(MeasureError):
        search.holding_band(10, {9: 900e6, 10: 962e6}, target=960e6, tolerance=0.005)
