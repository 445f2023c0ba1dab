#!/usr/bin/env python3
"""Figures of the divider bench, from its own runs of the divider and of the ring."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss import divider, ngspice  # noqa: E402
from kedss.measure import MeasureError, read_wrdata  # noqa: E402

COUNT_FREQUENCY = 1.3e9
POWER_FREQUENCY = 960e6
POWER_CODE = 8
STEPS_PER_CYCLE = 50
EDGE = 0.3e-9
START = 1e-9

# warm-up at p = 0, every code held for two output cycles, then a new code every cycle
WARM_UP = [0, 0, 0]
HELD = [code for code in range(16) for _ in range(2)]
CHANGING = [0, 15, 7, 8, 3, 12, 1, 14, 5, 10, 2, 13, 4, 11, 6, 9]
POWER_PERIODS = 8

# the search's runs take the first half of the changing codes, in which every bit rises, falls and holds, and
# end on the first again, since the warm-up's periods at 0 are start-up
SEARCH_CHANGING = CHANGING[:8]
SEARCH_CODES = WARM_UP + SEARCH_CHANGING + SEARCH_CHANGING[:1]
SEARCH_CEILING = 4e9
HALVINGS = 4

# the ring's top as the vco bench reads it: band 15 at 1.2 V, eight rises after 10 ns, and a time step of
# 1 / (57.5 f) for f 1.06 times band 14, here band 15 over the nominal band ratio
RING_VCTRL = 1.2
BAND_RATIO = 1.056

COUNT = ["clk", "out", "p0", "p1", "p2", "p3", "c1", "c2", "c3", "mo0", "mo1", "mo2", "mo3"]
SEARCH = ["clk", "out", "p0", "p1", "p2", "p3"]
POWER = ["clk", "out", "supply", "current"]
PROBES = {"clk": "v(clk)", "out": "v(out)", **{f"p{bit}": f"v(p{bit})" for bit in range(4)},
          **{f"c{cell}": f"v(xdut.c{cell})" for cell in (1, 2, 3)}, **{f"mo{cell}": f"v(xdut.mo{cell})" for cell in range(4)},
          "supply": "v(vdivider)", "current": "i(vdivider)"}


def sequence_file(codes):
    """A d_state table that gives the codes in turn, one for each rising divided edge, and holds the last."""
    lines = []
    for state, code in enumerate(codes):
        bits = " ".join(f"{(code >> bit) & 1}s" for bit in (3, 2, 1, 0))
        lines.append(f"{state} {bits} 1 -> {min(state + 1, len(codes) - 1)}")
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self):
        self.header, self.netlist, self.folder = ngspice.signoff_files()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.cpu = 0.0
        self.circuit = (ROOT / "benches/divider.sp").read_text().splitlines()[1:]

    def simulate(self, name, lines):
        deck = "\n".join([f"* {name}", f".include {self.header}", f".include {self.netlist}", *lines, ".end"]) + "\n"
        text, cpu = ngspice.run(deck, self.folder, name, minutes=10)
        self.cpu += cpu
        self.log(f"{name}: {cpu:.1f} CPU s")
        return text

    def divider_run(self, name, frequency, codes, names, periods=1.5):
        """One transient through the codes, and periods output cycles of the last, at 50 steps a clock cycle."""
        period = 1 / frequency
        cycles = sum(divider.BASE + code for code in codes) + periods * (divider.BASE + codes[-1])
        stop = START + cycles * period
        step = period / STEPS_PER_CYCLE
        (self.folder / "divider_sequence.txt").write_text(sequence_file(codes))
        lines = [f".param period={period:.6e} edge={min(EDGE, 0.4 * period):.6e}", *self.circuit,
                 ".control",
                 "* the divider has no DC path on its clocked nodes, so the run starts from uic",
                 f"tran {step:.5e} {stop:.5e} 0 {step:.5e} uic",
                 f"wrdata {name}.txt {' '.join(PROBES[key] for key in names)}",
                 ".endc"]
        self.simulate(name, lines)
        return read_wrdata(self.folder / f"{name}.txt", names)

    def count(self, time, wave, skip=2):
        clock = divider.edges(time, wave["clk"], self.vdd)
        out = divider.after_start(clock, divider.edges(time, wave["out"], self.vdd))
        bits = [wave[f"p{bit}"] for bit in range(4)]
        measured, applied = divider.count_check(clock, out, time, bits, self.vdd, skip=skip)
        return clock, out, measured, applied

    def counts_right(self, frequency):
        """Whether every period of a search run counts right. A run whose p cannot be read at an output edge
        has lost the count, and fails the step."""
        name = f"search_{frequency / 1e6:.0f}"
        time, wave = self.divider_run(name, frequency, SEARCH_CODES, SEARCH)
        try:
            _, _, measured, applied = self.count(time, wave)
            errors = divider.errors(measured, applied)
        except MeasureError as error:
            self.log(f"{name}: count lost ({error})")
            return False
        if errors == 0 and not set(SEARCH_CHANGING) <= set(applied):
            raise MeasureError(f"{name} counted right but never applied {sorted(set(SEARCH_CHANGING) - set(applied))}")
        self.log(f"{name}: {errors} of {measured.size} periods miscounted")
        return errors == 0

    def log(self, line):
        with open(self.folder / "divider_runs.txt", "a") as file:
            file.write(line + "\n")

    def ring_top(self):
        """The vco bench's circuit, run in band 15 at 1.2 V."""
        text = (ROOT / "benches/vco.sp").read_text().splitlines()
        circuit = text[1:text.index(".control")]
        level = f"{self.vdd:.4f}"
        half = f"{self.vdd / 2:.4f}"
        lines = [*circuit, ".control",
                 *[f"alter vband{bit} dc = {level}" for bit in range(4)],
                 f"alter vtune dc = {RING_VCTRL}",
                 "tran 10p 30n 0 10p",
                 f"meas tran guess_first when v(clk_out)={half} rise=1 td=10n",
                 f"meas tran guess_last when v(clk_out)={half} rise=9 td=10n",
                 f"let estimate = 8 / (guess_last - guess_first) * 1.06 / {BAND_RATIO}",
                 "let tmax = 1 / (50 * 1.15 * estimate)",
                 "let tstop = 10e-9 + 10 / (0.85 * estimate)",
                 "tran $&tmax $&tstop 0 $&tmax",
                 f"meas tran ring_first when v(clk_out)={half} rise=1 td=10n",
                 f"meas tran ring_last when v(clk_out)={half} rise=9 td=10n",
                 ".endc"]
        found = ngspice.measures(self.simulate("ring_top", lines))
        if not {"ring_first", "ring_last"} <= found.keys() or not found["ring_last"] > found["ring_first"] > 0:
            raise MeasureError(f"the ring's top was not measured: {found}")
        return 8 / (found["ring_last"] - found["ring_first"])


def main():
    bench = Bench()
    vdd = bench.vdd
    ring = bench.ring_top()

    # every code held and changed at 1.3 GHz
    time, wave = bench.divider_run("divider_count", COUNT_FREQUENCY, WARM_UP + HELD + CHANGING, COUNT)
    clock, out, measured, applied = bench.count(time, wave)
    count_errors = divider.errors(measured, applied)
    bits = [wave[f"p{bit}"] for bit in range(4)]

    # sampling instants of p and their distance from the out edges and from the next change of p
    period = float(np.median(np.diff(clock)))
    chain = [clock] + [divider.edges(time, wave[f"c{cell}"], vdd) for cell in (1, 2, 3)]
    instants = np.sort(np.concatenate([divider.samples(chain[cell], time, wave[f"mo{cell}"], vdd)
                                       for cell in range(4)]))
    instants = instants[instants > out[2]]
    cycles = divider.sample_cycles(instants, out, period)
    changes = np.concatenate([divider.edges(time, value, vdd, edge) for value in bits for edge in ("rise", "fall")])
    hold_ns = divider.hold(instants, changes) * 1e9
    p_delay = divider.change_delays(out[2:], changes, 10 * period)

    delay = divider.delays(out[2:], chain)
    high = divider.high_times(out[2:], divider.edges(time, wave["out"], vdd, "fall"))
    rise = divider.rise_times(time[time > out[2] - period], wave["out"][time > out[2] - period], vdd)

    # power at 960 MHz with p = 8, over whole output periods
    time, wave = bench.divider_run("divider_power", POWER_FREQUENCY, [POWER_CODE] * POWER_PERIODS, POWER)
    clock = divider.edges(time, wave["clk"], vdd)
    out = divider.after_start(clock, divider.edges(time, wave["out"], vdd))
    power_ratios = divider.ratios(clock, out)[2:]
    if power_ratios.size < 4:
        raise MeasureError(f"{power_ratios.size} output periods in the power run")
    count_errors += int(np.sum(power_ratios != divider.BASE + POWER_CODE))
    power = divider.average_power(time, wave["supply"], wave["current"], out[2], out[-1])

    # highest clock that counts right, from 1.3 GHz up, or from half of it when 1.3 GHz miscounts
    low = COUNT_FREQUENCY
    if count_errors:
        low = COUNT_FREQUENCY / 2
        if not bench.counts_right(low):
            raise MeasureError(f"the divider miscounts at {low / 1e6:.0f} MHz")
    fmax, fail = divider.highest_counting(bench.counts_right, low, SEARCH_CEILING if low == COUNT_FREQUENCY
                                          else COUNT_FREQUENCY, HALVINGS)

    every = np.concatenate([measured, power_ratios])
    print(f"count_errors = {count_errors}")
    print(f"periods = {every.size}")
    print(f"p_values = {np.unique(applied).size}")
    print(f"ratio_min = {every.min()}")
    print(f"ratio_max = {every.max()}")
    print(f"delay_ns = {np.mean(delay) * 1e9:.4f}")
    print(f"delay_spread_ps = {np.ptp(delay) * 1e12:.3f}")
    print(f"high_ns = {high.min() * 1e9:.3f}")
    print(f"rise_ps = {rise.max() * 1e12:.1f}")
    print(f"sample_min_cycles = {cycles.min():.2f}")
    print(f"sample_max_cycles = {cycles.max():.2f}")
    print(f"hold_ns = {hold_ns:.3f}")
    print(f"p_delay_ns = {np.mean(p_delay) * 1e9:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"fmax_count_mhz = {fmax / 1e6:.1f}")
    print(f"fail_count_mhz = {fail / 1e6:.1f}")
    print(f"ring_top_mhz = {ring / 1e6:.1f}")
    print(f"headroom_pct = {divider.headroom_pct(fmax, ring):.2f}")
    print(f"cpu_s = {bench.cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngspice.SimulationError, OSError, KeyError, ValueError) as error:
        sys.exit(f"divider_check: {error}")
