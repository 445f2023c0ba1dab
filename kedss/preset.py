import numpy as np

from kedss.measure import MeasureError, crossings, read_wrdata

# a node counts as preset when it stays within this of vpre, and the bias as settled within this share
TOLERANCE = 5e-3
SETTLED_SHARE = 0.01
STARTS = {"low": 0.5, "high": 1.2}
EN_AT = 5e-9
PRESET_AT = 205e-9
STOP = 410e-9
STEP = 0.5e-9
# vpre is taken this long before the preset edge, ahead of the edge's feedthrough
BEFORE = 10e-9
# the last stretch of the run in which the bias must already sit within its share
SETTLED_FOR = 100e-9

SIGNALS = ["en", "vpre_cold", "pump_cold", "tvc_cold", "preset",
           "vpre_low", "vctrl_low", "c1_low", "vpre_high", "vctrl_high", "c1_high"]


def _cell(name, en_source, preset_source, sensed):
    """One bias cell driving its own filter, loaded as in the core, with the pump disabled on vctrl."""
    lines = [
        f"ren_{name} {en_source} en_in_{name} 100",
        f"xen_{name} en_in_{name} 0 0 vdd vdd en_{name} sky130_fd_sc_hd__buf_1",
        f"rpreset_{name} {preset_source} preset_in_{name} 100",
        f"xpreset_{name} preset_in_{name} 0 0 vdd vdd preset_{name} sky130_fd_sc_hd__buf_1",
        f"xbias_{name} en_{name} ibias_pump_{name} ibias_tvc_{name} vpre_{name} vdd 0 bias",
        f"xfilter_{name} vctrl_{name} vpre_{name} preset_{name} vdd 0 filter",
        f"cest_vpre_{name} vpre_{name} 0 20f",
        f"cest_vctrl_{name} vctrl_{name} 0 15f",
    ]
    if sensed:
        # pfet diodes like the consumers' inputs, with the currents sensed
        lines += [f"vpump_{name} pump_sense_{name} ibias_pump_{name} 0",
                  f"xpump_load_{name} pump_sense_{name} pump_sense_{name} vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5",
                  f"vtvc_{name} tvc_sense_{name} ibias_tvc_{name} 0",
                  f"xtvc_load_{name} tvc_sense_{name} tvc_sense_{name} vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5"]
    else:
        lines += [f"xtvc_load_{name} ibias_tvc_{name} ibias_tvc_{name} vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5",
                  f"xpump_{name} pump_off vdd pump_off vdd pump_off pump_off ibias_pump_{name} vctrl_{name} vdd 0 pump"]
    return lines


def deck_lines(output="preset.txt", c1="mid"):
    """ngspice lines of one run that gives the bias settling time and the preset time from 0.5 V and 1.2 V.

    The caller includes the corner's models and the cells (bias, filter, pump, sky130_fd_sc_hd__buf_1) and
    sets the parameter vdd. The cold cell starts at EN_AT with its preset closed and the filter at 0 V. The
    two retarget cells run enabled from their operating point, and their presets close at PRESET_AT with the
    filter at 0.5 V and at 1.2 V. c1 is the filter's inner C1 node. The waveforms go to output, for read."""
    probes = [
        "v(en_cold)", "v(vpre_cold)", "i(vpump_cold)", "i(vtvc_cold)", "v(preset_low)",
        "v(vpre_low)", "v(vctrl_low)", f"v(xfilter_low.{c1})",
        "v(vpre_high)", "v(vctrl_high)", f"v(xfilter_high.{c1})",
    ]
    ics = []
    for name, volts in STARTS.items():
        ics += [f"v(vctrl_{name})={volts}", f"v(xfilter_{name}.{c1})={volts}"]
    return [
        "vsupply vdd 0 {vdd}",
        "vhigh high 0 {vdd}",
        "vlow low 0 0",
        "xpump_off low 0 0 vdd vdd pump_off sky130_fd_sc_hd__buf_1",
        f"ven_cold en_cold_source 0 pwl(0 0 {EN_AT * 1e9:g}n 0 {EN_AT * 1e9 + 0.3:g}n {{vdd}})",
        f"vpreset_retarget preset_source 0 pwl(0 0 {PRESET_AT * 1e9:g}n 0 {PRESET_AT * 1e9 + 0.3:g}n {{vdd}})",
        *_cell("cold", "en_cold_source", "high", sensed=True),
        *_cell("low", "high", "preset_source", sensed=False),
        *_cell("high", "high", "preset_source", sensed=False),
        f".ic v(vctrl_cold)=0 v(xfilter_cold.{c1})=0 " + " ".join(ics),
        ".control",
        f"tran {STEP * 1e9:g}n {STOP * 1e9:g}n",
        f"wrdata {output} {' '.join(probes)}",
        ".endc",
    ]


def _edge(time, value, name):
    level = value[-1] / 2
    if level < 0.5:
        raise MeasureError(f"{name} ends at {value[-1]:.3f} V, not high")
    found = crossings(time, value, level, "rise")
    if found.size != 1:
        raise MeasureError(f"{name} rises {found.size} times, once expected")
    return float(found[0])


def _last_outside(time, gap, limit, start):
    """Time after start at which gap falls within limit for good, interpolated between samples."""
    outside = np.nonzero((time > start) & (gap > limit))[0]
    if outside.size == 0:
        raise MeasureError(f"nothing moved after {start * 1e9:.1f} ns")
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"still {gap[-1] * 1e3:.2f} mV off at the end of the run")
    t0, t1, g0, g1 = time[last], time[last + 1], gap[last], gap[last + 1]
    return t0 + (g0 - limit) * (t1 - t0) / (g0 - g1)


def read(path):
    """Bias settling time from en, and preset time from the preset edge for each start, in seconds."""
    time, columns = read_wrdata(path, SIGNALS)
    en_at = _edge(time, columns["en"], "en")
    preset_at = _edge(time, columns["preset"], "preset")

    # bias: vpre and both currents within SETTLED_SHARE of their final values
    settled = []
    for name in ("vpre_cold", "pump_cold", "tvc_cold"):
        value = columns[name]
        final = value[-1]
        if (name == "vpre_cold" and final < 0.2) or (name != "vpre_cold" and not final > 0):
            raise MeasureError(f"{name} ends at {final:.3g}: the bias did not start")
        settled.append(_last_outside(time, np.abs(value / final - 1), SETTLED_SHARE, en_at))
    bias_at = max(settled)
    if bias_at > time[-1] - SETTLED_FOR:
        raise MeasureError(f"the bias settles at {bias_at * 1e9:.0f} ns, too close to the end of the run")

    figures = {"bias_settle_s": bias_at - en_at, "vpre_v": float(columns["vpre_cold"][-1]),
               "i_pump_a": float(columns["pump_cold"][-1]), "i_tvc_a": float(columns["tvc_cold"][-1])}

    # preset: both nodes within TOLERANCE of vpre as it was before the edge
    for name, start in STARTS.items():
        vpre = float(np.interp(preset_at - BEFORE, time, columns[f"vpre_{name}"]))
        before = time < preset_at - BEFORE
        for node in ("vctrl", "c1"):
            began = columns[f"{node}_{name}"][before]
            if began.size == 0 or np.max(np.abs(began - start)) > 0.05:
                raise MeasureError(f"{node} of the {name} start does not begin at {start} V")
        gap = np.maximum(np.abs(columns[f"vctrl_{name}"] - vpre), np.abs(columns[f"c1_{name}"] - vpre))
        figures[f"preset_{name}_s"] = _last_outside(time, gap, TOLERANCE, preset_at) - preset_at
    return figures
