import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kedss.measure import MeasureError

spec = importlib.util.spec_from_file_location("drift", Path(__file__).resolve().parents[1] / "benches/drift.py")
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)


class Ring:
    """f = base(temperature) * 1.056 ** band * (1 + 0.3 * (vctrl - 0.967))"""

    def __init__(self, cold, hot):
        self.base = {-40: cold, 125: hot}

    def frequencies(self, points, temperature, supply, slowest=None):
        return [self.base[temperature] * 1.056 ** band * (1 + 0.3 * (volts - 0.967)) for band, volts in points]


def test_band_and_voltage_of_a_known_ring():
    ring = Ring(cold=600e6, hot=540e6)
    band = drift.chosen_band(ring, -40, 1.89)
    assert 600e6 * 1.056 ** (band - 1) <= 960e6 < 600e6 * 1.056 ** band
    volts = drift.control_voltage(drift.Measured(ring), band, 125, 1.71)
    assert 540e6 * 1.056 ** band * (1 + 0.3 * (volts - 0.967)) == pytest.approx(960e6, rel=1e-3)


def test_margin_sign_both_ends():
    assert drift.margin_mv(0.6) == pytest.approx(100)
    assert drift.margin_mv(1.1) == pytest.approx(100)
    assert drift.margin_mv(0.45) == pytest.approx(-50)
    assert drift.margin_mv(1.3) == pytest.approx(-100)


def test_out_of_reach_clamps_outside_the_range():
    ring = Ring(cold=600e6, hot=300e6)
    band = drift.chosen_band(ring, -40, 1.89)
    assert drift.margin_mv(drift.control_voltage(drift.Measured(ring), band, 125, 1.71)) < 0


def test_falling_curve_fails():
    class Broken(Ring):
        def frequencies(self, points, temperature, supply, slowest=None):
            return [1e9 - 1e6 * volts for _, volts in points]
    with pytest.raises(MeasureError):
        drift.control_voltage(drift.Measured(Broken(1, 1)), 8, 125, 1.71)


class Counting(Ring):
    def __init__(self, cold, hot, ratio=1.056):
        super().__init__(cold, hot)
        self.ratio = ratio
        self.points = []

    def frequencies(self, points, temperature, supply, slowest=None):
        self.points += points
        return [self.base[temperature] * self.ratio ** band * (1 + 0.3 * (volts - 0.967)) for band, volts in points]


@pytest.mark.parametrize("ratio", [1.03, 1.056, 1.08])
@pytest.mark.parametrize("cold", [420e6, 600e6, 700e6, 1000e6])
def test_lowest_band_matches_a_full_scan(ratio, cold):
    scan = Counting(cold=cold, hot=cold, ratio=ratio).frequencies([(band, 0.967) for band in range(16)], -40, 1.89)
    above = [band for band, frequency in enumerate(scan) if frequency > 960e6]
    ring = Counting(cold=cold, hot=cold, ratio=ratio)
    if not above:
        with pytest.raises(MeasureError):
            drift.chosen_band(ring, -40, 1.89)
        return
    band = drift.chosen_band(ring, -40, 1.89)
    assert band == above[0]
    assert len(ring.points) <= 8
    assert {point[0] for point in ring.points} >= {band} | ({band - 1} if band else set())


def test_right_guess_costs_two_points():
    ring = Counting(cold=600e6, hot=600e6)
    assert drift.chosen_band(ring, -40, 1.89) == 9
    assert [band for band, _ in ring.points] == [8, 9]


def test_no_band_reaches_the_target():
    with pytest.raises(MeasureError, match="band 15"):
        drift.chosen_band(Counting(cold=300e6, hot=300e6), -40, 1.89)


@pytest.mark.parametrize("answer", [[], [1e9, 1e9], [float("nan")], [-1e9], "garbled"])
def test_garbled_frequencies_fail(answer):
    with pytest.raises(MeasureError):
        drift.lowest_band_above(lambda bands: answer)


def test_band_order_must_rise():
    with pytest.raises(MeasureError, match="rise with the band"):
        drift.lowest_band_above(lambda bands: [1e9 - 1e7 * band for band in bands])


def test_guesses_only_when_the_target_is_inside():
    ring = Counting(cold=600e6, hot=540e6)
    assert drift.control_voltage(drift.Measured(ring), 14, 125, 1.71) == 0.4
    assert [volts for _, volts in ring.points] == [0.4, 1.3]
    ring.points.clear()
    volts = drift.control_voltage(drift.Measured(ring), 10, 125, 1.71)
    assert 0.4 < volts < 1.3
    assert [volts for _, volts in ring.points][:2] == [0.4, 1.3]
    assert len(ring.points) <= 2 + drift.GUESSES


class Curved(Counting):
    """f = base * ratio ** band * (1 + 0.6 * (v - 0.967) - 0.5 * (v - 0.967) ** 2), rising over the grid"""

    def frequencies(self, points, temperature, supply, slowest=None):
        self.points += points
        return [self.base[temperature] * self.ratio ** band * (1 + 0.6 * (v - 0.967) - 0.5 * (v - 0.967) ** 2)
                for band, v in points]


def test_guesses_find_vctrl_on_a_curved_band():
    ring = Curved(cold=600e6, hot=540e6)
    for band in range(6, 14):
        volts = drift.control_voltage(drift.Measured(ring), band, 125, 1.71)
        scale = 540e6 * 1.056 ** band
        ends = [scale * (1 + 0.6 * (v - 0.967) - 0.5 * (v - 0.967) ** 2) for v in drift.GRID]
        if not ends[0] < 960e6 < ends[1]:
            assert volts in drift.GRID
            continue
        # exact root of the quadratic, to a millivolt
        a, b, c = -0.5 * scale, 0.6 * scale, scale - 960e6
        exact = 0.967 + (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
        assert volts == pytest.approx(exact, abs=1e-3)


def test_earlier_points_serve_a_second_target():
    ring = Curved(cold=600e6, hot=540e6)
    measured = drift.Measured(ring)
    drift.control_voltage(measured, 10, 125, 1.71, target=960e6)
    first = len(ring.points)
    drift.control_voltage(measured, 10, 125, 1.71, target=955e6)
    assert len(ring.points) - first <= 2


def test_bracket_and_line():
    points = [(0.4, 800e6), (0.9, 950e6), (1.3, 1000e6)]
    assert drift.bracket(points, 960e6) == ((0.9, 950e6), (1.3, 1000e6))
    assert drift.bracket(points[::-1], 960e6) == ((0.9, 950e6), (1.3, 1000e6))
    assert drift.on_line((0.4, 800e6), (1.3, 1000e6), 900e6) == pytest.approx(0.85)
    # the upper end's error halved moves the line's root toward it
    assert drift.on_line((0.4, 800e6), (1.3, 1000e6), 900e6, (1.0, 0.5)) == pytest.approx(0.4 + 0.9 * 100 / 150)
    with pytest.raises(MeasureError, match="bracketed"):
        drift.bracket([(0.4, 800e6), (1.3, 1000e6)], 1100e6)


def test_worst_margin_in_both_orders():
    assert drift.worst_margin_mv([0.6, 1.3]) == pytest.approx(-100)
    assert drift.worst_margin_mv([1.3, 0.6]) == pytest.approx(-100)
    assert drift.worst_margin_mv([0.45, 1.0]) == pytest.approx(-50)
    assert drift.worst_margin_mv([1.0, 0.45]) == pytest.approx(-50)
    with pytest.raises(MeasureError):
        drift.worst_margin_mv([])


class Supplied(Counting):
    """f = base(temperature) * (1 + pushing * (supply - 1.8)) * ratio ** band * (1 + 0.3 * (vctrl - 0.967))"""

    def __init__(self, cold, hot, pushing=0.0):
        super().__init__(cold, hot)
        self.pushing = pushing

    def frequencies(self, points, temperature, supply, slowest=None):
        self.points += points
        scale = self.base[temperature] * (1 + self.pushing * (supply - 1.8))
        return [scale * self.ratio ** band * (1 + 0.3 * (volts - 0.967)) for band, volts in points]


def test_lock_points():
    highest, lowest = drift.LOCK_POINTS["highest"], drift.LOCK_POINTS["lowest"]
    assert highest[0] == pytest.approx(910.8e6)
    assert highest[1] == pytest.approx(939.6e6)
    assert lowest[0] == pytest.approx(969.6e6)
    assert lowest[1] == pytest.approx(935.3e6, rel=1e-4)


def test_each_point_measured_once():
    ring = Supplied(cold=600e6, hot=560e6, pushing=0.1)
    cached = drift.Measured(ring)
    first = drift.held_cases(cached)
    count = len(ring.points)
    assert len(set(ring.points)) <= count
    assert len(cached.known) == count
    assert drift.held_cases(cached) == first
    assert len(ring.points) == count


def test_garbled_measure_fails_through_the_cache():
    class Garbled(Ring):
        def frequencies(self, points, temperature, supply, slowest=None):
            return [float("nan")] * len(points)
    with pytest.raises(MeasureError):
        drift.Measured(Garbled(1, 1)).frequencies([(8, 0.967)], -40, 1.89)


def test_sixteen_cases_with_known_answers():
    ring = Supplied(cold=600e6, hot=560e6, pushing=0.1)
    cases = drift.held_cases(drift.Measured(ring))
    assert len(cases) == 16
    assert {(start, hold[0]) for _, start, hold, _, _ in cases} == {
        ((-40, 1.71), 125), ((-40, 1.89), 125), ((125, 1.71), -40), ((125, 1.89), -40)}
    for point, start, hold, band, volts in cases:
        threshold, target = drift.LOCK_POINTS[point]
        at_start = Supplied(cold=600e6, hot=560e6, pushing=0.1)
        scan = at_start.frequencies([(b, 0.967) for b in range(16)], *start)
        assert band == next(b for b, frequency in enumerate(scan) if frequency > threshold)
        held = at_start.frequencies([(band, volts)], *hold)[0]
        if 0.4 < volts < 1.3:
            assert held == pytest.approx(target, rel=1e-3)
        else:
            assert (held >= target) == (volts == 0.4)


def test_hot_start_needs_more_cold():
    # the ring runs slower hot, so a band chosen hot needs vctrl lower when cooled, and a band chosen cold
    # higher when heated; the highest lock point needs the most
    ring = Supplied(cold=600e6, hot=560e6)
    cases = {(point, start, hold): volts for point, start, hold, _, volts in drift.held_cases(drift.Measured(ring))}
    assert cases[("highest", (-40, 1.89), (125, 1.71))] > cases[("lowest", (-40, 1.89), (125, 1.71))]
    assert cases[("highest", (-40, 1.89), (125, 1.71))] > 0.967
    assert cases[("lowest", (125, 1.71), (-40, 1.89))] < 0.967


def test_worst_case_in_both_orders():
    near_top = ("highest", (-40, 1.89), (125, 1.71), 9, 1.15)
    near_bottom = ("lowest", (125, 1.71), (-40, 1.89), 10, 0.6)
    assert drift.worst_case([near_top, near_bottom]) == near_top
    assert drift.worst_case([near_bottom, near_top]) == near_top
    assert drift.margin_mv(drift.worst_case([near_bottom, near_top])[-1]) == pytest.approx(50)
    with pytest.raises(MeasureError):
        drift.worst_case([])


class Threshold(Counting):
    """Flat at 931 MHz up to 0.45 V, where the V-to-I turns on, then rising by 400 MHz/V"""

    def frequencies(self, points, temperature, supply, slowest=None):
        self.points += points
        return [931e6 + 400e6 * max(v - 0.45, 0) for _, v in points]


def test_flat_bottom_of_the_curve():
    volts = drift.control_voltage(drift.Measured(Threshold(1, 1)), 14, -40, 1.89, target=935.3e6)
    assert volts == pytest.approx(0.45 + 4.3e6 / 400e6, abs=1e-3)


def test_falling_inside_the_curve_fails():
    class Dip(Counting):
        def frequencies(self, points, temperature, supply, slowest=None):
            return [900e6 + 200e6 * v - (150e6 if 0.6 < v < 1.0 else 0) for _, v in points]
    with pytest.raises(MeasureError, match="falls"):
        drift.control_voltage(drift.Measured(Dip(1, 1)), 14, -40, 1.89, target=1050e6)
