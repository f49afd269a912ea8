import importlib.util
import pathlib
import sys

from mantle.command import answered
from mantle.matched import PlacementRecord
from mantle.output import discard, replace, write_text

ROOT = pathlib.Path(__file__).resolve().parent.parent
USAGE = "usage: python -m mantle.build VARIANT [CELL ...]"


def load(path):
    spec = importlib.util.spec_from_file_location(f"cells.{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def modules(variant):
    found = []
    for path in sorted((ROOT / "cells").glob("*.py")):
        module = load(path)
        if variant in getattr(module, "VARIANTS", ()):
            found.append(module)
    return found


def cell_names(module, variant):
    """A generator may draw several cells, such as a stage with its own sizes."""
    return module.names(variant) if hasattr(module, "names") else [module.NAME]


def folder(variant):
    return ROOT / "build" / "gds" / variant


def output(variant, name):
    return folder(variant) / f"{name}.gds"


def record(variant, name):
    return ROOT / "build" / "records" / variant / f"{name}.json"


def remove(path, reason):
    """Discard an output and say so, when there was one."""
    if discard(path):
        print(f"removed {path.relative_to(ROOT)}: {reason}")


def warnings(modules, variant):
    """Each warning that the generators give about their inputs, once, in order."""
    found = {}
    for module in modules:
        if not hasattr(module, "warnings"):
            continue
        # inputs that cannot be read stop the generator's own build, which reports them once
        try:
            found.update(dict.fromkeys(module.warnings(variant)))
        except Exception:
            continue
    return list(found)


def record_text(module, cell):
    found = PlacementRecord(cell.name, pathlib.Path(module.__file__).resolve().relative_to(ROOT).as_posix())
    for entry in cell.arrays:
        found.add(entry)
    return found.text()


def main(argv):
    status = answered(argv, USAGE)
    if status is not None:
        return status
    variant, wanted = argv[0], argv[1:]
    found = modules(variant)
    if not found:
        print(f"no cell is built for variant {variant!r}", file=sys.stderr)
        return 2

    # CELLS OF THIS VARIANT
    failed = []
    jobs = []
    reasons = {}  # one line for each reason, naming every generator that it stopped
    for module in found:
        try:
            names = cell_names(module, variant)
        except Exception as error:
            for path in (output(variant, module.NAME), record(variant, module.NAME)):
                remove(path, f"{module.NAME} cannot list its cells")
            reasons.setdefault(str(error), []).append(module.NAME)
            failed.append(module.NAME)
            continue
        jobs += [(module, name) for name in names]
    for reason, stopped in reasons.items():
        print(f"{', '.join(stopped)}: cannot list {'its' if len(stopped) == 1 else 'their'} cells: {reason}",
              file=sys.stderr)
    known = {name for _, name in jobs}
    unknown = [name for name in wanted if name not in known]

    # a generator that cannot list its cells has said why, and a wanted name may be one of them
    if unknown and not failed:
        listed = ", ".join(sorted(known)) or "none"
        print(f"no cell {', '.join(unknown)} in variant {variant!r} (cells: {listed})", file=sys.stderr)
        return 2

    # DRAW AND WRITE
    drawing = list(dict.fromkeys(module for module, name in jobs if not wanted or name in wanted))
    for line in warnings(drawing, variant):
        print(f"warning: {line}", file=sys.stderr)
    written = set()
    for module, name in jobs:
        if wanted and name not in wanted:
            continue
        out, placed = output(variant, name), record(variant, name)
        try:
            cell = module.build(variant, name)
            replace(out, cell.write)
            if cell.arrays:
                write_text(placed, record_text(module, cell))
                written.add(placed)
            else:
                discard(placed)
        except Exception as error:
            print(f"{name}: {type(error).__name__}: {error}", file=sys.stderr)
            for path in (out, placed):
                remove(path, f"{name} failed to build")
            failed.append(name)
            continue
        written.add(out)
        box = cell.bbox()
        print(f"{name}: {box.width / 1000:.3f} x {box.height / 1000:.3f} um -> {out.relative_to(ROOT)}")

    # a whole build leaves only what it has just written, so no stale layout outlives its cell
    if not wanted:
        records = record(variant, "").parent
        for stale in sorted(folder(variant).glob("*.gds")) + sorted(records.glob("*.json")):
            if stale not in written:
                remove(stale, "not built by this run")
    if failed:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
