import re

import numpy as np
import pytest

from kedss import preset
from kedss.measure import MeasureError

VDD = 1.8
VPRE = 0.95


def waveforms(vpre_tau=15e-9, pump_tau=10e-9, tvc_tau=10e-9, low_tau=10e-9, high_tau=20e-9, step=0.5e-9):
    """Exponential settling from the known edges: the cold cell from en, both retarget cells from preset."""
    time = np.arange(0, preset.STOP + step / 2, step)
    en = np.where(time > preset.EN_AT, VDD, 0.0)
    edge = np.where(time > preset.PRESET_AT, VDD, 0.0)
    after_en = np.clip(time - preset.EN_AT, 0, None)
    after_preset = np.clip(time - preset.PRESET_AT, 0, None)

    def rising(final, tau):
        return final * (1 - np.exp(-after_en / tau))

    def toward(start, tau):
        return VPRE + (start - VPRE) * np.exp(-after_preset / tau)

    vpre = np.full_like(time, VPRE)
    return time, {
        "en": en, "vpre_cold": rising(VPRE, vpre_tau), "pump_cold": rising(10e-6, pump_tau),
        "tvc_cold": rising(10e-6, tvc_tau), "preset": edge,
        "vpre_low": vpre, "vctrl_low": toward(0.5, low_tau), "c1_low": toward(0.5, low_tau / 2),
        "vpre_high": vpre, "vctrl_high": toward(1.2, high_tau / 2), "c1_high": toward(1.2, high_tau),
    }


def write(path, time, columns, names=preset.SIGNALS):
    table = np.column_stack([part for name in names for part in (time, columns[name])])
    np.savetxt(path, table)
    return path


def test_known_settling_times(tmp_path):
    figures = preset.read(write(tmp_path / "preset.txt", *waveforms()))
    # 1% of a rise from zero takes tau ln 100; 5 mV from a step of s takes tau ln(s / 5 mV)
    assert figures["bias_settle_s"] == pytest.approx(15e-9 * np.log(100), rel=0.02)
    assert figures["preset_low_s"] == pytest.approx(10e-9 * np.log(0.45 / 5e-3), rel=0.02)
    assert figures["preset_high_s"] == pytest.approx(20e-9 * np.log(0.25 / 5e-3), rel=0.02)
    assert figures["vpre_v"] == pytest.approx(VPRE, rel=1e-3)


def test_slowest_signal_sets_each_time_in_both_orders(tmp_path):
    slow_pump = preset.read(write(tmp_path / "a.txt", *waveforms(vpre_tau=5e-9, pump_tau=20e-9, tvc_tau=8e-9)))
    slow_tvc = preset.read(write(tmp_path / "b.txt", *waveforms(vpre_tau=5e-9, pump_tau=8e-9, tvc_tau=20e-9)))
    assert slow_pump["bias_settle_s"] == pytest.approx(20e-9 * np.log(100), rel=0.02)
    assert slow_tvc["bias_settle_s"] == pytest.approx(20e-9 * np.log(100), rel=0.02)

    # the slower of vctrl and C1 counts, whichever it is
    time, columns = waveforms()
    columns["vctrl_low"], columns["c1_low"] = columns["c1_low"], columns["vctrl_low"]
    swapped = preset.read(write(tmp_path / "c.txt", time, columns))
    assert swapped["preset_low_s"] == pytest.approx(10e-9 * np.log(0.45 / 5e-3), rel=0.02)


def test_low_and_high_are_not_swapped(tmp_path):
    figures = preset.read(write(tmp_path / "preset.txt", *waveforms(low_tau=30e-9, high_tau=8e-9)))
    assert figures["preset_low_s"] > 2 * figures["preset_high_s"]


def test_unsettled_or_garbled_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        preset.read(tmp_path / "absent.txt")

    time, columns = waveforms(high_tau=100e-9)
    with pytest.raises(MeasureError, match="end of the run"):
        preset.read(write(tmp_path / "open.txt", time, columns))

    time, columns = waveforms()
    columns["vpre_cold"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="did not start"):
        preset.read(write(tmp_path / "off.txt", time, columns))

    time, columns = waveforms()
    columns["vctrl_low"], columns["vctrl_high"] = columns["vctrl_high"], columns["vctrl_low"]
    with pytest.raises(MeasureError, match="does not begin"):
        preset.read(write(tmp_path / "crossed.txt", time, columns))

    time, columns = waveforms()
    columns["preset"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        preset.read(write(tmp_path / "no_edge.txt", time, columns))

    time, columns = waveforms()
    with pytest.raises(MeasureError):
        preset.read(write(tmp_path / "short.txt", time, columns, preset.SIGNALS[:-1]))


def test_deck_writes_what_read_expects():
    lines = preset.deck_lines(output="run.txt", c1="mid")
    wrdata = [line for line in lines if line.startswith("wrdata")]
    assert len(wrdata) == 1
    assert wrdata[0].split()[1] == "run.txt"
    assert len(wrdata[0].split()[2:]) == len(preset.SIGNALS)
    assert any(re.match(rf"tran \S+ {preset.STOP * 1e9:g}n$", line) for line in lines)
    assert "v(xfilter_high.mid)=1.2" in " ".join(lines)
    assert sum(line.split()[-1] == "bias" for line in lines if line.startswith("x")) == 3
