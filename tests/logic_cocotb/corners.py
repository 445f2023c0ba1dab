import json
from pathlib import Path

from kedss import model

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "fast")


def measured_file(corner):
    return CASES / f"model_{corner}.json"


def parameters(corner):
    """The corner's parameters as the model bench measured and wrote them (make model-cases)."""
    path = measured_file(corner)
    if not path.exists():
        raise model.ModelError(f"{path} is missing: make model-cases writes it")
    data = json.loads(path.read_text())
    if not isinstance(data, dict) or "bands" not in data:
        raise model.ModelError(f"{path.name} has no band table")
    fields = model.Parameters.__dataclass_fields__
    known = {name: value for name, value in data.items() if name in fields}
    known.setdefault("corner", corner)
    known.setdefault("source", path.name)
    return model.Parameters.from_dict(known)
