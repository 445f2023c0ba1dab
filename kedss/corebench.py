import os
import re
from pathlib import Path

import numpy as np

from kedss import ngspice
from kedss.kit import standard_cells
from kedss.measure import MeasureError
from kedss.netlist import subcircuits

ROOT = Path(__file__).resolve().parents[1]
TARGET = 960e6
# XSPICE lowers trtol to 1 for every run with a bridge, which halves the time step of the whole core; the
# step is bounded by 50 a VCO cycle anyway
XSPICE_INIT = ["set xtrtol=7"]
BUFFERED = {"preset": "fpreset", "pump_en": "pen", "boost": "pboost", "tvc_start": "tstart", "tvc_reset": "treset",
            "tvc_compare": "tcompare", "bias_en": "ben", "vco_en": "ven",
            **{f"band_{bit}": f"vband[{bit}]" for bit in range(4)}, **{f"p_{bit}": f"dp[{bit}]" for bit in range(4)}}


def logic_levels(levels):
    """An .ic for the core's side of the logic buffers: the bridges give 0 V to every logic output at the
    operating point, and the logic's own levels only after the first event."""
    return " ".join(f"v(xcore.{BUFFERED[name]})={{vdd*{int(bool(level))}}}" for name, level in sorted(levels.items()))


def body(path):
    lines = Path(path).read_text().splitlines()
    return "\n".join(lines[1:])


class CoreBench:
    def __init__(self):
        self.header, self.netlist, self.folder = ngspice.signoff_files()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.cpu = 0.0
        cells = self.netlist.read_text()
        core = (ROOT / "core/kedss_core.spice").read_text()
        (self.folder / "kit_cells.spice").write_text(standard_cells([cells, core]))
        self.found = subcircuits([cells, core, (self.folder / "kit_cells.spice").read_text()])

    def deck(self, title, lines):
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.folder / 'kit_cells.spice'}",
            f".include {ROOT / 'core/kedss_core.spice'}",
            *lines,
            ".end",
        ]) + "\n"

    def simulate(self, name, lines, init=()):
        text, cpu = ngspice.run(self.deck(name, lines), self.folder, name, init=init)
        self.cpu += cpu
        return text, cpu

    def measures(self, name, lines, names):
        text, _ = self.simulate(name, lines)
        found = ngspice.measures(text)
        missing = [key for key in names if key not in found]
        if missing:
            raise MeasureError(f"{name}: no value for {missing}")
        return found

    # bias alone, loaded by the pump and the tvc
    def vpre(self):
        lines = [
            "vdd vdd 0 {vdd}",
            "xbias vdd ibias_pump ibias_tvc vpre vdd 0 bias",
            "xpump 0 vdd 0 vdd 0 0 ibias_pump out vdd 0 pump",
            "vout out 0 0.95",
            "xtvc 0 0 0 vdd 0 faster done ibias_tvc vdd 0 tvc",
            ".control", "op", "print v(vpre)", ".endc",
        ]
        text, _ = self.simulate("vpre", lines)
        match = re.search(r"(?m)^v\(vpre\)\s*=\s*(\S+)", text)
        if not match:
            raise MeasureError("the bias operating point printed no vpre")
        return float(match[1])

    # oscillator with its buffer and divider, band by static levels through kit buffers
    def frequencies(self, points):
        lines = [
            "vdd vdd 0 {vdd}",
            "vctrl vctrl 0 0.9",
            *[f"vb{bit} b{bit} 0 0" for bit in range(4)],
            *[f"xbb{bit} b{bit} 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_1" for bit in range(4)],
            "xvco vctrl band3 band2 band1 band0 vdd ring vdd 0 vco",
            "xoutbuf ring clk_div clk_out vdd 0 outbuf",
            "cload clk_out 0 200f",
            "xdivider clk_div vdd 0 0 0 fdiv vdd 0 divider",
            "xfb fdiv 0 0 vdd vdd fdiv_logic sky130_fd_sc_hd__buf_1",
            ".options method=trap bypass=1",
            "* the ring held low at the start, so it starts at once",
            ".ic v(ring)=0",
            ".control",
        ]
        for index, (band, volts) in enumerate(points):
            lines += [f"alter vctrl = {volts}"]
            lines += [f"alter vb{bit} = {self.vdd * ((band >> bit) & 1)}" for bit in range(4)]
            lines += [
                "tran 20p 45n 0 20p uic",
                f"meas tran first{index} when v(clk_out)={self.vdd / 2} rise=5",
                f"meas tran last{index} when v(clk_out)={self.vdd / 2} rise=25",
            ]
        lines += [".endc"]
        names = [f"{kind}{index}" for index in range(len(points)) for kind in ("first", "last")]
        found = self.measures("vco_points", lines, names)
        return [20 / (found[f"last{index}"] - found[f"first{index}"]) for index in range(len(points))]

    def band_and_lock(self, vpre):
        """The lowest band above the target at vpre (the one the search stops on), and vctrl at the target in it."""
        measured = {}

        def at_preset(bands):
            missing = [band for band in bands if band not in measured]
            for band, frequency in zip(missing, self.frequencies([(band, vpre) for band in missing])):
                measured[band] = frequency

        at_preset([8])
        guess = 8 + int(np.ceil(np.log(TARGET / measured[8]) / np.log(1.056)))
        band = int(np.clip(guess, 0, 15))
        for _ in range(16):
            at_preset([band] + [band - 1] * (band > 0))
            if measured[band] <= TARGET:
                if band == 15:
                    raise MeasureError(f"band 15 reaches only {measured[15] / 1e6:.1f} MHz at vpre {vpre:.3f} V")
                band += 1
            elif band > 0 and measured[band - 1] > TARGET:
                band -= 1
            else:
                break
        grid = [vpre - 0.3, vpre - 0.15, vpre]
        curve = self.frequencies([(band, volts) for volts in grid])
        if not all(np.diff(curve) > 0):
            raise MeasureError(f"band {band} does not rise with vctrl: {curve}")
        if not curve[0] < TARGET < curve[-1]:
            raise MeasureError(f"band {band} does not hold {TARGET / 1e6:.0f} MHz between {grid[0]:.3f} and {grid[-1]:.3f} V: {curve}")
        vlock = float(np.interp(TARGET, curve, grid))
        slope = float(np.interp(vlock, grid[:-1], np.diff(curve) / np.diff(grid)))
        return band, vlock, slope, measured

    def window(self):
        deck = body(ROOT / "benches/pfd.sp")
        text, _ = self.simulate("pfd_window", [deck])
        found = ngspice.measures(text)
        if "window_ns" not in found:
            raise MeasureError("the pfd deck printed no window_ns")
        return found["window_ns"] * 1e-9

    def c1_node(self):
        ports, lines = self.found["filter"]
        capacitors = [line.split() for line in lines if re.search(r"sky130_fd_pr__cap_mim", line)]
        nodes = [node for words in capacitors for node in words[1:3] if node not in ports]
        if len(set(nodes)) != 1:
            raise MeasureError(f"the filter's C1 node is not clear: {sorted(set(nodes))}")
        return nodes[0]
