import pathlib
import re

from mantle.ngspice import NgspiceError, read_columns, run
from mantle.sizing import (FitError, celsius, fit_weak_inversion, specific_current, threshold_voltage,
                           weak_inversion_current)

WIDTH = re.compile(r"(?m)^\.param\s+wf\s*=\s*\S+[ \t]*$")
TEMPERATURE = re.compile(r"(?m)^\.temp\s+(\S+)[ \t]*$")
LEAST_SPREAD = 0.005  # V between drain and source, under which the log of the fit is dominated by its noise
CHECKS = ("a", "b", "c")


def deck_at(text, finger_um):
    """A fit deck with its finger width set."""
    found = WIDTH.findall(text)
    if len(found) != 1:
        raise FitError(f"a fit deck must hold exactly one '.param wf = ...' line, not {len(found)}")
    return WIDTH.sub(f".param wf = {finger_um:g}", text)


def deck_celsius(text):
    found = TEMPERATURE.findall(text)
    if len(found) != 1:
        raise FitError(f"a fit deck must hold exactly one .temp line, not {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise FitError(f"the .temp line of the fit deck reads {found[0]!r}, not a temperature") from None


def grid_points(columns):
    """Fit points (vg, vs, vd, vb, current) of the body on 0 and of the body on the gate."""
    points = []
    for gate, source, drain, fixed, tied in zip(*(columns[name] for name in ("gate", "source", "drain", "fixed",
                                                                               "tied"))):
        if drain - source < LEAST_SPREAD - 1e-9:  # 1 nV: a point at the spread itself stays
            continue
        points.append((gate, source, drain, 0.0, fixed))
        points.append((gate, source, drain, gate, tied))
    return points


def fit_finger(deck, kind, model, finger_um, folder):
    """Run a fit deck at one finger width in its own folder, and return the table entry of that finger."""
    deck = pathlib.Path(deck)
    folder = pathlib.Path(folder)
    text = deck.read_text()
    kelvin = celsius(deck_celsius(text))
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    (folder / deck.name).write_text(deck_at(text, finger_um))
    run(folder / deck.name, folder)
    return entry_of_run(folder, kind, model, finger_um, kelvin)


def entry_of_run(folder, kind, model, finger_um, kelvin, reference=False):
    """The table entry of one finger from the outputs of its fit deck in folder.

    With reference set, the fit holds dibl at 0 and m at 1, as the reference's own current has them.
    """
    folder = pathlib.Path(folder)
    grid = read_columns(folder / "grid.dat", ("gate", "source", "drain", "fixed", "tied"))
    fitted = fit_weak_inversion(grid_points(grid), kelvin, reference)
    sweep = read_columns(folder / "threshold.dat", ("gate", "drain", "current"))
    drains = set(sweep["drain"])
    if len(drains) != 1:
        raise NgspiceError(f"{folder / 'threshold.dat'}: the drain moves during the threshold sweep")
    vt0 = threshold_voltage(sweep["gate"], sweep["current"], drains.pop(), kelvin)
    specific = specific_current(fitted["log_prefactor"], vt0, fitted["slope"], kelvin)

    entry = {
        "kind": kind,
        "model": model,
        "finger_um": finger_um,
        "slope": round(fitted["slope"], 6),
        "dibl": round(fitted["dibl"], 6),
        "factor": round(fitted["factor"], 6),
        "vt0_v": round(vt0, 6),
        "specific_a_per_um": float(f"{specific / finger_um:.6e}"),
        "fit_range_v": max(grid["drain"]),
        "rms_pct": round(fitted["rms_pct"], 3),
        "max_pct": round(fitted["max_pct"], 3),
    }

    # CHECK POINTS, WITH THE PARAMETERS AS WRITTEN
    names = [f"{point}_{quantity}" for point in CHECKS for quantity in ("vg", "vs", "vd", "vb", "id")]
    measured = read_columns(folder / "check.dat", names)
    entry["checks"] = []
    for point in CHECKS:
        vg, vs, vd, vb, simulated = (measured[f"{point}_{quantity}"][0] for quantity in ("vg", "vs", "vd", "vb", "id"))
        if simulated <= 0:
            raise FitError(f"check point {point} of the {finger_um:g} um {kind} finger carries {simulated} A")
        predicted = weak_inversion_current(vg, vs, vd, vb, specific=entry["specific_a_per_um"] * finger_um,
                                           slope=entry["slope"], vt0=entry["vt0_v"], kelvin=kelvin,
                                           dibl=entry["dibl"], factor=entry["factor"], number=True)
        entry["checks"].append({"vg": vg, "vs": vs, "vd": vd, "vb": vb, "simulated_a": simulated,
                                "model_a": float(f"{predicted:.6e}"),
                                "error_pct": round(100 * (predicted / simulated - 1), 3)})
    return entry
