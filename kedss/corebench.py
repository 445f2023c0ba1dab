import os
import re
from pathlib import Path

import numpy as np

from kedss import ngspice
from kedss.kit import standard_cells
from kedss.measure import MeasureError, crossings, filter_elements, read_wrdata
from kedss.netlist import subcircuits

ROOT = Path(__file__).resolve().parents[1]
TARGET = 960e6
# XSPICE lowers trtol to 1 for every run with a bridge, which halves the time step of the whole core; the
# step is bounded by 50 a VCO cycle anyway
XSPICE_INIT = ["set xtrtol=7"]
# each run starts from the operating point, so a filtered reference inside the ring is settled from the first
# cycle, and a short pull on the ring node starts it. The ring's own bias still moves once it swings, and the
# ring runs 1 to 1.5% slow for about ten cycles, so the count starts at rise 12. Eight cycles give the
# frequency to 0.02% at 20 ps steps, and the stop leaves room for 20 rises at 450 MHz
MEASURED_FIRST = 12
MEASURED_CYCLES = 8
MEASURED_STOP = 50e-9
# the search's chosen band at 0.5 V and the bands near the target at vpre ran at 650 MHz or more at tt, slow and
# fast (model bench), so runs of those stop at the 21st rise of 600 MHz (35 ns); a slower point fails its run
SLOWEST_NEAR_TARGET = 600e6

# one run steps the oscillator from point to point: each step waits STAIR_SETTLE cycles of its guessed
# frequency after vctrl moves (the ring's bias follows it slowly) or STAIR_BAND_SETTLE after the band alone
# moves, counts STAIR_CYCLES, and is STAIR_MARGIN longer than that so a guess may run high
STAIR_SETTLE = 10
STAIR_BAND_SETTLE = 3
STAIR_CYCLES = 5
# 40 steps a cycle of the fastest point: the ring reads within 0.15% of 20 ps steps (tt, bands 3 to 12)
STAIR_STEPS = 40
STAIR_MARGIN = 1.3

# the divider's clock input stands in for the divider, as in the vco bench: the ring read within 0.01% of its
# frequency with the divider (125 C, 1.71 V, tt) in half the CPU time, since the divider never reaches the ring
DIVIDER_LOAD = ("cdiv clk_div 0 10f", "xdivload clk_div 0 0 vdd vdd div_load sky130_fd_sc_hd__inv_1")

# 0.6 pC drawn from the balanced ring starts it; the project's ring read the same as with an .ic holding it low
RING_KICK = "ikick ring 0 pulse(0 2m 0.1n 0.1n 0.1n 0.3n 1)"

BIAS_NODES = ("vpre", "ibias_pump", "ibias_tvc")
# the pfd's pulses are read from the third reference cycle
RESET_SETTLE = 55e-9

FIRST_BAND = 8
# the nominal ratio of neighbouring bands sets only first guesses
BAND_RATIO = 1.056
# band 0's guess in a stepped run of bands at vpre, low enough for the slow corner
GUESS_BAND0 = 0.7 * 590e6

BUFFERED = {"preset": "fpreset", "pump_en": "pen", "boost": "pboost", "tvc_start": "tstart", "tvc_reset": "treset",
            "tvc_compare": "tcompare", "bias_en": "ben", "vco_en": "ven",
            **{f"band_{bit}": f"vband[{bit}]" for bit in range(4)}, **{f"p_{bit}": f"dp[{bit}]" for bit in range(4)}}


def checked(frequencies, count):
    try:
        values = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"frequencies expected, got {frequencies!r}") from None
    if values.shape != (count,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"{count} frequencies expected, got {frequencies!r}")
    return values


def lowest_band_above(measure, target=TARGET):
    """The lowest band above the target, and every band measured on the way.

    measure gives the frequencies of a list of bands. One band and the nominal ratio give a guess, and the
    guess is confirmed by the band below it. This relies on the frequency rising with the band code, which
    is checked on the bands measured."""
    measured = {}

    def fetch(bands):
        missing = [band for band in bands if band not in measured]
        if missing:
            measured.update(zip(missing, checked(measure(missing), len(missing))))
        ordered = [measured[band] for band in sorted(measured)]
        if not np.all(np.diff(ordered) > 0):
            raise MeasureError(f"the frequency does not rise with the band: {dict(sorted(measured.items()))}")

    fetch([FIRST_BAND])
    guess = FIRST_BAND + np.ceil(np.log(target / measured[FIRST_BAND]) / np.log(BAND_RATIO))
    band = int(np.clip(guess, 0, 15))

    # each move is toward the answer and never back, so the walk ends within 16 steps
    while True:
        fetch([band, band - 1] if band > 0 else [band])
        if measured[band] <= target:
            if band == 15:
                raise MeasureError(f"band 15 reaches only {measured[15] / 1e6:.1f} MHz")
            band += 1
        elif band > 0 and measured[band - 1] > target:
            band -= 1
        else:
            return band, measured


def logic_levels(levels):
    """An .ic for the core's side of the logic buffers: the bridges give 0 V to every logic output at the
    operating point, and the logic's own levels only after the first event."""
    return " ".join(f"v(xcore.{BUFFERED[name]})={{vdd*{int(bool(level))}}}" for name, level in sorted(levels.items()))


def start_levels(band, preset, ratio=24):
    """What a wrapper drives from its first event: the band, N, bias and oscillator on, pump off, tvc in reset."""
    levels = {name: 0 for name in ("pump_en", "boost", "tvc_start", "tvc_compare")}
    levels.update({"preset": int(preset), "tvc_reset": 1, "bias_en": 1, "vco_en": 1})
    levels.update({f"band_{bit}": (band >> bit) & 1 for bit in range(4)})
    levels.update({f"p_{bit}": ((ratio - 16) >> bit) & 1 for bit in range(4)})
    return levels


def window_edge(is_outside, sign, low=0.5e-9, high=8e-9, steps=7):
    """Bisect the lag magnitude at which the pfd reports outside, for one sign of the lag.

    The ends are not run: the edge is known to lie between low and high only once a step has read inside
    and another outside, so a bisection that read one decision alone fails."""
    seen = set()
    for _ in range(steps):
        middle = (low + high) / 2
        outside = bool(is_outside(sign * middle))
        seen.add(outside)
        if outside:
            high = middle
        else:
            low = middle
    if seen != {False, True}:
        raise MeasureError(f"outside does not flip between {low * 1e9:g} and {high * 1e9:g} ns for sign {sign}")
    return (low + high) / 2


def pulse_width(time, value, level, after):
    """The median width of the pulses that rise after `after`, each to its own fall."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if len(widths) < 2 or not 0 < np.median(widths) < 5e-9:
        raise MeasureError(f"the pfd gave {len(widths)} pulses after {after * 1e9:g} ns, widths {widths}")
    return float(np.median(widths))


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

    def deck(self, title, lines, core=None):
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.folder / 'kit_cells.spice'}",
            f".include {core or ROOT / 'core/kedss_core.spice'}",
            *lines,
            ".end",
        ]) + "\n"

    def logic(self, name):
        """A link in the run folder to the cosimulated logic that make built. Without the file d_cosim runs
        with no ports, and the logic then never moves, so a missing build stops the bench here."""
        built = ROOT / "build/cosim" / name
        if not built.is_file():
            raise MeasureError(f"{built} is not built (make all)")
        link = self.folder / name
        link.unlink(missing_ok=True)
        link.symlink_to(built)
        return link

    def simulate(self, name, lines, init=(), allowed=(), minutes=30, core=None):
        text, cpu = ngspice.run(self.deck(name, lines, core), self.folder, name, minutes=minutes, init=init,
                                allowed=allowed)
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
        """vpre with the bias enabled through the kit buffer that the core puts on bias_en. The operating point's
        bias nodes, the cell's inner ones too, are kept for bias_start."""
        lines = [
            "vdd vdd 0 {vdd}",
            "xbufen vdd 0 0 vdd vdd ben sky130_fd_sc_hd__buf_1",
            "xbias ben ibias_pump ibias_tvc vpre vdd 0 bias",
            "xpump 0 vdd 0 vdd 0 0 ibias_pump out vdd 0 pump",
            "vout out 0 0.95",
            "xtvc 0 0 0 vdd 0 faster done ibias_tvc vdd 0 tvc",
            ".control", "op", "print all", ".endc",
        ]
        text, _ = self.simulate("vpre", lines)
        found = {name.lower(): float(value) for name, value in
                 re.findall(r"(?m)^\s*((?:xbias\.)?[\w.\[\]]+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", text)}
        missing = [node for node in BIAS_NODES if node not in found]
        if missing:
            raise MeasureError(f"the bias operating point printed no {', '.join(missing)}")
        # a resistor's own inner node (xr1.x0.rb) is left to follow its ends
        self.bias_levels = {node: volts for node, volts in found.items()
                            if node in BIAS_NODES or (node.startswith("xbias.") and node.count(".") == 1)}
        return found["vpre"]

    def bias_start(self):
        """An .ic that holds the bias cell in its running state, its inner nodes included, while a core's
        operating point is found. Without it that operating point has the bias cell off, even with a .nodeset,
        and its start-up takes about 100 ns to bring the pump's current back."""
        if not getattr(self, "bias_levels", None):
            raise MeasureError("the bias operating point has not been run (vpre)")
        return ".ic " + " ".join(f"v(xcore.{node})={volts:.5f}" for node, volts in sorted(self.bias_levels.items()))

    # oscillator with its buffer and the divider's clock load, band by static levels through kit buffers
    def frequencies(self, points, temperature=None, supply=None, slowest=None):
        """Oscillator frequency at each (band, vctrl), at the corner or at another temperature and supply.

        Each run lasts until the counted rises of the slowest frequency expected, or MEASURED_STOP; a point
        slower than that has no last rise, and fails the run."""
        supply = supply or self.vdd
        stop = MEASURED_STOP if slowest is None else (MEASURED_FIRST + MEASURED_CYCLES + 1) / slowest
        lines = [
            f"vdd vdd 0 {supply}",
            *([f".temp {temperature}"] if temperature is not None else []),
            "vctrl vctrl 0 0.9",
            *[f"vb{bit} b{bit} 0 0" for bit in range(4)],
            *[f"xbb{bit} b{bit} 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_1" for bit in range(4)],
            "xvco vctrl band3 band2 band1 band0 vdd ring vdd 0 vco",
            "xoutbuf ring clk_div clk_out vdd 0 outbuf",
            "cload clk_out 0 200f",
            *DIVIDER_LOAD,
            ".options method=trap bypass=1 klu",
            RING_KICK,
            ".control",
        ]
        for index, (band, volts) in enumerate(points):
            lines += [f"alter vctrl = {volts}"]
            lines += [f"alter vb{bit} = {supply * ((band >> bit) & 1)}" for bit in range(4)]
            lines += [
                f"tran 20p {stop * 1e9:.4g}n 0 20p",
                f"meas tran first{index} when v(clk_out)={supply / 2} rise={MEASURED_FIRST}",
                f"meas tran last{index} when v(clk_out)={supply / 2} rise={MEASURED_FIRST + MEASURED_CYCLES}",
            ]
        lines += [".endc"]
        names = [f"{kind}{index}" for index in range(len(points)) for kind in ("first", "last")]
        found = self.measures("vco_points", lines, names)
        return [MEASURED_CYCLES / (found[f"last{index}"] - found[f"first{index}"]) for index in range(len(points))]

    def staircase(self, points, guesses, name="vco_staircase"):
        """Oscillator frequency at each (band, vctrl), all in one run that steps from point to point.

        guesses are the expected frequencies, which size each step: the first waits MEASURED_FIRST cycles for
        the ring's bias to settle once it swings, a step of vctrl STAIR_SETTLE cycles and a step of the band alone
        STAIR_BAND_SETTLE, then STAIR_CYCLES are counted. A step that ends before its count does fails the run."""
        if len(points) != len(guesses) or not points:
            raise MeasureError("one guess is needed for each point")
        starts, reads, time = [], [], 0.0
        for index, guess in enumerate(guesses):
            if index == 0:
                settle = MEASURED_FIRST / guess
            elif points[index][1] != points[index - 1][1]:
                settle = STAIR_SETTLE / guess
            else:
                settle = STAIR_BAND_SETTLE / guess
            starts.append(time)
            reads.append(time + settle)
            time += (settle + (STAIR_CYCLES + 1) / guess) * STAIR_MARGIN

        def pwl(levels):
            corners = [f"0 {levels[0]:.4g}"]
            for start, before, after in zip(starts[1:], levels, levels[1:]):
                corners += [f"{start * 1e9:.4f}n {before:.4g}", f"{start * 1e9 + 0.1:.4f}n {after:.4g}"]
            return "pwl(" + " ".join(corners) + ")"

        step = 1 / (STAIR_STEPS * max(guesses))
        lines = [
            "vdd vdd 0 {vdd}",
            f"vctrl vctrl 0 {pwl([volts for _, volts in points])}",
            *[f"vb{bit} b{bit} 0 {pwl([self.vdd * ((band >> bit) & 1) for band, _ in points])}" for bit in range(4)],
            *[f"xbb{bit} b{bit} 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_1" for bit in range(4)],
            "xvco vctrl band3 band2 band1 band0 vdd ring vdd 0 vco",
            "xoutbuf ring clk_div clk_out vdd 0 outbuf",
            "cload clk_out 0 200f",
            *DIVIDER_LOAD,
            *self.wire_loads(("ring", "clk_div")),
            ".options method=trap bypass=1 klu",
            RING_KICK,
            ".control",
            f"tran {step:.4g} {time:.6g} 0 {step:.4g}",
        ]
        for index, read in enumerate(reads):
            lines += [
                f"meas tran first{index} when v(clk_out)={self.vdd / 2} rise=1 td={read:.6g}",
                f"meas tran last{index} when v(clk_out)={self.vdd / 2} rise={1 + STAIR_CYCLES} td={read:.6g}",
            ]
        lines += [".endc"]
        names = [f"{kind}{index}" for index in range(len(points)) for kind in ("first", "last")]
        found = self.measures(name, lines, names)
        ends = starts[1:] + [time]
        late = [index for index, end in enumerate(ends) if found[f"last{index}"] > end]
        if late:
            raise MeasureError(f"{name}: the count ran past its step at points {late}: the guesses are too high")
        return [STAIR_CYCLES / (found[f"last{index}"] - found[f"first{index}"]) for index in range(len(points))]

    def band_walk(self, vpre, target=TARGET):
        """The lowest band above target at vpre with the core's wire loads, found by lowest_band_above in short
        stepped runs, and every band measured on the way."""
        def measure(bands):
            guesses = [GUESS_BAND0 * BAND_RATIO ** band for band in bands]
            return self.staircase([(band, vpre) for band in bands], guesses, name="vco_band")

        return lowest_band_above(measure, target)

    def bands_at(self, vpre):
        """Every band's frequency at vpre, in one stepped run with the core's wire loads."""
        guesses = [GUESS_BAND0 * BAND_RATIO ** band for band in range(16)]
        return self.staircase([(band, vpre) for band in range(16)], guesses, name="vco_vpre")

    def wire_loads(self, nets):
        """The core netlist's estimated wire loads on these nets, as in the core, for a bench of part of it."""
        lines = []
        for line in (ROOT / "core/kedss_core.spice").read_text().splitlines():
            words = line.split()
            if len(words) == 4 and words[0].lower().startswith("cest_") and words[1] in nets:
                lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
        return lines

    def band_and_lock(self, vpre):
        """The lowest band above the target at vpre, with the core's wire loads (the band that the model's search
        stops on), and vctrl at the target in it.

        Without the wire loads band 14 at slow read above the target, while in the core it ran 1.5% slow and the
        search and the model both stopped on band 15."""
        try:
            band, measured = self.band_walk(vpre)
        except MeasureError as error:
            raise MeasureError(f"{error} at vpre {vpre:.3f} V") from None
        grid = [vpre - 0.3, vpre - 0.15, vpre]
        # one stepped run with the core's wire loads, from guesses under the band's frequency at vpre
        guesses = [0.85 * measured[band] * (1 + 0.4 * (volts - vpre)) for volts in grid]
        curve = self.staircase([(band, volts) for volts in grid], guesses, name="vco_lock")
        if not all(np.diff(curve) > 0):
            raise MeasureError(f"band {band} does not rise with vctrl: {curve}")
        if not curve[0] < TARGET < curve[-1]:
            raise MeasureError(f"band {band} does not hold {TARGET / 1e6:.0f} MHz between {grid[0]:.3f} and {grid[-1]:.3f} V: {curve}")
        vlock = float(np.interp(TARGET, curve, grid))
        slope = float(np.interp(vlock, grid[:-1], np.diff(curve) / np.diff(grid)))
        return band, vlock, slope, measured

    def outside(self, lag):
        """The pfd's outside level at mid-cycle after the third reference edge, with fb lagging ref by lag.

        One short pulse before the first edges, on ref for a lag and on fb for a lead, puts the flip-flops
        in step whatever state the operating point left them in."""
        clear_ref, clear_fb = ("{vdd}", 0) if lag > 0 else (0, "{vdd}")
        lines = [
            "vdd vdd 0 {vdd}",
            "vref_pulses ref_pulses 0 pulse(0 {vdd} 12n 0.3n 0.3n 12.2n 25n)",
            f"vref_clear ref_source ref_pulses pwl(0 0 1n 0 1.3n {clear_ref} 2n {clear_ref} 2.3n 0)",
            "rref ref_source ref_in 100",
            "xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
            f"vfb_pulses fb_pulses 0 pulse(0 {{vdd}} {12e-9 + lag:.6g} 0.3n 0.3n 6n 25n)",
            f"vfb_clear fb_source fb_pulses pwl(0 0 1n 0 1.3n {clear_fb} 2n {clear_fb} 2.3n 0)",
            "rfb fb_source fb_in 100",
            "xfbbuf fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__buf_1",
            "xpfd ref fb vdd up upb dn dnb outside late vdd 0 pfd",
            "xpump up upb dn dnb 0 vdd ibias out vdd 0 pump",
            "iibias ibias 0 10u",
            "xfilter out vpre 0 vdd 0 filter",
            "vpre vpre 0 0.9",
            f".ic v(out)=0.9 v(xfilter.{self.c1_node()})=0.9",
            "xoutside outside 0 0 vdd vdd outside_logic sky130_fd_sc_hd__buf_1",
            # a lead just inside the window reads outside after edge 2 but inside from edge 3 on, so the third
            # edge is read: at tt, slow and fast it gave the decisions of the fourth 0.05 and 0.15 ns either
            # side of both edges of the window. The stop lies off the step grid: on the grid, the last step
            # came out as 2.5e-23 s, which ngspice rejects as too small. Steps of 60 ps gave the decisions
            # of 20 ps
            ".options method=trap klu",
            ".control",
            "tran 20p 75.01n 0 60p",
            "meas tran outside0 find v(outside_logic) at=74.5n",
            ".endc",
        ]
        found = self.measures("pfd_window", lines, ["outside0"])
        return found["outside0"] > self.vdd / 2

    def window(self):
        """The smaller magnitude of the phase error at which outside sets, fb late and fb early."""
        return min(self.windows())

    def reset_pulse(self):
        """The time both of the pfd's pulses last with ref and fb nearly in step: both currents flow this long
        each cycle."""
        lines = [
            "vdd vdd 0 {vdd}",
            "vref_pulses ref_in_source 0 pulse(0 {vdd} 12n 0.3n 0.3n 12.2n 25n)",
            "rref ref_in_source ref_in 100",
            "xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
            "vfb_pulses fb_source 0 pulse(0 {vdd} 12n 0.3n 0.3n 6n 25n)",
            "rfb fb_source fb_in 100",
            "xfbbuf fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__buf_1",
            "xpfd ref fb vdd up upb dn dnb outside late vdd 0 pfd",
            "xpump up upb dn dnb 0 vdd ibias out vdd 0 pump",
            "iibias ibias 0 10u",
            "xfilter out vpre 0 vdd 0 filter",
            "vpre vpre 0 0.9",
            f".ic v(out)=0.9 v(xfilter.{self.c1_node()})=0.9",
            ".options method=trap klu",
            ".control",
            "tran 10p 100.01n 0 20p",
            "wrdata pfd_pulses.txt v(up) v(dn)",
            ".endc",
        ]
        self.simulate("pfd_reset", lines)
        time, traces = read_wrdata(self.folder / "pfd_pulses.txt", ["up", "dn"])
        # the first two cycles put the flip-flops in step, whatever the operating point left them in
        widths = [pulse_width(time, traces[name], self.vdd / 2, after=RESET_SETTLE) for name in ("up", "dn")]
        # the buffers' delays differ, so one pulse also carries that difference and the shorter is the reset
        return min(widths)

    def windows(self, steps=4):
        """The magnitude of the phase error at which outside sets, with fb late and with fb early: four halvings
        of 1.5 to 5.0 ns, which holds the plan's range of 2.0 to 4.5 ns with room, leave it to 0.22 ns. With 2.0 to
        4.5 ns the fast corner's early side (2.15 ns) lay below the lowest step read (2.16 ns). A window that no
        step brackets fails."""
        return tuple(window_edge(self.outside, sign, low=1.5e-9, high=5.0e-9, steps=steps) for sign in (1, -1))

    def filter_elements(self):
        """R, C1 and C2 of the filter cell at the corner, from its admittance at vctrl with the preset open."""
        lines = [
            "vdd vdd 0 {vdd}",
            "vpreset preset 0 0",
            "vpre vpre 0 0.9",
            "vctrl vctrl 0 dc 0.9 ac 1",
            "xfilter vctrl vpre preset vdd 0 filter",
            ".control",
            "ac dec 5 1k 10g",
            "wrdata admittance.txt i(vctrl)",
            ".endc",
        ]
        self.simulate("filter_ac", lines)
        try:
            table = np.loadtxt(self.folder / "admittance.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise MeasureError(f"the filter's admittance cannot be read: {error}") from None
        if table.shape[1] < 3:
            raise MeasureError("the filter's admittance has no imaginary column")
        # the source's current flows into its + node, so the admittance seen from vctrl is its negative
        return filter_elements(table[:, 0], -(table[:, 1] + 1j * table[:, 2]))

    def c1_node(self):
        ports, lines = self.found["filter"]
        capacitors = [line.split() for line in lines if re.search(r"sky130_fd_pr__cap_mim", line)]
        nodes = [node for words in capacitors for node in words[1:3] if node not in ports]
        if len(set(nodes)) != 1:
            raise MeasureError(f"the filter's C1 node is not clear: {sorted(set(nodes))}")
        return nodes[0]
