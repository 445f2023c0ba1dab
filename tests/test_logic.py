import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in (
    "kedss_pkg.sv", "kedss_regs.sv", "kedss_sequencer.sv",
    "kedss_lock_detector.sv", "kedss_mash.sv", "kedss_logic.sv")]
BENCH = ROOT / "tests" / "logic"
COSIM = ROOT / "benches" / "cosim"
WRAPPERS = [COSIM / f"kedss_cosim_{name}.sv" for name in ("search", "loop", "cold")]

TESTBENCHES = {
    "tb_logic": ([BENCH / "tvc_standin.sv", BENCH / "tb_logic.sv"], []),
    "tb_mash": ([BENCH / "tb_mash.sv"], []),
    "tb_cosim_wrappers": (WRAPPERS + [BENCH / "tb_cosim_wrappers.sv"], ["+band=6"]),
}

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def compile_bench(top, sources, output):
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale",
               "-s", top, "-o", str(output)] + [str(s) for s in RTL + sources]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, f"iverilog failed:\n{result.stdout}{result.stderr}"
    assert "error" not in result.stderr.lower(), result.stderr


def check_summary(text):
    failures = [line for line in text.splitlines() if line.startswith("FAIL")]
    summary = SUMMARY.findall(text)
    assert summary, f"no summary line in the output:\n{text}"
    passed, failed = (int(n) for n in summary[-1])
    assert not failures and failed == 0, "\n".join(failures)
    assert passed > 0
    return passed


@pytest.mark.parametrize("top", sorted(TESTBENCHES))
def test_bench(top, tmp_path):
    sources, plusargs = TESTBENCHES[top]
    output = tmp_path / f"{top}.vvp"
    compile_bench(top, sources, output)
    result = subprocess.run([tool("vvp"), "-n", str(output)] + plusargs,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    check_summary(result.stdout)


@pytest.mark.parametrize("name", ["search", "loop", "cold"])
def test_wrapper_builds(name, tmp_path):
    compile_bench(f"kedss_cosim_{name}", [COSIM / f"kedss_cosim_{name}.sv"], tmp_path / "w.vvp")


def test_summary_reader():
    assert check_summary("PASS a\nPASS b\n2 passed, 0 failed\n") == 2
    for text in ("PASS a\nFAIL b\n1 passed, 1 failed\n",
                 "FAIL b\n1 passed, 0 failed\n",
                 "PASS a\n",
                 "0 passed, 0 failed\n"):
        with pytest.raises(AssertionError):
            check_summary(text)
