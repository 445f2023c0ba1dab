import re

from kedss.netlist import BRIDGES, KIT_CELL, instance_model

IDEAL = {"b": "behavioural source", "e": "controlled source", "f": "controlled source", "g": "controlled source",
         "h": "controlled source", "s": "ideal switch", "w": "ideal switch", "l": "ideal inductor"}


def models(found):
    """Every .model card: name to its type."""
    cards = {}
    for _, lines in found.values():
        for line in lines:
            match = re.match(r"(?i)\.model\s+(\S+)\s+(\w+)", line)
            if match:
                cards[match[1].lower()] = match[2].lower()
    return cards


def offenders(found, bench_sources=()):
    """Elements that are not transistors, kit cells, kit passives or the logic's bridges and supplies.

    In the bench level (''), plain R, C and V are allowed only on the nets named in bench_sources; inside
    a subcircuit a plain capacitor is allowed only as a named wire-load estimate (cest_*)."""
    cards = models(found)
    problems = []
    for name, (_, lines) in found.items():
        where = name or "bench"
        for line in lines:
            if line.startswith("."):
                continue
            kind = line[0].lower()
            element = line.split()[0]
            if kind in IDEAL:
                problems.append(f"{where}: {element} is an {IDEAL[kind]}")
            elif kind == "a":
                model = line.split()[-1].lower()
                if cards.get(model) not in BRIDGES:
                    problems.append(f"{where}: {element} is an XSPICE {cards.get(model, 'unknown')} model")
            elif kind == "c":
                if name and not element.lower().startswith("cest_"):
                    problems.append(f"{where}: {element} is an ideal capacitor that is not a wire-load estimate")
                if not name and not set(line.split()[1:3]) & set(bench_sources):
                    problems.append(f"bench: {element} is an ideal capacitor between blocks")
            elif kind in "rvi":
                if name:
                    problems.append(f"{where}: {element} is an ideal {kind.upper()} inside a block")
                elif not set(line.split()[1:3]) & set(bench_sources):
                    problems.append(f"bench: {element} is an ideal {kind.upper()} between blocks")
            elif kind == "x":
                model = instance_model(line)
                if not (model.lower() in found or KIT_CELL.match(model) or model.lower().startswith("sky130_fd_pr__")):
                    problems.append(f"{where}: {element} instantiates {model}, which is neither a cell nor a kit device")
            elif kind != "m":
                problems.append(f"{where}: {element} is not a kit device")
    return problems
