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


def test_every_step_band13_and_rooms(tmp_path):
    frequency = plan()
    frequency[9, 1] *= 1.01
    result = figures(read_table(write(tmp_path / "rooms.txt", frequency)), 0.967)
    assert result["step9_pct"] == pytest.approx(100 * (1.056 * 1.01 - 1))
    assert result["step10_pct"] == pytest.approx(100 * (1.056 / 1.01 - 1))
    assert result["step1_pct"] == pytest.approx(5.6)
    assert "step0_pct" not in result and "step16_pct" not in result
    assert result["band13_vpre_mhz"] == pytest.approx(frequency[13, 1])
    chosen = int(np.flatnonzero(frequency[:, 1] > 960)[0])
    assert result["room_band"] == chosen
    assert result["room_above_pct"] == pytest.approx(100 * (frequency[chosen, 2] / frequency[chosen, 1] - 1))
    assert result["room_below_pct"] == pytest.approx(100 * (1 - frequency[chosen, 0] / frequency[chosen, 1]))
    above = result["room_above_pct"] - 3.8 - 1
    below = result["room_below_pct"] - result["step_max_pct"] - 4.3 - 1
    assert result["drift_allowed_pct"] == pytest.approx(min(above, below))


def test_rooms_in_both_orders(tmp_path):
    # a band compressed above vpre leaves the room above the smaller, and one compressed below the other
    for point, sign in ((2, 1), (0, -1)):
        frequency = plan(slope=0.5)
        chosen = int(np.flatnonzero(frequency[:, 1] > 960)[0])
        frequency[chosen, point] = frequency[chosen, 1] * (1 + sign * 0.06)
        result = figures(read_table(write(tmp_path / f"room{point}.txt", frequency)), 0.967)
        if point == 2:
            assert result["room_above_pct"] == pytest.approx(6.0)
            assert result["drift_allowed_pct"] == pytest.approx(6.0 - 3.8 - 1)
        else:
            assert result["room_below_pct"] == pytest.approx(6.0)
            assert result["drift_allowed_pct"] == pytest.approx(6.0 - result["step_max_pct"] - 4.3 - 1)


def points_file(path, gain=lambda v: 900 + 500 * (v - 0.967) - 200 * (v - 0.967) ** 2, vdd=1.8,
                push=300.0, cold_fast=1.05, cold_slow=0.95, rows=None):
    """Gain points on a known curve, pushing of push MHz/V, and 960 MHz at 125 C with the cold points scaled."""
    lines = ["name vctrl_v temperature_c supply_v frequency_mhz steps_per_cycle"]
    for v in (0.5, 0.55, 0.65, 0.917, 1.017, 1.15, 1.2):
        lines.append(f"gain {v} corner {vdd} {gain(v):.6f} 80")
    for delta in (-0.05, 0.05):
        lines.append(f"push 0.967 corner {vdd + delta:.4f} {900 + push * delta:.6f} 80")
    lines += [f"drift 0.967 -40 1.89 {960 * cold_fast:.6f} 80", "drift 0.967 125 1.71 960 80",
              f"drift 0.967 -40 1.71 {960 * cold_slow:.6f} 80", "drift 0.967 125 1.89 960 80"]
    path.write_text("\n".join(rows if rows is not None else lines) + "\n")
    return path


def test_gain_pushing_and_drift_known_answers(tmp_path):
    from kedss.vco import gain_figures, read_points
    result = gain_figures(read_points(points_file(tmp_path / "points.txt")), 0.967, 1.8)

    def slope(a, b):
        gain = lambda v: 900 + 500 * (v - 0.967) - 200 * (v - 0.967) ** 2  # noqa: E731
        return (gain(b) - gain(a)) / (b - a)
    assert result["kvco_0v5_mhz_per_v"] == pytest.approx(slope(0.5, 0.55))
    assert result["kvco_0v6_mhz_per_v"] == pytest.approx(slope(0.55, 0.65))
    assert result["kvco_vpre_mhz_per_v"] == pytest.approx(500, rel=1e-3)
    assert result["kvco_1v2_mhz_per_v"] == pytest.approx(slope(1.15, 1.2))
    assert result["kvco_0v5_mhz_per_v"] > result["kvco_vpre_mhz_per_v"] > result["kvco_1v2_mhz_per_v"]
    assert result["pushing_mhz_per_v"] == pytest.approx(300, rel=1e-3)
    assert result["pushing_share"] == pytest.approx(0.6, rel=1e-3)
    # cold fast at the high supply: the band slows by 1/1.05 when heated with the supply falling
    assert result["drift_supply_falling_pct"] == pytest.approx(100 * (1 / 1.05 - 1))
    assert result["drift_supply_rising_pct"] == pytest.approx(100 * (1 / 0.95 - 1))
    assert result["drift_pct"] == pytest.approx(100 * (1 / 0.95 - 1))
    assert result["drift_ends_pct"] == pytest.approx(100 * (1.05 / 0.95 - 1))


def test_drift_worst_in_both_orders(tmp_path):
    from kedss.vco import gain_figures, read_points
    first = gain_figures(read_points(points_file(tmp_path / "a.txt", cold_fast=1.08, cold_slow=1.02)), 0.967, 1.8)
    second = gain_figures(read_points(points_file(tmp_path / "b.txt", cold_fast=1.02, cold_slow=1.08)), 0.967, 1.8)
    assert first["drift_pct"] == pytest.approx(100 * (1 - 1 / 1.08))
    assert second["drift_pct"] == pytest.approx(100 * (1 - 1 / 1.08))
    assert first["drift_supply_falling_pct"] == pytest.approx(second["drift_supply_rising_pct"])
    assert first["drift_ends_pct"] == pytest.approx(8.0)
    assert second["drift_ends_pct"] == pytest.approx(8.0)
    falling = gain_figures(read_points(points_file(tmp_path / "c.txt", push=-100.0)), 0.967, 1.8)
    assert falling["pushing_mhz_per_v"] == pytest.approx(-100, rel=1e-3)


def test_missing_or_garbled_points_fail(tmp_path):
    from kedss.vco import gain_figures, read_points
    with pytest.raises(MeasureError):
        read_points(tmp_path / "absent.txt")
    good = points_file(tmp_path / "good.txt").read_text().splitlines()
    cases = {
        "headless": good[1:],
        "short": good[:-1],
        "failed": good[:3] + [good[3].rsplit(" ", 2)[0] + " -1 80"] + good[4:],
        "garbled": good[:3] + [good[3].replace("corner", "hot")] + good[4:],
        "coarse": good[:3] + [good[3].rsplit(" ", 1)[0] + " 20"] + good[4:],
        "unknown": good + ["spare 0.9 corner 1.8 900 80"],
    }
    for name, lines in cases.items():
        with pytest.raises(MeasureError):
            read_points(points_file(tmp_path / f"{name}.txt", rows=lines))
    with pytest.raises(MeasureError):
        gain_figures(read_points(tmp_path / "good.txt"), 0.9, 1.8)
    with pytest.raises(MeasureError):
        gain_figures(read_points(tmp_path / "good.txt"), 0.967, 1.71)
