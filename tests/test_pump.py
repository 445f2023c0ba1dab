import numpy as np
import pytest

from kedss.measure import MeasureError
from kedss.pump import (at, bands_to_measure, compliance, cycle_frequency, mismatch_pct, nearest_band, spur_dbc,
                        steady_tone, tone_amplitude)


def sweep():
    volts = np.round(np.arange(0.2, 1.71, 0.01), 6)
    return volts, 24e-6 * (1 + 0.01 * (volts - 0.85)), 24e-6 * (1 - 0.03 * (volts - 0.85))


def test_mismatch_of_known_slopes():
    volts, up, dn = sweep()
    # at 1.2 V the up source is 0.35 % high and the dn sink 1.05 % low
    expected = 100 * (0.0035 + 0.0105) / (1 + (0.0035 - 0.0105) / 2)
    assert mismatch_pct(volts, up, dn) == pytest.approx(expected, rel=1e-3)


def test_mismatch_picks_the_worst_end_in_both_orders():
    volts, up, dn = sweep()
    low_worse = np.where(volts < 0.85, 1.1 * dn, dn)
    high_worse = np.where(volts > 0.85, 1.1 * dn, dn)
    assert mismatch_pct(volts, up, low_worse) > 9
    assert mismatch_pct(volts, up, high_worse) > 9
    assert mismatch_pct(volts, low_worse, up) == pytest.approx(mismatch_pct(volts, up, low_worse))


def test_mismatch_ignores_the_sign_of_the_current():
    volts, up, dn = sweep()
    assert mismatch_pct(volts, -up, dn) == pytest.approx(mismatch_pct(volts, up, dn))


def test_mismatch_needs_the_whole_range():
    volts, up, dn = sweep()
    inside = volts < 1.0
    with pytest.raises(MeasureError):
        mismatch_pct(volts[inside], up[inside], dn[inside])


def test_garbled_sweeps_fail():
    volts, up, dn = sweep()
    with pytest.raises(MeasureError):
        mismatch_pct(volts, up[:-1], dn)
    broken = up.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        mismatch_pct(volts, broken, dn)
    with pytest.raises(MeasureError):
        mismatch_pct(volts[::-1], up, dn)
    with pytest.raises(MeasureError):
        mismatch_pct(volts, np.zeros_like(up), np.zeros_like(dn))


def test_current_at_a_point():
    volts, up, _ = sweep()
    assert at(volts, up, 0.95) * 1e6 == pytest.approx(24.024, rel=1e-4)
    with pytest.raises(MeasureError):
        at(volts, up, 2.0)


def test_compliance_edges():
    volts = np.round(np.arange(0.2, 1.71, 0.01), 6)
    current = np.full(volts.shape, 48e-6)
    current[volts < 0.3] = 40e-6
    current[volts > 1.5] = 30e-6
    assert compliance(volts, current) == pytest.approx((0.3, 1.5))


def test_tone_amplitude_of_a_known_ripple():
    time = np.arange(0, 600e-9, 20e-12)
    ripple = 0.95 + 1e-3 * np.sin(2 * np.pi * 40e6 * time) + 2e-3 * time / 1e-6
    assert tone_amplitude(time, ripple, 40e6, 200e-9, 12) == pytest.approx(1e-3, rel=0.01)
    assert tone_amplitude(time, ripple, 40e6, 105e-9, 2) == pytest.approx(1e-3, rel=0.01)
    double = 0.95 + 2e-3 * np.cos(2 * np.pi * 40e6 * time)
    assert tone_amplitude(time, double, 40e6, 200e-9, 12) == pytest.approx(2e-3, rel=0.01)


def sawtooth(time, amplitude=1e-3, frequency=40e6):
    return amplitude * (2 * ((time * frequency) % 1) - 1)


def test_tone_of_a_sawtooth_on_a_ramp():
    # the fundamental of a sawtooth from -A to A is 2A/pi, whether the ramp under it rises or falls
    time = np.arange(0, 300e-9, 20e-12)
    for drift in (-70e-6 * 40e6, 70e-6 * 40e6):
        wave = 0.95 + sawtooth(time) + drift * time
        for periods in (2, 4):
            assert tone_amplitude(time, wave, 40e6, 105e-9, periods) == pytest.approx(2e-3 / np.pi, rel=0.005)


def test_tone_amplitude_needs_the_interval():
    time = np.arange(0, 300e-9, 20e-12)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.zeros_like(time), 40e6, 200e-9, 12)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.zeros(3), 40e6, 0, 2)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.zeros_like(time), 40e6, 0, 1)
    broken = np.zeros_like(time)
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        tone_amplitude(time, broken, 40e6, 0, 4)


def test_steady_tone_takes_a_periodic_ripple():
    time = np.arange(0, 300e-9, 20e-12)
    wave = 0.95 + sawtooth(time) - 2.8 * time
    assert steady_tone(time, wave, 40e6, 105e-9, 4) == pytest.approx(2e-3 / np.pi, rel=0.005)


def test_steady_tone_refuses_a_settling_ripple():
    time = np.arange(0, 300e-9, 20e-12)
    # a bending drift, as after a charge step into the filter, at either end of the window
    for bend in (10e-3 * np.exp(-(time - 105e-9) / 40e-9), 10e-3 * np.exp((time - 205e-9) / 40e-9)):
        with pytest.raises(MeasureError):
            steady_tone(time, 0.95 + sawtooth(time) + bend, 40e6, 105e-9, 4)
    for scale in (1 + time / 100e-9, 1 + (300e-9 - time) / 100e-9):
        with pytest.raises(MeasureError):
            steady_tone(time, 0.95 + sawtooth(time) * scale, 40e6, 105e-9, 4)


def test_steady_tone_needs_two_even_halves():
    time = np.arange(0, 300e-9, 20e-12)
    wave = 0.95 + sawtooth(time)
    for periods in (2, 5):
        with pytest.raises(MeasureError):
            steady_tone(time, wave, 40e6, 0, periods)


def test_cycle_frequency():
    assert cycle_frequency(10e-9, 10e-9 + 8 / 960e6, 8) == pytest.approx(960e6)
    with pytest.raises(MeasureError):
        cycle_frequency(10e-9 + 8 / 960e6, 10e-9, 8)
    with pytest.raises(MeasureError):
        cycle_frequency(float("nan"), 10e-9, 8)


def search(bands, target, step=1.055, start=8):
    """Run the band search on a table of frequencies; returns the chosen band and every band it measured."""
    measured = {}
    wanted = [start]
    while wanted:
        measured.update({band: bands[band] for band in wanted})
        wanted = bands_to_measure(measured, target, step)
    return nearest_band(measured, target), sorted(measured)


def test_band_search_brackets_the_target_in_two_steps():
    bands = 700e6 * 1.055 ** (np.arange(16) - 8)
    # up from band 8 and down from band 8
    assert search(bands, 960e6) == (14, [8, 13, 14])
    assert search(bands * 1.6, 960e6) == (5, [5, 6, 8])


def test_band_search_picks_the_nearer_side_in_both_orders():
    bands = 900e6 * 1.055 ** (np.arange(16) - 8)
    lower = 900e6 * 1.055 + 0.3 * (900e6 * 1.055 ** 2 - 900e6 * 1.055)
    upper = 900e6 * 1.055 + 0.7 * (900e6 * 1.055 ** 2 - 900e6 * 1.055)
    assert search(bands, lower)[0] == 9
    assert search(bands, upper)[0] == 10


def test_band_search_ends_when_the_step_is_wrong():
    # bands twice as far apart as the guess assumes, or half as far
    for step in (1.11, 1.027):
        bands = 700e6 * step ** (np.arange(16) - 8)
        band, measured = search(bands, 960e6)
        exact = int(np.argmin(np.abs(bands - 960e6)))
        assert band == exact
        assert len(measured) <= 8


def test_band_search_stops_at_the_ends():
    bands = 500e6 * 1.055 ** (np.arange(16) - 8)
    assert search(bands, 960e6)[0] == 15
    assert search(bands * 3, 960e6)[0] == 0


def test_band_search_refuses_bad_tables():
    with pytest.raises(MeasureError):
        bands_to_measure({}, 960e6)
    with pytest.raises(MeasureError):
        bands_to_measure({8: 900e6, 9: 880e6}, 960e6)
    with pytest.raises(MeasureError):
        bands_to_measure({8: float("nan")}, 960e6)
    with pytest.raises(MeasureError):
        bands_to_measure({16: 900e6}, 960e6)
    with pytest.raises(MeasureError):
        nearest_band({}, 960e6)


def test_spur_of_known_numbers():
    # 300 MHz/V and 1 mV at 40 MHz: beta = 3.75e-3, -48.5 dBc
    assert spur_dbc(300e6, 1e-3, 40e6) == pytest.approx(20 * np.log10(300e6 * 1e-3 / 80e6))
    assert spur_dbc(300e6, 2e-3, 40e6) - spur_dbc(300e6, 1e-3, 40e6) == pytest.approx(6.0206, rel=1e-4)
    with pytest.raises(MeasureError):
        spur_dbc(0, 1e-3, 40e6)
    with pytest.raises(MeasureError):
        spur_dbc(300e6, 0, 40e6)
