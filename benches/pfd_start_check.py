#!/usr/bin/env python3
"""Figures of the pfd start bench, from the waveforms its deck wrote."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kedss.measure import MeasureError, read_wrdata  # noqa: E402
from kedss.pfd import first_pulses, worst  # noqa: E402

TRACES = ["ref", "fb", "en", "up", "dn", "supply"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = {}
    for run, sign in (("lag", 1), ("lead", -1)):
        time, traces = read_wrdata(folder / f"pfd_start_{run}.txt", TRACES)
        result = first_pulses(time, traces, float(np.median(traces["supply"])) / 2)
        if np.sign(result["applied"]) != sign:
            raise MeasureError(f"the {run} run applied {result['applied'] * 1e9:.3f} ns")
        found[run] = result

    sign_errors = sum(int(np.sign(result["pulse"]) != np.sign(result["applied"])) for result in found.values())
    for run, result in found.items():
        print(f"start_applied_{run}_ns = {result['applied'] * 1e9:.4f}")
        print(f"start_pulse_{run}_ns = {result['pulse'] * 1e9:.4f}")
        print(f"start_error_{run}_ns = {result['error'] * 1e9:.4f}")
        print(f"next_error_{run}_ns = {result['next_error'] * 1e9:.4f}")
    print(f"start_error_ns = {worst([result['error'] for result in found.values()]) * 1e9:.4f}")
    print(f"start_sign_errors = {sign_errors}")
    print(f"start_held_edges = {sum(result['held'] for result in found.values())}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        sys.exit(f"pfd_start_check: {error}")
