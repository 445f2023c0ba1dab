import numpy as np
import pytest

from kedss import pump
from kedss.measure import MeasureError
from kedss.pump import (at, bands_to_measure, compliance, cycle_charge, fundamental, kvco, largest_magnitude,
                        lock_gains, locked_fundamental, mismatch_pct, nearest_band, read_admittance, read_charges,
                        read_currents, rising_edge, spur_dbc)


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


def test_compliance_edges_are_interpolated():
    volts = np.round(np.arange(0.2, 1.71, 0.05), 6)
    current = np.full(volts.shape, 48e-6)
    current[volts < 0.32] = 40e-6
    current[volts > 1.48] = 30e-6
    # the band's edge, 43.2 uA, lies 0.4 of the way from 40 to 48 and 4.8 / 18 of the way from 48 to 30
    low, high = compliance(volts, current)
    assert low == pytest.approx(0.30 + 0.4 * 0.05)
    assert high == pytest.approx(1.45 + 4.8 / 18 * 0.05)


def test_compliance_reaching_the_sweep_end():
    volts = np.round(np.arange(0.2, 1.71, 0.05), 6)
    current = np.full(volts.shape, 48e-6)
    current[volts < 0.32] = 40e-6
    assert compliance(volts, current)[1] == pytest.approx(1.7)


def write_sweeps(folder, up=24e-6, dn=23e-6, scale=2, volts=None):
    volts = np.round(np.arange(0.2, 1.71, 0.05), 6) if volts is None else volts
    for name, current in zip(pump.CURRENT_FILES, (up, -dn, scale * up, -scale * dn)):
        value = current * (1 + 0.01 * (volts - 0.85))
        np.savetxt(folder / name, np.column_stack([volts, value]))
    return volts


def test_currents_read_with_their_signs(tmp_path):
    volts = write_sweeps(tmp_path)
    read, up, dn, up_doubled, dn_doubled = read_currents(tmp_path)
    assert read == pytest.approx(volts)
    assert at(read, up, 0.85) == pytest.approx(24e-6)
    assert at(read, dn, 0.85) == pytest.approx(23e-6)
    assert at(read, up_doubled, 0.85) == pytest.approx(48e-6)
    assert at(read, dn_doubled, 0.85) == pytest.approx(46e-6)


def test_currents_with_a_swapped_sign_fail(tmp_path):
    write_sweeps(tmp_path, dn=-23e-6)
    with pytest.raises(MeasureError):
        read_currents(tmp_path)


def test_currents_missing_or_garbled_fail(tmp_path):
    write_sweeps(tmp_path)
    (tmp_path / "pump_dn_doubled.txt").unlink()
    with pytest.raises(MeasureError):
        read_currents(tmp_path)
    write_sweeps(tmp_path)
    (tmp_path / "pump_up.txt").write_text("0.5 nan\n0.55 1e-6\n")
    with pytest.raises(MeasureError):
        read_currents(tmp_path)
    write_sweeps(tmp_path)
    volts = np.round(np.arange(0.2, 1.71, 0.05), 6) + 0.01
    np.savetxt(tmp_path / "pump_dn.txt", np.column_stack([volts, -23e-6 * np.ones_like(volts)]))
    with pytest.raises(MeasureError):
        read_currents(tmp_path)


class FakeRun:
    """Stands in for a CoreBench: the deck is kept and the sweeps are written as ngspice would."""

    def __init__(self, folder):
        self.folder = folder
        self.vdd = 1.8
        self.lines = None

    def simulate(self, name, lines):
        self.lines = lines
        write_sweeps(self.folder, volts=np.round(np.arange(0.5, 1.21, 0.05), 6))


def test_model_currents_are_the_means_over_the_range(tmp_path):
    run = FakeRun(tmp_path)
    currents = pump.model_currents(run)
    # the 1% a volt slope averages out over a range centred on 0.85 V
    assert currents == pytest.approx({"up": 24e-6, "down": 23e-6, "up_boost": 48e-6, "down_boost": 46e-6}, rel=1e-9)
    assert any(line.startswith("dc vout 0.5000 1.2250 0.0500") for line in run.lines)


def test_current_lines_hold_each_switch_in_turn():
    lines = pump.current_lines(1.8, elements=["rload out 0 1g"], extra=["op"])
    control = lines.index(".control")
    assert lines.index("rload out 0 1g") < control
    assert lines[-2:] == ["op", ".endc"]
    sweeps = [index for index, line in enumerate(lines) if line.startswith("dc vout")]
    writes = [line.split()[1] for line in lines if line.startswith("wrdata")]
    assert len(sweeps) == 4 and writes == list(pump.CURRENT_FILES)
    # the doubled sweeps run with boost high, the normal ones with it low
    boost = [line for line in lines if line.startswith("alter vboost_in")]
    assert boost == ["alter vboost_in dc=0", "alter vboost_in dc=1.8000", "alter vboost_in dc=0"]
    first_up = lines.index("alter vup_in dc=1.8000")
    assert first_up < sweeps[0] < lines.index("alter vup_in dc=0")
    with pytest.raises(MeasureError):
        pump.current_lines(1.8, low=1.2, high=0.5)


def test_charge_lines_one_run_a_point():
    lines = pump.charge_lines([0.5, 0.97, 1.2], boost=True)
    assert [line for line in lines if line.startswith("alter vout")] == [
        "alter vout dc=0.5000", "alter vout dc=0.9700", "alter vout dc=1.2000"]
    assert sum(line.startswith("tran ") for line in lines) == 3
    assert "wrdata pump_charge2.txt i(vsense) v(up)" in lines
    assert "vboost_in boost_in 0 {vdd}" in lines
    clock = next(line for line in lines if line.startswith("vclock"))
    assert "1n 0 1.3n {vdd}" in clock and "8n 0 8.3n {vdd}" in clock
    with pytest.raises(MeasureError):
        pump.charge_lines([])


def pulse_run(charge=2e-15, edge=8.4e-9, width=0.3e-9, step=10e-12):
    time = np.arange(round(30.2e-9 / step)) * step
    index = np.round((time - edge) / step)
    current = np.where((index >= 0) & (index < round(width / step)), charge / width, 0.0)
    up = np.where((index >= 0) & (index < round(0.4e-9 / step)), 1.8, 0.0)
    return time, current, up


def test_charges_read_from_each_run(tmp_path):
    for index, charge in enumerate((2e-15, -3e-15)):
        time, current, up = pulse_run(charge)
        np.savetxt(tmp_path / f"pump_charge{index}.txt", np.column_stack([time, current, time, up]))
    runs = read_charges(tmp_path, 2)
    assert [cycle_charge(time, current) for time, current, _ in runs] == pytest.approx([2e-15, -3e-15], rel=0.02)
    with pytest.raises(MeasureError):
        read_charges(tmp_path, 3)


def test_cycle_charge_of_a_known_pulse():
    time, current, _ = pulse_run(24e-15, width=1e-9)
    assert cycle_charge(time, current) == pytest.approx(24e-15, rel=0.01)
    assert cycle_charge(time, -current) == pytest.approx(-24e-15, rel=0.01)
    # the window must lie inside the run
    with pytest.raises(MeasureError):
        cycle_charge(time, current, 0, 40e-9)
    broken = current.copy()
    broken[10] = np.inf
    with pytest.raises(MeasureError):
        cycle_charge(time, broken)


def test_cycle_charge_takes_a_ringing_current_as_the_steps_give_it():
    # trapezoidal ringing through a held node: alternating samples whose trapezoids cancel
    time = np.arange(1551) * 20e-12
    ringing = 10e-6 * (-1.0) ** np.arange(time.size)
    assert abs(cycle_charge(time, ringing)) < 1e-19
    # taken every 80 ps, the same samples would read as a steady current
    assert abs(cycle_charge(time[::4], ringing[::4])) > 1e-16


def test_fundamental_of_known_tones():
    time = np.arange(0, 31e-9, 5e-12)
    cosine = 3e-6 * np.cos(2 * np.pi * 40e6 * time)
    sine = 3e-6 * np.sin(2 * np.pi * 40e6 * time)
    assert fundamental(time, cosine) == pytest.approx(3e-6, abs=1e-9)
    assert fundamental(time, sine) == pytest.approx(-3e-6j, abs=1e-9)
    assert abs(fundamental(time, cosine + 1e-6)) == pytest.approx(3e-6, rel=1e-3)


def test_fundamental_of_a_short_pulse():
    time, current, _ = pulse_run(2e-15, edge=10e-9, width=20e-12, step=1e-12)
    expected = 2 * 40e6 * 2e-15 * np.exp(-2j * np.pi * 40e6 * 10.01e-9)
    assert fundamental(time, current) == pytest.approx(expected, rel=0.01)


def test_locked_fundamental_takes_out_the_net_charge_at_the_edge():
    time, current, up = pulse_run(5e-15, width=20e-12, step=1e-12)
    edge = rising_edge(time, up, 0.9)
    assert abs(locked_fundamental(time, current, edge)) < 0.02 * abs(fundamental(time, current))
    # a pair of pulses 2 ns apart carries no net charge, so lock leaves its fundamental as it is
    later = np.roll(current, 2000)
    pair = current - later
    assert locked_fundamental(time, pair, edge) == pytest.approx(fundamental(time, pair), rel=1e-6)
    assert abs(fundamental(time, pair)) == pytest.approx(2 * 40e6 * 5e-15 * abs(1 - np.exp(-2j * np.pi * 0.08)),
                                                           rel=0.01)
    with pytest.raises(MeasureError):
        locked_fundamental(time, current, 40e-9)


def test_rising_edge_needs_exactly_one():
    time, _, up = pulse_run()
    assert rising_edge(time, up, 0.9) == pytest.approx(8.4e-9, abs=10e-12)
    with pytest.raises(MeasureError):
        rising_edge(time, np.zeros_like(up), 0.9)
    twice = np.maximum(up, np.roll(up, 1000))
    with pytest.raises(MeasureError):
        rising_edge(time, twice, 0.9)


def band(volts, frequency=900e6, gain=0.3):
    return frequency * (1 + gain * (np.asarray(volts) - 0.95))


def test_kvco_scales_to_the_target():
    volts = [0.45, 0.55]
    # 270 MHz/V in a band at 792 MHz is 327 MHz/V for an oscillator at 960 MHz
    assert kvco(volts, band(volts), 0.5, 960e6) == pytest.approx(270e6 * 960 / 778.5, rel=1e-6)
    with pytest.raises(MeasureError):
        kvco(volts, band(volts)[::-1], 0.5, 960e6)
    with pytest.raises(MeasureError):
        kvco(volts, band(volts), 0.6, 960e6)


def test_lock_gains_of_a_known_band():
    volts = [0.45, 0.55, 0.9, 1.0, 1.15, 1.25]
    lock, gains = lock_gains(volts, band(volts), band(0.95), 0.95, 960e6)
    assert lock == pytest.approx(0.95 + 60e6 / 270e6)
    assert gains[1] == pytest.approx(270e6)
    assert gains[0] == pytest.approx(270e6 * 960e6 / band(0.5))
    assert gains[2] == pytest.approx(270e6 * 960e6 / band(1.2))
    with pytest.raises(MeasureError):
        lock_gains(volts, band(volts, 600e6), band(0.95, 600e6), 0.95, 960e6)


def test_admittance_read_with_its_sign(tmp_path):
    path = tmp_path / "admittance.txt"
    path.write_text("4e7 -5e-05 -2e-04\n")
    assert read_admittance(path) == pytest.approx(5e-5 + 2e-4j)
    path.write_text("4.1e7 -5e-05 -2e-04\n")
    with pytest.raises(MeasureError):
        read_admittance(path)
    path.write_text("4e7 -5e-05\n")
    with pytest.raises(MeasureError):
        read_admittance(path)
    with pytest.raises(MeasureError):
        read_admittance(tmp_path / "missing.txt")


def test_largest_magnitude_in_both_orders():
    assert largest_magnitude([0.3, -1.2, 0.9]) == -1.2
    assert largest_magnitude([0.9, -1.2, 0.3][::-1]) == -1.2
    assert largest_magnitude([1.5, -1.2]) == 1.5
    assert largest_magnitude([-1.2, 1.5]) == 1.5
    with pytest.raises(MeasureError):
        largest_magnitude([])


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
        band_code, measured = search(bands, 960e6)
        exact = int(np.argmin(np.abs(bands - 960e6)))
        assert band_code == exact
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
