#!/usr/bin/env python3
"""Supply power of the whole core on transistors, locked at N = 23.9375 with the modulator running, and the
logic's power from its synthesised netlist."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kedss.corebench import TARGET, XSPICE_INIT  # noqa: E402
from kedss.loop import cycle_counts  # noqa: E402
from kedss.measure import MeasureError, crossings, mean_frequency, phase_errors, read_wrdata  # noqa: E402
from kedss.netlist import KIT_CELL, instance_model  # noqa: E402
from kedss.stimulus import reference_pwl  # noqa: E402
from loop import ITERATION_COST, PERIOD, SETTLE, TRACES, Run, deck_lines, transient_figure  # noqa: E402

# both runs at the ten cycles' step bound of the loop bench, 30 steps a cycle, so the phase run corrects the lock
# voltage for the frequency the ring gives at that bound (the power document compares it with 50 steps)
STEP = 1 / (30 * TARGET)

REFERENCE = 40e6
# 23.9375: from cleared accumulators a fraction nearer 1 (0.99) gives runs of ten and more periods at 24,
# which a window of eight periods can miss, while 15/16 changes the ratio in every few periods
WORD = (23 << 20) | (15 << 16)
RATIO = WORD / 2**20
FREQUENCY = RATIO * REFERENCE
SETTLED_CYCLES = 2
WINDOW_CYCLES = 8
# the plan's smallest pfd window; a larger phase error means the run is not in lock
LOCK_PHASE = 2.0e-9
SUPPLY = "vdd"
# the main run is projected from the run with the pump off, at the loop bench's cost an iteration
CPU_LIMIT = 6 * 60
WALL_MINUTES = 60
ACTIVITY_CYCLES = 1000
# 15/16 leaves the low 16 bits of both accumulators constant, so the logic's activity is taken at 23.99,
# which keeps every bit busy
ACTIVITY_WORD = (23 << 20) | 1038090
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
# special-purpose cells that the kit's stock flow keeps out of synthesis too
DONT_USE = ["sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*"]


def split_supplies(text, top="kedss_core", supply=SUPPLY):
    """The netlist with every instance of top fed from supply through a zero-volt source of its own group, and
    the groups in order. A group is the leaf cell an instance is, or the kit cell's name without its prefix."""
    lines = text.splitlines()
    out, groups, inside, index = [], [], False, 0
    while index < len(lines):
        line = lines[index]
        index += 1
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1 and words[1].lower() == top:
            inside = True
            header = line
            while index < len(lines) and lines[index].startswith("+"):
                header += " " + lines[index][1:].strip()
                index += 1
            if supply not in header.split()[2:]:
                raise MeasureError(f"{supply} is not a port of {top}")
            out.append(header)
            continue
        if not inside:
            out.append(line)
            continue
        if key.startswith(".ends"):
            if not groups:
                raise MeasureError(f"no instance of {top} is fed from {supply}")
            out += [f"vsupply_{group} {supply} {supply}_{group} 0" for group in groups]
            out.append(line)
            inside = False
            continue
        if not key or key.startswith("*"):
            out.append(line)
            continue
        while index < len(lines) and lines[index].startswith("+"):
            line += " " + lines[index][1:].strip()
            index += 1
        words = line.split()
        if key[0] != "x":
            if supply in words[1:]:
                raise MeasureError(f"{words[0]} touches {supply} and is not an instance: {line!r}")
            out.append(line)
            continue
        model = instance_model(line)
        end = words.index(model)
        if supply not in words[1:end]:
            out.append(line)
            continue
        group = model.lower()[len("sky130_fd_sc_hd__"):] if KIT_CELL.match(model) else model.lower()
        if group not in groups:
            groups.append(group)
        ports = [f"{supply}_{group}" if word == supply else word for word in words[1:end]]
        out.append(" ".join([words[0], *ports, *words[end:]]))
    if inside:
        raise MeasureError(f".subckt {top} is never closed")
    if not groups:
        raise MeasureError(f"no .subckt {top}")
    return "\n".join(out) + "\n", groups


def with_target(lines, word):
    """The loop deck's lines with the target word added to the logic's arguments."""
    models = [index for index, line in enumerate(lines) if line.startswith(".model kedss_logic_vvp")]
    if len(models) != 1 or not lines[models[0]].endswith('"])'):
        raise MeasureError("the deck does not have the one logic model expected")
    changed = list(lines)
    changed[models[0]] = lines[models[0]][:-2] + f' "+target={word}"])'
    return changed


def charge(time, current, start, stop):
    """The integral of a current sampled at the given times, taken as linear between samples, from start to
    stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current need the same length, two samples at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("a sample is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"{start:.4g} to {stop:.4g} s is not inside the samples, {time[0]:.4g} to {time[-1]:.4g} s")

    def cumulative(moment):
        k = int(np.clip(np.searchsorted(time, moment, side="right") - 1, 0, time.size - 2))
        whole = np.sum(0.5 * (current[1:k + 1] + current[:k]) * np.diff(time[:k + 1]))
        step = time[k + 1] - time[k]
        part = moment - time[k]
        slope = (current[k + 1] - current[k]) / step if step > 0 else 0.0
        return whole + current[k] * part + 0.5 * slope * part ** 2

    return cumulative(stop) - cumulative(start)


def period_powers(time, current, volts, starts, period):
    """The mean power drawn from a supply at volts in each period [start, start + period), the current taken as
    positive into the load."""
    if not period > 0 or len(starts) < 1:
        raise MeasureError("at least one period of positive length is needed")
    return np.array([volts * charge(time, current, start, start + period) / period for start in starts])


def halves(powers):
    """The mean of the first and of the second half of an even number of equal periods."""
    powers = np.asarray(powers, dtype=float)
    if powers.size < 2 or powers.size % 2:
        raise MeasureError(f"{powers.size} periods do not split into two halves")
    middle = powers.size // 2
    return float(powers[:middle].mean()), float(powers[middle:].mean())


def vcd_toggle_rate(text, cycles, scope):
    """Transitions per bit and per clock cycle over the nets declared directly in scope (a list of module
    instance names from the top), counted from the first dump on."""
    if not cycles > 0:
        raise MeasureError("the clock cycles must be positive")
    head, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise MeasureError("the VCD has no $enddefinitions")
    width, stack = {}, []
    for words in re.findall(r"\$(scope\s+\w+\s+\S+|upscope|var\s+\w+\s+\d+\s+\S+\s+\S+)", head):
        parts = words.split()
        if parts[0] == "scope":
            stack.append(parts[2])
        elif parts[0] == "upscope":
            if not stack:
                raise MeasureError("the VCD closes a scope it never opened")
            stack.pop()
        elif stack == list(scope):
            width[parts[3]] = int(parts[2])
    if not width:
        raise MeasureError(f"the VCD declares no net in {'.'.join(scope)}")
    value, toggles = {}, 0
    for token in re.findall(r"(?m)^(?:b([01xz]+)\s+(\S+)|([01xz])(\S+))\s*$", body):
        bits, code = (token[0], token[1]) if token[0] else (token[2], token[3])
        if code not in width:
            continue
        bits = bits.rjust(width[code], "0" if bits[0] in "01" else bits[0])
        if code in value:
            toggles += sum(old != new for old, new in zip(value[code], bits))
        value[code] = bits
    if len(value) < len(width):
        raise MeasureError(f"{len(width) - len(value)} nets of {'.'.join(scope)} never get a value")
    return toggles / sum(width.values()) / cycles


def report_total(text):
    """The total power in watts from OpenSTA's report_power, once every pin has an activity from the VCD."""
    annotated = re.search(r"(?m)^vcd\s+(\d+)\s*$", text)
    missing = re.search(r"(?m)^unannotated\s+(\d+)\s*$", text)
    if not annotated or not missing:
        raise MeasureError("OpenSTA reported no activity annotation")
    if int(annotated[1]) == 0 or int(missing[1]) != 0:
        raise MeasureError(f"{missing[1]} pins have no activity from the VCD, {annotated[1]} have")
    totals = re.findall(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", text)
    if len(totals) != 1:
        raise MeasureError(f"{len(totals)} total lines in the power report, one expected")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError:
        raise MeasureError(f"the power report's total is not a number: {totals[0]}") from None
    if not total > 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise MeasureError(f"the power report's total {total} does not add up")
    return total


def logic_rtl():
    """The logic's sources as the Makefile lists them."""
    done = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "--eval",
                           "print-logic-rtl: ; @echo $(LOGIC_RTL)", "print-logic-rtl"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    files = done.stdout.split()
    if done.returncode != 0 or not files or not all((ROOT / name).is_file() for name in files):
        raise MeasureError(f"the Makefile gave no logic sources: {done.stdout.strip()!r}")
    return [ROOT / name for name in files]


def tool(command, folder, name, minutes=10):
    done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise MeasureError(f"{name} exited {done.returncode}: {done.stdout.strip().splitlines()[-3:]}")
    return done.stdout


def logic_power(folder, word=ACTIVITY_WORD, cycles=ACTIVITY_CYCLES):
    """The logic synthesised at tt, run at gate level in LOCK at the target word for its activity, and
    OpenSTA's total power in watts with the toggle rate of its nets."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "kedss_logic.v"
    netlist.unlink(missing_ok=True)
    avoid = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    (folder / "synth.ys").write_text("\n".join([
        f"read_slang {' '.join(str(path) for path in logic_rtl())} --top kedss_logic",
        "synth -top kedss_logic -flatten",
        f"dfflibmap -liberty {LIBERTY} {avoid}",
        f"abc -liberty {LIBERTY} {avoid}",
        "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "setundef -zero",
        "opt_clean -purge",
        f"stat -liberty {LIBERTY}",
        f"write_verilog -noattr -noexpr {netlist}",
        "",
    ]))
    tool(["yosys", "-q", "-l", "synth.log", "-s", "synth.ys"], folder, "yosys")
    if not netlist.is_file():
        raise MeasureError("Yosys wrote no netlist")
    unmapped = sorted(set(re.findall(r"(?m)^\s*\\?(\$\S+)\s", netlist.read_text())))
    if unmapped:
        raise MeasureError(f"the netlist keeps cells that are not the kit's: {unmapped[:5]}")

    (folder / "activity.vcd").unlink(missing_ok=True)
    tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "activity.vvp",
          str(ROOT / "benches/logic_activity.sv"), str(netlist), str(CELL_MODELS / "primitives.v"),
          str(CELL_MODELS / "sky130_fd_sc_hd.v")], folder, "iverilog")
    run = tool(["vvp", "-n", "activity.vvp", f"+target={word}", f"+cycles={cycles}"], folder, "activity")
    if f"dumped {cycles} divided cycles" not in run:
        raise MeasureError("the gate-level run did not reach LOCK and its dump")
    rate = vcd_toggle_rate((folder / "activity.vcd").read_text(), cycles, ["kedss_logic_activity", "dut"])

    environment = dict(os.environ, KEDSS_LIBERTY=str(LIBERTY), KEDSS_NETLIST=str(netlist),
                       KEDSS_VCD=str(folder / "activity.vcd"), KEDSS_VCD_SCOPE="kedss_logic_activity/dut")
    done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "benches/logic_power.tcl")], cwd=folder,
                          env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=600)
    (folder / "sta.log").write_text(done.stdout)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout):
        raise MeasureError(f"OpenSTA exited {done.returncode}: {done.stdout.strip().splitlines()[-3:]}")
    return report_total(done.stdout), rate


class FractionalRun(Run):
    def __init__(self):
        super().__init__()
        text, self.groups = split_supplies((ROOT / "core/kedss_core.spice").read_text())
        self.core = self.folder / "kedss_core_supplies.spice"
        self.core.write_text(text)

    def loop_lines(self, band, vstart, reference, stop, release, **options):
        vvp = self.logic("kedss_cosim_fractional.vvp")
        lines = deck_lines(band, vstart, reference, stop, release, self.c1_node(), vvp.name,
                           bias=self.bias_start(), **options)
        return with_target(lines, WORD)


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def main():
    run = FractionalRun()
    spent = children_cpu()
    logic, toggle_rate = logic_power(run.folder / "logic")
    logic_cpu = children_cpu() - spent

    spent = children_cpu()
    vpre = run.vpre()
    band, vlock, kvco, _ = run.band_and_lock(vpre)
    vtarget = vlock + (FREQUENCY - TARGET) / kvco
    preparation = children_cpu() - spent
    for name, value in (("band", band), ("vpre_v", vpre), ("kvco_mhz_per_v", kvco / 1e6),
                        ("target_ratio", RATIO), ("target_mhz", FREQUENCY / 1e6), ("supply_v", run.vdd)):
        print(f"{name} = {value:.6g}", flush=True)

    # the pump off and the modulator held: the divided clock's phase and the core's own lock voltage
    traces = {**TRACES, "out": "v(clk_out)"}
    spent = children_cpu()
    edge, before, delay, time, values = run.divided_phase("phase", band, vtarget, core=run.core, traces=traces,
                                                          step=STEP)
    phase_cpu = children_cpu() - spent
    phase_text = (run.folder / "phase.log").read_text(errors="replace")
    iterations_per_us = transient_figure(phase_text, "iterations") / ((SETTLE + 1.5 * PERIOD) * 1e6)
    out = crossings(time, values["out"], run.vdd / 2, "rise")
    start = mean_frequency(out, SETTLE)
    vlock_core = vtarget + (FREQUENCY - start) / kvco
    edge, before = edge * start / FREQUENCY, before * start / FREQUENCY

    # started in lock: reference edge 1 on the divided edge, the pump and the modulator let go just before it
    first = edge - delay
    clear = before + 2e-9
    window = first + SETTLED_CYCLES * PERIOD
    starts = window + PERIOD * np.arange(WINDOW_CYCLES)
    stop = starts[-1] + PERIOD + 2e-9
    projected = iterations_per_us * stop * 1e6 * ITERATION_COST
    print(f"projected_cpu_s = {projected:.6g}", flush=True)
    if projected > CPU_LIMIT:
        raise MeasureError(f"the main run is projected at {projected:.0f} CPU seconds, over {CPU_LIMIT}")
    supplies = {group: f"i(v.xcore.vsupply_{group})" for group in run.groups}
    traces = {**traces, "supply": f"i({SUPPLY})", **supplies}
    reference = reference_pwl(first, stop, period=PERIOD, clear_at=clear)
    text, core_cpu = run.simulate("fractional", run.loop_lines(band, vlock_core, reference, stop, clear + 0.5e-9,
                                                               traces=traces, step=STEP), XSPICE_INIT, core=run.core,
                                  minutes=WALL_MINUTES)
    time, values = read_wrdata(run.folder / "traces.txt", list(traces))

    # in lock with the modulator running over the window
    threshold = run.vdd / 2
    reference_edges = crossings(time, values["ref"], threshold, "rise")
    reference_edges = reference_edges[(reference_edges > window) & (reference_edges < stop - 2e-9)]
    divided_edges = crossings(time, values["fb"], threshold, "rise")
    errors = phase_errors(reference_edges, divided_edges)
    if errors.size != WINDOW_CYCLES:
        raise MeasureError(f"{errors.size} of {WINDOW_CYCLES} reference edges have a divided edge near them")
    held = (time > window - PERIOD / 2) & (time < stop)
    counts = cycle_counts(time[held], values["out"][held], values["fb"][held], threshold)
    if counts.min() == counts.max():
        raise MeasureError(f"every divided period counted {counts.min()} cycles, so the modulator is not running")
    worst = float(np.max(np.abs(errors)))
    if worst > LOCK_PHASE:
        raise MeasureError(f"a phase error of {worst * 1e9:.2f} ns in the window: the run is not in lock")
    vco = mean_frequency(crossings(time, values["out"], threshold, "rise"), starts[0], starts[-1] + PERIOD)

    # supply power over whole reference periods
    core = period_powers(time, -values["supply"], run.vdd, starts, PERIOD)
    parts = {group: float(period_powers(time, values[group], run.vdd, starts, PERIOD).mean()) for group in run.groups}
    first_half, second_half = halves(core)
    core_power = float(core.mean())
    if abs(sum(parts.values()) - core_power) > 1e-3 * core_power:
        raise MeasureError(f"the groups draw {sum(parts.values()) * 1e3:.4f} mW against {core_power * 1e3:.4f} mW")

    figures = {
        "vlock_v": vlock_core, "start_mhz": start / 1e6,
        "vco_mhz": vco / 1e6, "vco_offset_ppm": (vco / FREQUENCY - 1) * 1e6,
        "ratio_min": int(counts.min()), "ratio_max": int(counts.max()),
        "phase_error_max_ns": worst * 1e9,
        "window_us": WINDOW_CYCLES * PERIOD * 1e6, "window_start_us": starts[0] * 1e6,
        "core_power_first_half_mw": first_half * 1e3, "core_power_second_half_mw": second_half * 1e3,
        "half_difference_pct": abs(first_half - second_half) / core_power * 100,
        "period_power_min_mw": core.min() * 1e3, "period_power_max_mw": core.max() * 1e3,
        **{f"{group}_mw": value * 1e3 for group, value in parts.items()},
        "logic_target_ratio": ACTIVITY_WORD / 2**20, "logic_toggles_per_cycle": toggle_rate,
        "logic_activity_cycles": ACTIVITY_CYCLES,
        "core_power_mw": core_power * 1e3, "logic_power_mw": logic * 1e3, "power_mw": (core_power + logic) * 1e3,
        "iterations_per_us": transient_figure(text, "iterations") / (stop * 1e6),
        "preparation_cpu_s": preparation, "phase_cpu_s": phase_cpu, "core_cpu_s": core_cpu, "logic_cpu_s": logic_cpu,
        "bench_cpu_s": children_cpu() + os.times().user + os.times().system,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    np.savez_compressed(run.folder / "fractional.npz", time=time, **values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
