import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kedss.measure import MeasureError
from kedss.pfd import first_pulses, worst

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
STEP = 5e-12
STOP = 120e-9
EDGES = [5e-9, 30e-9, 55e-9, 80e-9, 105e-9]
ENABLE = 42.65e-9
FLOP = 0.3e-9
RESET = 0.4e-9


def level(time, spans):
    wave = np.zeros(time.size)
    for start, end in spans:
        wave[(time >= start) & (time < end)] = VDD
    return wave


def detector(lag, skew=0.0, up_spans=None, dn_spans=None):
    """Traces of an ideal detector whose dn path is skew slower than its up path, enabled at ENABLE."""
    time = np.arange(0, STOP, STEP)
    ref = level(time, [(edge, edge + 12.5e-9) for edge in EDGES])
    fb = level(time, [(edge + lag, edge + lag + 4e-9) for edge in EDGES])
    en = level(time, [(ENABLE, STOP + 1)])
    up, dn = [], []
    for edge in EDGES[2:]:
        up_on, dn_on = edge + FLOP, edge + lag + FLOP + skew
        off = max(up_on, dn_on) + RESET
        up.append((up_on, off))
        dn.append((dn_on, off))
    return time, {"ref": ref, "fb": fb, "en": en, "up": level(time, up_spans or up), "dn": level(time, dn_spans or dn)}


def test_a_lag_reads_its_own_width():
    time, traces = detector(1.5e-9)
    found = first_pulses(time, traces, VDD / 2)
    assert found["applied"] == pytest.approx(1.5e-9, abs=2 * STEP)
    assert found["pulse"] == pytest.approx(1.5e-9, abs=2 * STEP)
    assert abs(found["error"]) < 2 * STEP and abs(found["next_error"]) < 2 * STEP
    assert found["held"] == 0


def test_a_lead_with_a_slow_dn_path():
    time, traces = detector(-1.5e-9, skew=0.1e-9)
    found = first_pulses(time, traces, VDD / 2)
    assert found["applied"] == pytest.approx(-1.5e-9, abs=2 * STEP)
    assert found["pulse"] == pytest.approx(-1.4e-9, abs=2 * STEP)
    assert found["error"] == pytest.approx(0.1e-9, abs=2 * STEP)
    assert found["next_error"] == pytest.approx(0.1e-9, abs=2 * STEP)


def test_a_missed_reference_edge_reads_a_wide_error_of_the_wrong_sign():
    # the ref flop misses the edge at 55 ns, so dn runs from the fb edge to the next ref edge
    lag = 1.5e-9
    up = [(edge + FLOP, edge + lag + FLOP + RESET) for edge in EDGES[3:]]
    up[0] = (80e-9 + FLOP, 80e-9 + FLOP + RESET)
    dn = [(55e-9 + lag + FLOP, 80e-9 + FLOP + RESET), (105e-9 + lag + FLOP, 105e-9 + lag + FLOP + RESET)]
    time, traces = detector(lag, up_spans=up, dn_spans=dn)
    found = first_pulses(time, traces, VDD / 2)
    assert found["pulse"] == pytest.approx(-23.5e-9, abs=2 * STEP)
    assert found["error"] == pytest.approx(-25e-9, abs=2 * STEP)
    assert found["held"] == 0


def test_en_just_after_a_reference_edge_reads_the_wrong_sign():
    # released 0.5 ns after the ref edge at 30 ns, the ref flop misses it and the fb edge sets dn
    lag = 1.5e-9
    up = [(edge + FLOP, edge + FLOP + RESET) for edge in EDGES[2:]]
    dn = [(edge + lag + FLOP, edge + 25e-9 + FLOP + RESET) for edge in EDGES[1:4]]
    time, traces = detector(lag, up_spans=up, dn_spans=dn)
    traces["en"] = level(time, [(30.5e-9, STOP + 1)])
    found = first_pulses(time, traces, VDD / 2)
    assert found["applied"] == pytest.approx(lag, abs=2 * STEP)
    assert found["pulse"] == pytest.approx(-23.5e-9, abs=2 * STEP)
    assert found["error"] == pytest.approx(-25e-9, abs=2 * STEP)
    assert found["next_error"] == pytest.approx(-25e-9, abs=2 * STEP)


def test_a_pulse_left_high_at_the_release_is_counted():
    lag = 1.5e-9
    time, traces = detector(lag)
    traces["up"][time < 56e-9] = VDD
    found = first_pulses(time, traces, VDD / 2)
    assert found["held"] == 1
    assert found["pulse"] == pytest.approx(55e-9 + 1.5e-9 + FLOP + RESET - ENABLE - RESET, abs=2 * STEP)
    assert found["error"] > 10e-9


def test_an_edge_while_en_is_low_is_counted():
    time, traces = detector(1.5e-9)
    traces["dn"][(time > 31e-9) & (time < 32e-9)] = VDD
    assert first_pulses(time, traces, VDD / 2)["held"] == 1


def test_worst_is_the_largest_magnitude_in_either_order():
    assert worst([0.1e-9, -0.3e-9]) == pytest.approx(-0.3e-9)
    assert worst([-0.3e-9, 0.1e-9]) == pytest.approx(-0.3e-9)
    assert worst([0.12e-9, 0.05e-9]) == pytest.approx(0.12e-9)
    assert worst([0.05e-9, 0.12e-9]) == pytest.approx(0.12e-9)


@pytest.mark.parametrize("values", [[], [np.nan, 0.1], [[0.1, 0.2]]])
def test_worst_of_nothing_or_garbage_fails(values):
    with pytest.raises(MeasureError):
        worst(values)


def test_missing_or_garbled_traces_fail():
    time, traces = detector(1.5e-9)
    with pytest.raises(MeasureError):
        first_pulses(time, {name: value for name, value in traces.items() if name != "dn"}, VDD / 2)
    with pytest.raises(MeasureError):
        first_pulses(time, {**traces, "up": traces["up"][:-3]}, VDD / 2)
    with pytest.raises(MeasureError):
        first_pulses(time, {**traces, "en": np.zeros(time.size)}, VDD / 2)
    broken = traces["fb"].copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        first_pulses(time, {**traces, "fb": broken}, VDD / 2)
    with pytest.raises(MeasureError):
        first_pulses(time, {**traces, "up": np.zeros(time.size)}, VDD / 2)


def write_run(path, time, traces):
    columns = []
    for name in ("ref", "fb", "en", "up", "dn"):
        columns += [time, traces[name]]
    columns += [time, np.full(time.size, VDD)]
    np.savetxt(path, np.column_stack(columns))


def run_check(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/pfd_start_check.py")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, timeout=60)


def test_check_prints_the_worst_of_both_runs(tmp_path):
    write_run(tmp_path / "pfd_start_lag.txt", *detector(1.5e-9, skew=0.05e-9))
    write_run(tmp_path / "pfd_start_lead.txt", *detector(-1.5e-9, skew=0.12e-9))
    done = run_check(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["start_error_ns"]) == pytest.approx(0.12, abs=0.01)
    assert float(figures["start_error_lag_ns"]) == pytest.approx(0.05, abs=0.01)
    assert figures["start_sign_errors"] == "0" and figures["start_held_edges"] == "0"


def test_check_fails_on_a_missing_or_garbled_run(tmp_path):
    write_run(tmp_path / "pfd_start_lag.txt", *detector(1.5e-9))
    assert run_check(tmp_path).returncode != 0
    (tmp_path / "pfd_start_lead.txt").write_text("0 1 2\nnot numbers\n")
    assert run_check(tmp_path).returncode != 0


def test_check_fails_when_a_run_has_the_wrong_sign(tmp_path):
    write_run(tmp_path / "pfd_start_lag.txt", *detector(1.5e-9))
    write_run(tmp_path / "pfd_start_lead.txt", *detector(1.5e-9))
    assert run_check(tmp_path).returncode != 0
