import itertools
from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache

SEARCH_LIMIT = 200_000  # arrangements tried for counts that cannot be mirrored

# The order of a mirrored row is sought one unit of the half row at a time, by recursion, so that about
# 1,000 units exceed Python's recursion limit, and its time grows about as the fourth power of the counts.
UNITS_MOST = 256  # units in one placement


class PlacementError(ValueError):
    """Groups that the placer cannot arrange."""


@dataclass(frozen=True)
class Group:
    name: str
    count: int  # units, one finger each
    width: int  # finger width in nm
    gate: str = None
    a: str = None  # first diffusion net, the source side
    b: str = None


@dataclass(frozen=True)
class Unit:
    group: str
    left: str = None  # diffusion net on the unit's left
    right: str = None
    split: bool = False  # a diffusion break before this unit even where the nets meet


@dataclass
class Placement:
    rows: list  # lists of Unit, the lowest row first
    groups: list
    mirrored: bool  # every group's centroid is on the centre by symmetry
    islands: bool = False  # every unit on an island of its own, so that the slots keep one pitch

    def pattern(self):
        return [" ".join(unit.group for unit in row) for row in self.rows]

    def breaks(self):
        """Diffusion breaks between neighbouring units, every row."""
        return sum(unit.split for row in self.rows for unit in row[1:])


def check(groups, rows):
    if rows not in (1, 2):
        raise PlacementError(f"{rows} rows: the placer arranges one row or two")
    if not groups:
        raise PlacementError("no group to place")
    names = [group.name for group in groups]
    for group in groups:
        if names.count(group.name) > 1:
            raise PlacementError(f"group {group.name!r} is given twice")
        if isinstance(group.count, bool) or not isinstance(group.count, int) or group.count < 1:
            raise PlacementError(f"group {group.name!r} has {group.count!r} units: give a whole number from 1")
        if isinstance(group.width, bool) or not isinstance(group.width, int) or group.width <= 0:
            raise PlacementError(f"group {group.name!r} has a finger width of {group.width!r}: give nm above 0")
    total = sum(group.count for group in groups)
    if total > UNITS_MOST:
        raise PlacementError(f"{total} units: the placer arranges at most {UNITS_MOST}, because it seeks a row's "
                             "order one unit at a time and its time grows about as the fourth power of the counts")
    wired = [group.gate is not None for group in groups]
    if any(wired) and not all(wired):
        raise PlacementError("give the nets of every group or of none")
    for group in groups:
        if group.gate is not None and group.a == group.b:
            raise PlacementError(f"group {group.name!r} has both diffusions on {group.a!r}")


def place(groups, rows=1, supply=None):
    """Units of every group on a grid, interleaved about one centre.

    One row is built as half a row and its mirror image, which needs at most one group of odd count, placed
    in the middle. Two rows take half of every group in the upper row and the same row turned about the
    array centre below it, which needs even counts. Where the nets are given, the order among those that
    keep the centre is the one with the fewest diffusion breaks, a row starting and ending on the supply.
    """
    groups = list(groups)
    check(groups, rows)
    by_name = {group.name: group for group in groups}
    odd = [group for group in groups if group.count % 2]

    if rows == 2:
        if odd:
            listed = ", ".join(f"{group.name} ({group.count})" for group in odd)
            raise PlacementError(f"two rows need an even count of every group, and {listed} is odd")
        upper = _order({group.name: group.count // 2 for group in groups}, by_name, supply, closed=True)
        lower = [_turned(unit) for unit in reversed(upper)]
        return Placement([_marked(lower, by_name), _marked(upper, by_name)], groups, mirrored=True)

    if len(odd) <= 1:
        half = _order({group.name: group.count // 2 for group in groups}, by_name, supply, closed=False)
        middle = []
        if odd:
            # the middle unit cannot share a diffusion with both halves, so it breaks on both sides
            centre = odd[0]
            middle = [Unit(centre.name, centre.a, centre.b, split=bool(half))]
        mirror = [_turned(unit) for unit in reversed(half)]
        if middle and mirror:
            mirror[0] = Unit(mirror[0].group, mirror[0].left, mirror[0].right, split=True)
        return Placement([_marked(half + middle + mirror, by_name)], groups, mirrored=True)

    return _searched(groups, by_name)


def _turned(unit):
    return Unit(unit.group, unit.right, unit.left, unit.split)


def _marked(row, by_name):
    """The row with a break marked before every unit that cannot share its left neighbour's diffusion."""
    marked = row[:1]
    for before, unit in zip(row, row[1:]):
        apart = before.right != unit.left or by_name[before.group].width != by_name[unit.group].width
        marked.append(Unit(unit.group, unit.left, unit.right, unit.split or (apart and unit.left is not None)))
    return marked


def _order(counts, by_name, supply, closed):
    """One row of the given counts: fewest breaks, then fewest neighbours of one group, then the spread order."""
    names = [name for name in by_name if counts.get(name)]
    if not names:
        return []
    wired = by_name[names[0]].gate is not None
    preferred = _spread(counts, names)
    if not wired:
        return [Unit(name) for name in preferred]

    start = tuple(counts[name] for name in names)

    @lru_cache(maxsize=None)
    def best(remaining, net, width, last, position):
        if not any(remaining):
            return ((0 if not closed or net == supply else 1), 0, 0), ()
        found = None
        for index, name in enumerate(names):
            if not remaining[index]:
                continue
            group = by_name[name]
            left = remaining[:index] + (remaining[index] - 1,) + remaining[index + 1:]
            for a, b in ((group.a, group.b), (group.b, group.a)):
                shared = a == net and (width is None or width == group.width)
                cost, rest = best(left, b, group.width, name, position + 1)
                cost = (cost[0] + (not shared), cost[1] + (name == last), cost[2] + (name != preferred[position]))
                if found is None or cost < found[0]:
                    found = (cost, (Unit(name, a, b),) + rest)
        return found

    return list(best(start, supply, None, None, 0)[1])


def _spread(counts, names):
    """Units dealt out so that each group keeps pace with its share of the row."""
    total = sum(counts[name] for name in names)
    placed = {name: 0 for name in names}
    order = []
    for position in range(total):
        lead = max(names, key=lambda name: (Fraction(counts[name] * (position + 1), total) - placed[name],
                                            -names.index(name)))
        placed[lead] += 1
        order.append(lead)
    return order


def offsets(order, weights, positions=None):
    """Each group's distance from the common centre, squared, for units on the given positions.

    With no positions the units sit one pitch apart, and distances are in pitches.
    """
    positions = positions or list(range(len(order)))
    total = sum(weights[name] for name in order)
    centre = Fraction(sum(weights[name] * x for name, x in zip(order, positions)), total)
    found = {}
    for name in dict.fromkeys(order):
        mass = sum(weights[name] for unit in order if unit == name)
        mean = Fraction(sum(weights[name] * x for unit, x in zip(order, positions) if unit == name), mass)
        found[name] = (mean - centre) ** 2
    return found


def _searched(groups, by_name):
    """Counts that no mirror keeps centred: the arrangement whose farthest group is nearest the centre.

    A near mirror image, with one unit of every odd group in the middle, gives the first bound, and a
    branch and bound over the slots from left to right proves it or finds a better one. Every unit gets an
    island of its own, so that the slots keep one pitch whatever the nets.
    """
    weights = {group.name: group.width for group in groups}
    best = _near_mirror(groups, weights)
    if best[0] > _floor(groups, weights):
        best = _bound(groups, weights, best)
    units = [Unit(name, by_name[name].a, by_name[name].b, split=index > 0) for index, name in enumerate(best[1])]
    return Placement([units], groups, mirrored=False, islands=True)


def _floor(groups, weights):
    """A bound under every arrangement's largest offset, squared, in pitches.

    With one weight and an even number of slots, every slot lies an odd number of half pitches from the
    centre, so a group of odd count n sums to an odd number of half pitches and sits at least 1/(2n) off.
    """
    size = sum(group.count for group in groups)
    if len(set(weights.values())) > 1 or size % 2:
        return Fraction(0)
    return max((Fraction(1, 2 * group.count) ** 2 for group in groups if group.count % 2), default=Fraction(0))


def _near_mirror(groups, weights):
    counts = {group.name: group.count // 2 for group in groups}
    half = _spread(counts, [name for name in counts if counts[name]])
    odd = [group.name for group in groups if group.count % 2]
    best = None
    for middle in itertools.permutations(odd):
        order = tuple(half) + middle + tuple(reversed(half))
        worst = max(offsets(order, weights).values())
        if best is None or worst < best[0]:
            best = (worst, order)
    return best


def _bound(groups, weights, best):
    """Branch and bound over the slots 0 .. n-1, one pitch apart, from a known arrangement."""
    names = [group.name for group in groups]
    counts = tuple(group.count for group in groups)
    size = sum(counts)
    mass = sum(weights[name] * count for name, count in zip(names, counts))
    seen = set()
    nodes = 0
    state = {"best": best}

    def span(first, number):
        # least and greatest sum of `number` distinct slots from first .. size-1
        return (number * first + number * (number - 1) // 2,
                number * (size - 1) - number * (number - 1) // 2)

    def visit(index, remaining, sums, order):
        nonlocal nodes
        nodes += 1
        if nodes > SEARCH_LIMIT:
            listed = ":".join(str(count) for count in counts)
            raise PlacementError(f"counts {listed} cannot be mirrored, and proving their least offset takes "
                                 f"more than the {SEARCH_LIMIT} steps that the placer allows")
        key = (index, remaining, sums)
        if key in seen:
            return
        seen.add(key)
        if index == size:
            worst = max(offsets(order, weights).values())
            if worst < state["best"][0]:
                state["best"] = (worst, tuple(order))
            return

        # centroid of each group and of the array, as intervals still open
        low, high, centre_low, centre_high = [], [], 0, 0
        for name, left, total in zip(names, remaining, sums):
            least, most = span(index, left)
            count = counts[names.index(name)]
            low.append(Fraction(total + least, count))
            high.append(Fraction(total + most, count))
            centre_low += weights[name] * (total + least)
            centre_high += weights[name] * (total + most)
        centre_low, centre_high = Fraction(centre_low, mass), Fraction(centre_high, mass)
        for a, b in zip(low, high):
            gap = max(a - centre_high, centre_low - b, 0)
            if gap * gap >= state["best"][0]:
                return

        for position, name in enumerate(names):
            if remaining[position]:
                left = remaining[:position] + (remaining[position] - 1,) + remaining[position + 1:]
                total = sums[:position] + (sums[position] + index,) + sums[position + 1:]
                order.append(name)
                visit(index + 1, left, total, order)
                order.pop()

    if best[0] > 0:
        visit(0, counts, (0,) * len(counts), [])
    return state["best"]
