#!/usr/bin/env python3
import itertools
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss import ngspice, pump  # noqa: E402
from kedss.kit import standard_cells  # noqa: E402
from kedss.measure import read_wrdata  # noqa: E402

REFERENCE = 40e6
TARGET = 960e6
VCTRL = 0.95
FIRST_BAND = 8
BAND_STEP = 1.055
# the ripple window starts on the fifth reference edge: at slow the operating point leaves the pfd's up set,
# and the charge pumped before the first edge bends the drift for three periods
RIPPLE_START = 105e-9
RIPPLE_PERIODS = 4
# uic skips the ring's operating point, which needs gmin stepping and costs as much as 40 ns of transient;
# from zero the bias nodes settle in about ten cycles, so the count starts at rise 12
FIRST_RISE = 12
CYCLES = 8


def deck(header, netlist, kit, title, lines):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", f".include {kit}", *lines, ".end"]) + "\n"


def logic(name, level):
    """A logic level from the sequencer, through the kit buffer that the core puts there."""
    return [f"v{name}_in {name}_in 0 {level}", f"x{name}_buf {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1"]


def bias_lines():
    # the real bias cell, its tvc output loaded like the tvc's input
    return [*logic("bias_en", "{vdd}"),
            "xbias bias_en ibias_pump ibias_tvc vpre vdd 0 bias",
            "xtvc_load ibias_tvc ibias_tvc vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5",
            "cest_vpre vpre 0 20f", "cest_ibias_pump ibias_pump 0 10f"]


def dc_deck(vdd):
    high = f"{vdd:.4f}"
    lines = ["vsupply vdd 0 {vdd}", *bias_lines()]
    for name in ("up", "upb", "dn", "dnb", "boost", "en"):
        lines += logic(name, 0)
    lines += ["xpump up upb dn dnb boost en ibias_pump out vdd 0 pump",
              "vsense out sweep 0", "vout sweep 0 0.85",
              ".control",
              f"alter ven_in dc={high}", f"alter vupb_in dc={high}", f"alter vdnb_in dc={high}"]
    # compliance is taken in boost only, so the normal sweeps cover the control range alone
    for mode, boost, sweep in (("normal", 0, "0.5 1.2 0.01"), ("boost", high, "0.2 1.7 0.01")):
        lines += [f"alter vboost_in dc={boost}",
                  f"alter vup_in dc={high}", "alter vupb_in dc=0",
                  f"dc vout {sweep}", f"wrdata up_{mode}.txt i(vsense)",
                  "alter vup_in dc=0", f"alter vupb_in dc={high}",
                  f"alter vdn_in dc={high}", "alter vdnb_in dc=0",
                  f"dc vout {sweep}", f"wrdata dn_{mode}.txt i(vsense)",
                  "alter vdn_in dc=0", f"alter vdnb_in dc={high}"]
    # pump disabled, idle and with each switch closed
    lines += ["alter vboost_in dc=0", "alter ven_in dc=0",
              "dc vout 0.5 1.2 0.05", "wrdata leak_idle.txt i(vsense)",
              f"alter vup_in dc={high}", "alter vupb_in dc=0",
              "dc vout 0.5 1.2 0.05", "wrdata leak_up.txt i(vsense)",
              "alter vup_in dc=0", f"alter vupb_in dc={high}",
              f"alter vdn_in dc={high}", "alter vdnb_in dc=0",
              "dc vout 0.5 1.2 0.05", "wrdata leak_dn.txt i(vsense)",
              ".endc"]
    return lines


def ripple_deck():
    # ref and fb from one source, so the pfd sees no phase error; preset open, pump enabled, not boosted
    return ["vsupply vdd 0 {vdd}", *bias_lines(),
            "vclock clock 0 pulse(0 {vdd} 5n 0.3n 0.3n 12.2n 25n)",
            "rref clock ref_in 100", "xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
            "rfb clock fb_in 100", "xfbbuf fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_4",
            *logic("en", "{vdd}"), *logic("boost", 0), *logic("preset", 0),
            "xpfd ref fb up upb dn dnb outside late vdd 0 pfd",
            "xoutside outside 0 0 vdd vdd outside_logic sky130_fd_sc_hd__buf_1",
            "xlate late 0 0 vdd vdd late_logic sky130_fd_sc_hd__buf_1",
            "xpump up upb dn dnb boost en ibias_pump vctrl vdd 0 pump",
            "xfilter vctrl vpre preset vdd 0 filter",
            "cest_ref ref 0 20f", "cest_fb fb 0 15f", "cest_up up 0 4f", "cest_upb upb 0 4f",
            "cest_dn dn 0 4f", "cest_dnb dnb 0 4f", "cest_vctrl vctrl 0 15f",
            f".ic v(vctrl)={VCTRL} v(xfilter.{c1_node()})={VCTRL}",
            ".control", f"tran 100p {(RIPPLE_START + RIPPLE_PERIODS / REFERENCE) * 1e9:g}n 0 20p",
            "wrdata ripple.txt v(vctrl)", ".endc"]


def vco_deck(points, vdd, stop):
    """One transient a point (band, vctrl), each timing CYCLES cycles of clk_out from rise FIRST_RISE."""
    # the divider set to 24 is the real load of clk_div
    ratio = [(8 >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = ["vsupply vdd 0 {vdd}", f"vctrl vctrl 0 {VCTRL}", *logic("vco_en", "{vdd}")]
    for index in (3, 2, 1, 0):
        lines += logic(f"band{index}", 0)
    for index, bit in zip((3, 2, 1, 0), ratio):
        lines += logic(f"p{index}", "{vdd}" if bit else 0)
    lines += ["xvco vctrl band3 band2 band1 band0 vco_en ring vdd 0 vco",
              "xoutbuf ring clk_div clk_out vdd 0 outbuf",
              "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1 m=1",
              "xdivider clk_div p3 p2 p1 p0 fdiv vdd 0 divider", "cest_fdiv fdiv 0 15f",
              "cest_ring ring 0 4f", "cest_clk_div clk_div 0 8f", ".control"]
    for index, (band, volts) in enumerate(points):
        lines += [f"alter vctrl dc={volts:.4f}"]
        lines += [f"alter vband{bit}_in dc={vdd * ((band >> bit) & 1):.4f}" for bit in (3, 2, 1, 0)]
        lines += [f"tran 20p {stop * 1e9:.2f}n 0 20p uic",
                  f"meas tran first{index} when v(clk_out)={vdd / 2:.4f} rise={FIRST_RISE}",
                  f"meas tran last{index} when v(clk_out)={vdd / 2:.4f} rise={FIRST_RISE + CYCLES}"]
    return lines + [".endc"]


_NETLIST = {}


def c1_node():
    """The filter's C1 node: the plate of a MIM capacitor that is not a port."""
    text = _NETLIST["text"]
    body = re.search(r"(?ims)^\.subckt filter\s+(.*?)$(.*?)^\.ends", text)
    ports = body[1].split()
    nodes = {word for line in body[2].splitlines() if "cap_mim" in line.lower() for word in line.split()[1:3]}
    inner = sorted(nodes - set(ports))
    if len(inner) != 1:
        raise pump.MeasureError(f"the filter's C1 node is not clear: {inner}")
    return inner[0]


def has(cell):
    return re.search(rf"(?im)^\.subckt {cell}\s", _NETLIST["text"]) is not None


def main():
    header, netlist, folder = ngspice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    _NETLIST["text"] = netlist.read_text()
    kvco_ready = all(has(cell) for cell in ("vco", "outbuf", "divider"))

    bodies = {"pump_dc": dc_deck(vdd), "pump_ripple": ripple_deck()}
    if kvco_ready:
        bodies["kvco"] = vco_deck([(FIRST_BAND, VCTRL)], vdd, 40e-9)
    defined = set(re.findall(r"(?im)^\.subckt (sky130_fd_sc_hd__\w+)", _NETLIST["text"]))
    kit = standard_cells(["\n".join(lines) for lines in bodies.values()])
    kit = "\n".join(block for block in re.split(r"(?m)(?=^\.subckt )", kit)
                    if block.strip() and block.split()[1].lower() not in {name.lower() for name in defined})
    (folder / "bench_cells.spice").write_text(kit + "\n")

    def simulate(name, lines):
        text, _ = ngspice.run(deck(header, netlist, folder / "bench_cells.spice", name, lines), folder, name)
        return text

    simulate("pump_dc", bodies["pump_dc"])
    simulate("pump_ripple", bodies["pump_ripple"])

    figures = {}
    for mode in ("normal", "boost"):
        volts, up = read_wrdata(folder / f"up_{mode}.txt", ["up"])
        _, dn = read_wrdata(folder / f"dn_{mode}.txt", ["dn"])
        figures[f"mismatch_{mode}_pct"] = pump.mismatch_pct(volts, up["up"], dn["dn"])
        suffix = "" if mode == "normal" else "_boost"
        figures[f"i_up{suffix}_ua"] = pump.at(volts, up["up"], VCTRL) * 1e6
        figures[f"i_dn{suffix}_ua"] = pump.at(volts, dn["dn"], VCTRL) * 1e6
        if mode == "boost":
            low_up, high_up = pump.compliance(volts, up["up"])
            low_dn, high_dn = pump.compliance(volts, dn["dn"])
            figures["compliance_low_v"] = max(low_up, low_dn)
            figures["compliance_high_v"] = min(high_up, high_dn)
    figures["mismatch_pct"] = max(figures["mismatch_normal_pct"], figures["mismatch_boost_pct"])

    leaks = []
    for state in ("idle", "up", "dn"):
        _, current = read_wrdata(folder / f"leak_{state}.txt", ["out"])
        leaks.append(float(max(abs(current["out"]))))
    figures["leak_off_na"] = max(leaks) * 1e9

    time, traces = read_wrdata(folder / "ripple.txt", ["vctrl"])
    amplitude = pump.steady_tone(time, traces["vctrl"], REFERENCE, RIPPLE_START, RIPPLE_PERIODS)
    figures["ripple_uv"] = amplitude * 1e6

    if kvco_ready:
        figures.update(kvco_figures(simulate, vdd, amplitude))
    else:
        print("kvco not measured: the vco, outbuf and divider cells are not in this run's netlist", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def kvco_figures(simulate, vdd, amplitude):
    """Oscillator gain at VCTRL in the band nearest the target there, the band found from FIRST_BAND."""
    runs = itertools.count()

    def frequencies(points, lowest):
        # long enough for rise FIRST_RISE + CYCLES at lowest, with the slow first cycles of a start from zero
        stop = 4e-9 + (FIRST_RISE + CYCLES) / lowest
        name = f"vco_points{next(runs)}"
        found = ngspice.measures(simulate(name, vco_deck(points, vdd, stop)))
        measured = []
        for index in range(len(points)):
            if f"first{index}" not in found or f"last{index}" not in found:
                raise pump.MeasureError(f"{name}: no edge times for point {index}")
            measured.append(pump.cycle_frequency(found[f"first{index}"], found[f"last{index}"], CYCLES))
        return measured

    def expected(band):
        known = min(seen, key=lambda code: abs(code - band))
        return seen[known] * BAND_STEP ** (band - known)

    seen = {}
    wanted = [FIRST_BAND]
    # band 8 runs at 680 MHz at slow
    lowest = 550e6
    while wanted:
        seen.update(zip(wanted, frequencies([(band, VCTRL) for band in wanted], lowest)))
        wanted = pump.bands_to_measure(seen, TARGET, BAND_STEP)
        lowest = 0.85 * min(map(expected, wanted), default=TARGET)
    band = pump.nearest_band(seen, TARGET)
    low, high = frequencies([(band, VCTRL - 0.05), (band, VCTRL + 0.05)], 0.9 * seen[band])
    kvco = (high - low) / 0.1
    return {"kvco_band": band, "f_vco_mhz": seen[band] / 1e6, "kvco_mhz_per_v": kvco / 1e6,
            "spur_dbc": pump.spur_dbc(kvco, amplitude, REFERENCE)}


if __name__ == "__main__":
    main()
