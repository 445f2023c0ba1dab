import numpy as np
import pytest

from kedss.loop import lock_figures
from kedss.measure import MeasureError

STEP = 5e-12


def clock(frequency, stop, delay=0.0):
    time = np.arange(0, stop, STEP)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (time - delay))


def test_known_offset_and_phase():
    time, reference = clock(40e6, 2e-6)
    _, feedback = clock(40e6 * (1 + 100e-6), 2e-6, delay=1e-9)
    figures = lock_figures(time, reference, feedback, 0.9, 2.8e-9, 1.5e-6, 2.0e-6)
    assert figures["frequency_error_ppm"] == pytest.approx(100, abs=3)
    assert figures["phase_error_max_ns"] == pytest.approx(1.0 - 1.5e-6 * 40e6 * 100e-6 * 25, abs=0.05)


def test_sign_of_phase_both_orders():
    time, reference = clock(40e6, 1e-6)
    _, late = clock(40e6, 1e-6, delay=2e-9)
    _, early = clock(40e6, 1e-6, delay=-0.5e-9)
    late_figures = lock_figures(time, reference, late, 0.9, 2.8e-9, 0.5e-6, 1.0e-6)
    early_figures = lock_figures(time, reference, early, 0.9, 2.8e-9, 0.5e-6, 1.0e-6)
    assert late_figures["window_margin_ns"] == pytest.approx(0.8, abs=0.02)
    assert early_figures["window_margin_ns"] == pytest.approx(2.3, abs=0.02)


def test_slow_feedback_is_negative():
    time, reference = clock(40e6, 2e-6)
    _, feedback = clock(40e6 * (1 - 2e-3), 2e-6)
    figures = lock_figures(time, reference, feedback, 0.9, 2.8e-9, 1.5e-6, 2.0e-6)
    assert figures["frequency_offset_ppm"] == pytest.approx(-2000, abs=20)
    assert figures["frequency_error_ppm"] == pytest.approx(2000, abs=20)


def test_unlocked_or_missing_input_fails():
    time, reference = clock(40e6, 2e-6)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        lock_figures(time, reference, flat, 0.9, 2.8e-9, 1.5e-6, 2.0e-6)
    with pytest.raises(MeasureError):
        lock_figures(time, reference, reference, 0.9, 2.8e-9, 2.0e-6, 1.5e-6)
    _, half = clock(20e6, 2e-6)
    with pytest.raises(MeasureError):
        lock_figures(time, reference, half, 0.9, 2.8e-9, 1.5e-6, 2.0e-6)
