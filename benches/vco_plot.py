import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kedss.vco import read_table

parser = argparse.ArgumentParser(description="tuning curves from a vco bench table")
parser.add_argument("table", help="vco_table.txt written by the vco bench")
parser.add_argument("png")
parser.add_argument("--run", default="bench vco, corner tt, schematic")
arguments = parser.parse_args()

table = read_table(arguments.table)
figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
colours = plt.cm.viridis([band / 15 for band in range(16)])
for band in range(16):
    axes.plot(table.vctrl, table.frequency[band], marker="o", markersize=3, linewidth=1, color=colours[band])
    axes.annotate(str(band), (table.vctrl[-1], table.frequency[band, -1]), xytext=(4, -3),
                  textcoords="offset points", fontsize=7)
axes.axhline(960, color="grey", linestyle="--", linewidth=0.8)
axes.axhline(720, color="grey", linestyle=":", linewidth=0.8)
axes.axvline(0.967, color="grey", linestyle="-.", linewidth=0.8)
axes.text(0.51, 965, "960 MHz", fontsize=7, color="grey")
axes.text(0.51, 725, "720 MHz", fontsize=7, color="grey")
axes.text(0.975, table.frequency.min(), "vpre", fontsize=7, color="grey")
axes.set_xlabel("vctrl (V)")
axes.set_ylabel("frequency (MHz)")
axes.set_xlim(table.vctrl[0] - 0.05, table.vctrl[-1] + 0.1)
axes.set_title(f"vco tuning curves, bands 0 to 15 ({arguments.run})", fontsize=10)
axes.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(arguments.png)
