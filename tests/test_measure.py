import numpy as np
import pytest

from kedss.measure import MeasureError, crossings, mean_frequency, phase_errors, read_wrdata


def square(frequency, stop, delay=0.0, step=1e-12):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < 0.5, 1.8, 0.0)


def test_frequency_of_a_known_clock():
    time, value = square(960e6, 50e-9)
    edges = crossings(time, value, 0.9, "rise")
    assert mean_frequency(edges) == pytest.approx(960e6, rel=1e-4)


def test_rising_and_falling_edges_differ():
    time = np.array([0, 1, 2, 3, 4], dtype=float)
    value = np.array([0, 2, 2, 0, 0], dtype=float)
    assert crossings(time, value, 1.0, "rise") == pytest.approx([0.5])
    assert crossings(time, value, 1.0, "fall") == pytest.approx([2.5])


def test_window_keeps_only_inner_edges():
    edges = np.arange(0, 100) * 1e-9
    assert mean_frequency(edges, start=10e-9, stop=20e-9) == pytest.approx(1e9)
    with pytest.raises(MeasureError):
        mean_frequency(edges, start=200e-9)


def test_phase_error_sign_both_orders():
    reference = np.arange(10) * 25e-9
    late = phase_errors(reference, reference + 3e-9)
    early = phase_errors(reference, reference - 2e-9)
    assert late == pytest.approx(np.full(10, 3e-9))
    assert early == pytest.approx(np.full(10, -2e-9))


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, float("nan")], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0\n1 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(bad, ["v"])
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0\n1 1 1 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(short, ["v"])
