import json
import math
import pathlib
import sys
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb

from mantle.tech import LAYERS

FORMAT = "mantle placement record 1"
NODE_LIMIT = 2_000_000  # nodes of the least-offset search before it gives up with an error
REACH_BITS = 1 << 27  # bits of the search's tables of reachable sums, beyond which it does without them
GUARD_LAYERS = ("tap", "met1")  # layers that a guard segment may name, in the order they are checked
CONDUCTORS = ("licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3")  # from the bottom up
LABELLED = ("li1", "met1", "met2", "met3")
LISTED = 5  # positions named in one reason before the rest are counted

TOP_KEYS = {"format": str, "cell": str, "generator": str, "arrays": list}
ARRAY_KEYS = {"name": str, "model": str, "supply": str, "rows": int, "units": list, "dummies": list}
RING_KEYS = {"guard": list, "unguarded": str}  # an array gives exactly one: its ring's segments, or why it has none
UNIT_KEYS = {"group": str, "row": int, "box": list, "orientation": str}
DUMMY_KEYS = {"row": int, "end": str, "box": list}
SEGMENT_KEYS = {"segment": str, "net": str, "layers": list, "box": list}
KINDS = {str: "a string", int: "a whole number", list: "a list", dict: "an object"}


class CheckError(Exception):
    """A check that cannot go on: the record, the GDS or the search says why. Never a pass."""

    def __init__(self, reason, path=None):
        super().__init__(reason)
        self.reason = reason
        self.path = path


class SearchLimit(CheckError):
    """The least-offset search passed its node count without an answer."""


# NUMBERS
def nm(value):
    """An exact length in nm, as a whole number or a decimal."""
    value = Fraction(value)
    if value.denominator == 1:
        return str(value.numerator)
    return f"{float(value):g}"


def distance(squared):
    """A squared distance in nm^2, printed as nm with two decimals (for reading only)."""
    return f"{math.sqrt(Fraction(squared)):.2f}"


def point(x, y):
    return f"({nm(x)}, {nm(y)})"


def listed(items):
    items = list(items)
    text = ", ".join(items[:LISTED])
    return text + (f" and {len(items) - LISTED} more" if len(items) > LISTED else "")


# RECORD
def is_kind(value, kind):
    if kind is int:
        return isinstance(value, int) and not isinstance(value, bool)
    return isinstance(value, kind)


def fields(entry, keys, where, optional=()):
    if not isinstance(entry, dict):
        raise CheckError(f"{where} is {json.dumps(entry)}, not an object")
    for key, kind in keys.items():
        if key not in entry:
            raise CheckError(f"{where} lacks the key {key!r}")
        if not is_kind(entry[key], kind):
            raise CheckError(f"{where}: {key!r} is {json.dumps(entry[key])}, not {KINDS[kind]}")
    unknown = sorted(set(entry) - set(keys) - set(optional))
    if unknown:
        raise CheckError(f"{where}: unknown key {unknown[0]!r}")


def box_of(value, where):
    if len(value) != 4 or not all(is_kind(v, int) for v in value):
        raise CheckError(f"{where}: box {json.dumps(value)} is not four whole numbers")
    x1, y1, x2, y2 = value
    if x1 >= x2 or y1 >= y2:
        raise CheckError(f"{where}: box {value} is empty or not ordered as [x1, y1, x2, y2]")
    return kdb.Box(x1, y1, x2, y2)


def in_row(entry, keys, where, rows):
    """A unit or a dummy: its keys and types, its box made a kdb.Box, and its row one of the array's."""
    fields(entry, keys, where)
    entry["box"] = box_of(entry["box"], where)
    if not 0 <= entry["row"] < rows:
        raise CheckError(f"{where}: row {entry['row']} is not one of the array's {rows} rows")


def read_record(path):
    """The record as a dict, with every key present and typed and every box a kdb.Box."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CheckError("no such file", path) from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read: {error}", path) from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise CheckError(f"not JSON: {error}", path) from None
    try:
        return checked_record(record)
    except CheckError as error:
        error.path = path
        raise


def checked_record(record):
    if isinstance(record, dict) and "format" in record and record["format"] != FORMAT:
        raise CheckError(f"unknown format {json.dumps(record['format'])}: the checker reads {FORMAT!r}")
    fields(record, TOP_KEYS, "the record")
    if not record["arrays"]:
        raise CheckError("the record holds no array")
    names = set()
    for a, array in enumerate(record["arrays"]):
        where = f"arrays[{a}]"
        fields(array, ARRAY_KEYS, where, optional=RING_KEYS)
        where = f"array {array['name']!r}"
        if array["name"] in names:
            raise CheckError(f"{where} is recorded twice")
        names.add(array["name"])
        if not array["supply"]:
            raise CheckError(f"{where}: the supply is empty")
        if array["rows"] < 1:
            raise CheckError(f"{where}: rows is {array['rows']}, give 1 or more")
        if not array["units"]:
            raise CheckError(f"{where} has no unit")
        for u, unit in enumerate(array["units"]):
            at = f"{where} units[{u}]"
            in_row(unit, UNIT_KEYS, at, array["rows"])
            if not unit["group"]:
                raise CheckError(f"{at}: the group name is empty")
            if unit["orientation"] not in ("R0", "MY"):
                raise CheckError(f"{at}: orientation {unit['orientation']!r} is neither R0 nor MY")
        empty = sorted(set(range(array["rows"])) - {unit["row"] for unit in array["units"]})
        if empty:
            raise CheckError(f"{where}: row {empty[0]} holds no unit")
        for d, dummy in enumerate(array["dummies"]):
            at = f"{where} dummies[{d}]"
            in_row(dummy, DUMMY_KEYS, at, array["rows"])
            if dummy["end"] not in ("left", "right"):
                raise CheckError(f"{at}: end {dummy['end']!r} is neither left nor right")
        if ring_of(array, where) == "unguarded":
            continue
        for s, segment in enumerate(array["guard"]):
            at = f"{where} guard[{s}]"
            fields(segment, SEGMENT_KEYS, at)
            segment["box"] = box_of(segment["box"], at)
            if not segment["layers"]:
                raise CheckError(f"{at}: the segment names no layer")
            for layer in segment["layers"]:
                if layer not in GUARD_LAYERS:
                    raise CheckError(f"{at}: unknown layer {json.dumps(layer)} in guard segment "
                                     f"{segment['segment']!r} (known: {', '.join(GUARD_LAYERS)})")
    return record


def ring_of(array, where):
    """Which of the ring keys the array gives, "guard" with one segment or more or "unguarded" with a reason."""
    given = [key for key in RING_KEYS if key in array]
    for key in given:
        if not is_kind(array[key], RING_KEYS[key]):
            raise CheckError(f"{where}: {key!r} is {json.dumps(array[key])}, not {KINDS[RING_KEYS[key]]}")
    if len(given) > 1:
        raise CheckError(f"{where} gives both a guard list and 'unguarded': give the ring's segments or the "
                         f"reason it has none, not both")
    wanted = "list the segments of the ring around it, or give 'unguarded' with the reason it has none"
    if not given:
        raise CheckError(f"{where} lacks the key 'guard': {wanted}")
    if given == ["unguarded"] and not array["unguarded"].strip():
        raise CheckError(f"{where}: 'unguarded' gives no reason")
    if given == ["guard"] and not array["guard"]:
        raise CheckError(f"{where}: the guard list is empty: {wanted}")
    return given[0]


# LAYOUT
@dataclass
class Gate:
    """One merged poly-over-diff polygon."""
    index: int
    polygon: kdb.Polygon
    box: kdb.Box
    area: Fraction  # nm^2
    x: Fraction  # centre of the bounding box
    y: Fraction
    island: int  # index of the merged diffusion polygon that holds it

    @property
    def at(self):
        return point(self.x, self.y)

    def overlaps(self, box):
        if not self.box.overlaps(box):
            return False
        return self.polygon.is_box() or not (kdb.Region(self.polygon) & kdb.Region(box)).is_empty()


class Drawn:
    """The record's cell read from the GDS and flattened, with its gates and, on demand, its nets."""

    def __init__(self, path, name):
        path = pathlib.Path(path)
        if not path.is_file():
            raise CheckError("no such file", path)
        self.path = path
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"not a readable layout: {error}", path) from None
        if not self.layout.has_cell(name):
            raise CheckError(f"holds no cell {name!r}, which the record names", path)
        if abs(self.layout.dbu - 0.001) > 1e-12:
            raise CheckError(f"database unit is {self.layout.dbu} um: the record's coordinates are in 1 nm", path)
        self.top = self.layout.cell(name)
        self.top.flatten(-1, True)
        self.index = {name: self.layout.layer(*LAYERS[name]) for name in ("diff", "poly", "tap") + CONDUCTORS}
        for metal in LABELLED:
            self.index[f"{metal}.label"] = self.layout.layer(*LAYERS[f"{metal}.label"])
        self._l2n = None

        diff = self.region("diff")
        self.islands = list(diff.each())
        self.gates = []
        for polygon in (self.region("poly") & diff).merged().each():
            box = polygon.bbox()
            self.gates.append(Gate(len(self.gates), polygon, box, Fraction(polygon.area2(), 2),
                                   Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2),
                                   self._island(polygon)))

    def region(self, name):
        return kdb.Region(self.top.begin_shapes_rec(self.index[name])).merged()

    def _island(self, polygon):
        for index, island in enumerate(self.islands):
            if island.bbox().overlaps(polygon.bbox()) and not (kdb.Region(island) & kdb.Region(polygon)).is_empty():
                return index
        raise CheckError(f"gate at {polygon.bbox().center()} lies on no diffusion", self.path)

    # NETS: diffusion beside the gates, tap and poly up through licon to met3, named by the labels
    def net(self, layer, x, y):
        """The net on a layer ("sd" for diffusion less poly, or "poly") at a point, or None."""
        if self._l2n is None:
            self._extract()
        return self._l2n.probe_net(self._layers[layer], kdb.Point(x, y))

    def _extract(self):
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {name: l2n.make_layer(self.index[name], name) for name in ("diff", "poly", "tap") + CONDUCTORS}
        layers["sd"] = layers["diff"] - layers["poly"]
        l2n.register(layers["sd"], "sd")
        for name in ("sd", "tap", "poly") + CONDUCTORS:
            l2n.connect(layers[name])
        for name in ("sd", "tap", "poly"):
            l2n.connect(layers[name], layers["licon"])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            l2n.connect(layers[lower], layers[upper])
        for metal in LABELLED:
            l2n.connect(layers[metal], l2n.make_text_layer(self.index[f"{metal}.label"], f"{metal}.label"))
        l2n.extract_netlist()
        self._l2n, self._layers = l2n, layers


def net_name(net):
    if net is None:
        return "nothing"
    return repr(net.name) if net.name else f"an unlabelled net ({net.expanded_name()})"


# CLAIMS: every gate to the one recorded box that it overlaps
@dataclass
class Claim:
    array: int
    kind: str  # "unit" or "dummy"
    entry: int  # index in the array's units or dummies
    box: kdb.Box

    def name(self, record):
        array = record["arrays"][self.array]
        if self.kind == "unit":
            return f"unit {self.entry} ({array['units'][self.entry]['group']}) of array {array['name']!r}"
        dummy = array["dummies"][self.entry]
        return f"{dummy['end']} dummy {self.entry} of row {dummy['row']} of array {array['name']!r}"


def claims(drawn, record):
    """(owner of each gate index, gates of each (array, kind, entry)), refusing a gate claimed twice
    and a unit that claims no gate or more than one."""
    boxes = []
    for a, array in enumerate(record["arrays"]):
        boxes += [Claim(a, "unit", u, unit["box"]) for u, unit in enumerate(array["units"])]
        boxes += [Claim(a, "dummy", d, dummy["box"]) for d, dummy in enumerate(array["dummies"])]
    owner, held = {}, {(c.array, c.kind, c.entry): [] for c in boxes}
    for gate in drawn.gates:
        hits = [claim for claim in boxes if gate.overlaps(claim.box)]
        if len(hits) > 1:
            raise CheckError(f"the gate at {gate.at} is claimed by two recorded boxes: "
                             f"{hits[0].name(record)} and {hits[1].name(record)}", drawn.path)
        if hits:
            owner[gate.index] = hits[0]
            held[(hits[0].array, hits[0].kind, hits[0].entry)].append(gate)
    for claim in boxes:
        found = held[(claim.array, claim.kind, claim.entry)]
        if claim.kind == "unit" and not found:
            raise CheckError(f"{claim.name(record)}: its box {claim.box} claims no gate", drawn.path)
        if len(found) > 1:
            raise CheckError(f"{claim.name(record)}: its box {claim.box} claims {len(found)} gates, "
                             f"at {listed(g.at for g in found)}", drawn.path)
    return owner, {key: found[0] for key, found in held.items() if found}


# LEAST-OFFSET SEARCH
def offsets(placed):
    """Common centre and each group's squared distance from it, exactly.

    placed lists (group, (x, y), weight), one per unit; every centroid is weighted by the units' weights.
    """
    total = sum(Fraction(weight) for _, _, weight in placed)
    cx = sum(Fraction(weight) * x for _, (x, _), weight in placed) / total
    cy = sum(Fraction(weight) * y for _, (_, y), weight in placed) / total
    sums = {}
    for group, (x, y), weight in placed:
        w, sx, sy = sums.get(group, (0, 0, 0))
        sums[group] = (w + Fraction(weight), sx + Fraction(weight) * x, sy + Fraction(weight) * y)
    return (cx, cy), {group: (sx / w - cx) ** 2 + (sy / w - cy) ** 2 for group, (w, sx, sy) in sums.items()}


def _lcm_of_denominators(values):
    found = 1
    for value in values:
        found = math.lcm(found, Fraction(value).denominator)
    return found


class Search:
    """Exact branch and bound for the least largest offset of any assignment of groups to slots.

    slots lists (x, y) positions (ints or Fractions, nm); groups maps a name to (count, weight), with counts that
    sum to the number of slots. Slots are taken from the outside in, and each node gives the next slot to a group
    with units left. Only assignments strictly better than the best found are looked for, so a node is cut when:

    - some group's centroid cannot come nearer than the best value to the common centre, with the group's
      remaining count anywhere among the remaining slots and the centre anywhere the other groups can move it,
      and with each coordinate sum on the lattice that the slots' coordinates span;
    - on one axis, the coordinate sums that the groups still need to stay nearer than the best value cannot be
      made from the remaining slots: each group's sum must be one that its remaining count can make (from a
      table of reachable sums), and for every set of groups the sum they need is compared with the least and
      the greatest sum of as many remaining slots;
    - its state was met before: the same remaining counts and coordinate sums, with groups of equal count and
      weight taken as interchangeable.
    """

    SUBSETS = 5  # with more groups, only single groups, their complements and all groups are compared
    ROUNDS = 4  # of narrowing the common centre and the groups' sums in turn

    def __init__(self, slots, groups, limit=NODE_LIMIT):
        if not groups:
            raise ValueError("no group to place")
        self.names = sorted(groups)
        for name in self.names:
            count, weight = groups[name]
            if not is_kind(count, int) or count < 1:
                raise ValueError(f"group {name!r}: count {count!r} is not a whole number of 1 or more")
            if isinstance(weight, bool) or not isinstance(weight, (int, Fraction)) or weight <= 0:
                raise ValueError(f"group {name!r}: weight {weight!r} is not a positive int or Fraction")
        self.counts = [groups[name][0] for name in self.names]
        if sum(self.counts) != len(slots):
            raise ValueError(f"{sum(self.counts)} units for {len(slots)} slots")
        if len(slots) > 400:
            raise ValueError(f"{len(slots)} slots: the search takes 400 at most")
        self.limit = limit
        self.nodes = 0
        self.plan = None  # the best assignment found, a group name per slot in the order given

        # integer coordinates from the least one, in steps of their greatest common divisor
        points = [(Fraction(x), Fraction(y)) for x, y in slots]
        den = _lcm_of_denominators([c for p in points for c in p])
        whole = [(int(x * den), int(y * den)) for x, y in points]
        x0, y0 = min(x for x, _ in whole), min(y for _, y in whole)
        step = math.gcd(*[x - x0 for x, _ in whole], *[y - y0 for _, y in whole]) or 1
        self.scale = Fraction(step, den)  # nm per step
        xs, ys = [(x - x0) // step for x, _ in whole], [(y - y0) // step for _, y in whole]

        # integer weights; the least one, w0, is taken out of the common centre, which is then
        # (w0 T + sum of b_h S_h) / W, with T the sum of all slots and S_h a group's coordinate sum
        weights = [Fraction(groups[name][1]) for name in self.names]
        wden = _lcm_of_denominators(weights)
        weights = [int(w * wden) for w in weights]
        common = math.gcd(*weights)
        self.weights = [w // common for w in weights]
        w0 = min(self.weights)
        self.total = sum(n * w for n, w in zip(self.counts, self.weights))  # W
        self.b = [w - w0 for w in self.weights]
        self.moving = any(self.b)  # whether the common centre moves with the assignment
        self.a = [self.total - n * b for n, b in zip(self.counts, self.b)]  # own sum's coefficient in n_g W offset_g
        self.k = [(n * self.total) ** 2 for n in self.counts]  # squared offset = D^2 / k, D = n_g W offset_g
        self.common = math.lcm(*self.k)  # a squared offset times common is a whole number: D^2 factor
        self.factor = [self.common // k for k in self.k]
        n = len(xs)

        # outermost slots first: farthest from the mean, then by position
        sx, sy = sum(xs), sum(ys)
        self.order = sorted(range(n), key=lambda s: (-((n * xs[s] - sx) ** 2 + (n * ys[s] - sy) ** 2), xs[s], ys[s]))
        self.coords = ([xs[s] for s in self.order], [ys[s] for s in self.order])
        self.axes = [axis for axis in (0, 1) if len(set(self.coords[axis])) > 1]  # an axis of one value adds nothing
        self.base = [[w0 * sum(self.coords[axis]) * c for c in self.counts] for axis in (0, 1)]  # n_g w0 T

        # every coordinate is a multiple of its axis's grain, so D_g + n_g w0 T is a multiple of q_g
        self.grain = [math.gcd(*values) or 1 for values in self.coords]
        self.q = [[self.grain[axis] * math.gcd(self.a[g], *[n * b for h, b in enumerate(self.b) if h != g])
                   for g, n in enumerate(self.counts)] for axis in (0, 1)]

        # sums of the r least and r greatest coordinates among the slots from i on
        self.low, self.high = [], []
        for values in self.coords:
            low, high = [], []
            for i in range(n + 1):
                rest = sorted(values[i:])
                low.append([sum(rest[:r]) for r in range(len(rest) + 1)])
                high.append([sum(rest[len(rest) - r:]) for r in range(len(rest) + 1)])
            self.low.append(low)
            self.high.append(high)

        # the sums, in grains, that r of the slots from i on can make, as bit masks, where the masks stay small
        top = max(self.counts)
        self.reachable = {}
        for axis in self.axes:
            grain, values = self.grain[axis], self.coords[axis]
            width = sum(sorted(values)[-top:]) // grain + 1
            if width * (n + 1) * (top + 1) > REACH_BITS:
                continue
            masks = [[1] + [0] * top]
            for value in reversed(values):
                after, value = masks[-1], value // grain
                masks.append([1] + [after[r] | after[r - 1] << value for r in range(1, top + 1)])
            self.reachable[axis] = masks[::-1]

        g = len(self.names)
        if g <= self.SUBSETS:
            self.subsets = [[h for h in range(g) if mask >> h & 1] for mask in range(1, 2 ** g)]
        else:
            self.subsets = [[h] for h in range(g)] + [[h for h in range(g) if h != e] for e in range(g)]
            self.subsets.append(list(range(g)))
        self.subsets = [members for members in self.subsets if len(members) > 1]  # single groups: in the windows

        classes = {}
        for index, name in enumerate(self.names):
            classes.setdefault((self.counts[index], self.weights[index]), []).append(index)
        self.classes = list(classes.values())
        self.alike = any(len(members) > 1 for members in self.classes)  # groups that are interchangeable

    def run(self, bound=None):
        """The least largest squared offset (nm^2, a Fraction). With a bound, the squared offset of an assignment
        known to exist, only better assignments are looked for and the bound is returned when there is none."""
        self.nodes = 0
        self.plan = None
        self.seen = set()
        self._set_best(None if bound is None else Fraction(bound) / self.scale ** 2)
        remaining = list(self.counts)
        sums = ([0] * len(self.names), [0] * len(self.names))
        self.assigned = [None] * len(self.order)
        self._count()
        if self.lower(0, remaining, sums) is not None:
            self._descend(0, remaining, sums)
        return self.best * self.scale ** 2

    def _set_best(self, best):
        """The best value found, in steps^2, and for each group the least D^2 sum that reaches it."""
        self.best = best
        if best is not None:
            self.cut = [(best.numerator * k + best.denominator - 1) // best.denominator for k in self.k]

    def _count(self):
        self.nodes += 1
        if self.nodes > self.limit:
            raise SearchLimit(f"the least-offset search passed {self.limit} nodes without an answer")

    def lower(self, i, remaining, sums):
        """A lower bound on the largest squared offset of any completion, in steps^2 times self.common, or None
        when no completion can be better than the best value found, so that the node is cut.
        At a leaf the bound is the assignment's own value."""
        best, counts, a, b = self.best, self.counts, self.a, self.b
        d = ([0] * len(counts), [0] * len(counts))
        spans = {}
        for axis in self.axes:
            s, low, high, base, q, found = sums[axis], self.low[axis][i], self.high[axis][i], \
                self.base[axis], self.q[axis], d[axis]
            lo = [s[g] + low[r] for g, r in enumerate(remaining)]
            hi = [s[g] + high[r] for g, r in enumerate(remaining)]
            spans[axis] = (lo, hi)
            if self.moving:
                blo = sum(map(int.__mul__, b, lo))
                bhi = sum(map(int.__mul__, b, hi))
            for g, n in enumerate(counts):
                if self.moving:
                    least = a[g] * lo[g] - base[g] - n * (bhi - b[g] * hi[g])
                    most = a[g] * hi[g] - base[g] - n * (blo - b[g] * lo[g])
                else:
                    least, most = a[g] * lo[g] - base[g], a[g] * hi[g] - base[g]
                if least > 0:  # the least value of the lattice from least on
                    found[g] = least + (-(least + base[g])) % q[g]
                elif most < 0:
                    found[g] = (most + base[g]) % q[g] - most
                else:  # the lattice point nearest to zero
                    r = base[g] % q[g]
                    found[g] = min(r, q[g] - r)
        worst = 0
        for g, factor in enumerate(self.factor):
            value = d[0][g] ** 2 + d[1][g] ** 2
            if best is not None and value >= self.cut[g]:
                return None
            worst = max(worst, value * factor)
        if best is not None:
            for axis in self.axes:
                # on this axis |D| may take what the other axis leaves below the best value
                margin = [math.isqrt(self.cut[g] - 1 - d[1 - axis][g] ** 2) for g in range(len(counts))]
                if not self._fits(axis, i, remaining, sums[axis], margin, *spans[axis]):
                    return None
        return worst

    def _fits(self, axis, i, remaining, s, margin, lo, hi):
        """Whether the remaining slots can give every group, on this axis, a sum that keeps its |D| within its
        margin of the common centre: each group alone, then every set of groups against as many remaining slots.

        The sums that the groups may take bound the common centre, which bounds the sums again, until neither
        moves (at most ROUNDS times; with equal weights the centre is fixed and once is enough).
        """
        w, grain, masks = self.total, self.grain[axis], self.reachable.get(axis)
        fixed = self.base[axis][0] // self.counts[0]  # w0 T
        first, last = list(lo), list(hi)  # the sums that each group may still take
        centre = None
        for _ in range(self.ROUNDS):
            cl = fixed + sum(b * v for b, v in zip(self.b, first))  # W C lies in [cl, ch]
            ch = fixed + sum(b * v for b, v in zip(self.b, last))
            if (cl, ch) == centre:
                break
            centre = (cl, ch)
            for g, n in enumerate(self.counts):
                # W S_g within the margin of n_g W C, on a multiple of the grain
                f = max(-((margin[g] - n * cl) // (w * grain)) * grain, first[g])
                t = min((n * ch + margin[g]) // (w * grain) * grain, last[g])
                if f > t:
                    return False
                if masks is not None:  # the nearest sums that the remaining slots can make
                    mask = masks[i][remaining[g]]
                    above = mask >> ((f - s[g]) // grain)
                    below = mask & ((1 << ((t - s[g]) // grain + 1)) - 1)
                    if not above or not below:
                        return False
                    f += ((above & -above).bit_length() - 1) * grain
                    t = s[g] + (below.bit_length() - 1) * grain
                    if f > t:
                        return False
                first[g], last[g] = f, t
            if not self.moving:
                break
        low, high = self.low[axis][i], self.high[axis][i]
        for members in self.subsets:
            r = sum(remaining[g] for g in members)
            if (sum(last[g] - s[g] for g in members) < low[r]
                    or sum(first[g] - s[g] for g in members) > high[r]):
                return False
        return True

    def _key(self, remaining, sums):
        if self.alike:
            return tuple(tuple(sorted((remaining[g], sums[0][g], sums[1][g]) for g in members))
                         for members in self.classes)
        return (*remaining, *sums[0], *sums[1])

    def _descend(self, i, remaining, sums):
        """Every completion of a node that was not cut when it was made."""
        xs, ys = self.coords
        if i == len(self.order):
            value = self.lower(i, remaining, sums)  # exact at a leaf; None unless better than the best found
            if value is not None:
                self._set_best(Fraction(value, self.common))
                self.plan = [None] * len(self.order)
                for position, slot in enumerate(self.order):
                    self.plan[slot] = self.names[self.assigned[position]]
            return
        x, y = xs[i], ys[i]
        children = []
        for g, r in enumerate(remaining):
            if r == 0:
                continue
            remaining[g] -= 1
            sums[0][g] += x
            sums[1][g] += y
            key = self._key(remaining, sums)
            if key not in self.seen:
                self.seen.add(key)
                self._count()
                value = self.lower(i + 1, remaining, sums)
                if value is not None:
                    children.append((value, g))
            remaining[g] += 1
            sums[0][g] -= x
            sums[1][g] -= y
        children.sort()
        for value, g in children:
            if self.best is not None and value * self.best.denominator >= self.best.numerator * self.common:
                break
            remaining[g] -= 1
            sums[0][g] += x
            sums[1][g] += y
            self.assigned[i] = g
            self._descend(i + 1, remaining, sums)
            remaining[g] += 1
            sums[0][g] -= x
            sums[1][g] -= y


def least_offset(slots, groups, bound=None, limit=NODE_LIMIT):
    """The least value that the largest squared offset of a group from the common centre can take, over every
    assignment of the groups (name -> (count, weight)) to the slots ((x, y) in nm), as a Fraction in nm^2.

    A bound, the largest squared offset of an assignment known to exist, is returned when nothing does better.
    Past limit nodes the search raises SearchLimit.
    """
    return Search(slots, groups, limit).run(bound)


# PROPERTIES
CENTROID, DUMMIES, GUARD = "centroid coincidence", "dummy presence", "guard-ring closure"


@dataclass
class Outcome:
    status: str  # PASS, FAIL or NOT APPLICABLE
    name: str  # the property
    text: str

    def line(self, cell, array):
        return f"{cell} {array}: {self.status} {self.name}: {self.text}"


def verdict(name, reasons, figures):
    if reasons:
        return Outcome("FAIL", name, "; ".join(reasons))
    return Outcome("PASS", name, figures)


@dataclass
class Unit:
    entry: int  # index in the record's units
    group: str
    row: int
    gate: Gate

    @property
    def name(self):
        return f"unit {self.entry} ({self.group})"


class Array:
    """One recorded array with the gates that its units and dummies claim."""

    def __init__(self, drawn, record, index, owner, held):
        self.drawn, self.record, self.index, self.owner = drawn, record, index, owner
        self.entry = record["arrays"][index]
        self.name, self.supply = self.entry["name"], self.entry["supply"]
        self.units = [Unit(u, unit["group"], unit["row"], held[(index, "unit", u)])
                      for u, unit in enumerate(self.entry["units"])]
        self.dummies = {d: held[(index, "dummy", d)] for d in range(len(self.entry["dummies"]))
                        if (index, "dummy", d) in held}
        self.rows = [[unit for unit in self.units if unit.row == row] for row in range(self.entry["rows"])]

    def gates(self):
        return [unit.gate for unit in self.units] + list(self.dummies.values())

    def error(self, reason):
        return CheckError(f"array {self.name!r}: {reason}", self.drawn.path)

    # CENTROID COINCIDENCE
    def centroid(self, holes, limit):
        reasons = self._unclaimed(holes) + self._grid()
        areas = {}
        for unit in self.units:
            areas.setdefault(unit.group, set()).add(unit.gate.area)
        for group, found in sorted(areas.items()):
            if len(found) > 1:
                raise self.error(f"the units of group {group!r} have gates of {len(found)} areas "
                                 f"({', '.join(nm(a) for a in sorted(found))} nm^2): the least-offset search "
                                 f"takes one weight per group")
        placed = [(unit.group, (unit.gate.x, unit.gate.y), unit.gate.area) for unit in self.units]
        _, measured = offsets(placed)
        groups = {group: (sum(1 for unit in self.units if unit.group == group), next(iter(found)))
                  for group, found in areas.items()}
        worst = max(measured.values())
        search = Search([position for _, position, _ in placed], groups, limit)
        try:
            least = search.run(worst)
        except SearchLimit as error:
            raise self.error(error.reason) from None
        beyond = sorted((group for group in measured if measured[group] > least),
                        key=lambda group: (-measured[group], group))
        if beyond:
            farther = [f"{group} {distance(measured[group])} nm" for group in beyond]
            reasons.append(f"group {farther[0]} from the common centre"
                           + (f" (and {', '.join(farther[1:])})" if farther[1:] else "")
                           + f", where the slots allow a largest offset of {distance(least)} nm"
                           + (f", e.g. {self._plan(search.plan)}" if search.plan else ""))
        each = ", ".join(f"{group} {distance(measured[group])} nm" for group in sorted(measured))
        return verdict(CENTROID, reasons, f"least largest offset {distance(least)} nm over {len(self.units)} "
                                          f"slots in {len(self.rows)} row(s); offsets {each}")

    def _plan(self, plan):
        """An assignment of groups to the units' slots, row by row from the left."""
        rows = []
        for row, members in enumerate(self.rows):
            order = sorted(members, key=lambda unit: unit.gate.x)
            rows.append(f"row {row}: " + " ".join(plan[self.units.index(unit)] for unit in order))
        return "; ".join(rows)

    def _unclaimed(self, holes):
        """Gates in the array's region, the box of its units and dummies and any ring's hole, that nothing claims."""
        boxes = [unit["box"] for unit in self.entry["units"]] + [dummy["box"] for dummy in self.entry["dummies"]]
        region = kdb.Box()
        for box in boxes:
            region += box
        area = kdb.Region(region)
        for hole in holes:
            area += kdb.Region(hole)
        area.merge()
        reach = area.bbox()
        found = [gate for gate in self.drawn.gates if gate.index not in self.owner and gate.box.overlaps(reach)
                 and not (kdb.Region(gate.polygon) & area).is_empty()]
        if not found:
            return []
        return [f"unclaimed gate{'s' if len(found) > 1 else ''} at {listed(gate.at for gate in found)}"]

    def _grid(self):
        """Within a row: one line, one pitch inside a diffusion island, one across a break and one across a
        tap column (a break with tap drawn between the two gates).

        The pitch of each kind is its most frequent spacing (the first one met on a tie), and every other
        spacing is named with its two units.
        """
        reasons = []
        taps = self.drawn.region("tap")
        for row, members in enumerate(self.rows):
            lines = sorted({unit.gate.y for unit in members})
            if len(lines) > 1:
                reasons.append(f"row {row}: the gate centres are not on one line (y = "
                               f"{', '.join(nm(y) for y in lines)} nm)")
                continue
            spacings = {}
            order = sorted(members, key=lambda unit: unit.gate.x)
            for left, right in zip(order, order[1:]):
                between = kdb.Box(left.gate.box.right, left.gate.box.bottom, right.gate.box.left, left.gate.box.top)
                if left.gate.island == right.gate.island:
                    kind = "inside an island"
                elif (taps & kdb.Region(between)).is_empty():
                    kind = "across a break"
                else:
                    kind = "across a tap column"
                spacings.setdefault(kind, []).append((right.gate.x - left.gate.x, left, right))
            for kind, found in spacings.items():
                values = [spacing for spacing, _, _ in found]
                pitch = max(values, key=lambda value: (values.count(value), -values.index(value)))
                odd = [f"{left.name} to {right.name} is {nm(spacing)} nm"
                       for spacing, left, right in found if spacing != pitch]
                if odd:
                    reasons.append(f"row {row}: the pitch {kind} is {nm(pitch)} nm, but {listed(odd)}")
        return reasons

    # DUMMY PRESENCE
    def dummy_presence(self):
        reasons, tied = [], 0
        for row, members in enumerate(self.rows):
            y1 = min(unit.gate.box.bottom for unit in members)
            y2 = max(unit.gate.box.top for unit in members)
            middle = Fraction(y1 + y2, 2)
            inline = [gate for gate in self.drawn.gates if gate.box.bottom < y2 and gate.box.top > y1]
            first = min(members, key=lambda unit: unit.gate.x)
            last = max(members, key=lambda unit: unit.gate.x)
            for end, unit, beyond in (("left", first, [g for g in inline if g.x < first.gate.x]),
                                      ("right", last, [g for g in inline if g.x > last.gate.x])):
                if not beyond:
                    reasons.append(f"no dummy {end} of row {row}: no gate {end} of {unit.name} at {unit.gate.at}")
                    continue
                sign = -1 if end == "left" else 1
                nearest = min(beyond, key=lambda g: (sign * g.x, abs(g.y - middle), g.y))
                claim = self.owner.get(nearest.index)
                if claim is None or (claim.array, claim.kind) != (self.index, "dummy") \
                        or self.entry["dummies"][claim.entry]["row"] != row \
                        or self.entry["dummies"][claim.entry]["end"] != end:
                    what = "claimed by nothing" if claim is None else claim.name(self.record)
                    reasons.append(f"no dummy {end} of row {row}: the nearest gate {end} of {unit.name}, at "
                                   f"{nearest.at}, is {what}, not this row's {end} dummy")
                    continue
                problem = self._tie(nearest, f"{end} dummy of row {row} at {nearest.at}")
                if problem:
                    reasons.append(problem)
                else:
                    tied += 1
        return verdict(DUMMIES, reasons, f"{tied} row ends, each with a dummy whose gate and diffusions are on "
                                         f"{self.supply!r}")

    def _tie(self, gate, name):
        """Why a dummy's gate and both diffusions are not on the supply, or None."""
        box = gate.box
        cy = (box.bottom + box.top) // 2
        terminals = {"gate": self.drawn.net("poly", (box.left + box.right) // 2, cy),
                     "left diffusion": self.drawn.net("sd", box.left - 1, cy),
                     "right diffusion": self.drawn.net("sd", box.right + 1, cy)}
        nets = {None if net is None else net.cluster_id for net in terminals.values()}
        if len(nets) > 1 or None in nets:
            return (f"dummy terminals on different nets: {name}: "
                    + ", ".join(f"{terminal} on {net_name(net)}" for terminal, net in terminals.items()))
        net = terminals["gate"]
        if net.name != self.supply:
            return f"dummy on {net_name(net)}, not the supply {self.supply!r}: {name}"
        return None

    # GUARD-RING CLOSURE
    def guard_ring(self):
        """The outcome and the holes of the layers that close."""
        if "unguarded" in self.entry:
            return Outcome("NOT APPLICABLE", GUARD, f"no ring, as the record says: {self.entry['unguarded']}"), []
        segments = self.entry["guard"]
        reasons, holes, figures = [], [], []
        gates = self.gates()
        for layer in [name for name in GUARD_LAYERS if any(name in s["layers"] for s in segments)]:
            inside = kdb.Region()
            for segment in segments:
                if layer in segment["layers"]:
                    inside.insert(segment["box"])
            shapes = (self.drawn.region(layer) & inside.merged()).merged(True, 0)
            pieces = list(shapes.each())
            if not pieces:
                reasons.append(f"{layer}: gap: no {layer} inside the recorded segments")
                continue
            if len(pieces) > 1:
                reasons.append(f"{layer}: gap: the {layer} inside the recorded segments is {len(pieces)} pieces, "
                               f"at {listed(str(p.bbox()) for p in pieces)}")
                continue
            ring = pieces[0]
            if ring.holes() == 0:
                reasons.append(f"{layer}: gap: the {layer} ring {ring.bbox()} has no hole")
                continue
            if ring.holes() > 1:
                reasons.append(f"{layer}: more than one hole: the {layer} ring {ring.bbox()} has {ring.holes()}")
                continue
            hole = kdb.Polygon(list(ring.each_point_hole(0)))
            holes.append(hole)
            outside = [gate for gate in gates if not (kdb.Region(gate.polygon) - kdb.Region(hole)).is_empty()]
            if outside:
                reasons.append(f"{layer}: gate outside the hole {hole.bbox()}: {listed(g.at for g in outside)}")
                continue
            box = hole.bbox()
            figures.append(f"{layer} one ring, hole {box.width()} x {box.height()} nm")
        return verdict(GUARD, reasons, "; ".join(figures) + f"; {len(gates)} gates inside"), holes


# COMMAND
def check(gds, record_path, limit=NODE_LIMIT):
    """(cell, array, outcome) for every property of every array, or CheckError when the check cannot be made."""
    record = read_record(record_path)
    drawn = Drawn(gds, record["cell"])
    owner, held = claims(drawn, record)
    found = []
    for index, entry in enumerate(record["arrays"]):
        array = Array(drawn, record, index, owner, held)
        guard, holes = array.guard_ring()
        for outcome in (array.centroid(holes, limit), array.dummy_presence(), guard):
            found.append((record["cell"], entry["name"], outcome))
    return found


def main(argv):
    usage = "usage: python -m mantle.check GDS RECORD"
    if argv[:1] in (["-h"], ["--help"]):
        print(usage)
        return 0
    if len(argv) != 2:
        print(usage, file=sys.stderr)
        return 2
    gds, record = argv
    try:
        found = check(gds, record)
    except CheckError as error:
        print(f"error: {error.path or gds}: {error.reason}", file=sys.stderr)
        return 2
    except Exception as error:  # a crash is never a pass
        print(f"error: {gds}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for cell, array, outcome in found:
        print(outcome.line(cell, array))
    return 1 if any(outcome.status == "FAIL" for _, _, outcome in found) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
