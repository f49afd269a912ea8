import math
import re
import sys

from mantle.command import answered
from mantle.spice import SpiceError, logical_lines

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?(f)?", re.IGNORECASE)
ELEMENT = re.compile(r"[cxr]\w*")
PARAMETER = re.compile(r"([a-z]\w*)=(\S+)", re.IGNORECASE)
USAGE = "usage: python -m mantle.wirecap NETLIST NET [NET ...]"


class WireCapError(SpiceError):
    """A netlist that cannot be read as asked. Never a zero."""


def number(text):
    """A SPICE number (plain or with a scale suffix, and an optional trailing F), or None."""
    match = VALUE.fullmatch(text)
    if not match:
        return None
    digits, suffix, _ = match.groups()
    value = float(digits) * (SCALE[suffix.lower()] if suffix else 1.0)
    return value if math.isfinite(value) else None


def value_fF(text):
    """A SPICE capacitance (plain float in farads or with a scale suffix) in fF, or None."""
    value = number(text)
    return None if value is None else value * 1e15


# STATEMENTS THAT MAGIC'S EXTRACTION WRITES
def two_nodes_and_value(where, words, kind):
    """The value of an R or C line, which Magic writes as its name, two nodes and one positive number."""
    name = words[0]
    if len(words) < 4:
        raise WireCapError(f"{where}: {kind} {name} has no value: {' '.join(words)!r}")
    if len(words) > 4:
        raise WireCapError(f"{where}: {kind} {name} has {' '.join(words[4:])!r} after its value, "
                           "where Magic writes two nodes and one value")
    value = number(words[3])
    if value is None:
        raise WireCapError(f"{where}: {kind} {name} has an unreadable value {words[3]!r}")
    if value <= 0:
        raise WireCapError(f"{where}: {kind} {name} has the value {words[3]!r}, and only a positive one is read")
    return value


def instance(where, words):
    """Check an X line: its name, nodes, a subcircuit and name=value parameters."""
    name = words[0]
    first = next((n for n, word in enumerate(words) if "=" in word), len(words))
    if first < 3:
        raise WireCapError(f"{where}: instance {name} has no node and subcircuit before its parameters")
    for word in words[first:]:
        parameter = PARAMETER.fullmatch(word)
        if not parameter:
            raise WireCapError(f"{where}: instance {name} has {word!r} where Magic writes a parameter name=value")
        if number(parameter[2]) is None:
            raise WireCapError(f"{where}: instance {name} has an unreadable parameter {word!r}")


def net_totals(path):
    """{net: fF}, the sum of every capacitor that has the net on either terminal.

    Exactly the statements of signoff's extracted netlist are read: comments, .global cards, one .subckt
    with its .ends, and within it X instances, R and C lines. Anything else is an error with its line.
    """
    statements = logical_lines(path)
    if not any(line.split()[0].lower() == ".subckt" for _, line in statements):
        raise WireCapError(f"{path}: no .subckt line in {len(statements)} statements, so no extracted cell")

    totals = {}
    cell, ended = None, False
    for line_number, line in statements:
        where = f"{path}:{line_number}"
        words = line.split()
        card = words[0].lower()

        if card == ".global" and cell is None and not ended and len(words) > 1:
            continue
        if card == ".subckt":
            if cell is not None or ended:
                raise WireCapError(f"{where}: a second .subckt, where Magic writes one cell")
            if len(words) < 2:
                raise WireCapError(f"{where}: .subckt without a name")
            cell = words[1]
            continue
        if card == ".ends":
            if cell is None:
                raise WireCapError(f"{where}: .ends with no .subckt open")
            if len(words) > 2 or words[1:] not in ([], [cell]):
                raise WireCapError(f"{where}: {line!r} does not end .subckt {cell}")
            cell, ended = None, True
            continue
        if not ELEMENT.fullmatch(card):
            raise WireCapError(f"{where}: not a statement that Magic's extraction writes: {line!r}")
        if cell is None:
            raise WireCapError(f"{where}: {words[0]} lies outside the .subckt")

        if card[0] == "x":
            instance(where, words)
        elif card[0] == "r":
            two_nodes_and_value(where, words, "resistor")
        else:
            value = two_nodes_and_value(where, words, "capacitor") * 1e15
            for net in dict.fromkeys(words[1:3]):
                totals[net] = totals.get(net, 0.0) + value
    if cell is not None:
        raise WireCapError(f"{path}: .subckt {cell} has no .ends")
    return totals


def extremes(totals, nets):
    """((net, fF), (net, fF)) of the least and the greatest of the named nets."""
    nets = list(nets)
    if not nets:
        raise WireCapError("no net is named")
    absent = [net for net in nets if net not in totals]
    if absent:
        raise WireCapError(f"no capacitor names the net {', '.join(absent)}")
    least = min(nets, key=lambda net: totals[net])
    greatest = max(nets, key=lambda net: totals[net])
    return (least, totals[least]), (greatest, totals[greatest])


def main(argv):
    status = answered(argv, USAGE, least=2)
    if status is not None:
        return status
    netlist, nets = argv[0], argv[1:]
    try:
        totals = net_totals(netlist)
        (least, least_fF), (greatest, greatest_fF) = extremes(totals, nets)
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name in nets:
        print(f"{name}: {totals[name]:.2f} fF")
    print(f"least: {least} {least_fF:.2f} fF")
    print(f"greatest: {greatest} {greatest_fF:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
