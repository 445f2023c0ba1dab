import numpy as np
import pytest

from kedss.measure import MeasureError
from kedss.vco import figures, read_table

VCTRL = (0.5, 0.967, 1.2)


def plan(base=500.0, ratio=1.056, slope=0.3):
    """Band k at vctrl v: base * ratio**k * (1 + slope * (v - 0.5))."""
    band = np.arange(16)[:, None]
    return base * ratio ** band * (1 + slope * (np.array(VCTRL)[None, :] - 0.5))


def write(path, frequency, steps=100.0):
    rows = ["band vctrl_v frequency_mhz steps_per_cycle"]
    for band in range(16):
        for point, vctrl in enumerate(VCTRL):
            rows.append(f"{band} {vctrl} {frequency[band, point]:.6f} {steps}")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_known_plan(tmp_path):
    result = figures(read_table(write(tmp_path / "table.txt", plan())), 0.967)
    growth = 1 + 0.3 * 0.7
    at_vpre = 1 + 0.3 * 0.467
    assert result["fmin_mhz"] == pytest.approx(500.0)
    assert result["fmax_mhz"] == pytest.approx(500 * 1.056 ** 15 * growth)
    assert result["band0_low_mhz"] == pytest.approx(500.0)
    assert result["band15_vpre_mhz"] == pytest.approx(500 * 1.056 ** 15 * at_vpre)
    assert result["step_max_pct"] == pytest.approx(5.6)
    assert result["step_min_pct"] == pytest.approx(5.6)
    assert result["span_min_pct"] == pytest.approx(100 * 0.3 * 0.7 / at_vpre)
    # band k+1 spans 1.056 times band k, so the larger span is the upper band's
    assert result["overlap_pct"] == pytest.approx(100 * (growth - 1.056) / (1.056 * (growth - 1)))


def test_worst_overlap_and_steps_in_both_orders(tmp_path):
    for low in (1, 14):
        frequency = plan()
        frequency[low + 1:] *= 1.04
        result = figures(read_table(write(tmp_path / f"gap{low}.txt", frequency)), 0.967)
        assert result["step_max_pct"] == pytest.approx(100 * (1.056 * 1.04 - 1))
        assert result["step_min_pct"] == pytest.approx(5.6)
        clean = figures(read_table(write(tmp_path / "clean.txt", plan())), 0.967)
        assert result["overlap_pct"] < clean["overlap_pct"] - 10
    for narrow in (0, 15):
        frequency = plan()
        frequency[narrow, 2] = frequency[narrow, 1] * 1.02
        result = figures(read_table(write(tmp_path / f"narrow{narrow}.txt", frequency)), 0.967)
        expected = 100 * (frequency[narrow, 2] - frequency[narrow, 0]) / frequency[narrow, 1]
        assert result["span_min_pct"] == pytest.approx(expected)


def test_steps_are_taken_at_vpre(tmp_path):
    frequency = plan()
    frequency[8, 1] *= 1.01
    result = figures(read_table(write(tmp_path / "vpre.txt", frequency)), 0.967)
    assert result["step_max_pct"] == pytest.approx(100 * (1.056 * 1.01 - 1))
    assert result["step_min_pct"] == pytest.approx(100 * (1.056 / 1.01 - 1))


def test_range_ends_come_from_the_end_bands(tmp_path):
    frequency = plan()
    frequency[0, 0] = 450.0
    frequency[15, 2] = 2000.0
    result = figures(read_table(write(tmp_path / "ends.txt", frequency)), 0.967)
    assert result["fmin_mhz"] == pytest.approx(450.0)
    assert result["fmax_mhz"] == pytest.approx(2000.0)


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
    good = write(tmp_path / "good.txt", plan()).read_text().splitlines()
    cases = {
        "short": good[:-1],
        "garbled": good[:5] + [good[5].replace(good[5].split()[2], "nan?")] + good[6:],
        "headless": good[1:],
        "failed": good[:7] + ["2 0.5 -1 100"] + good[8:],
        "coarse": good[:7] + [" ".join(good[7].split()[:3] + ["20"])] + good[8:],
        "swapped": good[:1] + good[4:7] + good[1:4] + good[7:],
    }
    for name, lines in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(MeasureError):
            read_table(path)
    with pytest.raises(MeasureError):
        figures(read_table(tmp_path / "good.txt"), 0.8)
    falling = plan()[::-1].copy()
    with pytest.raises(MeasureError):
        figures(read_table(write(tmp_path / "falling.txt", falling)), 0.967)
