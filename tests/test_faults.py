import re
import shutil
import subprocess
import sys

import pytest

from mantle.build import ROOT

SOURCES = ("cells", "mantle", "ulvro", "netlists", "tests/cases")
RECORDS = {"st": ["centroid_test", "matched_pair_test", "mirror_test", "st_stage"], "stb": ["stb_tile"]}
ARRAYS = {"centroid_test": ["bank"], "matched_pair_test": ["pair"], "mirror_test": ["mirror"],
          "st_stage": ["n", "p"], "stb_tile": ["n", "p"]}
FAULTS = {"placer_rows": "centroid coincidence", "ring_gap": "guard-ring closure"}
PROPERTIES = ("centroid coincidence", "dummy presence", "guard-ring closure")
LINE = re.compile(r"^(\S+) (\S+): (PASS|FAIL|NOT APPLICABLE) ([a-z -]+?): ")


def checked(root, variant, cell):
    result = subprocess.run([sys.executable, "-m", "mantle.check", f"build/gds/{variant}/{cell}.gds",
                             f"build/records/{variant}/{cell}.json"], cwd=root, capture_output=True, text=True)
    verdicts = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed line of the checker: {line!r}"
        assert match.group(1) == cell
        verdicts[(match.group(2), match.group(4))] = match.group(3)
    return result.returncode, verdicts


@pytest.fixture(scope="module", params=[None, *FAULTS])
def planted(request, tmp_path_factory):
    """Every record of both variants, built from a copy of the sources with the fault's patch applied."""
    root = tmp_path_factory.mktemp(request.param or "clean")
    for name in SOURCES:
        shutil.copytree(ROOT / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    if request.param:
        with open(ROOT / "tests" / "faults" / f"{request.param}.patch") as patch:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=root, stdin=patch, check=True)
    for variant in RECORDS:
        subprocess.run([sys.executable, "-m", "mantle.build", variant], cwd=root, check=True, capture_output=True)
    return request.param, root


@pytest.mark.parametrize("variant, cell", [(v, c) for v, cells in RECORDS.items() for c in cells])
def test_each_fault_fails_its_property_on_every_array(planted, variant, cell):
    fault, root = planted
    status, verdicts = checked(root, variant, cell)
    assert sorted(verdicts) == sorted((array, name) for array in ARRAYS[cell] for name in PROPERTIES)
    for (array, name), verdict in verdicts.items():
        expected = "FAIL" if fault and FAULTS[fault] == name else "PASS"
        assert verdict == expected, (array, name)
    assert status == (1 if fault else 0)


def test_every_record_is_tried(planted):
    _, root = planted
    found = {variant: sorted(path.stem for path in (root / "build" / "records" / variant).glob("*.json"))
             for variant in RECORDS}
    assert found == RECORDS
