import os
import re
from pathlib import Path

from kedss.netlist import NetlistError, logical_lines

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TRANSISTOR = re.compile(r"\ssky130_fd_pr__\w*fet\w*\s", re.I)


def used_cells(texts):
    return {name.lower() for text in texts for name in re.findall(r"(?im)^x\S*\s.*?\s(sky130_fd_sc_hd__\w+)\s*$", text)}


def first_definitions(texts):
    """Each kit cell's first .subckt body in the texts. ngspice keeps the first and ignores a redefinition."""
    found = {}
    for text in texts:
        for match in re.finditer(r"(?ims)^\.subckt\s+(sky130_fd_sc_hd__\w+)\s.*?^\.ends\b", text):
            found.setdefault(match[1].lower(), match[0])
    return found


def is_extracted(body):
    """A layout extraction: junction areas on every transistor and wiring capacitance. The kit's SPICE has neither."""
    lines = [line for line in logical_lines(body) if not line.startswith(".")]
    transistors = [line for line in lines if TRANSISTOR.search(line + " ")]
    capacitors = [line for line in lines if line[0] in "cC"]
    return bool(transistors) and bool(capacitors) and all(
        re.search(r"\bad=", line, re.I) and re.search(r"\bas=", line, re.I) for line in transistors)


def standard_cells(texts, library=LIBRARY):
    """The kit's plain .subckt text of every sky130_fd_sc_hd cell that the texts instantiate and do not define.

    Under signoff ($SIGNOFF_NETLIST set) this is always empty: every kit cell must come from signoff's netlist in
    its extracted view, and a cell that the netlist lacks, or whose first definition there is the kit's plain
    SPICE, stops the bench. Netlist checks that simulate nothing run outside signoff and get the plain cells."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return _check_extracted(texts, Path(given))

    defined = {name.lower() for text in texts for name in re.findall(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__\w+)", text)}
    wanted = sorted(used_cells(texts) - defined)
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


def _check_extracted(texts, netlist):
    try:
        cells = netlist.read_text()
    except OSError as error:
        raise NetlistError(f"signoff's netlist cannot be read: {error}") from None

    # the netlist is included ahead of the bench's own lines, so its definitions come first
    definitions = first_definitions([cells, *texts])
    missing, plain = [], []
    for name in sorted(used_cells([cells, *texts])):
        if name not in definitions:
            missing.append(name)
        elif not is_extracted(definitions[name]):
            plain.append(name)
    problems = []
    if missing:
        problems.append(f"{netlist} lacks {', '.join(missing)}")
    if plain:
        problems.append(f"the first definition of {', '.join(plain)} in {netlist} is the kit's plain SPICE")
    if problems:
        raise NetlistError(" and ".join(problems) + ": list each kit cell in the bench's cell, as an extracted kit "
                           "cell of signoff/kedss.toml")
    return ""
