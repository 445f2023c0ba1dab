import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kedss.vco import figures, read_table

VPRE = 0.967

table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "vco_table.txt")
for name, value in figures(table, VPRE).items():
    print(f"{name} = {value:.6g}")
