import pytest

from kedss.behaviour import offenders
from kedss.netlist import NetlistError, mosfets, subcircuits

CELL = """
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=0.5
.ends
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
xb m vss vss vdd vdd y2 sky130_fd_sc_hd__buf_1
cest_m m vss 2f
.ends
"""
KIT = """
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 a A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends
"""
BENCH = """
vdd vdd 0 1.8
vin source 0 pulse(0 1.8 1n 0.3n 0.3n 5n 10n)
rin source a 100
xdut a y vdd 0 pair
aadc [y] [yd] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9)
"""


def test_counts_nested_and_kit_transistors():
    found = subcircuits([CELL, KIT])
    assert mosfets(found, "inv") == 2
    assert mosfets(found, "pair") == 8


def test_undefined_cell_and_open_subckt_fail():
    with pytest.raises(NetlistError):
        mosfets(subcircuits([CELL]), "pair")
    with pytest.raises(NetlistError):
        subcircuits([".subckt a x\nr1 x 0 1k\n"])
    with pytest.raises(NetlistError):
        mosfets(subcircuits([CELL, KIT]), "absent")


def test_transistor_bench_is_clean():
    found = subcircuits([CELL, KIT, BENCH])
    assert offenders(found, ["vdd", "source"]) == []


@pytest.mark.parametrize("line", [
    "bvco y 0 v=sin(time)",
    "e1 y 0 a 0 10",
    "g1 y 0 a 0 1m",
    "s1 y 0 a 0 sw",
    "cbig y 0 1p",
    "rbig y a 1k",
    "afilter a y analog_gain",
])
def test_each_ideal_element_between_blocks_is_caught(line):
    found = subcircuits([CELL, KIT, BENCH + line + "\n.model analog_gain gain(gain=2)\n"])
    assert offenders(found, ["vdd", "source"])


def test_ideal_element_inside_a_cell_is_caught():
    bad = CELL.replace("cest_m m vss 2f", "rshort m y 1")
    assert offenders(subcircuits([bad, KIT, BENCH]), ["vdd", "source"])


def test_model_is_found_before_quoted_parameters():
    from kedss.netlist import instance_model
    line = "XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' m = 1"
    assert instance_model(line) == "sky130_fd_pr__nfet_01v8"
    assert instance_model("x1 a b inv params: w = {2 * wmin}") == "inv"


def test_a_kit_cells_special_transistors_are_counted():
    found = subcircuits([
        ".subckt flop d q vdd vss\n"
        "xm1 q d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
        "xm2 q d vss vss sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15\n"
        ".ends\n",
        ".subckt top a b vdd vss\nx1 a b vdd vss flop\nxr a b vss sky130_fd_pr__res_high_po_0p35 l=4\n.ends\n",
    ])
    assert mosfets(found, "top") == 2
