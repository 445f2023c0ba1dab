import importlib.util
from pathlib import Path

import pytest

from kedss.measure import MeasureError

spec = importlib.util.spec_from_file_location("drift", Path(__file__).resolve().parents[1] / "benches/drift.py")
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)


class Ring:
    """f = base(temperature) * 1.056 ** band * (1 + 0.3 * (vctrl - 0.967))"""

    def __init__(self, cold, hot):
        self.base = {-40: cold, 125: hot}

    def frequencies(self, points, temperature, supply):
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
        def frequencies(self, points, temperature, supply):
            return [1e9 - 1e6 * volts for _, volts in points]
    with pytest.raises(MeasureError):
        drift.control_voltage(Broken(1, 1), 8, 125, 1.71)
