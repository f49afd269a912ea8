from mantle.devices import chain

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
ORDER = "ABCAACBA"  # 4:2:2, every group centred on the row's middle
GROUPS = {"A": "0", "B": "1", "C": "2"}

# gate, diffusion, diffusion
NETWORKS = {
    "n": {"n0": ("in", "vss", "x"), "n1": ("in", "x", "out"), "n2": ("out", "vdd", "x")},
    "p": {"p0": ("in", "vdd", "y"), "p1": ("in", "y", "out"), "p2": ("out", "y", "vss")},
}
SUPPLY = {"n": "vss", "p": "vdd"}
MODEL = {"n": NFET, "p": PFET}


def fingers(kind, sides=None, dummies=1):
    """The row of one network in layout order, dummies included."""
    sides = sides or {"in": "top", "out": "bottom"}
    order = [f"{kind}{GROUPS[letter]}" for letter in ORDER]
    return chain(order, NETWORKS[kind], SUPPLY[kind], sides, dummies)


def finger_width(sizes, kind):
    widths = {sizes.finger(name) for name in NETWORKS[kind]}
    if len(widths) != 1:
        raise ValueError(f"{kind} devices must share one finger width to share a row, got {sorted(widths)}")
    return widths.pop()


def spice_lines(sizes, prefix, nets):
    """One X line per active finger, nets mapping the stage's nets to the caller's."""
    lines = []
    for kind in ("n", "p"):
        width = finger_width(sizes, kind) / 1000
        body = nets[SUPPLY[kind]]
        count = {}
        for finger in fingers(kind):
            if finger.dummy:
                continue
            count[finger.group] = count.get(finger.group, 0) + 1
            name = f"XM{prefix}{finger.group.upper()}{'ABCD'[count[finger.group] - 1]}"
            lines.append(f"{name} {nets[finger.right]} {nets[finger.gate]} {nets[finger.left]} {body} "
                         f"{MODEL[kind]} W={width:g} L={sizes.l / 1000:g}")
    return lines
