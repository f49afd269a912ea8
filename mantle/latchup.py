from mantle.tech import RuleError, rule, snap_down
from mantle.wells import CLEARANCE, RING

# Magic's full deck grows every tap contact by 14.915 um in square steps (LU.2 and LU.2.1 for n-diffusion,
# LU.3 for p-diffusion), and a ring drawn CLEARANCE around the row has its contacts licon.7 inside
TAP_REACH = 14915
RING_CONTACT = CLEARANCE + (RING - rule("licon.1")) // 2  # row extent to the edge of the ring's contacts
RULES = {"nfet": "LU.2 (LU.2.1 in a deep n-well), n-diffusion to a p+ tap", "pfet": "LU.3, p-diffusion to an n+ tap"}


# TAP COLUMNS IN PAIRS ABOUT THE ROW'S CENTRE
def choose_taps(kind, fingers, widths, ring_sides, sketch):
    """Finger boundaries that get a tap column, so that every diffusion lies within Magic's latch-up reach.

    sketch(taps) plans the row with a tap column at each boundary of taps. A boundary b lies between fingers
    b - 1 and b, and its mirror n - b is taken with it, so that a row that is a mirror image stays one. Each
    step takes the boundary of the left half farthest to the right that still reaches the leftmost diffusion
    left out, and whose met1 keeps m1.2 from every gate pad.
    """
    taps = frozenset()
    count = len(fingers)
    active = [index for index, finger in enumerate(fingers) if not finger.dummy]
    first, last = active[0], active[-1] + 1
    candidates = [boundary for boundary in range(first + 1, last) if 2 * boundary <= count]
    groups = [(finger.group, width) for finger, width in zip(fingers, widths)]
    while True:
        geometry = sketch(taps)
        left = missed(geometry, ring_sides)
        if left is None:
            return taps
        if groups != groups[::-1]:
            why = "its fingers are not a mirror image, so a tap column would move a device's centroid"
            raise RuleError(reach_error(kind, geometry, ring_sides, left, why))
        chosen = None
        for boundary in sorted(set(candidates) - taps, reverse=True):
            trial = taps | {boundary, count - boundary}
            found = sketch(trial)
            if pad_clash(found):
                continue
            after = missed(found, ring_sides)
            column = found.taps[sorted(trial).index(boundary)]
            if after is None or after > column.x2:
                chosen = trial
                break
        if chosen is None:
            raise RuleError(reach_error(kind, geometry, ring_sides, left, "no tap column fits between its gate pads"))
        taps = chosen


# REACH OF THE RING AND THE COLUMNS
def missed(geometry, ring_sides):
    """The leftmost x of diffusion out of reach of every tap contact, or None."""
    ring = geometry.extent.grown(RING_CONTACT)
    reach = [(None, ring.x1 + TAP_REACH), (ring.x2 - TAP_REACH, None)]
    for column in geometry.taps:
        reach.append((column.cx - rule("licon.1") // 2 - TAP_REACH, column.cx + rule("licon.1") // 2 + TAP_REACH))
    low = ring.y1 + TAP_REACH if "bottom" in ring_sides else None
    high = ring.y2 - TAP_REACH if "top" in ring_sides else None
    if low is not None and high is not None and high <= low:
        return None
    left = None
    for island in geometry.islands:
        if (low is not None and island.y2 <= low) or (high is not None and island.y1 >= high):
            continue
        x = island.x1
        while x < island.x2:
            step = [b for a, b in reach if (a is None or a <= x) and (b is None or b >= x)]
            if not step:
                break
            if None in step:
                x = island.x2
                break
            x = max(step) + 1
        if x < island.x2 and (left is None or x < left):
            left = x
    return left


def pad_clash(geometry):
    pads = geometry.pads.values()
    return any(column.grown(rule("m1.2")).overlaps(pad) for column in geometry.taps for pad in pads)


def reach_error(kind, geometry, ring_sides, left, why):
    ring = geometry.extent.grown(RING_CONTACT)
    below, above = geometry.diff.y1 - ring.y1, ring.y2 - geometry.diff.y2
    widest = {("bottom", "top"): 2 * TAP_REACH - below - above, ("bottom",): TAP_REACH - below,
              ("top",): TAP_REACH - above}.get(tuple(ring_sides))
    limit = "no finger is narrow enough" if widest is None or widest < rule("difftap.2") else \
        f"the widest finger is {snap_down(widest) / 1000:g} um"
    return (f"the {kind} row of {len(geometry.fingers)} fingers of W {geometry.w / 1000:g} um and L "
            f"{geometry.l / 1000:g} um has diffusion {(left - geometry.extent.x1) / 1000:g} um from its left "
            f"end out of reach of every tap ({TAP_REACH / 1000:g} um, Magic's {RULES[kind]}), and "
            f"{why}: at this count and length {limit}")
