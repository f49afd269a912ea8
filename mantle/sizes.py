import json
import pathlib

from mantle.tech import RuleError, um

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICES = ("n0", "n1", "n2", "p0", "p1", "p2")
KEYS = ("variant", "stages", "l_um", "wn_unit_um", "wp_unit_um", "units", "fingers_per_unit")
PFET_LEAST_UM = 3.36  # eight times the least pfet finger, so that one eighth can still be drawn


class Sizes:
    def __init__(self, data):
        missing = [key for key in KEYS if key not in data]
        if missing:
            raise ValueError(f"sizes file lacks {', '.join(missing)}")
        units = data["units"]
        if sorted(units) != sorted(DEVICES):
            raise ValueError(f"sizes file units must name exactly {', '.join(DEVICES)}")
        for name in DEVICES:
            if not isinstance(units[name], int) or units[name] < 1:
                raise ValueError(f"unit count of {name} must be a positive integer")
        if not isinstance(data["fingers_per_unit"], int) or data["fingers_per_unit"] < 1:
            raise ValueError("fingers_per_unit must be a positive integer")
        self.variant = data["variant"]
        self.stages = data["stages"]
        self.units = dict(units)
        self.fingers_per_unit = data["fingers_per_unit"]
        self.l = um(data["l_um"])
        self.unit = {"n": um(data["wn_unit_um"]), "p": um(data["wp_unit_um"])}
        for kind, width in self.unit.items():
            if width % self.fingers_per_unit or (width // self.fingers_per_unit) % 5:
                raise RuleError(f"{kind} unit {width} nm does not split into {self.fingers_per_unit} "
                                "fingers on the 5 nm grid")

    def width(self, device):
        """Total width of one device in nm."""
        return self.unit[device[0]] * self.units[device]

    def finger(self, device):
        """Finger width in nm."""
        return self.unit[device[0]] // self.fingers_per_unit

    def fingers(self, device):
        return self.units[device] * self.fingers_per_unit

    def narrow_pfets(self):
        """The pfets under 3.36 um, which leave no legal one-eighth fault."""
        return [name for name in DEVICES if name[0] == "p" and self.width(name) < um(PFET_LEAST_UM)]


def load(variant, path=None):
    path = pathlib.Path(path) if path else ROOT / "netlists" / variant / "ulvro.sizes.json"
    with open(path) as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path} does not hold a JSON object")
    sizes = Sizes(data)
    if sizes.variant != variant:
        raise ValueError(f"{path} holds variant {sizes.variant!r}, not {variant!r}")
    return sizes
