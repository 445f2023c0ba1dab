#!/usr/bin/env python3
"""Closes the loop with behavioural blocks, then with transistor cells swapped in one at a time.

usage: loop_bringup.py RUNDIR [CELL ...]   (CELL from filter pump pfd divider vco)
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss import ngspice  # noqa: E402
from kedss.loop import lock_figures  # noqa: E402
from kedss.measure import crossings, read_wrdata  # noqa: E402
from kedss.stimulus import reference_pwl  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
REFERENCE = 25e-9
COMBINED = PDK / "libs.tech/combined"
# the same continuous models that signoff simulates with, at the typical corner
MODELS_TT = [".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             *[f".include {COMBINED}/continuous/{name}.spice" for name in (
                 "parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors", "models_capacitors")],
             f".include {COMBINED}/corners/tt.spice", f".include {COMBINED}/corners/tt/specialized_cells.spice",
             f".include {COMBINED}/rescap/res_typical__cap_typical.spice",
             f".include {COMBINED}/rescap/res_typical__cap_typical__lin.spice", ".temp 27"]
WINDOW = 2.8e-9
STOP = 2e-6
VLOCK = 0.95
TRACES = ["ref", "fb", "vctrl", "boost", "up", "dn", "outside"]


def deck(transistor, reference_delay, stop, vstart, band, ratio, enable=True, vlock=VLOCK):
    def cell(name):
        return name if name in transistor else f"beh_{name}"

    lines = [
        "* loop bring-up",
        *MODELS_TT,
        f".include {PDK}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {ROOT}/benches/loop_behavioural_blocks.spice",
        *[f".include {ROOT}/build/netlist/{name}.spice" for name in sorted(transistor)],
        *([f".include {ROOT}/build/netlist/outbuf.spice"] if "vco" in transistor else []),
        ".param vdd=1.8",
        "vdd vdd 0 {vdd}",
        f"vref ref_source 0 {reference_pwl(reference_delay, stop)}",
        "rref ref_source ref_in 100",
        "xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        "vpre vpre_source 0 0.967",
        "rpre vpre_source vpre 300",
        "vpreset preset 0 0",
        # the pump is enabled half a cycle after the first reference edge, as on the way out of SEARCH
        f"ven en 0 pwl(0 0 {reference_delay + 12.5e-9} 0 {reference_delay + 12.6e-9} {{vdd*{int(enable)}}})",
        "iibias ibias 0 10u",
    ]
    bits = [(band >> index) & 1 for index in (3, 2, 1, 0)]
    lines += [f"vband{index} b{index} 0 {{{bit}*vdd}}" for index, bit in zip((3, 2, 1, 0), bits)]
    pbits = [((ratio - 16) >> index) & 1 for index in (3, 2, 1, 0)]
    lines += [f"vp{index} p{index} 0 {{{bit}*vdd}}" for index, bit in zip((3, 2, 1, 0), pbits)]
    if "vco" in transistor:
        lines += ["xvco vctrl b3 b2 b1 b0 en ring vdd 0 vco", "xoutbuf ring clk_div clk_out vdd 0 outbuf", "cout clk_out 0 200f"]
    else:
        lines += [f"xvco vctrl b3 b2 b1 b0 en clk_div vdd 0 beh_vco v0={vlock}"]
    lines += [
        f"xdiv clk_div p3 p2 p1 p0 fb vdd 0 {cell('divider')}",
        f"xpfd ref fb en up upb dn dnb outside late vdd 0 {cell('pfd')}",
        f"xpump up upb dn dnb boost en ibias vctrl vdd 0 {cell('pump')}",
        f"xfilter vctrl vpre preset vdd 0 {cell('filter')}",
        "* boost taken from outside on the falling reference edge",
        "asample [outside ref] [outside_d ref_d] beh_adc",
        "arefb ref_d refb_d beh_inverter",
        "aboost outside_d refb_d low low boost_d boostb_d beh_dff",
        "alow low beh_low",
        "aboostdac [boost_d] [boost] beh_dac",
        ".model beh_inverter d_inverter(rise_delay=20p fall_delay=20p)",
        f".ic v(vctrl)={vstart}" + ("" if "vco" in transistor else " v(xvco.phase)=0.25"),
        ".options method=trap",
        ".control",
        # the TSPC divider has no operating point of its own, so a run with it starts from zero
        f"tran 20p {stop} 0 20p" + (" uic" if "divider" in transistor else ""),
        f"wrdata traces.txt {' '.join(f'v({name})' for name in TRACES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(sys.argv[1]).resolve()
    transistor = set(sys.argv[2:])
    vlock = float(os.environ.get("KEDSS_VLOCK", VLOCK))
    band = int(os.environ.get("KEDSS_BAND", 8))
    start = vlock - 0.02

    # the probe runs with the pump off and no reference edge but the clearing pulse
    ngspice.run(deck(transistor, 80e-9, 60e-9, start, band, 24, enable=False), folder, "probe")
    time, traces = read_wrdata(folder / "traces.txt", TRACES)
    edges = crossings(time, traces["fb"], 0.9, "rise")
    reference_delay = edges[edges > 6.5e-9][0] - 3e-9

    text, cpu = ngspice.run(deck(transistor, reference_delay, STOP, start, band, 24), folder, "loop")
    time, traces = read_wrdata(folder / "traces.txt", TRACES)
    figures = lock_figures(time, traces["ref"], traces["fb"], 0.9, WINDOW, STOP - 0.5e-6, STOP)
    boosted = crossings(time, traces["boost"], 0.9, "rise").size
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"boost_cycles = {boosted}")
    print(f"cpu_s = {cpu:.1f}")
    np.savez_compressed(folder / "traces.npz", time=time, **traces)


if __name__ == "__main__":
    main()
