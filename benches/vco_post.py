import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kedss.vco import figures, gain_figures, read_points, read_table

VPRE = 0.967

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
found = figures(read_table(folder / "vco_table.txt"), VPRE)
found.update(gain_figures(read_points(folder / "vco_points.txt"), VPRE, float(os.environ["SIGNOFF_VDD"])))
for name, value in found.items():
    print(f"{name} = {value:.6g}")
