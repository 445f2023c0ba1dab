import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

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
