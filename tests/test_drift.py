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
    volts = drift.control_voltage(ring, band, 125, 1.71)
    assert 540e6 * 1.056 ** band * (1 + 0.3 * (volts - 0.967)) == pytest.approx(960e6, rel=1e-3)


def test_margin_sign_both_ends():
    assert drift.margin_mv(0.6) == pytest.approx(100)
    assert drift.margin_mv(1.1) == pytest.approx(100)
    assert drift.margin_mv(0.45) == pytest.approx(-50)
    assert drift.margin_mv(1.3) == pytest.approx(-100)


def test_out_of_reach_clamps_outside_the_range():
    ring = Ring(cold=600e6, hot=300e6)
    band = drift.chosen_band(ring, -40, 1.89)
    assert drift.margin_mv(drift.control_voltage(ring, band, 125, 1.71)) < 0


def test_falling_curve_fails():
    class Broken(Ring):
        def frequencies(self, points, temperature, supply, slowest=None):
            return [1e9 - 1e6 * volts for _, volts in points]
    with pytest.raises(MeasureError):
        drift.control_voltage(Broken(1, 1), 8, 125, 1.71)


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


def test_inner_points_only_when_the_target_is_inside():
    ring = Counting(cold=600e6, hot=540e6)
    assert drift.control_voltage(ring, 14, 125, 1.71) == 0.4
    assert [volts for _, volts in ring.points] == [0.4, 1.3]
    ring.points.clear()
    volts = drift.control_voltage(ring, 10, 125, 1.71)
    assert 0.4 < volts < 1.3
    assert [volts for _, volts in ring.points] == drift.GRID[:1] + drift.GRID[-1:] + drift.GRID[1:-1]


def test_interpolation_matches_the_full_grid():
    ring = Counting(cold=600e6, hot=540e6)
    for band in range(16):
        full = ring.frequencies([(band, volts) for volts in drift.GRID], 125, 1.71)
        expected = 0.4 if 960e6 < full[0] else 1.3 if 960e6 > full[-1] else float(np.interp(960e6, full, drift.GRID))
        assert drift.control_voltage(ring, band, 125, 1.71) == pytest.approx(expected, abs=1e-12)


def test_worst_margin_in_both_orders():
    assert drift.worst_margin_mv([0.6, 1.3]) == pytest.approx(-100)
    assert drift.worst_margin_mv([1.3, 0.6]) == pytest.approx(-100)
    assert drift.worst_margin_mv([0.45, 1.0]) == pytest.approx(-50)
    assert drift.worst_margin_mv([1.0, 0.45]) == pytest.approx(-50)
    with pytest.raises(MeasureError):
        drift.worst_margin_mv([])
