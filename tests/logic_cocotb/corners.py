import json
from pathlib import Path

from kedss import model

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "fast")
VOLTS = (0.4, 0.5, 0.65, 0.8, 0.967, 1.1, 1.25)
VPRE = 0.967

# Stand-in tables, used only while a corner's measured file is missing. Each is sixteen bands a ratio step
# apart, tuning by a share of their frequency a volt, with the pump, filter, window and bias of the corner's
# block benches (tt, slow and fast of commit d1ce18a).
STAND_IN = {
    "tt": dict(top=1430e6, step=1.056, gain=0.42, up=23.1e-6, boost=46.2e-6, resistance=20e3, c1=31e-12,
               c2=0.84e-12, window=2.93e-9, reset_pulse=0.30e-9, bias_time=0.080e-6),
    "slow": dict(top=1010e6, step=1.057, gain=0.40, up=18.9e-6, boost=37.7e-6, resistance=23.8e3, c1=34.6e-12,
                 c2=0.94e-12, window=3.68e-9, reset_pulse=0.43e-9, bias_time=0.093e-6),
    "fast": dict(top=1850e6, step=1.056, gain=0.42, up=27.9e-6, boost=55.9e-6, resistance=17e3, c1=27.9e-12,
                 c2=0.76e-12, window=2.15e-9, reset_pulse=0.23e-9, bias_time=0.063e-6),
}


def stand_in(corner):
    values = STAND_IN[corner]
    bands = {band: (VOLTS, tuple(values["top"] / values["step"] ** (15 - band) * (1 + values["gain"] * (v - VPRE))
                                 for v in VOLTS))
             for band in range(16)}
    return model.Parameters(bands=bands, up=values["up"], down=values["up"], up_boost=values["boost"],
                            down_boost=values["boost"], resistance=values["resistance"], c1=values["c1"],
                            c2=values["c2"], window_late=values["window"], window_early=values["window"],
                            reset_pulse=values["reset_pulse"], tvc_trip=0.0, vpre=VPRE,
                            bias_time=values["bias_time"], preset_tau=40e-9, corner=corner,
                            source="stand-in table")


def measured_file(corner):
    return CASES / f"model_{corner}.json"


def parameters(corner):
    """The corner's measured parameters from its file in tests/cases, or the stand-in while it is missing."""
    path = measured_file(corner)
    if not path.exists():
        return stand_in(corner)
    data = json.loads(path.read_text())
    if "parameters" in data:
        data = data["parameters"]
    if "bands" not in data:
        raise model.ModelError(f"{path.name} has no band table")
    fields = model.Parameters.__dataclass_fields__
    known = {name: value for name, value in data.items() if name in fields}
    known.setdefault("corner", corner)
    known.setdefault("source", path.name)
    return model.Parameters.from_dict(known)


def source(corner):
    return "measured" if measured_file(corner).exists() else "stand-in"
