import copy
import json
import os
import pathlib
import re

import pytest

from mantle.build import ROOT
from ulvro.sizes import DEVICES, FINGER_MOST_UM, ROW_MOST, Sizes, SizesError, load, path_of

VARIANTS = ["st", "stb"]
SIZES = sorted((ROOT / "netlists").glob("*/ulvro.sizes.json"))
BASE = {
    "source": "test case",
    "variant": "st",
    "stages": 13,
    "l_um": 0.5,
    "n": {name: {"units": units, "fingers_per_unit": 2, "finger_um": 27.5}
          for name, units in (("n0", 2), ("n1", 1), ("n2", 1))},
    "p": {name: {"units": units, "fingers_per_unit": 2, "finger_um": 1.68}
          for name, units in (("p0", 2), ("p1", 1), ("p2", 1))},
}
EIGHTH = {"p": {"p0": {"units": 2, "fingers_per_unit": 1, "finger_um": 0.42},
                "p1": {"units": 1, "fingers_per_unit": 1, "finger_um": 0.42},
                "p2": {"units": 1, "fingers_per_unit": 1, "finger_um": 0.42}}}


def changed(path, value):
    """BASE with the value at a dotted key replaced, or removed where value is ... ."""
    data = copy.deepcopy(BASE)
    *parents, last = path.split(".")
    node = data
    for key in parents:
        node = node[key]
    if value is ...:
        del node[last]
    else:
        node[last] = value
    return data


def refused(data, *words):
    with pytest.raises(SizesError) as caught:
        Sizes(data, "case.json")
    for word in ("case.json",) + words:
        assert word in str(caught.value)
    return str(caught.value)


# COMMITTED FILES
@pytest.mark.parametrize("variant", VARIANTS)
def test_committed_sizes_load(variant):
    sizes = load(variant, path_of(variant))
    assert sizes.variant == variant
    assert sizes.stages == 13


@pytest.mark.parametrize("variant", VARIANTS)
def test_no_pfet_below_3_36_um(variant):
    found = load(variant, path_of(variant))
    assert found.narrow_pfets() == []
    assert all(device.finger >= 420 for device in found.devices.values())


def test_sizes_file_exists_for_both_rings():
    assert [p.parent.name for p in SIZES] == VARIANTS


def test_pfet_one_step_under_3_36_um_is_flagged():
    assert Sizes(changed("p.p1.finger_um", 1.675)).narrow_pfets() == ["p1"]
    assert Sizes(changed("p.p1.finger_um", 1.68)).narrow_pfets() == []


def test_the_narrow_one_is_named_in_either_order():
    data = changed("p.p1.units", 2)
    data["p"]["p2"]["finger_um"] = 0.84
    assert Sizes(data).narrow_pfets() == ["p2"]
    data = changed("p.p2.units", 2)
    data["p"]["p1"]["finger_um"] = 0.84
    assert Sizes(data).narrow_pfets() == ["p1"]


# LIMITS, AT AND ONE STEP PAST
@pytest.mark.parametrize("key", [f"{name[0]}.{name}.finger_um" for name in DEVICES])
def test_finger_at_0_42_um_is_taken_and_0_415_refused(key):
    assert Sizes(changed(key, 0.42)).devices[key.split(".")[1]].finger == 420
    refused(changed(key, 0.415), key, "difftap.2")


def test_length_at_0_35_um_is_taken_and_0_345_refused():
    assert Sizes(changed("l_um", 0.35)).l == 350
    refused(changed("l_um", 0.345), "l_um", "poly.1b")


def test_three_stages_are_taken_and_two_refused():
    assert Sizes(changed("stages", 3)).stages == 3
    refused(changed("stages", 2), "stages", "at least 3")


def test_even_stage_count_is_refused():
    refused(changed("stages", 14), "stages", "odd")


@pytest.mark.parametrize("key", ["n.n0.units", "p.p2.fingers_per_unit"])
def test_counts_of_one_are_taken_and_zero_refused(key):
    Sizes(changed(key, 1))
    refused(changed(key, 0), key, "at least 1")


@pytest.mark.parametrize("key, value", [
    ("n.n1.finger_um", -27.5),
    ("l_um", -0.5),
    ("p.p0.finger_um", 1.6825),
])
def test_negative_and_off_grid_lengths_are_refused(key, value):
    refused(changed(key, value), key)


@pytest.mark.parametrize("key", ["n.n1.finger_um", "p.p0.finger_um", "l_um"])
@pytest.mark.parametrize("value", [-27.5, -0.005, 0])
def test_length_that_is_not_positive_is_named_as_such(key, value):
    message = refused(changed(key, value), key, "must be positive")
    assert "difftap.2" not in message and "poly.1b" not in message


# KEYS AND TYPES
@pytest.mark.parametrize("key", ["source", "variant", "stages", "l_um", "n", "p", "n.n2", "p.p1.finger_um",
                                 "n.n0.units", "p.p2.fingers_per_unit"])
def test_missing_key_is_named(key):
    refused(changed(key, ...), key, "missing")


@pytest.mark.parametrize("key, value", [
    ("l_um", "0.5"),
    ("stages", "13"),
    ("stages", 13.0),
    ("stages", True),
    ("n.n0.units", 2.5),
    ("p.p1.finger_um", None),
    ("p.p1.finger_um", [1.68]),
    ("n", [1, 2, 3]),
    ("variant", 5),
])
def test_wrong_type_is_named(key, value):
    refused(changed(key, value), key)


@pytest.mark.parametrize("key", ["n.n3", "p.p0.width_um", "overide", "n.p0"])
def test_unknown_key_is_named(key):
    refused(changed(key, 1), key.split(".")[-1], "not a sizes key")


def test_top_level_that_is_no_object_is_refused():
    refused([1, 2], "JSON object")


# FILES
def write(tmp_path, text):
    path = tmp_path / "ulvro.sizes.json"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("   \n", "empty"),
    ('{"variant": "st", "stages": 13,', "not JSON"),
    ("[13]", "JSON object"),
])
def test_bad_file_is_named(tmp_path, text, words):
    path = write(tmp_path, text)
    with pytest.raises(SizesError, match=words) as caught:
        load("st", path)
    assert str(path) in str(caught.value)


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "ulvro.sizes.json"
    with pytest.raises(SizesError, match="cannot be read") as caught:
        load("st", path)
    assert str(path) in str(caught.value)


def test_key_error_names_the_file(tmp_path):
    path = write(tmp_path, json.dumps(changed("l_um", 0.345)))
    with pytest.raises(SizesError) as caught:
        load("st", path)
    assert str(caught.value).startswith(f"{path}: l_um")


def test_wrong_variant_is_refused(tmp_path):
    with pytest.raises(SizesError, match="variant"):
        load("stb", write(tmp_path, json.dumps(BASE)))


# OVERRIDE OF ONE STAGE
def with_override(stage="7", devices=EIGHTH):
    data = copy.deepcopy(BASE)
    data["overrides"] = {stage: copy.deepcopy(devices)}
    return data


def test_eighth_override_of_stage_7():
    sizes = Sizes(with_override())
    assert sorted(sizes.overrides) == [7]
    for name in ("p0", "p1", "p2"):
        assert sizes.stage(7)[name].width * 8 == sizes.stage(6)[name].width
    for name in ("n0", "n1", "n2"):
        assert sizes.stage(7)[name] == sizes.stage(6)[name]
    assert sizes.narrow_pfets() == []


def test_override_names_a_single_device():
    sizes = Sizes(with_override(devices={"n": {"n2": {"units": 1, "fingers_per_unit": 2, "finger_um": 13.75}}}))
    assert sizes.stage(7)["n2"].finger == 13750
    assert sizes.stage(7)["n0"] == sizes.stage(1)["n0"]


@pytest.mark.parametrize("stage", ["0", "14", "seven", "-1"])
def test_override_of_no_stage_is_refused(stage):
    refused(with_override(stage=stage), f"overrides.{stage}", "stage number")


def test_override_at_the_last_stage_is_taken():
    assert sorted(Sizes(with_override(stage="13")).overrides) == [13]


def test_override_under_the_same_rules():
    devices = copy.deepcopy(EIGHTH)
    devices["p"]["p1"]["finger_um"] = 0.415
    refused(with_override(devices=devices), "overrides.7.p.p1.finger_um", "difftap.2")
    devices = copy.deepcopy(EIGHTH)
    del devices["p"]["p2"]["units"]
    refused(with_override(devices=devices), "overrides.7.p.p2.units", "missing")


@pytest.mark.parametrize("devices, words", [
    ({}, "n or p"),
    ({"q": {}}, "not a sizes key"),
    ({"p": {"n0": EIGHTH["p"]["p0"]}}, "not a sizes key"),
    ({"p": {"p0": BASE["p"]["p0"]}}, "changes nothing"),
])
def test_override_that_is_empty_or_wrong_is_refused(devices, words):
    refused(with_override(devices=devices), "overrides.7", words)


def test_overrides_that_are_no_object_are_refused():
    data = copy.deepcopy(BASE)
    data["overrides"] = [7]
    refused(data, "overrides")


def test_eighth_of_a_finger_is_refused():
    # one eighth of each 1.68 um finger, where the fault would keep the finger count
    devices = {"p": {name: dict(BASE["p"][name], finger_um=0.21) for name in ("p0", "p1", "p2")}}
    refused(with_override(devices=devices), "overrides.7.p.p0.finger_um", "difftap.2")


def test_stage_named_twice_in_the_overrides_is_refused():
    data = with_override()
    data["overrides"]["07"] = copy.deepcopy(EIGHTH)
    refused(data, "overrides.07", "second time")


# WIDEST FINGER
@pytest.mark.parametrize("key", ["n.n1.finger_um", "p.p0.finger_um"])
def test_finger_of_the_widest_model_is_taken_and_one_grid_step_wider_refused(key):
    assert Sizes(changed(key, 1010.0)).devices[key.split(".")[1]].finger == 1010000
    refused(changed(key, 1010.005), key, "1010.005 um is wider than 1010 um", "kit's lvt models")


@pytest.mark.parametrize("value", [1e6, 1e300])
def test_finger_far_too_wide_is_refused_as_too_wide_not_off_the_grid(value):
    message = refused(changed("n.n0.finger_um", value), "n.n0.finger_um", "wider than 1010 um")
    assert "grid" not in message


def test_widest_finger_is_the_end_of_the_widest_bin_of_both_lvt_models():
    """The kit's combined models, as the benches load them: the last width bin of each lvt device."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so the kit's models cannot be read"
    text = (pathlib.Path(pdk) / "sky130A/libs.tech/combined/continuous/models_fet.spice").read_text()
    for model in ("nlowvt_model", "plowvt_model"):
        blocks = re.findall(rf"^\.model {model}\.\d+ [np]mos\n((?:\+.*\n)+)", text, re.MULTILINE)
        widest = {float(value) for block in blocks for value in re.findall(r"wmax = (\S+)", block)}
        assert len(blocks) > 10 and widest, f"no width bins of {model} read"
        assert max(widest) * 1e6 == pytest.approx(FINGER_MOST_UM, abs=1e-9)


# FINGERS IN ONE ROW
def network(kind, units, fingers_per_unit, finger_um):
    names = ("n0", "n1", "n2") if kind == "n" else ("p0", "p1", "p2")
    return {name: {"units": count, "fingers_per_unit": fingers_per_unit, "finger_um": finger_um}
            for name, count in zip(names, units)}


@pytest.mark.parametrize("kind, finger_um", [("n", 27.5), ("p", 1.68)])
@pytest.mark.parametrize("units, fingers_per_unit", [((254, 1, 1), 1), ((126, 1, 1), 2), ((1, 1, 2), 64)])
def test_row_of_256_fingers_is_taken(kind, finger_um, units, fingers_per_unit):
    data = copy.deepcopy(BASE)
    data[kind] = network(kind, units, fingers_per_unit, finger_um)
    assert sum(device.fingers for name, device in Sizes(data).devices.items() if name[0] == kind) == ROW_MOST


@pytest.mark.parametrize("kind, finger_um", [("n", 27.5), ("p", 1.68)])
@pytest.mark.parametrize("units, fingers_per_unit, count", [((255, 1, 1), 1, 257), ((1, 1, 1), 86, 258),
                                                            ((1000000, 1, 1), 4, 4000008)])
def test_row_past_256_fingers_is_refused_with_the_reason(kind, finger_um, units, fingers_per_unit, count):
    data = copy.deepcopy(BASE)
    data[kind] = network(kind, units, fingers_per_unit, finger_um)
    refused(data, f"{kind} puts {count} fingers in one row, over the 256", "placer")


def test_override_past_256_fingers_in_a_row_is_refused():
    devices = {"n": {"n0": {"units": 252, "fingers_per_unit": 1, "finger_um": 27.5}}}
    assert sum(Sizes(with_override(devices=devices)).stage(7)[name].fingers for name in ("n0", "n1", "n2")) == 256
    devices["n"]["n0"]["units"] = 253
    refused(with_override(devices=devices), "overrides.7.n puts 257 fingers in one row")
