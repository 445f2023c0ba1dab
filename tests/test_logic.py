import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kedss import model, modulator

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("logic_bench", ROOT / "benches" / "logic.py")
measures = load("loop_measures", bench.COCOTB / "measures.py")
corners = load("loop_corners", bench.COCOTB / "corners.py")
runner = load("loop_runner", bench.COCOTB / "run.py")

COSIM = ROOT / "benches" / "cosim"
WRAPPERS = sorted(path.stem.removeprefix("kedss_cosim_") for path in COSIM.glob("kedss_cosim_*.sv"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


@pytest.mark.parametrize("name", sorted(bench.SUITES))
def test_suite_passes(name, tmp_path):
    outcome = bench.SUITES[name].run(tmp_path)
    assert outcome.failures == 0, "\n".join(outcome.failed)
    assert outcome.cases > 0


@pytest.mark.parametrize("name", WRAPPERS)
def test_wrapper_builds(name, tmp_path):
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", f"kedss_cosim_{name}",
               "-o", str(tmp_path / "w.vvp")] + [str(s) for s in bench.RTL + [COSIM / f"kedss_cosim_{name}.sv"]]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_makefile_lists_the_same_rtl():
    text = (ROOT / "Makefile").read_text()
    match = re.search(r"^LOGIC_RTL := \$\(addprefix rtl/,((?:[^\n]|\\\n)*?)\)\s*$", text, re.MULTILINE)
    assert match, "no LOGIC_RTL in the Makefile"
    assert match[1].replace("\\\n", " ").split() == [path.name for path in bench.RTL]


def test_synthesis_maps_without_latches(tmp_path):
    log = tmp_path / "yosys.log"
    sources = " ".join(str(path) for path in bench.RTL)
    result = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-p",
                             f"read_slang {sources}; synth -top kedss_logic; stat"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    text = log.read_text()
    assert not re.search(r"\$_DLATCH|\$dlatch", text), "latches inferred"
    assert re.search(r"\$_DFF", text), "no flip-flops mapped"


def test_counter_check_stops_elaboration(tmp_path):
    top = tmp_path / "top.sv"
    top.write_text("module top; logic h1, h2;\n"
                   "kedss_lock_detector #(.INSIDE_RUN (0)) u (.ref_clk (1'b0), .rst_n (1'b1), .enable (1'b0),"
                   " .outside (1'b0), .lock_hit (h1), .loss_hit (h2));\nendmodule\n")
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "t.vvp"), "-s", "top",
                             str(bench.RTL[0]), str(ROOT / "rtl" / "kedss_lock_detector.sv"), str(top)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "does not fit" in result.stdout + result.stderr


# the bench's readers

def test_read_cases_counts_failures():
    outcome = bench.read_cases("PASS a\nFAIL b (3 errors)\nPASS c\n2 passed, 1 failed\n")
    assert (outcome.cases, outcome.failures, outcome.failed) == (3, 1, ["b (3 errors)"])
    outcome = bench.read_cases("FAIL a\nFAIL b\nPASS c\n1 passed, 2 failed\n")
    assert (outcome.cases, outcome.failures) == (3, 2)


@pytest.mark.parametrize("text", [
    "PASS a\n",
    "PASS a\nFAIL b\n2 passed, 0 failed\n",
    "FAIL b\n1 passed, 0 failed\n",
    "0 passed, 0 failed\n",
    "PASS a\n1 passed, 0 failed\n1 passed, 0 failed\n",
    "",
])
def test_read_cases_rejects_garbled_output(text):
    with pytest.raises(bench.BenchError):
        bench.read_cases(text)


def test_read_unknown():
    assert bench.read_unknown("x\nunknown_outputs = 7\n") == 7
    assert bench.read_unknown("unknown_outputs = 0\n") == 0
    for text in ("", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 1\n"):
        with pytest.raises(bench.BenchError):
            bench.read_unknown(text)


def test_failing_case_is_counted_and_broken_bench_fails(tmp_path):
    failing = tmp_path / "tb_failing.sv"
    failing.write_text("module tb_failing;\ninitial begin\n$display(\"PASS one\");\n$display(\"FAIL two\");\n"
                       "$display(\"1 passed, 1 failed\");\n$finish;\nend\nendmodule\n")
    outcome = bench.IcarusBench("tb_failing", [failing]).run(tmp_path)
    assert (outcome.cases, outcome.failures) == (2, 1)
    broken = tmp_path / "tb_broken.sv"
    broken.write_text("module tb_broken;\ninitial begin\n$display(\"1 passed, 0 failed\")\nend\nendmodule\n")
    with pytest.raises(bench.BenchError):
        bench.IcarusBench("tb_broken", [broken]).run(tmp_path)
    with pytest.raises(bench.BenchError):
        bench.IcarusBench("tb_missing", [tmp_path / "missing.sv"]).run(tmp_path)


# the cocotb runner

RESULTS = """<testsuites><testsuite name="loop_cases">
<testcase name="first_case" classname="loop_cases"/>
<testcase name="second_case" classname="loop_cases"><failure message="band 3, expected 4"/></testcase>
</testsuite></testsuites>"""


def test_runner_reads_passes_and_failures_in_module_order(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert runner.read_results(path, ["second_case", "first_case"]) == [
        "FAIL second case (band 3, expected 4)", "PASS first case"]


def test_runner_refuses_missing_or_garbled_results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    with pytest.raises(RuntimeError):
        runner.read_results(path, ["first_case", "second_case", "third_case"])
    path.write_text(RESULTS[:-20])
    with pytest.raises(Exception):
        runner.read_results(path, ["first_case"])
    with pytest.raises(OSError):
        runner.read_results(tmp_path / "none.xml", ["first_case"])


def test_runner_finds_every_case_of_the_module():
    names = runner.case_names((bench.COCOTB / "loop_cases.py").read_text())
    assert len(names) == len(set(names)) >= 15
    assert "rtl_and_model_twin_agree_on_cold_starts" in names
    assert runner.case_names("@cocotb.test()\nasync def one(dut):\n\ndef two():\n") == ["one"]


def test_cocotb_bench_fails_without_icarus(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty))
    result = subprocess.run([sys.executable, str(bench.COCOTB / "run.py"), str(tmp_path / "run")]
                            + [str(path) for path in bench.RTL], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "passed" not in result.stdout


# the measurements of the cocotb cases

def test_lock_run_start_takes_the_last_run():
    assert measures.lock_run_start([False, True, True, False, True, True, True]) == 4
    assert measures.lock_run_start([True, True]) == 0
    assert measures.lock_run_start([True, False]) is None
    assert measures.lock_run_start([]) is None


def test_frequency_errors_pick_the_worst_in_either_order():
    hertz = 960e6
    assert measures.ppm(960.0384e6, hertz) == pytest.approx(40.0)
    assert measures.ppm(959.9616e6, hertz) == pytest.approx(40.0)
    values = [hertz * (1 + 20e-6), hertz * (1 - 50e-6)]
    assert measures.worst_ppm(values, hertz, 0) == pytest.approx(50.0)
    assert measures.worst_ppm(values[::-1], hertz, 0) == pytest.approx(50.0)
    assert measures.worst_ppm(values, hertz, 0, 1) == pytest.approx(20.0)
    assert measures.worst_ppm(values, hertz, 5) == math.inf
    with pytest.raises(ValueError):
        measures.ppm(float("nan"), hertz)


def test_settling_needs_every_later_period_within_40_ppm():
    hertz = 960e6
    values = [hertz * (1 + error * 1e-6) for error in (300, -60, 10, 45, -30, 20, 5)]
    assert measures.settled_from(values, hertz) == 4
    assert measures.settled_from(values[:4], hertz) is None
    assert measures.settled_from([hertz] * 3, hertz) == 0


def test_expected_band_is_the_lowest_read_as_faster():
    bands = {band: ((0.5, 1.2), (f, 1.3 * f)) for band, f in enumerate((600e6, 700e6, 800e6, 900e6, 1000e6))}
    values = dict(bands=bands, up=24e-6, down=24e-6, up_boost=48e-6, down_boost=48e-6, resistance=20e3,
                  c1=31e-12, c2=0.84e-12, window_late=2.9e-9, window_early=2.9e-9, reset_pulse=0.3e-9,
                  tvc_trip=0.0, vpre=0.85, bias_time=0.1e-6, preset_tau=40e-9)
    parameters = model.Parameters(**values)
    # at vpre the bands run at 1.15 times their 0.5 V frequency: 690, 805, 920, 1035 and 1150 MHz
    assert measures.expected_band(parameters, 24.0) == 3
    assert measures.expected_band(parameters, 20.0) == 1
    # the search runs at round(N.frac): 20.4 at 20 and 20.6 at 21, so band 1 (805 MHz) and band 2
    assert measures.expected_band(parameters, 20.4) == 1
    assert measures.expected_band(parameters, 20.6) == 2
    # a decision point 8% slow takes band 2 for 24.0 (920 MHz > 960 / 1.08)
    assert measures.expected_band(model.Parameters(**dict(values, tvc_trip=0.08)), 24.0) == 2
    low = {band: curve for band, curve in bands.items() if band < 3}
    assert measures.expected_band(model.Parameters(**dict(values, bands=low)), 24.0) is None


def test_double_sum_holds_for_the_mash_and_not_for_a_first_order_stream():
    word = modulator.word(20.25)
    assert measures.double_sum_bounded([20, 20, 21, 20, 20, 21, 20, 20] * 8, word)
    assert measures.double_sum_bounded(modulator.ratios(modulator.word(21.37), 2000), modulator.word(21.37))
    assert not measures.double_sum_bounded([20, 20, 20, 21] * 16, word)
    assert not measures.double_sum_bounded([21, 20, 20, 20] * 16, word)
    with pytest.raises(ValueError):
        measures.double_sum_bounded([], word)


def test_frame_ratios_take_the_edges_from_release_to_comparator():
    period = model.PERIOD
    times = [period * k for k in (10.5, 11.2, 12.4, 13.6, 16.0, 16.9, 17.2)]
    ratios = [18, 24, 24, 24, 24, 24, 18]
    assert measures.frame_ratios(times, ratios, 10) == [24, 24, 24, 24]
    assert measures.first_frame([False, True, True, False, False, True], 0) == 1
    assert measures.first_frame([False, True, True, False, False, True], 1) == 5
    assert measures.first_frame([False, True], 1) is None


def test_zero_within_counts_from_the_load_after_the_time():
    times = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    loaded = [True, False, True, False, False, False]
    assert measures.zero_within(times, loaded, [9, 9, 9, 9, 0, 0], 1.5) == (True, 2)
    assert measures.zero_within(times, loaded, [9, 9, 9, 9, 9, 0], 1.5) == (False, 2)
    assert measures.zero_within(times, loaded, [0, 0, 0, 0, 0, 0], 3.5) == (False, None)


# the corner tables

def test_corner_parameters_come_from_the_measured_file(tmp_path, monkeypatch):
    data = json.loads((ROOT / "tests" / "cases" / "model_slow.json").read_text())
    data["c1"] = 12.5e-12
    data["generator"] = "a key the model does not read"
    monkeypatch.setattr(corners, "CASES", tmp_path)
    (tmp_path / "model_slow.json").write_text(json.dumps(data))
    measured = corners.parameters("slow")
    assert measured.c1 == 12.5e-12
    assert measured.curve(15)(measured.vpre) == pytest.approx(
        model.Parameters.from_dict({k: v for k, v in data.items() if k != "generator"}).curve(15)(measured.vpre))
    with pytest.raises(model.ModelError):
        corners.parameters("fast")


@pytest.mark.parametrize("text", ['{"c1": 1e-12}', '{"bands": {}}', '[1, 2]', "not json"])
def test_corner_parameters_refuse_a_garbled_file(tmp_path, monkeypatch, text):
    monkeypatch.setattr(corners, "CASES", tmp_path)
    (tmp_path / "model_tt.json").write_text(text)
    with pytest.raises((model.ModelError, ValueError, TypeError)):
        corners.parameters("tt")
