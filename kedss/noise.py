import math
import re
from collections import deque
from pathlib import Path

import numpy as np

from kedss import model
from kedss.corebench import ROOT, TARGET
from kedss.measure import MeasureError, crossings, read_wrdata
from kedss.netlist import MOSFET, instance_model

LOW = 10e3
HIGH = 20e6
OFFSET = 1e6
GRID = 400

# ring transients: kicks a cycle apart, each ring node at PHASES phases, and a second kicked copy of the ring
# that takes every kick at the same instant with twice the charge
RING_STEPS = 200
PHASES = 12
# a threshold reference needs up to 15 ns to start, so the kicks begin after it
SETTLE_CYCLES = 16
# a kick's amplitude disturbance is gone well within one stage delay, so the phase is read from three quarters
# of a cycle after it
SETTLED = 0.75
# small against a ring node's charge swing: the copy kicked with twice the charge shows the response is still linear
KICK = 1e-15
KICK_STEPS = 2
HARMONICS = 4
LINEARITY_LIMIT = 10.0
# kicks laid out on another period slide along the ring's cycle, and a fit over part of a cycle overshoots
# where it has no kick
PERIOD_MATCH = 2e-3
PHASE_GAP = 0.25

# divided clock and reference edges
EDGE_STEPS = 100
DIVIDED_SETTLE = 6
NUDGE = 1e-3
TRACE_GAP = 3e-9

# bias points of the cycle
INSTANTS = 24
RING_FREQUENCIES = "dec 1 1e4 1e9"
EDGE_FREQUENCIES = "dec 1 1e4 1e8"
LOOP_FREQUENCIES = "dec 5 1e4 3e7"

VCO_NETS = ["vctrl", "b3", "b2", "b1", "b0", "vdd", "ring", "vdd", "vss"]


# netlist

class Device:
    def __init__(self, name, drain, gate, source, body):
        self.name, self.drain, self.gate, self.source, self.body = name, drain, gate, source, body

    @property
    def channel(self):
        return (self.drain, self.source)


def flatten(found, cell, path, nets):
    """The MOSFETs under one instance, named as ngspice names them after expansion: path is the instance's dotted
    name and nets the nets on its ports."""
    cell = cell.lower()
    if cell not in found:
        raise MeasureError(f"no .subckt {cell} in the netlists")
    ports, lines = found[cell]
    if len(ports) != len(nets):
        raise MeasureError(f"{cell} has {len(ports)} ports, {len(nets)} nets given")
    names = {port.lower(): net.lower() for port, net in zip(ports, nets)}

    def net(node):
        node = node.lower()
        if node in names:
            return names[node]
        return "0" if node in ("0", "gnd") else f"{path}.{node}"

    devices = []
    for line in lines:
        kind = line[0].lower()
        if kind not in "xm":
            continue
        model_name = instance_model(line)
        words = line.split()
        instance = f"{path}.{words[0].lower()}"
        if MOSFET.match(model_name):
            devices.append(Device(instance, *[net(word) for word in words[1:5]]))
        elif kind == "x" and model_name.lower() in found:
            count = len(found[model_name.lower()][0])
            devices += flatten(found, model_name, instance, [net(word) for word in words[1:1 + count]])
    return devices


def ring_nodes(found, cell="vco", output="out", supplies=("vdd", "vss")):
    """The ring's nodes in order from the output port: the shortest loop from the output back to itself, each
    step from a MOSFET's gate to a node on its channel, never through a supply."""
    ports = found.get(cell.lower(), ([], []))[0]
    devices = flatten(found, cell, "x", ports)
    rails = {"0", *[rail.lower() for rail in supplies]}
    step = {}
    for device in devices:
        if device.gate in rails:
            continue
        for node in device.channel:
            if node not in rails and node != device.gate:
                step.setdefault(device.gate, set()).add(node)
    start = output.lower()
    if start not in step:
        raise MeasureError(f"{cell}: the port {output} drives no gate-to-channel step")
    previous = {start: None}
    queue = deque([start])
    while queue:
        node = queue.popleft()
        for following in sorted(step.get(node, ())):
            if following == start:
                loop = [node]
                while previous[loop[-1]] is not None:
                    loop.append(previous[loop[-1]])
                loop.reverse()
                if len(loop) < 3 or len(loop) % 2 == 0:
                    raise MeasureError(f"{cell}: the loop through {output} has {len(loop)} nodes, not an odd ring")
                return [node[2:] if node.startswith("x.") else node for node in loop]
            if following not in previous:
                previous[following] = node
                queue.append(following)
    raise MeasureError(f"{cell}: no loop of gate-to-channel steps returns to {output}")


def net_of(node, ports, nets, instance):
    """The deck's name of a cell's node: the net on its port, or the instance's inner node."""
    lowered = [port.lower() for port in ports]
    if node.lower() in lowered:
        return nets[lowered.index(node.lower())]
    return f"{instance}.{node.lower()}"


def wire_loads(core, nets):
    """The core's estimated wire capacitors on the given nets."""
    loads = {}
    for line in core.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and words[1].lower() in nets:
            loads[words[1].lower()] = words[3]
    return loads


def driven_ports(bench, cell):
    """The ports of a cell that lie on a MOSFET's channel inside it: its outputs, and its bias and supply pins."""
    ports = cell_ports(bench, cell)
    devices = flatten(bench.found, cell, "x", [f"port.{port.lower()}" for port in ports])
    on_channel = {node for device in devices for node in device.channel}
    return {port.lower() for port in ports if f"port.{port.lower()}" in on_channel}


def net_loads(bench, net, driver, prefix="load"):
    """Every instance but the driver that the core joins to net, again in the deck on the net of the same name,
    with its supplies, its inputs held low and its outputs open, and the core's wire estimate on the net."""
    core = (ROOT / "core/kedss_core.spice").read_text()
    lines = []
    for line in core.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x" or words[0].lower() == driver or net not in words[1:-1]:
            continue
        cell = words[-1].lower()
        ports = cell_ports(bench, cell)
        driven = driven_ports(bench, cell)
        nets = []
        for port, joined in zip(ports, words[1:-1]):
            lowered = port.lower()
            if joined == net:
                nets.append(net)
            elif joined in ("vdd", "vss"):
                nets.append("vdd" if joined == "vdd" else "0")
            elif lowered in driven:
                nets.append(f"{prefix}_{words[0].lower()}_{lowered}")
            else:
                nets.append("0")
        lines.append(f"x{prefix}_{words[0].lower()} {' '.join(nets)} {cell}")
    lines += [f"c{prefix}_{net} {net} 0 {value}" for net, value in wire_loads(core, {net}).items()]
    if not lines:
        raise MeasureError(f"nothing in the core loads {net}")
    return lines


def cell_ports(bench, cell):
    try:
        return bench.found[cell.lower()][0]
    except KeyError:
        raise MeasureError(f"no .subckt {cell} in the netlists") from None


# ring transients

def oscillator_lines(bench, band, vctrl, copies, divider):
    """The ring with its output buffer, in as many copies as named, band and ratio by static levels through kit
    buffers. With divider, the divider runs behind the buffer at N = 24. Without, its clock input is left to the
    wire load: the divider moves the ring's frequency by a few parts in a million."""
    loads = wire_loads((ROOT / "core/kedss_core.spice").read_text(), {"ring", "clk_div", "fdiv"})
    lines = [
        ".subckt noise_ring vctrl b3 b2 b1 b0 vdd vss",
        "xvco vctrl b3 b2 b1 b0 vdd ring vdd vss vco",
        "xoutbuf ring clk_div clk_out vdd vss outbuf",
        "cload clk_out vss 200f",
        *[f"cwire_{net} {net} vss {value}" for net, value in sorted(loads.items()) if net != "fdiv" or divider],
    ]
    if divider:
        lines += [
            "xdivider clk_div p3 p2 p1 p0 fdiv vdd vss divider",
            "xfb fdiv vss vss vdd vdd fdiv_logic sky130_fd_sc_hd__buf_1",
            *[f"vp{bit} p{bit} vss {{vdd*{(8 >> bit) & 1}}}" for bit in range(4)],
        ]
    lines += [".ends", "vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:.6f}"]
    lines += [f"vb{bit} bin{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(4)]
    lines += [f"xbb{bit} bin{bit} 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_1" for bit in range(4)]
    lines += [f"x{copy} vctrl b3 b2 b1 b0 vdd 0 noise_ring" for copy in copies]
    return lines


def ring_nets(bench, nodes, instance):
    return [f"{instance}." + net_of(node, cell_ports(bench, "vco"), VCO_NETS, "xvco") for node in nodes]


def divider_devices(bench, instance="xquiet"):
    """The MOSFETs of the output buffer and the divider in one copy of the ring, as the deck names them."""
    wrapper = {"outbuf": ["ring", "clk_div", "clk_out", "vdd", "0"],
               "divider": ["clk_div", "p3", "p2", "p1", "p0", "fdiv", "vdd", "0"]}
    devices = []
    for cell, nets in wrapper.items():
        devices += flatten(bench.found, cell, f"{instance}.x{cell}",
                           [net if net in ("vdd", "0") else f"{instance}.{net}" for net in nets])
    return devices


def inner_nodes(devices, rails=("vdd", "0")):
    return sorted({node for device in devices for node in (device.drain, device.gate, device.source)
                   if node not in rails})


def divided_run(bench, band, vctrl, nominal=1 / TARGET):
    """The ring from its operating point with the output at 0, through its buffer and the divider at N = 24, up
    to the first rising edge of the divided clock after DIVIDED_SETTLE cycles: the ring's period, and every node
    of the buffer and divider for the edge analysis. The divider's nodes start at 0, because its dynamic nodes
    float at the operating point and cost thousands of iterations there."""
    step = nominal / EDGE_STEPS
    nodes = inner_nodes(divider_devices(bench))
    level = bench.vdd / 2
    lines = oscillator_lines(bench, band, vctrl, ["quiet"], divider=True)
    # two stops: the divided clock low after the settling, then its first rising edge through the kit buffer
    lines += [
        ".ic v(xquiet.ring)=0 " + " ".join(f"v({node})=0" for node in nodes if node != "xquiet.ring"),
        ".options method=trap",
        ".control",
        f"stop when v(xquiet.fdiv_logic) < {level:.4f} when time > {DIVIDED_SETTLE * nominal:.4e}",
        f"tran {step:.4e} {(DIVIDED_SETTLE + 34) * nominal:.4e} 0 {step:.4e}",
        "delete all",
        f"stop when v(xquiet.fdiv_logic) > {level:.4f}",
        "resume",
        f"wrdata noise_divided.txt {' '.join(f'v({node})' for node in nodes)}",
        ".endc",
    ]
    bench.simulate("noise_divided", lines, allowed=[r"simulation interrupted"])
    time, values = read_wrdata(bench.folder / "noise_divided.txt", nodes)
    rises = crossings(time, values["xquiet.ring"], level, "rise")
    if rises.size < 6:
        raise MeasureError(f"the ring gave {rises.size} rising edges before the divided edge")
    # the bias is still settling from the operating point, so only the last three cycles count
    period = float(rises[-1] - rises[-4]) / 3
    return period, time, values


def kick_schedule(count, phases=PHASES):
    """(node, phase) of every kick in order: each node at `phases` phases, the nodes' grids offset from one
    another."""
    total = count * phases
    return [(index % count, index / total) for index in range(total)]


def kick_times(schedule, period):
    """The start of every kick, one cycle apart at least, each at its phase of the nominal period."""
    times, cycle, last = [], SETTLE_CYCLES, None
    for _, phase in schedule:
        if last is not None:
            cycle += 1 if phase >= last else 2
        times.append((cycle + phase) * period)
        last = phase
    return times


def kick_sources(nets, schedule, times, period, charge=KICK, name="ikick"):
    """One current source a ring node, a triangle KICK_STEPS steps each side for every kick on it."""
    width = KICK_STEPS * period / RING_STEPS
    peak = charge / width
    lines = []
    for index, net in enumerate(nets):
        points = ["0 0"]
        for (node, _), time in zip(schedule, times):
            if node == index:
                points += [f"{time:.6e} 0", f"{time + width:.6e} {peak:.6e}", f"{time + 2 * width:.6e} 0"]
        lines.append(f"{name}{index} 0 {net} pwl({' '.join(points)})")
    return lines


def kick_run(bench, band, vctrl, nodes, period):
    """One transient with three copies of the ring, every kick of the schedule on the first and the same kicks
    with twice the charge on the second: the schedule, the kicks' centres, and the waveforms of each ring node
    of the kicked, the doubled and the quiet copy."""
    schedule = kick_schedule(len(nodes))
    starts = kick_times(schedule, period)
    stop = starts[-1] + 2.5 * period
    step = period / RING_STEPS
    copies = {copy: ring_nets(bench, nodes, f"x{copy}") for copy in ("kicked", "doubled", "quiet")}
    lines = oscillator_lines(bench, band, vctrl, list(copies), divider=False)
    lines += kick_sources(copies["kicked"], schedule, starts, period)
    lines += kick_sources(copies["doubled"], schedule, starts, period, 2 * KICK, "idouble")
    nets = [net for copy in copies.values() for net in copy]
    lines += [
        ".ic " + " ".join(f"v({copy[0]})=0" for copy in copies.values()),
        ".options method=trap",
        ".control",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata noise_kicks.txt {' '.join(f'v({net})' for net in nets)}",
        ".endc",
    ]
    bench.simulate("noise_kicks", lines)
    time, values = read_wrdata(bench.folder / "noise_kicks.txt", nets)
    centres = np.asarray(starts) + KICK_STEPS * period / RING_STEPS
    waves = {copy: [values[net] for net in copy_nets] for copy, copy_nets in copies.items()}
    return schedule, centres, time, waves["kicked"], waves["doubled"], waves["quiet"]


def kick_period(scheduled, measured):
    """The period to lay the kicks out again on, or None when the ring's own is within PERIOD_MATCH of it."""
    if not measured > 0:
        raise MeasureError(f"the kicked ring's period reads {measured}")
    return None if abs(measured / scheduled - 1) <= PERIOD_MATCH else measured


# impulse sensitivity

def paired_crossings(time, kicked, quiet, level, period):
    """Crossing times of the quiet copy and the kicked copy's lead on it, both edges of every node, each kicked
    crossing paired with the quiet one nearest to it."""
    marks, leads = [], []
    for one, other in zip(kicked, quiet):
        for edge in ("rise", "fall"):
            moved, still = crossings(time, one, level, edge), crossings(time, other, level, edge)
            if moved.size < 2 or still.size < 2:
                raise MeasureError(f"the kicked and quiet copies cross {moved.size} and {still.size} times")
            index = np.clip(np.searchsorted(still, moved), 1, still.size - 1)
            nearest = np.where(np.abs(still[index] - moved) < np.abs(still[index - 1] - moved), index, index - 1)
            gap = still[nearest] - moved
            paired = np.abs(gap) < period / 4
            if np.count_nonzero(paired) < min(moved.size, still.size) - 1:
                raise MeasureError("a kick moved an edge by more than a quarter period")
            marks.append(still[nearest][paired])
            leads.append(gap[paired])
    marks, leads = np.concatenate(marks), np.concatenate(leads)
    order = np.argsort(marks)
    return marks[order], leads[order]


def phase_steps(marks, leads, centres, period, start):
    """The kicked copy's lead gained across each kick: its mean over the crossings settled before the next kick,
    less the same before this one. The first window opens at start."""
    bounds = [start, *centres, math.inf]
    levels = []
    for index in range(len(bounds) - 1):
        low = bounds[index] + (SETTLED * period if index else 0.0)
        inside = (marks > low) & (marks < bounds[index + 1])
        if not np.any(inside):
            raise MeasureError(f"no settled crossing between kick {index} and the next")
        levels.append(float(np.mean(leads[inside])))
    return np.diff(levels)


def kick_phases(centres, rises, period):
    """Each kick's phase in the cycle of the ring it kicks, from that ring's last rising output edge before it."""
    phases = []
    for centre in centres:
        before = rises[rises <= centre]
        if before.size == 0:
            raise MeasureError("a kick comes before the first rising edge")
        phases.append(((centre - before[-1]) / period) % 1.0)
    return np.array(phases)


def fourier(phase, value, harmonics=HARMONICS):
    """A periodic function of phase fitted to samples by least squares, up to `harmonics`."""
    phase, value = np.asarray(phase, float), np.asarray(value, float)
    if phase.size < 2 * harmonics + 1 or phase.shape != value.shape:
        raise MeasureError(f"{phase.size} samples cannot fit {harmonics} harmonics")

    def basis(points):
        points = np.asarray(points, float)
        columns = [np.ones_like(points)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(2 * np.pi * order * points), np.sin(2 * np.pi * order * points)]
        return np.array(columns).T

    coefficients, *_ = np.linalg.lstsq(basis(phase), value, rcond=None)
    return lambda points: basis(points) @ coefficients


def sensitivities(schedule, steps, doubled, phases, charge=KICK):
    """The impulse sensitivity of each node (lead in s per C of charge into it, against phase) from the copy
    kicked with `charge`, and how far the copy kicked at the same instants with twice the charge is from it,
    kick by kick: the rms difference per unit charge as a share of the sensitivity's rms (%)."""
    steps, doubled, phases = (np.asarray(values, float) for values in (steps, doubled, phases))
    if not steps.shape == doubled.shape == phases.shape == (len(schedule),):
        raise MeasureError(f"{len(schedule)} kicks, but {steps.size} and {doubled.size} phase steps and "
                           f"{phases.size} phases")
    which = np.array([node for node, _ in schedule])
    nodes = sorted(set(which.tolist()))
    for node in nodes:
        placed = np.sort(phases[which == node] % 1.0)
        gap = float(np.max(np.diff(np.concatenate([placed, [placed[0] + 1.0]]))))
        if gap > PHASE_GAP:
            raise MeasureError(f"node {node}'s kicks leave {gap:.2f} of the cycle without a kick")
    per_charge = steps / charge
    functions = [fourier(phases[which == node], per_charge[which == node]) for node in nodes]
    misses = doubled / (2 * charge) - per_charge
    linearity = 100 * math.sqrt(np.mean(np.square(misses)) / np.mean(np.square(per_charge)))
    return functions, linearity


# noise at held bias points

def read_spectra(path):
    """A noise plot written by wrdata with vector names and one scale: frequency and every density."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: no noise densities")
    names = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a density is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names) or names[0] != "frequency":
        raise MeasureError(f"{path}: {len(names)} names for rows of {table.shape[-1]} values")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] < 0):
        raise MeasureError(f"{path}: a density is not a positive number")
    spectra = {name: table[:, index] for index, name in enumerate(names) if index > 0 and name != "frequency"}
    if "onoise_spectrum" not in spectra:
        raise MeasureError(f"{path}: no onoise_spectrum")
    return table[:, 0], spectra


def device_spectra(spectra):
    """Each device's output density and its flicker part. ngspice gives a device's total beside its
    generators, each named as the total with a suffix; the totals must add up to the output's."""
    names = [name for name in spectra if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)
    parent = {}
    for name in names:
        for cut in range(len(name) - 1, 0, -1):
            if name[cut] in "._" and name[:cut] in present:
                parent[name] = name[:cut]
                break
    totals, flicker = {}, {}
    for name in names:
        if name in parent:
            if "1overf" in name[len(parent[name]):]:
                flicker[parent[name]] = flicker.get(parent[name], 0.0) + spectra[name]
        else:
            totals[name] = spectra[name]
    if not totals:
        raise MeasureError("no device densities in the noise plot")
    total = sum(totals.values())
    output = spectra["onoise_spectrum"]
    if not np.allclose(total, output, rtol=0.02, atol=1e-3 * float(np.max(output)) + 1e-300):
        raise MeasureError("the devices' densities do not add up to the output's")
    return {name: (totals[name], flicker.get(name, np.zeros_like(totals[name]))) for name in totals}


def instance_of(device):
    """The deck's top-level instance a device sits in: xvco for onoise.m.xvco.xmup1.msky130..."""
    words = re.sub(r"^onoise[._]", "", device).split(".")
    for word in words:
        if word.startswith("x"):
            return word
    raise MeasureError(f"{device} sits in no instance")


def noise_control(setups, output, frequencies, prefix):
    """Control lines that run one noise analysis for each list of alter lines and write its densities."""
    lines = ["set sqrnoise", "set wr_vecnames", "set wr_singlescale"]
    for index, setup in enumerate(setups):
        lines += setup
        # the spectral densities are the plot before the integrated noise
        lines += [f"noise v({output(index)}) vinput {frequencies} 1", "setplot previous",
                  f"wrdata {prefix}{index}.txt all", "setplot const"]
    return lines


def ring_noise(bench, band, vctrl, nodes, functions, samples):
    """Densities of the ring's lead rate (1/Hz) at each of INSTANTS points of the cycle: the ring nodes held at
    their waveform's values there, the noise current into each through its holding source, weighted by the node's
    sensitivity and summed. Returns the frequencies and, per device, an array (instant, frequency) of its total
    density and one of its flicker part."""
    nets = [net_of(node, cell_ports(bench, "vco"), VCO_NETS, "xvco") for node in nodes]
    lines = ["vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:.6f}"]
    lines += [f"vb{bit} b{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(4)]
    lines += ["xvco vctrl b3 b2 b1 b0 vdd ring vdd 0 vco"]
    lines += [f"vhold{index} {net} 0 dc {samples[0][index]:.6f}" for index, net in enumerate(nets)]
    chain = ["0", *[f"sum{index}" for index in range(len(nets))]]
    lines += [f"hweight{index} {chain[index + 1]} {chain[index]} vhold{index} 1" for index in range(len(nets))]
    lines += ["vinput input 0 dc 0 ac 1"]
    phases = np.arange(INSTANTS) / INSTANTS
    setups = []
    for instant, phase in enumerate(phases):
        setup = [f"alter vhold{index} dc = {samples[instant][index]:.6f}" for index in range(len(nets))]
        setup += [f"alter @hweight{index}[gain] = {float(function([phase])[0]):.6e}"
                  for index, function in enumerate(functions)]
        setups.append(setup)
    lines += [".control", *noise_control(setups, lambda _: chain[-1], RING_FREQUENCIES, "noise_ring"), ".endc"]
    bench.simulate("noise_ring", lines)
    return stack_instants(bench, "noise_ring", INSTANTS)


def stack_instants(bench, prefix, count):
    frequency, devices = None, {}
    for instant in range(count):
        points, spectra = read_spectra(bench.folder / f"{prefix}{instant}.txt")
        if frequency is not None and not np.allclose(points, frequency):
            raise MeasureError(f"{prefix}{instant}: another set of frequencies")
        frequency = points
        for device, pair in device_spectra(spectra).items():
            devices.setdefault(device, []).append(pair)
    if any(len(pairs) != count for pairs in devices.values()):
        raise MeasureError(f"{prefix}: a device is missing at some instant")
    return frequency, {device: (np.array([total for total, _ in pairs]), np.array([flicker for _, flicker in pairs]))
                       for device, pairs in devices.items()}


def cyclostationary(frequency, devices, offsets):
    """One-sided density of the lead rate at each offset (1/Hz) from densities at the cycle's instants.

    A device's noise near the carrier is one source modulated by the cycle, so its amplitude is averaged over the
    instants before squaring, taking the same sign at every instant (the most it can give). Its noise near the
    harmonics, read at the highest frequency, adds the rest of its mean square, white."""
    frequency = np.asarray(frequency, float)
    offsets = np.asarray(offsets, float)
    near, far = np.zeros_like(offsets), 0.0
    top = int(np.argmax(frequency))
    for total, _ in devices.values():
        total = np.asarray(total, float)
        coherent = np.mean(np.sqrt(total), axis=0) ** 2
        near += loglog(frequency, coherent, offsets)
        far += float(np.mean(total[:, top]) - coherent[top])
    return near + max(far, 0.0)


def loglog(frequency, density, points):
    """density at points, straight between the given frequencies on log scales and along the end slopes beyond."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    floor = 1e-300
    logs = np.log(np.maximum(density, floor))
    x = np.log(frequency)
    at = np.log(np.asarray(points, float))
    inside = np.interp(at, x, logs)
    low = logs[0] + (at - x[0]) * (logs[1] - logs[0]) / (x[1] - x[0])
    high = logs[-1] + (at - x[-1]) * (logs[-1] - logs[-2]) / (x[-1] - x[-2])
    return np.exp(np.where(at < x[0], low, np.where(at > x[-1], high, inside)))


# timing noise of a driven edge

def last_crossing(time, wave, level, before):
    found = np.concatenate([crossings(time, wave, level, "rise"), crossings(time, wave, level, "fall")])
    found = found[found < before]
    return float(np.max(found)) if found.size else None


def slope_at(time, wave, moment):
    index = int(np.clip(np.searchsorted(time, moment), 1, len(time) - 1))
    return float((wave[index] - wave[index - 1]) / (time[index] - time[index - 1]))


def trace(devices, time, values, output, level, edge="rise", rails=("vdd", "0")):
    """The chain of nodes whose switching made the output's last edge of the given sense, latest first: from each
    node, the gate of a device on its channel-connected nodes that crossed last before it. The chain ends at a
    node that no device of the cells drives."""
    driven, touching = set(), {}
    for device in devices:
        for node in device.channel:
            if node not in rails:
                driven.add(node)
                touching.setdefault(node, []).append(device)
    moments = crossings(time, values[output], level, edge)
    if moments.size == 0:
        raise MeasureError(f"{output} has no {edge} edge")
    node, moment = output, float(moments[-1])
    chain = []
    while node in driven and len(chain) < 64:
        chain.append((node, moment, slope_at(time, values[node], moment)))
        group, queue = {node}, deque([node])
        while queue:
            for device in touching.get(queue.popleft(), []):
                for other in device.channel:
                    if other not in rails and other not in group:
                        group.add(other)
                        queue.append(other)
        gates = {device.gate for member in group for device in touching.get(member, [])}
        best = None
        for gate in sorted(gates - {node} - set(rails)):
            if gate not in values or any(gate == entry[0] for entry in chain):
                continue
            when = last_crossing(time, values[gate], level, moment)
            if when is not None and moment - when < TRACE_GAP and (best is None or when > best[1]):
                best = (gate, when)
        if best is None:
            break
        node, moment = best
    return chain


def edge_timing(chain, held, vdd, frequency):
    """Rms timing error of one edge (s) and the density of its slow part (s²/Hz at each frequency).

    held gives, for each node of the chain, the current into it with its neighbours held at the crossing (A),
    the conductance that restores it (S), its white noise current density and its flicker density at each
    frequency (A²/Hz). Charge that noise puts on the node before the crossing moves it by charge over current,
    over the time the node takes to reach mid-swing, shortened by its restoring time where that is shorter."""
    variance, slow = 0.0, np.zeros(len(frequency))
    for (node, _, slope), (current, conductance, white, flicker) in zip(chain, held):
        current, slope = abs(current), abs(slope)
        if current <= 0 or slope <= 0:
            raise MeasureError(f"{node} is not moving at its crossing")
        capacitance = current / slope
        window = vdd / 2 / slope
        rate = max(conductance, 0.0) / capacitance
        if rate * window < 1e-6:
            settled, kept = window, window
        else:
            settled = -math.expm1(-2 * rate * window) / (2 * rate)
            kept = -math.expm1(-rate * window) / rate
        variance += white * settled / (2 * current ** 2)
        slow = slow + (kept / current) ** 2 * np.asarray(flicker, float)
    return math.sqrt(variance), slow


def held_edges(bench, name, lines, holds, chain, time, values, rename):
    """For each node of the chain, every node in holds held at its value at the node's crossing: the current
    into the node, its restoring conductance (from a nudge of NUDGE) and the noise current into it."""
    deck = list(lines)
    deck += [f"vhold{index} {rename(node)} 0 dc 0" for index, node in enumerate(holds)]
    position = {node: index for index, node in enumerate(holds)}
    deck += [f"hsense{step} sense{step} 0 vhold{position[node]} 1" for step, (node, _, _) in enumerate(chain)]
    deck += ["vinput input 0 dc 0 ac 1"]
    setups = []
    for step, (node, moment, _) in enumerate(chain):
        levels = {other: float(np.interp(moment, time, values[other])) for other in holds}
        source = f"vhold{position[node]}"
        setup = [f"alter vhold{position[other]} dc = {level:.6f}" for other, level in levels.items()]
        setup += ["op", f"let current{step} = i({source})", f"print current{step}",
                  f"alter {source} dc = {levels[node] + NUDGE:.6f}",
                  "op", f"let nudged{step} = i({source})", f"print nudged{step}",
                  f"alter {source} dc = {levels[node]:.6f}"]
        setups.append(setup)
    deck += [".control", *noise_control(setups, lambda step: f"sense{step}", EDGE_FREQUENCIES, name), ".endc"]
    text, _ = bench.simulate(name, deck)
    found = {key: value for key, value in re.findall(r"(?m)^\s*((?:current|nudged)\d+)\s*=\s*(\S+)", text)}
    held = []
    for step in range(len(chain)):
        try:
            current, nudged = float(found[f"current{step}"]), float(found[f"nudged{step}"])
        except (KeyError, ValueError):
            raise MeasureError(f"{name}: no held current for step {step}") from None
        frequency, spectra = read_spectra(bench.folder / f"{name}{step}.txt")
        devices = device_spectra(spectra)
        total = sum(pair[0] for pair in devices.values())
        flicker = sum(pair[1] for pair in devices.values())
        white = float(np.median(total - flicker))
        held.append((current, -(nudged - current) / NUDGE, white, flicker))
    return frequency, held


def joined(bench, cell, name, nets):
    """An instance line with its nets given by port name, every port named."""
    ports = cell_ports(bench, cell)
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise MeasureError(f"{cell}: no net given for {missing}")
    return f"{name} {' '.join(nets[port.lower()] for port in ports)} {cell}"


def core_instance(name):
    """Nets and cell of one instance line of the core netlist."""
    for line in (ROOT / "core/kedss_core.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == name:
            return words[1:-1], words[-1].lower()
    raise MeasureError(f"the core has no instance {name}")


def divider_edge(bench, time, values):
    """Timing noise of the divided clock's rising edge, from the ring's output through the buffer and divider."""
    devices = divider_devices(bench)
    chain = trace(devices, time, values, "xquiet.fdiv", bench.vdd / 2)
    if len(chain) < 3:
        raise MeasureError(f"the divided edge traces back through {len(chain)} nodes only")
    lines = ["vdd vdd 0 {vdd}", "xoutbuf ring clk_div clk_out vdd 0 outbuf",
             "xdivider clk_div p3 p2 p1 p0 fdiv vdd 0 divider"]
    frequency, held = held_edges(bench, "noise_divider", lines, inner_nodes(devices), chain, time, values,
                                 lambda node: node.removeprefix("xquiet."))
    return chain, frequency, held


def reference_edge(bench):
    """Timing noise of the buffered reference's rising edge: the kit buffer from the 100 ohm source with 0.3 ns
    edges, loaded as in the core. The source itself is taken as noiseless."""
    nets, cell = core_instance("xrefbuf")
    supplies = {"vss": "0", "vdd": "vdd"}
    nets = [supplies.get(net.lower(), net.lower()) for net in nets]
    devices = flatten(bench.found, cell, "xrefbuf", nets)
    nodes = inner_nodes(devices)
    output = nets[-1]
    lines = ["vdd vdd 0 {vdd}", f"xrefbuf {' '.join(nets)} {cell}"]
    loads = net_loads(bench, output, "xrefbuf")
    step = 5e-12
    deck = lines + loads + [
        "vref ref_source 0 pwl(0 0 1n 0 1.3n {vdd})",
        f"rref ref_source {nets[0]} 100",
        ".options method=trap",
        ".control",
        f"tran {step:.4e} 2.5n 0 {step:.4e}",
        f"wrdata noise_reference.txt {' '.join(f'v({node})' for node in nodes)}",
        ".endc",
    ]
    bench.simulate("noise_reference", deck)
    time, values = read_wrdata(bench.folder / "noise_reference.txt", nodes)
    chain = trace(devices, time, values, output, bench.vdd / 2)
    if not chain:
        raise MeasureError("the reference edge traces back through no node of the buffer")
    frequency, held = held_edges(bench, "noise_refbuf", lines, nodes, chain, time, values, lambda node: node)
    return chain, frequency, held


def block_of(device, names):
    instance = instance_of(device)
    if instance not in names:
        raise MeasureError(f"{device} is in none of {sorted(names)}")
    return names[instance]


def pump_noise(bench, vctrl):
    """Noise current into vctrl (A²/Hz, total and flicker, by block) with both pump switches closed, as they are
    for the reset pulse of every cycle in lock, and the output held at vctrl."""
    nets = {"up": "vdd", "upb": "0", "dn": "vdd", "dnb": "0", "boost": "0", "en": "vdd", "ibias": "ibias_pump",
            "out": "out", "vdd": "vdd", "vss": "0"}
    lines = ["vdd vdd 0 {vdd}", *bias_lines(bench), joined(bench, "pump", "xpump", nets),
             f"vhold out 0 dc {vctrl:.6f}", "hsense sense 0 vhold 1", "vinput input 0 dc 0 ac 1",
             ".control", *noise_control([[]], lambda _: "sense", LOOP_FREQUENCIES, "noise_pump"), ".endc"]
    bench.simulate("noise_pump", lines)
    return by_block("noise_pump", bench, {"xpump": "pump", "xbias": "bias", "xtvc": "bias"})


def filter_noise(bench, vctrl):
    """Noise voltage on vctrl (V²/Hz, total and flicker, by block) in lock between pump pulses: the filter with the
    pump idle and the preset open. A 1 MH choke from a source sets vctrl at the operating point and is open from a
    few hundred hertz up."""
    pump = {"up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd", "boost": "0", "en": "vdd", "ibias": "ibias_pump",
            "out": "vctrl", "vdd": "vdd", "vss": "0"}
    filter_nets = {"vctrl": "vctrl", "vpre": "vpre", "preset": "0", "vdd": "vdd", "vss": "0"}
    lines = ["vdd vdd 0 {vdd}", *bias_lines(bench), joined(bench, "pump", "xpump", pump),
             joined(bench, "filter", "xfilter", filter_nets), f"vset set 0 dc {vctrl:.6f}", "lset set vctrl 1e6",
             "vinput input 0 dc 0 ac 1",
             ".control", *noise_control([[]], lambda _: "vctrl", LOOP_FREQUENCIES, "noise_filter"), ".endc"]
    bench.simulate("noise_filter", lines)
    return by_block("noise_filter", bench, {"xpump": "pump", "xbias": "bias", "xtvc": "bias", "xfilter": "filter"})


def bias_lines(bench):
    """The bias on, loaded by the tvc's current input as in the core."""
    bias = {"en": "vdd", "ibias_pump": "ibias_pump", "ibias_tvc": "ibias_tvc", "vpre": "vpre", "vdd": "vdd",
            "vss": "0"}
    tvc = {"ref": "0", "div": "0", "start": "0", "reset": "vdd", "compare": "0", "faster": "faster", "done": "done",
           "ibias": "ibias_tvc", "vdd": "vdd", "vss": "0"}
    return [joined(bench, "bias", "xbias", bias), joined(bench, "tvc", "xtvc", tvc)]


def by_block(prefix, bench, names):
    frequency, spectra = read_spectra(bench.folder / f"{prefix}0.txt")
    blocks = {}
    for device, (total, flicker) in device_spectra(spectra).items():
        block = block_of(device, names)
        old = blocks.get(block, (0.0, 0.0))
        blocks[block] = (old[0] + total, old[1] + flicker)
    return frequency, blocks


# through the loop

def integrated(frequency, density, low=LOW, high=HIGH):
    """The integral of a one-sided density over low..high, trapezoids on the given points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a density needs rising frequencies of its own length")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the density covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:g} to {high:g}")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(np.trapezoid(density[inside], frequency[inside]))


def lead_to_timing(rate, frequency):
    """Timing density (s²/Hz) of a lead whose rate has the given density (1/Hz)."""
    return np.asarray(rate, float) / (2 * np.pi * np.asarray(frequency, float)) ** 2


def phase_noise_dbc(timing, carrier=TARGET):
    """Single-sideband phase noise (dBc/Hz) of a one-sided timing density at the carrier."""
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(timing, float) / 2)


def sampled_edge(sigma, slow, reference=model.REFERENCE_HZ):
    """Density (s²/Hz) of an edge's timing sampled once a reference period: its white part spread evenly up to
    half the reference, and its slow part as it is."""
    return 2 * sigma ** 2 / reference + np.asarray(slow, float)


def switched(white, flicker, duty):
    """The average density of a noise current that flows for a share duty of every period: white noise scaled by
    the duty and slow noise by its square."""
    return duty * np.asarray(white, float) + duty ** 2 * np.asarray(flicker, float)


def shares(variances):
    """Each source's rms (ps) and share of the total variance (%), largest first."""
    total = sum(variances.values())
    if not total > 0:
        raise MeasureError("no noise at all")
    ordered = sorted(variances.items(), key=lambda item: item[1], reverse=True)
    return [(name, math.sqrt(value) * 1e12, 100 * value / total) for name, value in ordered]


def figure_name(source):
    return source.replace(" ", "_")


# the estimate

def estimate(bench, parameters, band, vctrl, divide=24):
    """Integrated jitter of the locked loop from 10 kHz to 20 MHz at 960 MHz in integer mode, estimated from the
    ring's impulse sensitivity, .noise of every block at its bias points and the loop model's responses, with
    the MASH's quantization added for fractional mode. Returns the figures and the densities for the plot."""
    before = bench.cpu
    level = bench.vdd / 2
    grid = np.geomspace(LOW, HIGH, GRID)

    # ring: period and divided edge, then the kicks
    nodes = ring_nodes(bench.found)
    period, divided_time, divided_values = divided_run(bench, band, vctrl)
    # the ring without the divider runs at its own period, so the kicks are laid out again on it
    schedule_period = period
    for _ in range(2):
        schedule, centres, time, kicked, doubled, quiet = kick_run(bench, band, vctrl, nodes, schedule_period)
        rises = crossings(time, quiet[0], level, "rise")
        if rises.size < len(centres) // 2:
            raise MeasureError(f"the quiet ring gave {rises.size} rising edges")
        settled = rises[rises > centres[0] - schedule_period]
        ring_period = float(np.polyfit(np.arange(settled.size), settled, 1)[0])
        again = kick_period(schedule_period, ring_period)
        if again is None:
            break
        schedule_period = again
    steps = [phase_steps(*paired_crossings(time, copy, quiet, level, ring_period), centres, ring_period, rises[1])
             for copy in (kicked, doubled)]
    own = crossings(time, kicked[0], level, "rise")
    functions, linearity = sensitivities(schedule, *steps, kick_phases(centres, own, ring_period))
    if linearity > LINEARITY_LIMIT:
        raise MeasureError(f"kicks of two sizes give sensitivities {linearity:.1f}% apart")

    # ring: device noise at the cycle's bias points
    moments = rises[-2] + np.arange(INSTANTS) / INSTANTS * ring_period
    samples = [[float(np.interp(moment, time, wave)) for wave in quiet] for moment in moments]
    frequency, devices = ring_noise(bench, band, vctrl, nodes, functions, samples)
    ring = lead_to_timing(cyclostationary(frequency, devices, grid), grid)
    ring_at_offset = lead_to_timing(cyclostationary(frequency, devices, [OFFSET]), [OFFSET])

    # edges at the pfd
    edges, chains, spreads = {}, {}, {}
    for source, (chain, points, held) in (("divider", divider_edge(bench, divided_time, divided_values)),
                                          ("reference buffer", reference_edge(bench))):
        sigma, slow = edge_timing(chain, held, bench.vdd, points)
        edges[source] = sampled_edge(sigma, loglog(points, slow, grid))
        chains[source] = [node for node, _, _ in chain]
        spreads[source] = sigma

    # pump pulses and the control voltage between them
    kvco = parameters.curve(band).gain(vctrl)
    current = (parameters.up + parameters.down) / 2
    duty = parameters.reset_pulse / model.PERIOD
    points, pulses = pump_noise(bench, vctrl)
    pulse = {block: loglog(points, switched(total - flicker, flicker, duty), grid) * (model.PERIOD / current) ** 2
             for block, (total, flicker) in pulses.items()}
    points, held = filter_noise(bench, vctrl)
    control = {block: loglog(points, total, grid) * (kvco / TARGET) ** 2 / (2 * np.pi * grid) ** 2
               for block, (total, _) in held.items()}

    # through the loop
    response = model.responses(parameters, kvco, divide, grid)
    closed = np.abs(response["reference"]) ** 2
    high_pass = np.abs(response["oscillator"]) ** 2
    densities = {"vco": high_pass * ring}
    for block in ("pump", "filter", "bias"):
        densities[block] = high_pass * control.get(block, 0.0) + closed * pulse.get(block, 0.0)
    densities["reference buffer"] = closed * edges["reference buffer"]
    densities["divider"] = closed * edges["divider"]
    variances = {source: integrated(grid, density) for source, density in densities.items()}
    total = sum(variances.values())
    mash = model.mash_jitter(parameters, kvco, divide)

    figures = {
        "jitter_integer_ps": math.sqrt(total) * 1e12,
        "jitter_fractional_ps": math.sqrt(total + mash ** 2) * 1e12,
        "jitter_mash_ps": mash * 1e12,
        "ring_l1mhz_dbc": float(phase_noise_dbc(ring_at_offset)[0]),
        "ring_mhz": 1e-6 / ring_period,
        "isf_linearity_pct": linearity,
        "lock_kvco_mhz_per_v": kvco / 1e6,
        "divider_edge_fs": spreads["divider"] * 1e15,
        "reference_edge_fs": spreads["reference buffer"] * 1e15,
    }
    for source, picoseconds, percent in shares(variances):
        figures[f"jitter_{figure_name(source)}_ps"] = picoseconds
        figures[f"jitter_{figure_name(source)}_pct"] = percent
    figures["noise_cpu_s"] = bench.cpu - before
    note = (f"jitter figures at {bench.corner or 'this corner'} are estimates from .noise of the schematic's devices "
            "and the ring's impulse sensitivity through the loop model, not the jitter of a simulated waveform")
    return {"figures": figures, "note": note, "frequency": grid, "densities": densities, "ring": ring,
            "nodes": nodes, "chains": chains,
            "sensitivity": (np.linspace(0, 1, 97), [function(np.linspace(0, 1, 97)) for function in functions])}
