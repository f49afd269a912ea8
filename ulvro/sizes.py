import argparse
import json
import math
import pathlib

from mantle.build import ROOT
from mantle.tech import GRID, rule
from ulvro.stage import NETWORKS as STAGE_NETWORKS

NETWORKS = {kind: tuple(devices) for kind, devices in STAGE_NETWORKS.items()}
DEVICES = NETWORKS["n"] + NETWORKS["p"]
TOP_KEYS = ("source", "variant", "stages", "l_um", "n", "p")
DEVICE_KEYS = ("units", "fingers_per_unit", "finger_um")
PFET_LEAST_UM = 3.36  # eight times the least pfet finger, so that one eighth can still be drawn
FINGER_MOST_UM = 1010.0  # the widest bin of the kit's nfet_01v8_lvt and pfet_01v8_lvt models ends here

# The placer orders a mirrored row by a search whose time grows about as the fourth power of its finger
# counts (84:86:86 fingers take 15 s) and which recurses once per finger of half the row, so that about
# 1,000 fingers exceed Python's recursion limit. Rows are held to this count to keep every build short.
ROW_MOST = 256  # fingers in one network's row of a stage
ROW_REASON = "because the placer's search for a row's order grows about as the fourth power of its counts"


class SizesError(ValueError):
    """A sizes file that cannot be used, named with its key and the rule it breaks."""


class Device:
    __slots__ = ("name", "units", "fingers_per_unit", "finger")

    def __init__(self, name, units, fingers_per_unit, finger):
        self.name = name
        self.units = units
        self.fingers_per_unit = fingers_per_unit
        self.finger = finger  # nm

    @property
    def fingers(self):
        return self.units * self.fingers_per_unit

    @property
    def width(self):
        """Total gate width in nm."""
        return self.fingers * self.finger

    def __eq__(self, other):
        return isinstance(other, Device) and all(getattr(self, k) == getattr(other, k) for k in self.__slots__)

    def __repr__(self):
        return f"{self.name}: {self.units} x {self.fingers_per_unit} x {self.finger / 1000:g} um"


class Sizes:
    """The devices of every stage, read through one validation."""

    def __init__(self, data, origin="sizes"):
        self.origin = str(origin)
        if not isinstance(data, dict):
            self._fail("", "must hold a JSON object")
        self._keys(data, "", TOP_KEYS, optional=("overrides",))
        if not isinstance(data["source"], str) or not data["source"].strip():
            self._fail("source", "must say where the sizes come from, as a string")
        self.source = data["source"]
        if not isinstance(data["variant"], str) or not data["variant"]:
            self._fail("variant", "must be a variant name, as a string")
        self.variant = data["variant"]
        self.stages = self._whole(data["stages"], "stages", least=3)
        if self.stages % 2 == 0:
            self._fail("stages", f"must be odd for a ring to oscillate, not {self.stages}")
        self.l = self._length(data["l_um"], "l_um", "poly.1b")
        self.devices = {}
        for kind, names in NETWORKS.items():
            self.devices.update(self._network(data[kind], kind, names, names))
            self._row(self.devices, kind, kind)

        self.overrides = {}
        overrides = data.get("overrides", {})
        if not isinstance(overrides, dict):
            self._fail("overrides", "must map a stage number to its devices")
        for number, changes in overrides.items():
            key = f"overrides.{number}"
            if not number.isdigit() or not 1 <= int(number) <= self.stages:
                self._fail(key, f"names no stage: give a stage number from 1 to {self.stages}")
            if int(number) in self.overrides:
                self._fail(key, f"names stage {int(number)} a second time")
            if not isinstance(changes, dict) or not changes:
                self._fail(key, "must give the n or p devices of that stage")
            self._keys(changes, key, (), optional=tuple(NETWORKS))
            devices = dict(self.devices)
            for kind, network in changes.items():
                devices.update(self._network(network, f"{key}.{kind}", NETWORKS[kind], ()))
            if devices == self.devices:
                self._fail(key, "changes nothing")
            for kind in changes:
                self._row(devices, kind, f"{key}.{kind}")
            self.overrides[int(number)] = devices

    # VALIDATION
    def _fail(self, key, rule_text):
        where = f"{self.origin}: {key}" if key else self.origin
        raise SizesError(f"{where} {rule_text}")

    def _keys(self, data, where, required, optional=()):
        prefix = f"{where}." if where else ""
        missing = [key for key in required if key not in data]
        if missing:
            self._fail(prefix + missing[0], "is missing")
        unknown = sorted(set(data) - set(required) - set(optional))
        if unknown:
            self._fail(prefix + unknown[0], f"is not a sizes key (known here: {', '.join(required + optional)})")

    def _number(self, value, key):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self._fail(key, f"must be a number, not {value!r}")
        return value

    def _whole(self, value, key, least):
        self._number(value, key)
        if not isinstance(value, int):
            self._fail(key, f"must be a whole number, not {value!r}")
        if value < least:
            self._fail(key, f"must be at least {least}, not {value}")
        return value

    def _length(self, value, key, rule_name, most=None):
        self._number(value, key)
        if value <= 0:
            self._fail(key, f"must be positive, not {value} um")
        if most is not None and value > most:
            self._fail(key, f"{value} um is wider than {most:g} um, the widest finger that the kit's lvt models "
                            "cover, so ngspice would find no model for it")
        nm = round(value * 1000)
        if abs(nm - value * 1000) > 1e-6 or nm % GRID:
            self._fail(key, f"{value} um is off the {GRID} nm grid")
        if nm < rule(rule_name):
            self._fail(key, f"{value} um is under {rule_name}, the least of {rule(rule_name) / 1000:g} um")
        return nm

    def _network(self, data, key, names, required):
        if not isinstance(data, dict):
            self._fail(key, f"must map each of {', '.join(names)} to its sizes")
        self._keys(data, key, required, optional=tuple(n for n in names if n not in required))
        devices = {}
        for name, entry in data.items():
            where = f"{key}.{name}"
            if not isinstance(entry, dict):
                self._fail(where, "must give units, fingers_per_unit and finger_um")
            self._keys(entry, where, DEVICE_KEYS)
            devices[name] = Device(
                name,
                self._whole(entry["units"], f"{where}.units", least=1),
                self._whole(entry["fingers_per_unit"], f"{where}.fingers_per_unit", least=1),
                self._length(entry["finger_um"], f"{where}.finger_um", "difftap.2", FINGER_MOST_UM),
            )
        return devices

    def _row(self, devices, kind, key):
        count = sum(devices[name].fingers for name in NETWORKS[kind])
        if count > ROW_MOST:
            self._fail(key, f"puts {count} fingers in one row, over the {ROW_MOST} that a row may hold, {ROW_REASON}")

    # QUERIES
    def stage(self, number):
        """The devices of one stage, with its override if it has one."""
        if not 1 <= number <= self.stages:
            raise ValueError(f"stage {number} is not in a ring of {self.stages}")
        return self.overrides.get(number, self.devices)

    def narrow_pfets(self):
        """The pfets under 3.36 um in every stage but an overridden one, which leave no legal one-eighth fault."""
        least = round(PFET_LEAST_UM * 1000)
        return [name for name in NETWORKS["p"] if self.devices[name].width < least]

    def warnings(self):
        """One line for each narrow pfet, which the build draws all the same."""
        return [f"{self.origin}: {name} is {self.devices[name].width / 1000:g} um wide in all, under "
                f"{PFET_LEAST_UM:g} um, so the one-eighth fault (pfet_eighth) cannot be drawn from it"
                for name in self.narrow_pfets()]


def data_of(source, variant, stages, l_nm, devices):
    """The data of a sizes file that holds these devices, without overrides."""
    entry = {name: {"units": d.units, "fingers_per_unit": d.fingers_per_unit, "finger_um": d.finger / 1000}
             for name, d in devices.items()}
    return {"source": source, "variant": variant, "stages": stages, "l_um": l_nm / 1000,
            "n": {name: entry[name] for name in NETWORKS["n"]}, "p": {name: entry[name] for name in NETWORKS["p"]}}


# COMMAND ARGUMENTS

def digits(text, what):
    """A whole number of at least 1, written in the ASCII digits alone, for a command's arguments."""
    if not text.isascii() or not text.isdigit():
        raise argparse.ArgumentTypeError(f"{what} must be written in the digits 0 to 9 alone, not {text!r}")
    if int(text) < 1:
        raise argparse.ArgumentTypeError(f"{what} must be at least 1, not {text}")
    return int(text)


def ratio_of(text):
    """N0:N1:N2 from text such as 2:1:1."""
    parts = text.split(":")
    if len(parts) != 3:
        raise argparse.ArgumentTypeError(f"N0:N1:N2 must be three whole numbers such as 2:1:1, not {text!r}")
    found = tuple(digits(part, f"{name} of N0:N1:N2") for name, part in zip(("N0", "N1", "N2"), parts))
    if sum(found) > ROW_MOST:
        raise argparse.ArgumentTypeError(f"N0:N1:N2 {text} is {sum(found)} units, over the {ROW_MOST} fingers that "
                                         f"one row of the stage may hold, {ROW_REASON}")
    return found


def count_of(text):
    """A count of N fingers per unit."""
    return digits(text, "N fingers per unit")


def path_of(variant):
    return ROOT / "netlists" / variant / "ulvro.sizes.json"


def load(variant, path=None):
    path = pathlib.Path(path) if path else path_of(variant)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise SizesError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise SizesError(f"{path}: is not UTF-8 text (byte 0x{error.object[error.start]:02x} at offset "
                         f"{error.start})") from None
    if not text.strip():
        raise SizesError(f"{path}: is empty")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizesError(f"{path}: is not JSON ({error})") from None
    sizes = Sizes(data, path)
    if sizes.variant != variant:
        raise SizesError(f"{path}: variant holds {sizes.variant!r}, not {variant!r}")
    return sizes
