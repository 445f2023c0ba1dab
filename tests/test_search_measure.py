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
