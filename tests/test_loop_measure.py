import numpy as np
import pytest

from kedss.loop import correction, cycle_counts, edge_delay, lock_figures, settling_core, start_figures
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


def levels(time, high_from, high_to):
    return np.where((time >= high_from) & (time < high_to), 1.8, 0.0)


def test_start_phase_and_boosted_pulses():
    time, reference = clock(40e6, 0.3e-6, delay=-6.25e-9)
    _, late = clock(40e6, 0.3e-6, delay=-6.25e-9 + 3e-9)
    _, early = clock(40e6, 0.3e-6, delay=-6.25e-9 - 1e-9)
    enable = levels(time, 20e-9, 1.0)
    boost = levels(time, 40e-9, 90e-9)
    figures = start_figures(time, reference, late, boost, enable, 0.9, 20e-9)
    assert figures["start_phase_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["boosted_pulses"] == 2
    assert start_figures(time, reference, early, boost, enable, 0.9, 20e-9)["start_phase_ns"] == pytest.approx(-1.0, abs=0.02)
    disabled = levels(time, 60e-9, 1.0)
    assert start_figures(time, reference, late, boost, disabled, 0.9, 20e-9)["boosted_pulses"] == 1


def test_start_figures_bad_input_fails():
    time, reference = clock(40e6, 0.3e-6)
    high = np.full_like(time, 1.8)
    with pytest.raises(MeasureError):
        start_figures(time, reference, reference[:-5], high, high, 0.9, 20e-9)
    with pytest.raises(MeasureError):
        start_figures(time, reference, reference, high, high, 0.9, 0.29e-6)
    with pytest.raises(MeasureError):
        start_figures(time, reference, np.zeros_like(time), high, high, 0.9, 20e-9)


def test_edge_delay_known_and_bad():
    source = np.arange(10) * 25e-9 + 25e-9
    assert edge_delay(source, source + 0.36e-9) == pytest.approx(0.36e-9, abs=1e-12)
    assert edge_delay(source, np.sort(np.concatenate([source + 0.36e-9, source + 3e-9]))) == pytest.approx(0.36e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        edge_delay(source, source - 0.36e-9 + 25e-9 * 20)
    with pytest.raises(MeasureError):
        edge_delay(source[:1], source)


def test_cycle_counts_known_and_odd_period():
    time, fast = clock(960e6, 0.2e-6)
    _, divided = clock(40e6, 0.2e-6, delay=3e-9)
    counts = cycle_counts(time, fast, divided, 0.9)
    assert counts.size >= 6 and set(counts) == {24}
    _, slow_divided = clock(40e6 * 24 / 23, 0.2e-6, delay=3e-9)
    assert set(cycle_counts(time, fast, slow_divided, 0.9)) <= {23, 24}
    assert 23 in cycle_counts(time, fast, slow_divided, 0.9)


def test_cycle_counts_bad_input_fails():
    time, fast = clock(960e6, 0.2e-6)
    with pytest.raises(MeasureError):
        cycle_counts(time, fast, np.zeros_like(time), 0.9)
    _, divided = clock(40e6, 0.2e-6, delay=3e-9)
    with pytest.raises(MeasureError):
        cycle_counts(time, np.where(time < 0.1e-6, fast, 0.0), divided, 0.9)
    with pytest.raises(MeasureError):
        cycle_counts(time[:-5], fast, divided, 0.9)


def edges_with_phase(errors):
    reference = 10e-9 + 25e-9 * np.arange(len(errors))
    return reference, reference + np.asarray(errors)


def test_correction_sign_both_orders():
    shrinking = np.linspace(1.5e-9, 0.5e-9, 11)
    reference, feedback = edges_with_phase(shrinking)
    first, last, moved = correction(reference, feedback, 10)
    assert (first, last) == pytest.approx((1.5e-9, 0.5e-9))
    assert moved == pytest.approx(1.0e-9)
    reference, feedback = edges_with_phase(shrinking[::-1])
    assert correction(reference, feedback, 10)[2] == pytest.approx(-1.0e-9)
    reference, feedback = edges_with_phase(-shrinking)
    assert correction(reference, feedback, 10)[2] == pytest.approx(1.0e-9)
    reference, feedback = edges_with_phase(-shrinking[::-1])
    assert correction(reference, feedback, 10)[2] == pytest.approx(-1.0e-9)


def test_correction_bad_input_fails():
    reference, feedback = edges_with_phase(np.full(11, 1e-9))
    with pytest.raises(MeasureError):
        correction(reference, feedback[:5], 10)
    reference, feedback = edges_with_phase(np.zeros(11))
    with pytest.raises(MeasureError):
        correction(reference, feedback, 10)


CORE = """.subckt kedss_core ref vctrl fdiv clk_out vdd vss
xvco vctrl b3 b2 b1 b0 ven ring vdd vss vco
xoutbuf ring clk_div clk_out vdd vss outbuf
xdivider clk_div p3 p2 p1 p0 fdiv vdd vss divider
xpfd ref fdiv pen up upb dn dnb outside late vdd vss pfd
cest_ring ring vss 4f
cest_clk_div clk_div vss 8f
cest_fdiv fdiv vss 15f
.ends
"""


def test_settling_core_replaces_the_oscillator_and_divider():
    text = settling_core(CORE, [0.8, 0.9, 1.0], [930e6, 960e6, 990e6], 24, 960e6)
    body = text.split(".subckt kedss_oscillator_divider")[0]
    assert "xvco" not in body and "xdivider" not in body and "cest_ring" not in body
    assert "xpfd ref fdiv" in body and "cest_fdiv" in body
    assert "xoscillator vctrl fdiv clk_out vss kedss_oscillator_divider" in body
    assert "pwl(v(vctrl, vss), 0.8, -30000000, 0.9, 0, 1, 30000000)" in text
    assert "(960000000 * time + v(excess, vss)) / 24" in text


def test_settling_core_bad_input_fails():
    with pytest.raises(MeasureError):
        settling_core(CORE.replace("xdivider", "* xdivider"), [0.8, 0.9], [930e6, 960e6], 24, 960e6)
    with pytest.raises(MeasureError):
        settling_core(CORE, [0.8, 0.9], [960e6, 930e6], 24, 960e6)
    with pytest.raises(MeasureError):
        settling_core(CORE, [0.9, 0.8], [930e6, 960e6], 24, 960e6)


def test_model_error_is_the_largest_difference_over_the_first_step():
    from kedss.loop import model_error_pct

    transistor = [1.5e-9, 1.0e-9, 0.5e-9, 0.2e-9]
    assert model_error_pct(transistor, [1.5e-9, 1.1e-9, 0.5e-9, 0.2e-9]) == pytest.approx(100 / 15)
    assert model_error_pct(transistor, [1.5e-9, 1.0e-9, 0.2e-9, 0.2e-9]) == pytest.approx(20)
    assert model_error_pct([-1.5e-9, -1.0e-9], [-1.5e-9, -0.7e-9]) == pytest.approx(20)
    for bad in ([1.5e-9], [0.0, 1e-9], [1.5e-9, float("nan")]):
        with pytest.raises(MeasureError):
            model_error_pct(bad, [1.5e-9] * len(bad))
    with pytest.raises(MeasureError):
        model_error_pct(transistor, transistor[:3])


def test_pulse_width_takes_each_rise_to_its_own_fall():
    from kedss.corebench import pulse_width

    time = np.linspace(0, 100e-9, 100001)
    pulses = np.zeros_like(time)
    for start in (10e-9, 35e-9, 60e-9, 85e-9):
        pulses[(time >= start) & (time < start + 0.4e-9)] = 1.8
    # high at the start, as an operating point can leave a flip-flop set
    pulses[time < 2e-9] = 1.8
    assert pulse_width(time, pulses, 0.9, after=20e-9) == pytest.approx(0.4e-9, abs=2e-12)
    assert pulse_width(time, pulses, 0.9, after=0) == pytest.approx(0.4e-9, abs=2e-12)
    # the complement's pulses last a whole period less the pulse, no pfd pulse
    for garbled in (1.8 - pulses, np.zeros_like(time)):
        with pytest.raises(MeasureError):
            pulse_width(time, garbled, 0.9, after=20e-9)
