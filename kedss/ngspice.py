import os
import re
import subprocess

from pathlib import Path

FAILURE = re.compile(r"(?im)^(error|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*singular matrix|"
                     r".*no such vector|.*could not find|.*measure .* failed|.*not found|.*simulation interrupted|.*too many parameters|"
                     r".*too few parameters|.*unknown subckt)")


INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class SimulationError(RuntimeError):
    pass


def signoff_files():
    """The header and cell netlist that signoff gives a command bench, or stop."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def run(deck, folder, name, minutes=30, init=(), allowed=()):
    """Run one deck in batch mode on one thread. Returns the log and the CPU seconds it took.

    init adds lines to the start-up file that signoff gives ngspice (or, outside signoff, to the same settings).
    allowed lists patterns of lines that this deck expects, such as the end of a run that a 'stop when' cut."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    given = os.environ.get("SPICE_USERINIT_DIR")
    lines = (Path(given) / ".spiceinit").read_text().splitlines() if given else INIT
    settings = folder / f"{name}.init"
    settings.mkdir(exist_ok=True)
    (settings / ".spiceinit").write_text("\n".join([*lines, *init]) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(settings))
    before = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder, timeout=minutes * 60,
                              stdin=subprocess.DEVNULL, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {minutes} minutes") from None
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += done.stdout
    bad = [line for line in text.splitlines() if FAILURE.match(line) and "warning" not in line.lower()
           and not any(re.search(pattern, line) for pattern in allowed)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path}: ngspice exit {done.returncode}: {bad[:3]}")
    return text, cpu


def measures(text):
    """Every 'name = number' line that a deck's .meas or print wrote."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", text):
        found[name.lower()] = float(value)
    return found
