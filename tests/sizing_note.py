import re

from mantle.build import ROOT

NOTE = ROOT / "doc" / "sizing.md"


def balance_figures():
    """Balance points of doc/sizing.md: (variant, plan) to (acm, dc) in um."""
    figures = {}
    for line in NOTE.read_text().splitlines():
        match = re.match(r"\|\s*`?(st|stb)`?\s*\|\s*`?(\w+)`?\s*\|\s*([\d.]+)\s*\|\s*([\d.]+)\s*\|", line)
        if match:
            figures[(match.group(1), match.group(2))] = (float(match.group(3)), float(match.group(4)))
    return figures
