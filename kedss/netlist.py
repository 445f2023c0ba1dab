import re
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+$", re.I)
KIT_CELL = re.compile(r"sky130_fd_sc_hd__\w+$", re.I)
BRIDGES = {"adc_bridge", "dac_bridge", "d_cosim"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped, control sections left out."""
    lines, control = [], False
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line.strip())
    kept = []
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control:
            kept.append(line)
    return kept


def subcircuits(texts):
    """Every .subckt of the texts: name to (ports, element lines); the lines outside any go under ''."""
    found = {"": ([], [])}
    stack = [""]
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                name = words[1].lower()
                ports = [word for word in words[2:] if "=" not in word]
                found[name] = (ports, [])
                stack.append(name)
            elif key == ".ends":
                if len(stack) == 1:
                    raise NetlistError(".ends with no .subckt open")
                stack.pop()
            else:
                found[stack[-1]][1].append(line)
    if len(stack) != 1:
        raise NetlistError(f".subckt {stack[-1]} is never closed")
    return found


def instance_model(line):
    """The subcircuit or device an X line instantiates."""
    plain = re.sub(r"\s*=\s*", "=", re.sub(r"'[^']*'|\{[^}]*\}", "0", line))
    names = []
    for word in plain.split()[1:]:
        if "=" in word or word.lower() == "params:":
            break
        names.append(word)
    if not names:
        raise NetlistError(f"an instance with no model: {line!r}")
    return names[-1]


def mosfets(found, top):
    """MOSFET instances under top, kit cells' transistors included. Each instance counts once, whatever its m."""
    top = top.lower()
    if top not in found:
        raise NetlistError(f"no .subckt {top}")
    total = 0
    for line in found[top][1]:
        if line[0].lower() not in "xm":
            continue
        model = instance_model(line)
        if MOSFET.match(model):
            total += 1
        elif model.lower() in found:
            total += mosfets(found, model)
        elif line[0].lower() == "x" and not model.lower().startswith("sky130_fd_pr__"):
            raise NetlistError(f"{top}: {model} is defined nowhere")
    return total


def read(paths):
    texts = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path} does not exist")
        texts.append(path.read_text())
    return subcircuits(texts)
