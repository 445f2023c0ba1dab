import os
import re
from pathlib import Path

from kedss.netlist import NetlistError

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def standard_cells(texts, library=LIBRARY):
    """The kit's .subckt text of every sky130_fd_sc_hd cell that the texts instantiate."""
    defined = {name.lower() for text in texts for name in re.findall(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__\w+)", text)}
    used = {name.lower() for text in texts for name in re.findall(r"(?im)^x\S*\s.*?\s(sky130_fd_sc_hd__\w+)\s*$", text)}
    wanted = sorted(used - defined)
    if not wanted:
        return ""
    source = Path(library).read_text()
    parts = []
    for name in wanted:
        match = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends\b.*?$", source)
        if not match:
            raise NetlistError(f"the kit has no {name}")
        parts.append(match[0])
    return "\n".join(parts) + "\n"
