import numpy as np

from kedss.measure import MeasureError, crossings, read_wrdata

CONTROL_RANGE = (0.5, 1.2)
# the sweep that reaches both ends of the doubled currents' compliance
COMPLIANCE_SWEEP = (0.2, 1.7)
SWEEP_STEP = 0.05
CURRENT_FILES = ("pump_up.txt", "pump_dn.txt", "pump_up_doubled.txt", "pump_dn_doubled.txt")

# zero phase error: a first edge with the pump disabled puts the pfd in step whatever state the operating point
# left it in, then the pump is enabled and the next edge is measured over one whole period around it
REFERENCE = 40e6
CLEAR_EDGE = 1e-9
ENABLE = 4e-9
MEASURED_EDGE = 8e-9
WINDOW = (5e-9, 30e-9)


def logic(name, level):
    """A logic level from the sequencer, through the kit buffer that the core puts there."""
    return [f"v{name}_in {name}_in 0 {level}", f"x{name}_buf {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1"]


def bias_lines():
    """The real bias cell, its tvc output loaded like the tvc's input."""
    return [*logic("bias_en", "{vdd}"),
            "xbias bias_en ibias_pump ibias_tvc vpre vdd 0 bias",
            "xtvc_load ibias_tvc ibias_tvc vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5",
            "cest_vpre vpre 0 20f", "cest_ibias_pump ibias_pump 0 10f"]


def current_lines(vdd, low=CONTROL_RANGE[0], high=CONTROL_RANGE[1], step=SWEEP_STEP, elements=(), extra=()):
    """Deck lines of the pump's DC currents: out held by a source and swept from low to high, with up held and with
    dn held, normal and doubled. The run writes CURRENT_FILES in its folder, which read_currents takes.

    elements are more netlist lines, and extra are control lines run after the sweeps, with the pump enabled,
    idle and not boosted."""
    if not low < high or step <= 0:
        raise MeasureError(f"no sweep from {low} to {high} V in steps of {step}")
    level = f"{vdd:.4f}"
    sweep = f"dc vout {low:.4f} {high + step / 2:.4f} {step:.4f}"
    lines = ["vsupply vdd 0 {vdd}", *bias_lines()]
    for name in ("up", "upb", "dn", "dnb", "boost", "en"):
        lines += logic(name, 0)
    lines += ["xpump up upb dn dnb boost en ibias_pump out vdd 0 pump",
              "vsense out sweep 0", "vout sweep 0 dc 0.85 ac 1", *elements,
              ".control",
              f"alter ven_in dc={level}", f"alter vupb_in dc={level}", f"alter vdnb_in dc={level}"]
    for boost, suffix in ((0, ""), (level, "_doubled")):
        lines += [f"alter vboost_in dc={boost}",
                  f"alter vup_in dc={level}", "alter vupb_in dc=0", sweep, f"wrdata pump_up{suffix}.txt i(vsense)",
                  "alter vup_in dc=0", f"alter vupb_in dc={level}",
                  f"alter vdn_in dc={level}", "alter vdnb_in dc=0", sweep, f"wrdata pump_dn{suffix}.txt i(vsense)",
                  "alter vdn_in dc=0", f"alter vdnb_in dc={level}"]
    return lines + ["alter vboost_in dc=0", *extra, ".endc"]


def read_currents(folder):
    """The run of current_lines: volts, then the up, dn, doubled up and doubled dn currents in A.

    up is the current the pump puts into out and dn the current it takes out, so both are positive."""
    sweeps = []
    for name in CURRENT_FILES:
        volts, table = read_wrdata(folder / name, ["current"])
        sweeps.append((volts, table["current"]))
    volts = sweeps[0][0]
    if any(other.shape != volts.shape or not np.allclose(other, volts, atol=1e-6) for other, _ in sweeps):
        raise MeasureError("the four sweeps do not share one voltage grid")
    volts, up = _curve(volts, sweeps[0][1])
    dn, up_doubled, dn_doubled = -sweeps[1][1], sweeps[2][1], -sweeps[3][1]
    for name, current in (("up", up), ("dn", dn), ("doubled up", up_doubled), ("doubled dn", dn_doubled)):
        if np.any(current <= 0):
            raise MeasureError(f"the {name} current has the wrong sign somewhere in the sweep")
    return volts, up, dn, up_doubled, dn_doubled


def model_currents(run, low=CONTROL_RANGE[0], high=CONTROL_RANGE[1], sweep=None):
    """The four currents that the loop model takes, each the mean over low to high, from a run of current_lines
    on a CoreBench over sweep (low to high if none)."""
    start, stop = sweep or (low, high)
    run.simulate("pump_currents", current_lines(run.vdd, start, stop))
    volts, *currents = read_currents(run.folder)
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    up, down, up_boost, down_boost = (float(np.mean(current[inside])) for current in currents)
    return {"up": up, "down": down, "up_boost": up_boost, "down_boost": down_boost}


def charge_lines(points, boost=False):
    """Deck lines of the pump at zero phase error: the pfd's ref and fb from one source through two kit clkbuf_4,
    the pump fed by the real bias cell, and out held at each voltage of points in turn, one transient a point.
    The run writes pump_charge<index>.txt (time, the current into out, the pfd's up), which read_charges takes."""
    if not points:
        raise MeasureError("no voltage to hold out at")
    rise, width = 0.3e-9, 0.5 / REFERENCE - 0.3e-9
    corners = [(0, 0), (CLEAR_EDGE, 0), (CLEAR_EDGE + rise, 1), (ENABLE - rise, 1), (ENABLE, 0),
               (MEASURED_EDGE, 0), (MEASURED_EDGE + rise, 1), (MEASURED_EDGE + rise + width, 1),
               (MEASURED_EDGE + 2 * rise + width, 0)]
    clock = " ".join(f"{time * 1e9:.4g}n {'{vdd}' if level else 0}" for time, level in corners)
    stop = WINDOW[1] + 0.2e-9
    lines = ["vsupply vdd 0 {vdd}", *bias_lines(),
             f"vclock clock 0 pwl({clock})",
             "rref clock ref_in 100", "xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
             "rfb clock fb_in 100", "xfbbuf fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_4",
             f"ven_in en_in 0 pwl(0 0 {ENABLE * 1e9:.4g}n 0 {(ENABLE + rise) * 1e9:.4g}n {{vdd}})",
             "xen_buf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1",
             *logic("boost", "{vdd}" if boost else 0),
             "xpfd ref fb en up upb dn dnb outside late vdd 0 pfd",
             "xoutside outside 0 0 vdd vdd outside_logic sky130_fd_sc_hd__buf_1",
             "xlate late 0 0 vdd vdd late_logic sky130_fd_sc_hd__buf_1",
             "xpump up upb dn dnb boost en ibias_pump out vdd 0 pump",
             "vsense out held 0", "vout held 0 0.85",
             "cest_ref ref 0 20f", "cest_fb fb 0 15f", "cest_up up 0 4f", "cest_upb upb 0 4f",
             "cest_dn dn 0 4f", "cest_dnb dnb 0 4f", "cest_out out 0 15f",
             # the pump's charge is a few fC in 24 uA pulses: steps of 100 ps with trtol 1 give it within
             # 0.2 fC of steps of 20 ps, at less than half the cost
             ".options trtol=1",
             ".control"]
    for index, volts in enumerate(points):
        lines += [f"alter vout dc={volts:.4f}", f"tran 20p {stop * 1e9:.4g}n 0 100p",
                  f"wrdata pump_charge{index}.txt i(vsense) v(up)"]
    return lines + [".endc"]


def read_charges(folder, count):
    """The runs of charge_lines: for each point, the time, the current into out and the pfd's up."""
    runs = []
    for index in range(count):
        time, table = read_wrdata(folder / f"pump_charge{index}.txt", ["current", "up"])
        runs.append((time, table["current"], table["up"]))
    return runs


def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs equal time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a waveform sample is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not stop > start or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform {time[0]:.4g}..{time[-1]:.4g} s does not cover {start:.4g}..{stop:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    if np.iscomplexobj(value):
        level = np.interp(grid, time, value.real) + 1j * np.interp(grid, time, value.imag)
    else:
        level = np.interp(grid, time, value)
    return grid, level


def cycle_charge(time, current, start=WINDOW[0], stop=WINDOW[1]):
    """The charge in C that current carries from start to stop, by the trapezoid rule on the simulator's steps."""
    grid, level = _window(time, current, start, stop)
    return float(np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2))


def fundamental(time, current, frequency=REFERENCE, start=WINDOW[0]):
    """The complex amplitude of current at frequency, over the one period from start (a cosine of amplitude A at
    phase 0 gives A)."""
    if frequency <= 0:
        raise MeasureError("the frequency must be positive")
    stop = start + 1 / frequency
    grid, level = _window(time, current, start, stop)
    product = level * np.exp(-2j * np.pi * frequency * grid)
    return complex(2 * frequency * np.sum(np.diff(grid) * (product[1:] + product[:-1]) / 2))


def locked_fundamental(time, current, edge, frequency=REFERENCE, start=WINDOW[0]):
    """The fundamental of the pump's current in lock, where the loop has moved fb until no net charge is left.

    The cycle's net charge then comes back as a short pulse at the reference edge (a static phase offset), so
    that pulse is taken out of the fundamental of the run at zero phase error."""
    if not start <= edge <= start + 1 / frequency:
        raise MeasureError(f"the edge at {edge:.4g} s lies outside the period from {start:.4g} s")
    charge = cycle_charge(time, current, start, start + 1 / frequency)
    return fundamental(time, current, frequency, start) - 2 * frequency * charge * np.exp(-2j * np.pi * frequency * edge)


def rising_edge(time, voltage, level, start=WINDOW[0], stop=WINDOW[1]):
    """The one rising crossing of level between start and stop."""
    edges = [edge for edge in crossings(time, voltage, level, "rise") if start <= edge <= stop]
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} rising edges of up between {start:.4g} and {stop:.4g} s, one expected")
    return float(edges[0])


def kvco(volts, frequencies, point, target):
    """The oscillator gain in Hz/V at point for an oscillator running at target there.

    volts and frequencies are the band's curve around point, one point either side. The ring's frequency is its
    current over its capacitance, so at a given vctrl the gain scales with the frequency from band to band, and
    a band that runs at f has target / f times the gain of the band that runs at target."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.shape != (2,) or frequencies.shape != (2,) or not volts[0] < point < volts[1]:
        raise MeasureError(f"two points either side of {point} V are needed, got {volts}")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)) or frequencies[1] <= frequencies[0]:
        raise MeasureError(f"the frequency must rise with vctrl: {frequencies}")
    slope = (frequencies[1] - frequencies[0]) / (volts[1] - volts[0])
    at_point = np.interp(point, volts, frequencies)
    return float(slope * target / at_point)


def lock_gains(volts, frequencies, at_centre, centre, target):
    """The lock point, and the oscillator gains at the low end, the lock point and the high end of the range for an
    oscillator at target there.

    volts and frequencies are one band's curve at six points, a pair either side of the low end, of centre and of
    the high end, and at_centre is the band's frequency at centre. The lock point is where the band runs at
    target, on the slope at centre."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.shape != (6,) or frequencies.shape != (6,):
        raise MeasureError("three pairs of points are needed")
    pairs = [(volts[index:index + 2], frequencies[index:index + 2]) for index in (0, 2, 4)]
    low, high = (float(np.mean(pairs[index][0])) for index in (0, 2))
    slope = kvco(*pairs[1], centre, np.interp(centre, *pairs[1]))
    lock = centre + (target - at_centre) / slope
    if not low < lock < high:
        raise MeasureError(f"the band holds {target / 1e6:.0f} MHz at {lock:.3f} V, outside {low}..{high} V")
    return lock, (kvco(*pairs[0], low, target), slope, kvco(*pairs[2], high, target))


def read_admittance(path, frequency=REFERENCE):
    """The admittance that a source of an ac run at one frequency sees: a source's current flows into its +
    node, so the admittance is the negative of that current."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape != (1, 3) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: one frequency with a complex value expected")
    if abs(table[0, 0] - frequency) > 1e-6 * frequency:
        raise MeasureError(f"{path}: taken at {table[0, 0]:.6g} Hz, not {frequency:.6g} Hz")
    return complex(-(table[0, 1] + 1j * table[0, 2]))


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"finite values expected, got {values}")
    return float(values[np.argmax(np.abs(values))])


def _curve(volts, current):
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts.ndim != 1 or volts.shape != current.shape or volts.size < 2:
        raise MeasureError("a sweep needs equal, one-dimensional voltage and current arrays")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(current))):
        raise MeasureError("a sweep sample is not a number")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("the sweep voltage must rise")
    return volts, current


def mismatch_pct(volts, up, dn, low=CONTROL_RANGE[0], high=CONTROL_RANGE[1]):
    """Worst |up - dn| over the mean of the two, in percent, across low..high on the output."""
    volts, up = _curve(volts, up)
    _, dn = _curve(volts, dn)
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    if volts[0] > low + 1e-9 or volts[-1] < high - 1e-9 or np.count_nonzero(inside) < 2:
        raise MeasureError(f"the sweep {volts[0]:.3f}..{volts[-1]:.3f} V does not cover {low}..{high} V")
    up, dn = np.abs(up[inside]), np.abs(dn[inside])
    if np.any(up + dn <= 0):
        raise MeasureError("no current flows in part of the sweep")
    return float(np.max(np.abs(up - dn) / ((up + dn) / 2)) * 100)


def at(volts, current, point):
    """The current at one output voltage, interpolated."""
    volts, current = _curve(volts, current)
    if not volts[0] <= point <= volts[-1]:
        raise MeasureError(f"{point} V lies outside the sweep")
    return float(np.interp(point, volts, np.abs(current)))


def compliance(volts, current, centre=0.85, drop=0.1):
    """Lowest and highest output voltage around centre at which the current is still within drop of its centre
    value, interpolated between the sweep's points (an end of the sweep where the band reaches it)."""
    volts, current = _curve(volts, current)
    current = np.abs(current)
    nominal = at(volts, current, centre)
    error = np.abs(current - nominal) - drop * nominal
    index = int(np.argmin(np.abs(volts - centre)))
    if error[index] > 0:
        raise MeasureError("the current at the centre is not within its own band")

    def edge(step):
        inner = index
        while 0 <= inner + step < volts.size and error[inner + step] <= 0:
            inner += step
        outer = inner + step
        if not 0 <= outer < volts.size:
            return float(volts[inner])
        share = error[inner] / (error[inner] - error[outer])
        return float(volts[inner] + share * (volts[outer] - volts[inner]))

    return edge(-1), edge(1)


def doubled_compliance(volts, up_doubled, dn_doubled):
    """The output range over which both doubled currents stay in compliance."""
    low_up, high_up = compliance(volts, up_doubled)
    low_dn, high_dn = compliance(volts, dn_doubled)
    return max(low_up, low_dn), min(high_up, high_dn)


def read_compliance(folder):
    """The doubled currents' compliance from the last run of current_lines in folder."""
    volts, _, _, up_doubled, dn_doubled = read_currents(folder)
    return doubled_compliance(volts, up_doubled, dn_doubled)


def _bands(measured):
    if not measured:
        raise MeasureError("no band has been measured")
    codes = sorted(measured)
    frequencies = np.array([measured[code] for code in codes], dtype=float)
    if any(code not in range(16) for code in codes):
        raise MeasureError(f"a band code lies outside 0..15: {codes}")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError(f"a band frequency is not a positive number: {measured}")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError(f"the frequency does not rise with the band: {measured}")
    return codes, frequencies


def bands_to_measure(measured, target, step=1.055):
    """Bands still needed before two adjacent bands are known to lie either side of target (or an end band
    is known to be nearest). Empty when none is needed.

    measured maps band code to frequency, and step is the expected ratio from one band to the next. The guess
    starts from the measured band nearest the target and never leaves the bands that the measured ones
    leave open, so the search ends."""
    codes, frequencies = _bands(measured)
    below = [code for code, frequency in zip(codes, frequencies) if frequency <= target]
    above = [code for code, frequency in zip(codes, frequencies) if frequency > target]
    low = below[-1] if below else -1
    high = above[0] if above else 16
    if high == low + 1 or low == 15 or high == 0:
        return []
    nearest = int(np.argmin(np.abs(np.log(frequencies / target))))
    guess = codes[nearest] + np.log(target / frequencies[nearest]) / np.log(step)
    first = int(np.clip(np.floor(guess), low, high - 1))
    return [code for code in (first, first + 1) if 0 <= code <= 15 and code not in measured]


def nearest_band(measured, target):
    """The measured band whose frequency lies nearest target."""
    codes, frequencies = _bands(measured)
    return codes[int(np.argmin(np.abs(frequencies - target)))]


def spur_dbc(kvco, amplitude, reference):
    """Reference spur of a sinusoidal control ripple: kvco in Hz/V, amplitude in V, reference in Hz."""
    if kvco <= 0 or reference <= 0:
        raise MeasureError("the oscillator gain and the reference must be positive")
    if amplitude <= 0:
        raise MeasureError("the ripple amplitude must be positive")
    return float(20 * np.log10(kvco * amplitude / (2 * reference)))
