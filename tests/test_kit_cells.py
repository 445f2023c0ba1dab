import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from kedss import kit
from kedss.netlist import NetlistError, instance_model, subcircuits

ROOT = Path(__file__).resolve().parents[1]
KIT_NAME = re.compile(r"sky130_fd_sc_hd__[a-z0-9_]+", re.I)

EXTRACTED = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A Y 4.76e-17
.ends sky130_fd_sc_hd__inv_1
"""
PLAIN = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__inv_1
"""
# a block as signoff writes it: the plain kit cell that it instantiates, then the block
BLOCK = PLAIN + """\
.subckt block a y vdd vss
x1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1
.ends block
"""
BENCH = "xload y 0 0 vdd vdd out sky130_fd_sc_hd__inv_1\n"


def project_kit_cells():
    """Every kit cell that a cell, the core or a bench instantiates: SPICE instance lines, and the same lines
    written as strings in the command benches."""
    decks = [*ROOT.glob("build/netlist/*.spice"), *ROOT.glob("core/*.spice"), *ROOT.glob("benches/**/*.sp"),
             *ROOT.glob("benches/**/*.spice")]
    names = kit.used_cells([path.read_text() for path in decks])
    for path in [*ROOT.glob("benches/*.py"), *ROOT.glob("kedss/*.py")]:
        names |= {name.lower() for name in re.findall(r"(?m)[\"']x\S*\s[^\"'\n]*\s(sky130_fd_sc_hd__\w+)[\"']",
                                                       path.read_text())}
    names |= {f"sky130_fd_sc_hd__{name}".lower() for path in ROOT.glob("xschem/*.sch")
              for name in re.findall(r"sky130_stdcells/(\w+)\.sym", path.read_text())}
    return names


def signoff_netlist(tmp_path, monkeypatch, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))


def test_every_kit_cell_is_extracted():
    assert (ROOT / "build/netlist/pfd.spice").is_file(), "make netlists first"
    config = tomllib.loads((ROOT / "signoff/kedss.toml").read_text())
    extracted = {cell["name"].lower() for cell in config.get("cell", [])
                 if cell.get("schematic") == "" and cell.get("parasitics") == "c"}
    used = project_kit_cells()
    assert "sky130_fd_sc_hd__dfrtp_1" in used
    assert used <= extracted, sorted(used - extracted)


def test_extracted_first_passes(tmp_path, monkeypatch):
    signoff_netlist(tmp_path, monkeypatch, EXTRACTED + BLOCK)
    assert kit.standard_cells([BENCH]) == ""


def test_plain_first_fails(tmp_path, monkeypatch):
    signoff_netlist(tmp_path, monkeypatch, BLOCK + EXTRACTED)
    with pytest.raises(NetlistError, match="inv_1 .*plain"):
        kit.standard_cells([BENCH])


def test_missing_cell_fails(tmp_path, monkeypatch):
    signoff_netlist(tmp_path, monkeypatch, "* no cells\n")
    with pytest.raises(NetlistError, match="lacks sky130_fd_sc_hd__inv_1"):
        kit.standard_cells([BENCH])


def test_missing_or_garbled_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(NetlistError):
        kit.standard_cells([BENCH])
    signoff_netlist(tmp_path, monkeypatch, EXTRACTED.replace(".ends sky130_fd_sc_hd__inv_1\n", ""))
    with pytest.raises(NetlistError):
        kit.standard_cells([BENCH])


@pytest.mark.parametrize("body, expected", [
    (EXTRACTED, True),
    (PLAIN, False),
    (EXTRACTED.replace("Cw0 A Y 4.76e-17\n", ""), False),
    (EXTRACTED.replace(" ad=0.26", ""), False),
    (".subckt sky130_fd_sc_hd__inv_1 A Y\nCw0 A Y 1f\n.ends\n", False),
])
def test_extraction_is_recognised(body, expected):
    assert kit.is_extracted(body) is expected


def test_plain_cells_outside_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    library = tmp_path / "kit.spice"
    library.write_text(PLAIN)
    assert kit.standard_cells([BENCH], library=library).strip() == PLAIN.strip()
    with pytest.raises(NetlistError, match="the kit has no"):
        kit.standard_cells(["x1 a 0 0 vdd vdd y sky130_fd_sc_hd__nokit_1\n"], library=library)


def test_ngspice_keeps_first_definition(tmp_path):
    deck = """first of two definitions
.subckt cell a b
r1 a b 1k
.ends cell
.subckt cell a b
r1 a b 2k
.ends cell
v1 in 0 1
x1 in 0 cell
.control
op
echo "current = $&i(v1)"
.endc
.end
"""
    (tmp_path / "first.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "first.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"(?m)^current = (\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    assert float(found[1]) == pytest.approx(-1e-3, rel=1e-6)
    assert "redefinition" in done.stdout + done.stderr


@pytest.mark.parametrize("bench", ["pfd.sp", "pfd_start.sp"])
def test_pfd_bench_defines_its_kit_cells_first(bench):
    """Each pfd deck instantiates the pfd's kit cells itself, so signoff writes their extracted views ahead of the
    pfd's plain copies, and it reads a wiring capacitor in each kit instance, which only an extraction has."""
    deck = (ROOT / "benches" / bench).read_text()
    found = subcircuits([(ROOT / "build/netlist/pfd.spice").read_text(), deck])
    inside = {(line.split()[0].lower(), instance_model(line).lower()) for line in found["pfd"][1]
              if KIT_NAME.fullmatch(instance_model(line))}
    on_deck = {instance_model(line).lower() for line in found[""][1] if line[0] in "xX"}
    assert inside and {model for _, model in inside} <= on_deck
    for instance, _ in inside:
        assert re.search(rf"@c\.xpfd\.{instance}\.cw\d+\[capacitance\]", deck, re.I), instance
