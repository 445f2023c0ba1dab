import pytest

from kedss.corebench import window_edge
from kedss.measure import MeasureError


def pfd(late, early):
    return lambda lag: lag > late or lag < -early


def test_each_sign_finds_its_own_edge():
    model = pfd(3.1e-9, 2.6e-9)
    assert window_edge(model, 1) == pytest.approx(3.1e-9, abs=0.05e-9)
    assert window_edge(model, -1) == pytest.approx(2.6e-9, abs=0.05e-9)
    swapped = pfd(2.6e-9, 3.1e-9)
    assert window_edge(swapped, 1) == pytest.approx(2.6e-9, abs=0.05e-9)
    assert window_edge(swapped, -1) == pytest.approx(3.1e-9, abs=0.05e-9)


def test_no_flip_fails():
    with pytest.raises(MeasureError):
        window_edge(lambda lag: False, 1)
    with pytest.raises(MeasureError):
        window_edge(lambda lag: True, 1)


def test_an_edge_beyond_the_bisection_fails_on_either_side():
    # every step reads outside (edge below 1 ns) or inside (above 6 ns), so no step brackets it
    with pytest.raises(MeasureError):
        window_edge(pfd(0.9e-9, 0.9e-9), 1, low=1e-9, high=6e-9, steps=5)
    with pytest.raises(MeasureError):
        window_edge(pfd(6.5e-9, 6.5e-9), -1, low=1e-9, high=6e-9, steps=5)


def test_five_halvings_keep_the_edge_within_a_step_and_run_five_times():
    calls = []

    def counted(lag):
        calls.append(lag)
        return lag > 3.1e-9 or lag < -2.6e-9

    assert window_edge(counted, 1, low=1e-9, high=6e-9, steps=5) == pytest.approx(3.1e-9, abs=5e-9 / 64)
    assert window_edge(counted, -1, low=1e-9, high=6e-9, steps=5) == pytest.approx(2.6e-9, abs=5e-9 / 64)
    assert len(calls) == 10
