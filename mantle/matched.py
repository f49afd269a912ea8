import json

from mantle.devices import Finger, FingerRow, length
from mantle.placer import Group, PlacementError, place
from mantle.tech import rule, snap_down

FORMAT = "mantle placement record 1"
ROW_GAP = rule("poly.2") + rule("licon.8")  # between the gate strap bands of two rows


def fingers(placement, groups, supply, sides=None, dummies=1):
    """The fingers of every row of a placement, with their dummies on the supply.

    A row of one finger width leaves every finger at the row's W. Otherwise each finger is as wide as
    its group, and a dummy as wide as its neighbour, so that it shares the end diffusion where it can.
    """
    by_name = {group.name: group for group in groups}
    sides = sides or {}
    widths = {group.width for group in groups}

    def width(name):
        return {} if len(widths) == 1 else {"width": by_name[name].width}

    rows = []
    for units in placement.rows:
        row = []
        for unit in units:
            group = by_name[unit.group]
            row.append(Finger(unit.group, group.gate, unit.left, unit.right, sides.get(group.gate, "top"),
                              split=unit.split or placement.islands, **width(unit.group)))
        ends = [[Finger("dummy", supply, supply, supply, **width(units[index].group)) for _ in range(dummies)]
                for index in (0, -1)]
        rows.append(ends[0] + row + ends[1])
    return rows


class CentroidArray:
    """Groups of one device model and length, each a count of fingers, interleaved about one centre.

    l is in um and each group's width in nm, as the placer takes it. sides maps a gate net to the side
    of its gate strap, and contacts to where its contact sits, as in FingerRow. Every row ends in a tied
    dummy on the supply, which shares the end diffusion where that is the supply and has an island of
    its own where it is not.
    """

    def __init__(self, name, model, l, groups, supply, rows=1, sides=None, contacts=None, dummies=1):
        self.name, self.model, self.supply = name, model, supply
        self.groups = list(groups)
        self.by_name = {group.name: group for group in self.groups}
        self.placement = place(self.groups, rows, supply)
        widths = {group.width for group in self.groups}
        found = fingers(self.placement, self.groups, supply, sides, dummies)
        # the guard ring faces the lowest row from below and the highest from above
        facing = [("bottom", "top")] if len(found) == 1 else \
            [("bottom",)] + [()] * (len(found) - 2) + [("top",)]
        self.rows = [FingerRow(model, max(widths) / 1000, l, row, supply, contacts, ring_sides)
                     for row, ring_sides in zip(found, facing)]

    def plan(self, x0=0, y0=0):
        """The geometry of a one-row array."""
        if len(self.rows) != 1:
            raise ValueError(f"array {self.name!r} has {len(self.rows)} rows: plan each with plan_rows")
        return self.rows[0].plan(x0, y0)

    def plan_rows(self, x0=0, y0=0):
        """The geometry of every row, the lowest at (x0, y0) and each next one above it."""
        found = []
        for row in self.rows:
            if found:
                below = found[-1].extent.y2
                probe = row.plan(x0, 0)
                y0 = snap_down(below + ROW_GAP - probe.extent.y1)
            found.append(row.plan(x0, y0))
        return found

    def draw(self, cell, x0=0, y0=0):
        geometries = self.plan_rows(x0, y0)
        for geometry in geometries:
            for layer, box in geometry.shapes:
                cell.box(layer, box)
        return geometries

    def entry(self, geometries, ring=None, unguarded=None):
        """The record of this array as drawn, with the segments of the guard ring around it.

        An array drawn without a ring gives unguarded, the reason it has none. With neither, the guard list is
        empty, which the checker refuses as a dropped ring.
        """
        if len(geometries) != len(self.rows):
            raise ValueError(f"array {self.name!r} has {len(self.rows)} rows, and {len(geometries)} are given")
        if unguarded is not None and (ring is not None or not isinstance(unguarded, str) or not unguarded.strip()):
            raise ValueError(f"array {self.name!r}: unguarded is {unguarded!r}; give it as the reason for an "
                             f"array without a ring, and only without one")
        units, dummies = [], []
        for number, (row, geometry) in enumerate(zip(self.rows, geometries)):
            first = next(index for index, finger in enumerate(row.fingers) if not finger.dummy)
            for index, (finger, gate) in enumerate(zip(row.fingers, geometry.gates)):
                if finger.dummy:
                    dummies.append({"row": number, "end": "left" if index < first else "right",
                                    "box": gate.as_list()})
                    continue
                group = self.by_name[finger.group]
                orientation = "R0" if group.a is None or finger.left == group.a else "MY"
                units.append({"group": finger.group, "row": number, "box": gate.as_list(),
                              "orientation": orientation})
        found = {"name": self.name, "model": self.model, "supply": self.supply, "rows": len(self.rows),
                 "units": units, "dummies": dummies}
        if unguarded is not None:
            found["unguarded"] = unguarded
            return found
        found["guard"] = []
        if ring is not None:
            found["guard"] = [{"segment": name, "net": ring.net, "layers": ["tap", "met1"], "box": box.as_list()}
                              for name, box in ring.segments.items()]
        return found


class MatchedPair(CentroidArray):
    """Two equal devices, interleaved in one row or cross-coupled in two. W and L are in um."""

    def __init__(self, name, model, w, l, fingers, a, b, supply, rows=1, sides=None, contacts=None):
        width = length("W", w)
        groups = [Group(label, fingers, width, *nets) for label, nets in (("a", a), ("b", b))]
        super().__init__(name, model, l, groups, supply, rows, sides, contacts)


class CurrentMirror(CentroidArray):
    """A diode-connected reference and outputs of integer ratios to it, on one gate and one supply.

    fingers is the reference's finger count, and outputs maps each output's drain net to its ratio.
    """

    def __init__(self, name, model, w, l, fingers, gate, supply, outputs, rows=1, contacts=None):
        width = length("W", w)
        groups = [Group("ref", fingers, width, gate, supply, gate)]
        for drain, ratio in outputs.items():
            if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
                raise PlacementError(f"output {drain!r} has a ratio of {ratio!r}: give a whole number from 1")
            groups.append(Group(drain, fingers * ratio, width, gate, supply, drain))
        super().__init__(name, model, l, groups, supply, rows, None, contacts)


class PlacementRecord:
    """The placement record of one cell: which drawn gates belong to which group, and the guard rings."""

    def __init__(self, cell, generator):
        self.cell, self.generator = cell, generator
        self.arrays = []

    def add(self, entry):
        if any(found["name"] == entry["name"] for found in self.arrays):
            raise ValueError(f"array {entry['name']!r} is recorded twice in {self.cell}")
        self.arrays.append(entry)

    def as_dict(self):
        return {"format": FORMAT, "cell": self.cell, "generator": self.generator, "arrays": self.arrays}

    def text(self):
        return json.dumps(self.as_dict(), indent=1) + "\n"


__all__ = ["CentroidArray", "CurrentMirror", "Group", "MatchedPair", "PlacementRecord"]
