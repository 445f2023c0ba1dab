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
