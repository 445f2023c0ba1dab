import math

import numpy as np
import pytest

from kedss import noise
from kedss.measure import MeasureError
from kedss.netlist import subcircuits

CARRIER = 960e6
BOLTZMANN_T = 1.380649e-23 * 300


def ring_netlist(stages, name="ring"):
    """A starved ring of `stages` inverters with made-up node names, and a buffer on its output."""
    nodes = ["out"] + [f"{name}_{index}" for index in range(1, stages)]
    lines = [".subckt vco vctrl en out vdd vss", "xmbias pb pb vdd vdd sky130_fd_pr__pfet_01v8 l=0.7 w=1"]
    for index, node in enumerate(nodes):
        before = nodes[index - 1]
        lines += [
            f"xmt{index} top{index} pb vdd vdd sky130_fd_pr__pfet_01v8 l=0.7 w=1",
            f"xmp{index} {node} {before} top{index} vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1",
            f"xmn{index} {node} {before} vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1",
        ]
    lines += ["xmbuf buffered out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1", ".ends"]
    return subcircuits(["\n".join(lines)]), nodes


# ring nodes from the netlist

@pytest.mark.parametrize("stages", [3, 5])
def test_ring_nodes_follow_the_loop_whatever_their_names(stages):
    found, nodes = ring_netlist(stages, name="n")
    # the loop runs backwards through the list: out drives the first stage, whose output is n_1
    assert noise.ring_nodes(found) == ["out", *nodes[1:]]


def test_a_chain_without_a_loop_fails():
    found = subcircuits([".subckt vco vctrl en out vdd vss\n"
                         "xm1 a out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1\n"
                         "xm2 b a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1\n.ends"])
    with pytest.raises(MeasureError):
        noise.ring_nodes(found)


# impulse sensitivity from the kicks

def test_phase_steps_recover_known_leads_with_their_sign():
    period = 1e-9
    centres = np.array([5.3, 7.6, 9.1]) * period
    gained = np.array([2e-12, -1e-12, 0.5e-12])
    marks = np.arange(1, 25) * period / 2
    leads = np.array([gained[centres < mark].sum() for mark in marks])
    steps = noise.phase_steps(marks, leads, centres, period, marks[0])
    assert steps == pytest.approx(gained, abs=1e-18)


def test_a_kick_with_no_settled_crossing_after_it_fails():
    period = 1e-9
    marks = np.array([1.0, 2.0, 3.0]) * period
    with pytest.raises(MeasureError):
        noise.phase_steps(marks, np.zeros(3), np.array([2.5, 2.6]) * period, period, 0.0)


def test_paired_crossings_give_the_kicked_copy_lead():
    time = np.linspace(0, 10e-9, 20001)
    quiet = [0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)]
    kicked = [0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * (time + 3e-12))]
    _, leads = noise.paired_crossings(time, kicked, quiet, 0.9, 1e-9)
    assert np.median(leads) == pytest.approx(3e-12, rel=1e-3)


def test_kick_phases_from_the_last_rising_edge():
    rises = np.array([1.0, 2.0, 3.0]) * 1e-9
    phases = noise.kick_phases(np.array([1.25e-9, 2.9e-9]), rises, 1e-9)
    assert phases == pytest.approx([0.25, 0.9])
    with pytest.raises(MeasureError):
        noise.kick_phases(np.array([0.5e-9]), rises, 1e-9)


def test_schedule_covers_each_node_at_every_phase_a_cycle_apart():
    schedule = noise.kick_schedule(3)
    assert len(schedule) == 3 * noise.PHASES
    for node in range(3):
        phases = sorted(phase for which, phase in schedule if which == node)
        assert len(phases) == noise.PHASES
        assert np.diff(phases) == pytest.approx(np.full(noise.PHASES - 1, 1 / noise.PHASES))
    times = noise.kick_times(schedule, 1e-9)
    assert min(np.diff(times)) >= 1e-9 * (1 - 1e-9)


def sampled(schedule, function, charge, bend=0.0):
    phases = np.array([phase for _, phase in schedule])
    return phases, function(phases) * charge + bend * charge ** 2


def test_sensitivity_of_a_known_shape_and_its_linearity():
    schedule = noise.kick_schedule(3)
    shape = lambda phase: 2e3 * np.sin(2 * np.pi * phase) + 5e2 * np.cos(4 * np.pi * phase)
    phases, steps = sampled(schedule, shape, noise.KICK)
    _, doubled = sampled(schedule, shape, 2 * noise.KICK)
    functions, linearity = noise.sensitivities(schedule, steps, doubled, phases)
    grid = np.linspace(0, 1, 50)
    assert functions[1](grid) == pytest.approx(shape(grid), abs=1.0)
    assert linearity < 0.01

    # a response that grows as the square of the charge shows up in the doubled copy
    _, bent = sampled(schedule, shape, noise.KICK, bend=2e17)
    _, bent_doubled = sampled(schedule, shape, 2 * noise.KICK, bend=2e17)
    _, linearity = noise.sensitivities(schedule, bent, bent_doubled, phases)
    assert linearity > 5

    # a doubled copy that moved by the single charge alone reads 50% apart, not 0 or 100%
    _, linearity = noise.sensitivities(schedule, steps, steps, phases)
    assert linearity == pytest.approx(50, rel=1e-6)


def test_kicks_bunched_in_half_a_cycle_fail():
    # a ring slower than the kicks' grid slides every kick along its cycle, and a fit over half a cycle
    # overshoots tenfold in the other half
    schedule = noise.kick_schedule(3)
    shape = lambda phase: 1e3 * np.sin(2 * np.pi * phase)
    phases = np.array([0.05 + 0.5 * (index // 3) / 12 for index in range(len(schedule))])
    wobble = 1 + 0.05 * np.cos(7 * np.arange(len(schedule)))
    steps = shape(phases) * noise.KICK * wobble
    with pytest.raises(MeasureError):
        noise.sensitivities(schedule, steps, 2 * steps, phases)


def test_kick_period_follows_the_ring():
    assert noise.kick_period(1.0e-9, 1.0e-9) is None
    assert noise.kick_period(1.0e-9, 1.0005e-9) is None
    assert noise.kick_period(1.025e-9, 1.036e-9) == pytest.approx(1.036e-9)
    assert noise.kick_period(1.036e-9, 1.025e-9) == pytest.approx(1.025e-9)
    with pytest.raises(MeasureError):
        noise.kick_period(1.0e-9, 0.0)


def test_sensitivities_refuse_steps_that_do_not_match_the_schedule():
    schedule = noise.kick_schedule(3)
    phases = np.array([phase for _, phase in schedule])
    steps = np.ones(len(schedule)) * 1e-12
    with pytest.raises(MeasureError):
        noise.sensitivities(schedule, steps[:-1], steps, phases)
    with pytest.raises(MeasureError):
        noise.sensitivities(schedule, steps, steps, phases[:-1])


# device noise and its densities

def write_spectra(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
    return path


def test_device_densities_split_flicker_and_add_up(tmp_path):
    names = ["frequency", "frequency", "inoise_spectrum", "onoise.m.x1.m1.model", "onoise.m.x1.m1.model.1overf",
             "onoise.m.x1.m1.model.id", "onoise_r.x2.r1", "onoise_r.x2.r1_1overf", "onoise_r.x2.r1_thermal",
             "onoise_spectrum"]
    rows = [[1e4, 1e4, 0, 5e-20, 4e-20, 1e-20, 2e-20, 0, 2e-20, 7e-20],
            [1e6, 1e6, 0, 1.04e-20, 4e-22, 1e-20, 2e-20, 0, 2e-20, 3.04e-20]]
    frequency, spectra = noise.read_spectra(write_spectra(tmp_path / "n.txt", names, rows))
    devices = noise.device_spectra(spectra)
    assert frequency == pytest.approx([1e4, 1e6])
    total, flicker = devices["onoise.m.x1.m1.model"]
    assert total == pytest.approx([5e-20, 1.04e-20]) and flicker == pytest.approx([4e-20, 4e-22])
    assert devices["onoise_r.x2.r1"][1] == pytest.approx([0, 0])
    assert noise.instance_of("onoise.m.x1.m1.model") == "x1"

    rows[0][-1] = 9e-20
    _, spectra = noise.read_spectra(write_spectra(tmp_path / "bad.txt", names, rows))
    with pytest.raises(MeasureError):
        noise.device_spectra(spectra)


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_spectra(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency onoise_spectrum\n1e4 nan?\n")
    with pytest.raises(MeasureError):
        noise.read_spectra(garbled)
    short = tmp_path / "short.txt"
    short.write_text("frequency onoise_spectrum onoise_r1\n1e4 1e-20\n")
    with pytest.raises(MeasureError):
        noise.read_spectra(short)
    negative = write_spectra(tmp_path / "negative.txt", ["frequency", "onoise_spectrum"], [[1e4, -1e-20]])
    with pytest.raises(MeasureError):
        noise.read_spectra(negative)
    unnamed = write_spectra(tmp_path / "unnamed.txt", ["frequency", "inoise_spectrum"], [[1e4, 1e-20]])
    with pytest.raises(MeasureError):
        noise.read_spectra(unnamed)


def test_white_noise_through_a_sinusoidal_sensitivity_gives_the_known_phase_noise():
    # h = A sin(2 pi phase) s/C on a white current of density S: the lead rate has density A² S / 2
    amplitude, white = 2e3, 1e-24
    phases = np.arange(noise.INSTANTS) / noise.INSTANTS
    frequency = np.geomspace(1e4, 1e9, 6)
    weight = (amplitude * np.sin(2 * np.pi * phases)) ** 2
    devices = {"onoise.m.xvco.m1": (weight[:, None] * white * np.ones((1, 6)), np.zeros((noise.INSTANTS, 6)))}
    rate = noise.cyclostationary(frequency, devices, [1e6])
    assert rate[0] == pytest.approx(amplitude ** 2 * white / 2, rel=1e-6)
    timing = noise.lead_to_timing(rate, [1e6])
    expected = 10 * math.log10((2 * math.pi * CARRIER) ** 2 * amplitude ** 2 * white / 2
                               / (2 * math.pi * 1e6) ** 2 / 2)
    assert noise.phase_noise_dbc(timing)[0] == pytest.approx(expected, abs=0.01)


def test_slow_noise_adds_coherently_over_the_cycle():
    # a flicker source that acts for half of every cycle keeps a quarter of its density near the carrier
    phases = np.arange(noise.INSTANTS) / noise.INSTANTS
    frequency = np.array([1e4, 1e5, 1e6])
    density = 1e-12 / frequency
    active = (phases < 0.5).astype(float)[:, None]
    devices = {"onoise.m.xvco.m1": (active * density, active * density)}
    rate = noise.cyclostationary(frequency, devices, frequency)
    assert rate == pytest.approx(density / 4, rel=1e-6)


def test_two_devices_add_as_powers():
    frequency = np.array([1e4, 1e6])
    one = (np.full((noise.INSTANTS, 2), 1e-18), np.zeros((noise.INSTANTS, 2)))
    three = (np.full((noise.INSTANTS, 2), 3e-18), np.zeros((noise.INSTANTS, 2)))
    rate = noise.cyclostationary(frequency, {"onoise.a": one, "onoise.b": three}, [1e5])
    assert rate[0] == pytest.approx(4e-18, rel=1e-6)


# timing of a driven edge

def test_edge_of_a_current_source_on_a_capacitor():
    # no restoring path: charge over the whole half swing, sigma² = S (vdd / 2 s) / (2 I²)
    vdd, slope, current, white = 1.8, 1e10, 1e-4, 1e-23
    chain = [("n", 0.0, slope)]
    sigma, slow = noise.edge_timing(chain, [(current, 0.0, white, np.array([4e-22, 4e-24]))], vdd, [1e4, 1e6])
    assert sigma ** 2 == pytest.approx(white * vdd / (2 * slope) / (2 * current ** 2), rel=1e-9)
    window = vdd / (2 * slope)
    assert slow == pytest.approx((window / current) ** 2 * np.array([4e-22, 4e-24]), rel=1e-9)


def test_edge_of_a_resistor_on_a_capacitor_is_kt_over_c():
    vdd, slope, current, conductance = 1.8, 1e10, 1e-4, 1e-2
    capacitance = current / slope
    chain = [("n", 0.0, -slope)]
    held = [(-current, conductance, 4 * BOLTZMANN_T * conductance, np.zeros(2))]
    sigma, _ = noise.edge_timing(chain, held, vdd, [1e4, 1e6])
    assert sigma * slope == pytest.approx(math.sqrt(BOLTZMANN_T / capacitance), rel=1e-6)


def test_a_node_that_does_not_move_fails():
    with pytest.raises(MeasureError):
        noise.edge_timing([("n", 0.0, 0.0)], [(1e-4, 0.0, 1e-23, np.zeros(1))], 1.8, [1e4])


def test_trace_follows_the_last_input_to_switch():
    found = subcircuits([
        ".subckt chain a y vdd vss\n"
        "xm1 b a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1\n"
        "xm2 b a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1\n"
        "xm3 y b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1\n"
        "xm4 y b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1\n"
        "xm5 y c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1\n.ends"])
    devices = noise.flatten(found, "chain", "x", ["a", "y", "vdd", "0"])
    time = np.linspace(0, 4e-9, 4001)
    ramp = lambda start, rising: np.clip((time - start) / 0.2e-9, 0, 1) * 1.8 if rising else \
        1.8 - np.clip((time - start) / 0.2e-9, 0, 1) * 1.8
    # c switched first, a later, then b and y follow a
    values = {"a": ramp(1e-9, True), "x.b": ramp(1.1e-9, False), "y": ramp(1.2e-9, True),
              "x.c": ramp(0.5e-9, False)}
    chain = noise.trace(devices, time, values, "y", 0.9)
    assert [node for node, _, _ in chain] == ["y", "x.b"]
    assert chain[0][2] == pytest.approx(1.8 / 0.2e-9, rel=1e-3)
    assert chain[1][2] == pytest.approx(-1.8 / 0.2e-9, rel=1e-3)


# through the loop

def test_integration_against_closed_forms():
    grid = np.geomspace(noise.LOW, noise.HIGH, noise.GRID)
    assert noise.integrated(grid, 1e-18 / grid ** 2) == pytest.approx(1e-18 * (1 / noise.LOW - 1 / noise.HIGH),
                                                                        rel=1e-3)
    assert noise.integrated(grid, np.full(grid.size, 2e-30)) == pytest.approx(2e-30 * (noise.HIGH - noise.LOW),
                                                                            rel=1e-9)
    with pytest.raises(MeasureError):
        noise.integrated(grid[grid > 1e5], 1e-18 / grid[grid > 1e5] ** 2)
    with pytest.raises(MeasureError):
        noise.integrated(grid, np.ones(grid.size - 1))


def test_sampled_edge_and_switched_current():
    assert noise.sampled_edge(1e-12, 0.0) == pytest.approx(2e-24 / 40e6)
    assert noise.switched(1e-24, 4e-22, 0.02) == pytest.approx(0.02 * 1e-24 + 0.0004 * 4e-22)


def test_loglog_is_exact_on_power_laws():
    frequency = np.array([1e4, 1e5, 1e6])
    points = np.array([5e3, 3e4, 2e7])
    assert noise.loglog(frequency, 1e-10 / frequency, points) == pytest.approx(1e-10 / points, rel=1e-9)


@pytest.mark.parametrize("order", [("vco", "pump"), ("pump", "vco")])
def test_shares_pick_the_largest_first_in_either_order(order):
    values = {"vco": 4e-24, "pump": 1e-24}
    listed = noise.shares({name: values[name] for name in order})
    assert [name for name, _, _ in listed] == ["vco", "pump"]
    assert listed[0][1] == pytest.approx(2.0) and listed[0][2] == pytest.approx(80.0)
    assert listed[1][1] == pytest.approx(1.0) and listed[1][2] == pytest.approx(20.0)


def test_no_noise_at_all_fails():
    with pytest.raises(MeasureError):
        noise.shares({"vco": 0.0})
