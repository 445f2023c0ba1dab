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
