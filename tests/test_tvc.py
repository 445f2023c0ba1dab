import re
import shutil
import subprocess

import pytest

from kedss import tvc
from kedss.measure import MeasureError
from kedss.ngspice import FAILURE


def test_trip_read_as_a_relative_period_difference():
    assert tvc.read_trip("errors = 0\ntrip_pct = 0.255\nshort_mv = 7.3\n") == pytest.approx(0.00255)
    assert tvc.read_trip("trip_pct = -4.2e-01\n") == pytest.approx(-0.0042)


def test_missing_garbled_or_repeated_trip_fails():
    for text in ("errors = 0\n", "trip_pct = nan\n", "trip_pct = 0.1x\n", "trip_pct = 0.1\ntrip_pct = 0.2\n",
                 "trip_pct = 7\n"):
        with pytest.raises(MeasureError):
            tvc.read_trip(text)


def test_capacitor_trip_from_the_two_ends_in_both_orders():
    assert tvc.capacitor_trip("short_mv = 7.6\nlong_mv = 7.4\n") == pytest.approx(0.01 * 0.2 / 15, abs=1e-9)
    assert tvc.capacitor_trip("long_mv = 5.6\nshort_mv = 5.0\n") == pytest.approx(-0.01 * 0.6 / 10.6, abs=1e-9)


def test_capacitor_trip_needs_both_ends_of_opposite_sign():
    for text in ("short_mv = 7.6\n", "short_mv = 7.6\nlong_mv = -7.7\n", "short_mv = a\nlong_mv = 7\n"):
        with pytest.raises(MeasureError):
            tvc.capacitor_trip(text)


def test_trip_lines_hold_the_cell_its_clocks_and_the_search():
    lines = tvc.trip_lines()
    text = "\n".join(lines)
    assert not any(line.startswith("tvc decision") for line in lines)
    assert ".end" not in [line.strip().lower() for line in lines]
    assert re.search(r"(?m)^xtvc ref div start reset compare faster done ibias_tvc vdd 0 tvc$", text)
    assert re.search(r"(?m)^rref ref_source ref_in 100$", text)
    assert re.search(r"(?m)^xref_buffer ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4$", text)
    assert re.search(r"(?m)^rdiv div_source div_in 100$", text)
    assert 'echo "trip_pct = $&trip_pct"' in text


def test_a_good_run_passes_the_simulation_check():
    log = ("1 : condition met: stop  when time > 1.1e-08\nrun simulation interrupted\nsimulation interrupted\n"
           "errors = 0\nmargin_mv = 5.5\ntrip_pct = -0.13\n")
    flagged = [line for line in log.splitlines() if FAILURE.match(line)
               and not any(re.search(pattern, line) for pattern in tvc.ALLOWED)]
    assert flagged == []
    assert not any(re.search(pattern, "Error: the trip search has not ended after 14 frames") for pattern in tvc.ALLOWED)


def test_a_bench_without_end_fails(tmp_path):
    bench = tmp_path / "tvc.sp"
    bench.write_text("title\nxtvc a b c tvc\n")
    with pytest.raises(MeasureError):
        tvc.trip_lines(bench)


def search(threshold, tmp_path):
    """The testbench's search with each frame replaced by a comparator that fires below a known threshold."""
    lines = tvc.trip_lines()
    control = "\n".join(lines[lines.index(".control"):])
    start = control.index("  alterparam")
    stop = control.index("  destroy all")
    frame = "\n".join([
        "  op",
        f"  let step_faster = 1.8 * ($shift lt {threshold})",
        "  let step_done = 1.8",
        "  let supply = 1.8",
        "  let step_ref = 1.04",
        "  let step_div = 1.04 - 0.75 * $shift",
        "  let step_difference = step_div - step_ref",
        "  let step_fired = step_faster gt supply / 2",
        "  let step_closed = step_done gt supply / 2",
        '  set difference = "$&step_difference"',
        '  set fired = "$&step_fired"',
        '  set closed = "$&step_closed"',
        '  set cap_ref_v = "$&step_ref"',
        '  set supply_v = "$&supply"',
        "",
    ])
    deck = tmp_path / "search.sp"
    deck.write_text("search with a stand-in comparator\nr1 a 0 1k\nv1 a 0 1\n"
                    + control[:start] + frame + control[stop:] + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the PATH")


@needs_ngspice
@pytest.mark.parametrize("threshold", [0.00137, -0.0019, 0.0047])
def test_search_finds_a_known_trip_within_a_tenth_of_a_percent(threshold, tmp_path):
    text = search(threshold, tmp_path)
    assert tvc.read_trip(text) == pytest.approx(threshold, abs=0.001)
    assert re.search(r"(?m)^errors = 0$", text)


@needs_ngspice
@pytest.mark.parametrize("threshold", [-0.0153, 0.0131])
def test_search_past_one_percent_counts_an_error(threshold, tmp_path):
    text = search(threshold, tmp_path)
    assert tvc.read_trip(text) == pytest.approx(threshold, abs=0.001)
    assert re.search(r"(?m)^errors = 1$", text)
    assert float(re.search(r"(?m)^margin_mv = (\S+)$", text)[1]) < 0


@needs_ngspice
def test_search_without_a_flip_prints_no_trip(tmp_path):
    text = search(-0.07, tmp_path)
    with pytest.raises(MeasureError):
        tvc.read_trip(text)


class Run:
    def __init__(self, text):
        self.text = text
        self.calls = []

    def simulate(self, name, lines, allowed=()):
        self.calls.append((name, lines, allowed))
        return self.text, 1.0


def test_trip_point_runs_the_testbench_and_reads_its_trip():
    run = Run("errors = 0\ntrip_pct = 0.31\n")
    assert tvc.trip_point(run) == pytest.approx(0.0031)
    (_, lines, allowed), = run.calls
    assert lines == tvc.trip_lines()
    assert allowed == tvc.ALLOWED
    with pytest.raises(MeasureError):
        tvc.trip_point(Run("errors = 0\n"))
