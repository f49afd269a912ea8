import re
import sys

from mantle.command import answered
from mantle.spice import SpiceError, logical_lines

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?(f)?", re.IGNORECASE)
USAGE = "usage: python -m mantle.wirecap NETLIST NET [NET ...]"


class WireCapError(SpiceError):
    """A netlist that cannot be read as asked. Never a zero."""


def value_fF(text):
    """A SPICE capacitance (plain float in farads or with a scale suffix) in fF, or None."""
    match = VALUE.fullmatch(text)
    if not match:
        return None
    number, suffix, _ = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0) * 1e15


def net_totals(path):
    """{net: fF}, the sum of every capacitor that has the net on either terminal."""
    totals = {}
    subcircuits = 0
    statements = logical_lines(path)
    for number, line in statements:
        words = line.split()
        if words[0].lower() == ".subckt":
            subcircuits += 1
            continue
        if words[0][0] not in "Cc":
            continue

        if len(words) < 4:
            raise WireCapError(f"{path}:{number}: capacitor {words[0]} has no value: {line!r}")
        text = words[3]
        key, _, given = text.partition("=")
        if given and key.lower() in ("c", "value"):
            text = given
        value = value_fF(text)
        if value is None:
            raise WireCapError(f"{path}:{number}: capacitor {words[0]} has an unreadable value {words[3]!r}")
        for net in dict.fromkeys(words[1:3]):
            totals[net] = totals.get(net, 0.0) + value
    if not subcircuits:
        raise WireCapError(f"{path}: no .subckt line in {len(statements)} statements, so no extracted cell")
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
