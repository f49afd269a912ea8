DBU_UM = 0.001  # one database unit is 1 nm
GRID = 5  # manufacturing grid in nm

# GDS LAYER, DATATYPE
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

# RULES in nm, named as in the kit's periphery rules
RULES = {
    "poly.1a": 150,  # poly width
    "poly.1b": 350,  # channel length of a gate over lvtn
    "poly.2": 210,  # poly spacing
    "poly.4": 75,  # poly on field to diff
    "poly.5": 55,  # poly on field to tap
    "poly.7": 250,  # diff beyond poly
    "poly.8": 130,  # poly endcap beyond diff
    "difftap.1": 150,  # diff or tap width
    "difftap.2": 420,  # channel width
    "difftap.3": 270,  # diff and tap spacing
    "difftap.8": 180,  # nwell enclosure of p+ diff
    "difftap.9": 340,  # n+ diff to nwell
    "difftap.10": 180,  # nwell enclosure of n+ tap
    "difftap.11": 130,  # p+ tap to nwell
    "nwell.1": 840,  # nwell width
    "nwell.2a": 1270,  # nwell spacing
    "nwell.5": 400,  # nwell enclosure of dnwell
    "nwell.6": 1030,  # dnwell enclosure of a hole in the nwell
    "nwell.7": 4500,  # nwell to dnwell on another net
    "dnwell.2": 3000,  # dnwell width
    "dnwell.3": 6300,  # dnwell spacing
    "lvtn.1a": 380,  # lvtn width
    "lvtn.4b": 180,  # lvtn enclosure of gate
    "lvtn.10": 380,  # nwell enclosure of lvtn
    "psd.5a": 125,  # implant enclosure of diff
    "psd.5b": 125,  # implant enclosure of tap
    "psd.7": 130,  # implant to opposite diff or tap
    "licon.1": 170,  # licon size
    "licon.2": 170,  # licon spacing
    "licon.5a": 40,  # diff enclosure of licon
    "licon.5c": 60,  # diff enclosure of licon, one of two adjacent sides
    "licon.7": 120,  # tap enclosure of licon, one of two adjacent sides
    "licon.8": 50,  # poly enclosure of poly licon
    "licon.8a": 80,  # poly enclosure of poly licon, one of two adjacent sides
    "licon.11": 55,  # diff licon to gate
    "licon.14": 190,  # poly licon to diff or tap
    "licon.15": 100,  # npc enclosure of poly licon
    "npc.1": 270,  # npc width
    "npc.4": 90,  # npc to gate
    "li.1": 170,  # li1 width
    "li.3": 170,  # li1 spacing
    "li.5": 80,  # li1 enclosure of licon, one of two adjacent sides
    "li.6": 56100,  # li1 area in nm2
    "ct.1": 170,  # mcon size
    "ct.2": 190,  # mcon spacing
    "ct.4": 0,  # li1 enclosure of mcon
    "m1.1": 140,  # met1 width
    "m1.2": 140,  # met1 spacing
    "m1.3b": 280,  # met1 spacing to huge met1
    "m1.4": 30,  # met1 enclosure of mcon
    "m1.5": 60,  # met1 enclosure of mcon, one of two adjacent sides
    "m1.6": 83000,  # met1 area in nm2
    "via.1a": 150,  # via size
    "via.2": 170,  # via spacing
    "via.4a": 55,  # met1 enclosure of via
    "via.5a": 85,  # met1 enclosure of via, one of two adjacent sides
    "m2.1": 140,  # met2 width
    "m2.2": 140,  # met2 spacing
    "m2.4": 55,  # met2 enclosure of via
    "m2.5": 85,  # met2 enclosure of via, one of two adjacent sides
    "m2.6": 67600,  # met2 area in nm2
    "via2.1a": 200,  # via2 size
    "via2.2": 200,  # via2 spacing
    "via2.4": 40,  # met2 enclosure of via2
    "via2.5": 85,  # met2 enclosure of via2, one of two adjacent sides
    "m3.1": 300,  # met3 width
    "m3.2": 300,  # met3 spacing
    "m3.4": 65,  # met3 enclosure of via2
    "m3.6": 240000,  # met3 area in nm2
    "via3.1a": 200,  # via3 size
    "via3.2": 200,  # via3 spacing
    "via3.4": 60,  # met3 enclosure of via3
    "via3.5": 90,  # met3 enclosure of via3, one of two adjacent sides
    "m4.1": 300,  # met4 width
    "m4.2": 300,  # met4 spacing
    "m4.3": 65,  # met4 enclosure of via3
    "m4.4": 240000,  # met4 area in nm2
}


class RuleError(ValueError):
    """A requested geometry breaks a named design rule."""


def rule(name):
    return RULES[name]


def on_grid(value):
    return value % GRID == 0


def um(value):
    """Micrometres to database units, refusing values off the 5 nm grid."""
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or not on_grid(nm):
        raise RuleError(f"{value} um is off the {GRID} nm grid")
    return nm


def snap_down(value):
    return value - value % GRID


# METAL STACK, bottom up: width, spacing and area rules
METALS = {
    "li1": ("li.1", "li.3", "li.6"),
    "met1": ("m1.1", "m1.2", "m1.6"),
    "met2": ("m2.1", "m2.2", "m2.6"),
    "met3": ("m3.1", "m3.2", "m3.6"),
    "met4": ("m4.1", "m4.2", "m4.4"),
}
STACK = list(METALS)

# CUTS between neighbouring metals: size, spacing, then the enclosures below and above, each as
# (on every side, on one pair of opposite sides)
CUTS = {
    "mcon": ("li1", "met1", "ct.1", "ct.2", ("ct.4", "ct.4"), ("m1.4", "m1.5")),
    "via": ("met1", "met2", "via.1a", "via.2", ("via.4a", "via.5a"), ("m2.4", "m2.5")),
    "via2": ("met2", "met3", "via2.1a", "via2.2", ("via2.4", "via2.5"), ("m3.4", "m3.4")),
    "via3": ("met3", "met4", "via3.1a", "via3.2", ("via3.4", "via3.5"), ("m4.3", "m4.3")),
}
HUGE = 3000  # metal wider than this both ways needs the wider spacing of m1.3ab and its kin


def width(metal):
    return rule(METALS[metal][0])


def spacing(metal):
    return rule(METALS[metal][1])


def min_area(metal):
    return rule(METALS[metal][2])


def cut_between(lower, upper):
    for name, (below, above, *_) in CUTS.items():
        if (below, above) == (lower, upper):
            return name
    raise RuleError(f"no cut joins {lower} and {upper}")


def pad(cut, metal):
    """(across, along) of the metal over a cut, with the wider enclosure along; the area rule is not applied."""
    below, above, size, _, enclosure_below, enclosure_above = CUTS[cut]
    if metal not in (below, above):
        raise RuleError(f"{cut} does not land on {metal}")
    every, opposite = enclosure_below if metal == below else enclosure_above
    return rule(size) + 2 * rule(every), rule(size) + 2 * rule(opposite)


def track_pitch(metal):
    """Routing pitch of a track layer, set by the via pads.

    A met1 pad sits beside a wire on the next track, so a met1 via blocks its neighbour tracks over its pad (R3).
    On met2 and met3 pads sit side by side: the pad of the cut from below may be turned either way at a pin,
    and the pad of the cut above keeps its wider enclosure along the track.
    """
    if metal == "met1":
        return pad("via", "met1")[0] // 2 + spacing("met1") + width("met1") // 2
    index = STACK.index(metal)
    below = pad(cut_between(STACK[index - 1], metal), metal)
    above = pad(cut_between(metal, STACK[index + 1]), metal)
    return max(max(below), above[0]) + spacing(metal)
