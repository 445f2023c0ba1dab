"""The logic bench: every self-checking testbench of the RTL in Icarus, and the cocotb cases that close the
loop around the model's plant."""

import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in (
    "kedss_pkg.sv", "kedss_reset_sync.sv", "kedss_regs.sv", "kedss_sequencer.sv", "kedss_lock_detector.sv",
    "kedss_mash.sv", "kedss_triangle.sv", "kedss_logic.sv")]
TESTS = ROOT / "tests" / "logic"
COSIM = ROOT / "benches" / "cosim"
COCOTB = ROOT / "tests" / "logic_cocotb"
RUN_SECONDS = 600

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
CASE = re.compile(r"^(PASS|FAIL) ", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class BenchError(Exception):
    pass


@dataclass
class Outcome:
    cases: int
    failures: int
    figures: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)


def read_cases(text):
    """Cases run and failed from a testbench's output, which must end its cases with 'N passed, M failed'
    and agree with its own PASS and FAIL lines."""
    summary = SUMMARY.findall(text)
    if len(summary) != 1:
        raise BenchError(f"{len(summary)} summary lines, expected one")
    passed, failed = (int(n) for n in summary[0])
    marks = CASE.findall(text)
    if marks.count("PASS") != passed or marks.count("FAIL") != failed:
        raise BenchError(f"summary {passed} passed, {failed} failed against {marks.count('PASS')} PASS and "
                         f"{marks.count('FAIL')} FAIL lines")
    if passed + failed == 0:
        raise BenchError("no case ran")
    failures = [line[5:] for line in text.splitlines() if line.startswith("FAIL ")]
    return Outcome(passed + failed, failed, failed=failures)


def read_unknown(text):
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} unknown_outputs lines, expected one")
    return int(found[0])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


@dataclass
class IcarusBench:
    top: str
    sources: list
    plusargs: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    def build(self, folder):
        output = Path(folder) / f"{self.top}.vvp"
        command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", str(TESTS), "-s", self.top,
                   "-o", str(output)] + [str(s) for s in RTL + self.sources]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not output.exists():
            raise BenchError(f"{self.top} did not build:\n{result.stdout}{result.stderr}")
        return output

    def run(self, folder):
        output = self.build(folder)
        try:
            result = subprocess.run([tool("vvp"), "-n", str(output)] + self.plusargs, capture_output=True,
                                    text=True, timeout=RUN_SECONDS, cwd=folder)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{self.top} ran over {RUN_SECONDS} s") from error
        (Path(folder) / f"{self.top}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{self.top} exited with {result.returncode}:\n{result.stderr}")
        outcome = read_cases(result.stdout)
        outcome.figures = {name: reader(result.stdout) for name, reader in self.figures.items()}
        return outcome


@dataclass
class CocotbBench:
    """The cocotb cases on Icarus that close the loop around the model's plant, run by their own runner in a
    process of its own. The runner exits non-zero if cocotb, Icarus or the simulation fails."""
    runner: Path = COCOTB / "run.py"

    def run(self, folder):
        command = [sys.executable, str(self.runner), str(folder)] + [str(s) for s in RTL]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS, cwd=folder)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"the cocotb cases ran over {RUN_SECONDS} s") from error
        (Path(folder) / "runner.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"the cocotb cases exited with {result.returncode}:\n{result.stderr[-2000:]}")
        for line in result.stdout.splitlines():
            if line.startswith("corner table "):
                print(f"loop_model: {line}", file=sys.stderr)
        return read_cases(result.stdout)


def logic_with(*names):
    return [TESTS / "tvc_standin.sv"] + [TESTS / name for name in names]


# each suite runs in its own folder and gives an Outcome
SUITES = {
    "logic": IcarusBench("tb_logic", logic_with("tb_logic.sv")),
    "recovery": IcarusBench("tb_recovery", logic_with("tb_recovery.sv")),
    "spread": IcarusBench("tb_spread", logic_with("tb_spread.sv")),
    "reset": IcarusBench("tb_reset", logic_with("tb_reset.sv"), figures={"unknown_outputs": read_unknown}),
    "mash": IcarusBench("tb_mash", [TESTS / "tb_mash.sv"]),
    "triangle": IcarusBench("tb_triangle", [TESTS / "tb_triangle.sv"]),
    "lock_detector": IcarusBench("tb_lock_detector", [TESTS / "tb_lock_detector.sv"]),
    "cosim_wrappers": IcarusBench("tb_cosim_wrappers", [COSIM / f"kedss_cosim_{name}.sv"
                                                        for name in ("search", "loop", "cold", "fractional")]
                                  + [TESTS / "tb_cosim_wrappers.sv"], plusargs=["+band=6"]),
    "loop_model": CocotbBench(),
}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="kedss_logic_"))
    cases = failures = 0
    figures = {}
    try:
        for name, suite in SUITES.items():
            place = folder / name
            place.mkdir(parents=True, exist_ok=True)
            outcome = suite.run(place)
            cases += outcome.cases
            failures += outcome.failures
            figures.update(outcome.figures)
            for line in outcome.failed:
                print(f"{name}: failed {line}", file=sys.stderr)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    if "unknown_outputs" not in figures:
        print("logic bench: the reset test gave no unknown_outputs", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"cpu_s = {child_cpu():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
