import math
import re
from pathlib import Path

from kedss.measure import MeasureError

BENCH = Path(__file__).resolve().parents[1] / "benches/tvc.sp"
# lines of a good run that the simulation check would take for failures: each stop when of the frames ends
# a run that resume carries on, and errors is the wrong-decision count
ALLOWED = [r"^(run )?simulation interrupted$", r"^errors = \d+$"]


def trip_lines(bench=BENCH):
    """The tvc testbench without its title line and .end, for a deck that adds the corner and the cells.

    At the corner's nominal devices it is one run of four to seven frames that prints trip_pct, the period
    difference at which the decision flips, within 0.1% of the period."""
    lines = Path(bench).read_text().splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasureError(f"{bench} does not end in .end")
    return lines[:-1]


def read_trip(text):
    """The divided period less the reference period, over the reference period, at which the decision flips."""
    values = re.findall(r"(?m)^trip_pct\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise MeasureError(f"one trip_pct expected, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"trip_pct is not a number: {values[0]!r}") from None
    if not math.isfinite(value) or abs(value) >= 5:
        raise MeasureError(f"trip_pct {value} lies outside the search's 5%")
    return value / 100


def capacitor_trip(text):
    """Where the capacitor differences of the 1% shorter and 1% longer frames interpolate to zero, which is the
    trip point less the comparator's offset, as a relative period difference."""
    found = {}
    for name in ("short_mv", "long_mv"):
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise MeasureError(f"one {name} expected, found {len(values)}")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise MeasureError(f"{name} is not a number: {values[0]!r}") from None
    total = found["short_mv"] + found["long_mv"]
    if not (math.isfinite(total) and total > 0):
        raise MeasureError(f"the capacitor differences do not change sign: {found}")
    return -0.01 + 0.02 * found["short_mv"] / total


def trip_point(run):
    """The trip point at the corner of a CoreBench, from its own run of the tvc testbench."""
    text, _ = run.simulate("tvc_trip", trip_lines(), allowed=ALLOWED)
    return read_trip(text)
