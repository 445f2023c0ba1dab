import re

import numpy as np
import pytest

from kedss.measure import crossings
from kedss.stimulus import reference_pwl


def waveform(text, vdd=1.8):
    pairs = re.findall(r"(\S+) (\S+)", text[4:-1])
    time = np.array([float(t) for t, _ in pairs])
    value = np.array([vdd if v == "{vdd}" else float(v) for _, v in pairs])
    return time, value


def test_edges_fall_where_asked():
    time, value = waveform(reference_pwl(40e-9, 140e-9, clear_at=10e-9))
    rising = crossings(time, value, 0.9, "rise")
    assert rising[0] == pytest.approx(10.15e-9)
    assert rising[1:] == pytest.approx(40.15e-9 + 25e-9 * np.arange(4))
    falling = crossings(time, value, 0.9, "fall")
    assert falling[1] - rising[1] == pytest.approx(12.5e-9, abs=0.01e-9)


def test_clearing_pulse_must_come_first():
    with pytest.raises(ValueError):
        reference_pwl(2e-9, 100e-9, clear_at=1.5e-9)
