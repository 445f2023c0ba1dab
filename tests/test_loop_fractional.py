import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kedss.behaviour import offenders
from kedss.kit import standard_cells
from kedss.measure import MeasureError
from kedss.netlist import logical_lines, subcircuits

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("loop_fractional", ROOT / "benches/loop_fractional.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# a dump as Icarus writes it, with one net a level down that the count must leave out
DUMP = """$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module tb $end
$var reg 1 ! clk $end
$scope module dut $end
$var wire 1 " a $end
$var wire 4 # bus [3:0] $end
$var wire 1 $ idle $end
$scope module cell $end
$var wire 1 % inner $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
b0 #
1$
0%
$end
#12500
1!
1"
b11 #
1%
#25000
0!
0"
b1111 #
0%
#37500
1!
1"
b1 #
#50000
0!
0"
b1110 #
"""

CORE = """* small core
.subckt kedss_core in out
+ vdd vss
xosc in mid vdd vss vco
xbuf mid vss vss vdd vdd out sky130_fd_sc_hd__buf_1
xbuf2 out vss vss vdd vdd spare sky130_fd_sc_hd__buf_1
cload out vss 10f
.ends
"""


def test_each_instance_gets_its_own_source():
    text, groups = bench.split_supplies(CORE)
    assert groups == ["vco", "buf_1"]
    lines = text.splitlines()
    assert "xosc in mid vdd_vco vss vco" in lines
    assert "xbuf mid vss vss vdd_buf_1 vdd_buf_1 out sky130_fd_sc_hd__buf_1" in lines
    assert "vsupply_vco vdd vdd_vco 0" in lines
    assert "vsupply_buf_1 vdd vdd_buf_1 0" in lines
    assert lines.index("vsupply_buf_1 vdd vdd_buf_1 0") < lines.index(".ends")


def test_the_core_is_unchanged_but_for_its_sources():
    original = (ROOT / "core/kedss_core.spice").read_text()
    text, groups = bench.split_supplies(original)
    assert {"vco", "outbuf", "divider", "pfd", "pump", "filter", "tvc", "bias", "buf_1", "clkbuf_4"} <= set(groups)
    restored = text
    for group in groups:
        restored = restored.replace(f"vsupply_{group} vdd vdd_{group} 0\n", "").replace(f"vdd_{group}", "vdd")
    assert logical_lines(restored) == logical_lines(original)


@pytest.mark.parametrize("text, message", [
    (CORE.replace("cload out vss 10f", "cdecouple vdd vss 10f"), "not an instance"),
    (CORE.replace("+ vdd vss", "+ vss"), "not a port"),
    (CORE.replace("kedss_core", "other"), "no .subckt"),
    (CORE.replace(".ends\n", ""), "never closed"),
])
def test_a_core_that_cannot_be_split_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        bench.split_supplies(text)


def test_target_goes_to_the_logic():
    lines = ["vdd vdd 0 1.8", '.model kedss_logic_vvp d_cosim(simulation="ivlng" sim_args=["./a.vvp" "+band=3"])']
    changed = bench.with_target(lines, 25155978)
    assert changed[1].endswith('"+band=3" "+target=25155978"])')
    assert changed[0] == lines[0]
    with pytest.raises(MeasureError):
        bench.with_target(lines[:1], 1)


def test_power_of_a_known_current():
    period = 25e-9
    time = np.sort(np.concatenate([np.linspace(0, 10 * period, 4001), [3.3e-9, 51.7e-9]]))
    current = 4e-3 + 3e-3 * np.sin(2 * np.pi * time / period) + 1e-3 * np.sin(2 * np.pi * 23.99 * time / period)
    starts = 2 * period + period * np.arange(6)
    powers = bench.period_powers(time, current, 1.8, starts, period)
    assert powers == pytest.approx(1.8 * 4e-3, rel=2e-3)
    # the supply's own current is negative, so a forgotten sign gives a negative power
    assert np.all(bench.period_powers(time, -current, 1.8, starts, period) < 0)


def test_charge_between_samples():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    ramp = 3 * time
    assert bench.charge(time, ramp, 0.5, 3.5) == pytest.approx(1.5 * (3.5 ** 2 - 0.5 ** 2))
    assert bench.charge(time, ramp, 0.0, 4.0) == pytest.approx(24.0)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0, 1, 2], [1, np.nan, 1], 0, 2),
    ([0, 2, 1], [1, 1, 1], 0, 1),
    ([0, 1, 2], [1, 1], 0, 1),
    ([0, 1, 2], [1, 1, 1], 0.5, 2.5),
    ([0, 1, 2], [1, 1, 1], 1.5, 1.0),
])
def test_garbled_samples_fail(time, current, start, stop):
    with pytest.raises(MeasureError):
        bench.charge(np.array(time, dtype=float), np.array(current, dtype=float), start, stop)


def test_halves_keep_their_order():
    assert bench.halves([1, 1, 3, 3]) == (1, 3)
    assert bench.halves([3, 3, 1, 1]) == (3, 1)
    with pytest.raises(MeasureError):
        bench.halves([1, 2, 3])


def test_toggle_rate_of_a_known_dump():
    text = DUMP
    # a toggles 4 times, bus flips 2 + 2 + 3 + 4 bits, idle never: 15 over 6 bits and 2 cycles
    assert bench.vcd_toggle_rate(text, 2, ["tb", "dut"]) == pytest.approx(1.25)
    # the clock alone, one scope up
    assert bench.vcd_toggle_rate(text, 2, ["tb"]) == pytest.approx(2.0)


def test_garbled_dump_fails():
    text = DUMP
    with pytest.raises(MeasureError):
        bench.vcd_toggle_rate(text.replace("$enddefinitions", "$comment"), 2, ["tb", "dut"])
    with pytest.raises(MeasureError):
        bench.vcd_toggle_rate(text, 2, ["tb", "nothing"])
    with pytest.raises(MeasureError):
        bench.vcd_toggle_rate(text.replace("1$\n", ""), 2, ["tb", "dut"])


def test_power_report_total():
    text = (CASES / "sta_power.txt").read_text()
    assert bench.report_total(text) == pytest.approx(3.800722e-4)


@pytest.mark.parametrize("old, new", [
    ("unannotated     0", "unannotated    12"),
    ("vcd          2688\n", ""),
    ("Total                3.376185e-04", "Totals               3.376185e-04"),
    ("3.800722e-04 100.0%", "7.600000e-04 100.0%"),
    ("3.800722e-04 100.0%", "3.8007q2e-04 100.0%"),
])
def test_garbled_power_report_fails(old, new):
    text = (CASES / "sta_power.txt").read_text()
    assert old in text
    with pytest.raises(MeasureError):
        bench.report_total(text.replace(old, new))


def test_power_deck_is_the_loop_on_transistors():
    cells = ["vco", "outbuf", "divider", "pfd", "pump", "filter", "tvc", "bias"]
    core, groups = bench.split_supplies((ROOT / "core/kedss_core.spice").read_text())
    texts = [(ROOT / f"build/netlist/{cell}.spice").read_text() for cell in cells]
    texts += [core, (ROOT / "benches/cosim/kedss_logic_cosim.spice").read_text()]
    texts.append(standard_cells(texts))
    reference = bench.reference_pwl(40e-9, 100e-9, clear_at=10e-9)
    deck = bench.with_target(bench.deck_lines(10, 0.85, reference, 100e-9, 30e-9, "c1", "logic.vvp"), bench.WORD)
    found = subcircuits(texts + ["\n".join(deck)])
    # the supply sources are the only elements beyond the loop bench's, and each is zero volts
    assert sorted(offenders(found, ["vdd", "ref_source", "ref_in", "clk_out"])) == sorted(
        f"kedss_core: vsupply_{group} is an ideal V inside a block" for group in groups)
    sources = [line for line in found["kedss_core"][1] if line.startswith("vsupply_")]
    assert sorted(sources) == sorted(f"vsupply_{group} vdd vdd_{group} 0" for group in groups)
