import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from kedss.behaviour import offenders
from kedss.kit import standard_cells
from kedss.netlist import KIT_CELL, instance_model, subcircuits

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["vco", "outbuf", "divider", "pfd", "pump", "filter", "tvc", "bias"]
BENCH_NETS = ["vdd", "ref_source", "ref_in", "clk_out"]


def loop_deck(root):
    spec = importlib.util.spec_from_file_location("loop_under_test", root / "benches/loop.py")
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    reference = loop.reference_pwl(40e-9, 100e-9, clear_at=10e-9)
    return "\n".join(loop.deck_lines(8, 0.93, reference, 100e-9, 2, "c1", "logic.vvp"))


def bridge_nets(found):
    """Logic-side nets at the bench level that a dac_bridge drives, with the core port each one reaches."""
    ports, lines = found["kedss_logic_cosim"]
    dac = next(line for line in lines if line.split()[-1] == "kedss_dac")
    driven = dac[dac.rindex("[") + 1:dac.rindex("]")].split()
    bench = found[""][1]
    logic = next(line.split() for line in bench if line[0] in "xX" and instance_model(line) == "kedss_logic_cosim")
    core = next(line.split() for line in bench if line[0] in "xX" and instance_model(line) == "kedss_core")
    core_ports = found["kedss_core"][0]
    reached = {}
    for port, net in zip(ports, logic[1:]):
        if port in driven:
            reached[net] = [core_ports[index] for index, node in enumerate(core[1:-1]) if node == net]
    return reached


def problems(root):
    texts = [(root / f"build/netlist/{cell}.spice").read_text() for cell in CELLS]
    texts += [(root / "core/kedss_core.spice").read_text(), (root / "benches/cosim/kedss_logic_cosim.spice").read_text()]
    texts.append(standard_cells(texts))
    texts.append(loop_deck(root))
    found = subcircuits(texts)
    found_problems = offenders(found, BENCH_NETS)
    for name in ("kedss_core", "kedss_logic_cosim"):
        if not any(line[0] in "xX" and instance_model(line) == name for line in found[""][1]):
            found_problems.append(f"bench: no instance of {name}")
    for net, core_ports in bridge_nets(found).items():
        for port in core_ports:
            users = [line for line in found["kedss_core"][1] if port in line.split()[1:]]
            bad = [line for line in users if not (KIT_CELL.match(instance_model(line)) and line.split()[1] == port)]
            if bad or not users:
                found_problems.append(f"the logic output {net} reaches {port} in the core, which is not a kit buffer input")
    return found_problems


def test_loop_is_transistors():
    assert problems(ROOT) == []


def test_planted_behavioural_oscillator_is_caught(tmp_path):
    for part in ("core", "benches", "build/netlist"):
        shutil.copytree(ROOT / part, tmp_path / part)
    patch = ROOT / "tests/faults/behavioural_vco.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)
    found = problems(tmp_path)
    assert any("behavioural source" in line for line in found), found


def test_missing_netlist_cannot_pass(tmp_path):
    for part in ("core", "benches", "build/netlist"):
        shutil.copytree(ROOT / part, tmp_path / part)
    (tmp_path / "build/netlist/pump.spice").unlink()
    with pytest.raises(OSError):
        problems(tmp_path)
