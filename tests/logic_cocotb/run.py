import argparse
import importlib.util
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
MODULE = "loop_cases"
TOP = "kedss_logic"

# the simulator's Python takes this path, and the runner reports to pytest instead when it sees pytest's name
sys.path[:0] = [str(ROOT), str(HERE)]
os.environ.pop("PYTEST_CURRENT_TEST", None)


def case_names(source):
    """The cocotb tests of a module, in order."""
    return re.findall(r"^@cocotb\.test\(.*\)\s*\nasync def (\w+)", source, re.MULTILINE)


def read_results(path, expected):
    """PASS and FAIL lines from the runner's xUnit file, one for each expected case. A case missing from the
    file means the simulation stopped, which raises."""
    outcomes = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        message = None if problem is None else (problem.get("message") or problem.text or "failed").strip()
        outcomes[case.get("name")] = message
    missing = [name for name in expected if name not in outcomes]
    if missing:
        raise RuntimeError(f"no result for {', '.join(missing)}")
    lines = []
    for name in expected:
        label = name.replace("_", " ")
        message = outcomes[name]
        lines.append(f"PASS {label}" if message is None else f"FAIL {label} ({' '.join(message.split())})")
    return lines


def bench_sources():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.RTL


def main():
    parser = argparse.ArgumentParser(description="the cocotb cases of kedss_logic against the loop model")
    parser.add_argument("folder", type=Path)
    parser.add_argument("sources", nargs="*", type=Path, help="RTL in compile order (default: the logic bench's)")
    parser.add_argument("--case", action="append", default=[], help="run only this case (repeatable)")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    sources = [source.resolve() for source in arguments.sources or bench_sources()]
    folder.mkdir(parents=True, exist_ok=True)
    expected = case_names((HERE / f"{MODULE}.py").read_text())
    unknown = set(arguments.case) - set(expected)
    if unknown:
        print(f"no case named {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    if arguments.case:
        expected = [name for name in expected if name in arguments.case]
    # the cases take their counts from the package that is simulated
    package = [source for source in sources if source.name == "kedss_pkg.sv"]
    if len(package) != 1:
        print("the sources must hold one kedss_pkg.sv", file=sys.stderr)
        return 2
    os.environ["KEDSS_PACKAGE"] = str(package[0])
    import corners
    from kedss import model
    try:
        tables = [(corner, corners.parameters(corner).source) for corner in corners.CORNERS]
    except (model.ModelError, ValueError, TypeError) as error:
        print(f"corner tables unreadable: {error}", file=sys.stderr)
        return 1
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        print(f"cocotb is not installed: {error}", file=sys.stderr)
        return 1

    runner = get_runner("icarus")
    results = folder / "results.xml"
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "build", build_args=["-Wall"],
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=folder / "build", test_dir=folder,
                    testcase=arguments.case or None, results_xml=str(results), seed=1,
                    log_file=folder / "cocotb.log")
    except (subprocess.CalledProcessError, SystemExit) as error:
        print(f"cocotb run failed: {error}; see {folder}", file=sys.stderr)
        return 1
    try:
        lines = read_results(results, expected)
    except (OSError, ElementTree.ParseError, RuntimeError) as error:
        print(f"cocotb results unreadable: {error}; see {folder / 'cocotb.log'}", file=sys.stderr)
        return 1
    for corner, source in tables:
        print(f"corner table {corner}: {source}")
    print("\n".join(lines))
    failed = sum(line.startswith("FAIL ") for line in lines)
    print(f"{len(lines) - failed} passed, {failed} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
