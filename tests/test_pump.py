import numpy as np
import pytest

from kedss.measure import MeasureError
from kedss.pump import at, compliance, mismatch_pct, spur_dbc, tone_amplitude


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
    double = 0.95 + 2e-3 * np.cos(2 * np.pi * 40e6 * time)
    assert tone_amplitude(time, double, 40e6, 200e-9, 12) == pytest.approx(2e-3, rel=0.01)


def test_tone_amplitude_needs_the_interval():
    time = np.arange(0, 300e-9, 20e-12)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.zeros_like(time), 40e6, 200e-9, 12)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.zeros(3), 40e6, 0, 1)


def test_spur_of_known_numbers():
    # 300 MHz/V and 1 mV at 40 MHz: beta = 3.75e-3, -48.5 dBc
    assert spur_dbc(300e6, 1e-3, 40e6) == pytest.approx(20 * np.log10(300e6 * 1e-3 / 80e6))
    assert spur_dbc(300e6, 2e-3, 40e6) - spur_dbc(300e6, 1e-3, 40e6) == pytest.approx(6.0206, rel=1e-4)
    with pytest.raises(MeasureError):
        spur_dbc(0, 1e-3, 40e6)
    with pytest.raises(MeasureError):
        spur_dbc(300e6, 0, 40e6)
