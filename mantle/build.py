import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(f"cells.{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cells(variant):
    found = []
    for path in sorted((ROOT / "cells").glob("*.py")):
        module = load(path)
        if variant in getattr(module, "VARIANTS", ()):
            found.append(module)
    return found


def main(argv):
    if not argv:
        print("usage: python -m mantle.build VARIANT [CELL ...]", file=sys.stderr)
        return 2
    variant, wanted = argv[0], set(argv[1:])
    modules = cells(variant)
    if not modules:
        print(f"no cell is built for variant {variant!r}", file=sys.stderr)
        return 1
    for module in modules:
        if wanted and module.NAME not in wanted:
            continue
        cell = module.build(variant)
        out = ROOT / "build" / "gds" / variant / f"{module.NAME}.gds"
        cell.write(str(out))
        box = cell.bbox()
        print(f"{module.NAME}: {box.width / 1000:.3f} x {box.height / 1000:.3f} um -> {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
