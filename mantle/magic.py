import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import klayout.db as kdb

from mantle import build
from mantle.command import answered
from mantle.build import ROOT
from mantle.build import folder as gds_folder
from mantle.output import discard, replace, write_text
from mantle.spice import SpiceError, logical_lines
from mantle.tech import LAYERS

USAGE = "usage: python -m mantle.magic VARIANT [CELL ...]"
MAGICRC = pathlib.Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"

# Magic regrows the implants, lvtn and the contact cuts when it writes GDS, so only these come back as drawn
KEPT = ("diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "nwell", "dnwell")

POWER = re.compile(r"^(vdd|vpwr|vcc)", re.IGNORECASE)
GROUND = re.compile(r"^(vss|vgnd|gnd)", re.IGNORECASE)


class ExportError(Exception):
    """An export that cannot be made; removed names the files that the failed export took away."""

    def __init__(self, message, removed=()):
        super().__init__(message)
        self.removed = list(removed)


def mag_folder(variant):
    return ROOT / "build" / "mag" / variant


def runs_folder(variant):
    return ROOT / "build" / "mag-run" / variant


def run_folder(variant, name):
    return runs_folder(variant) / name


def schematic_path(variant, cell):
    return ROOT / "netlists" / variant / f"{cell}.spice"


def magicrc():
    """The kit's Magic startup file, found only through PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExportError("PDK_ROOT is not set, so the kit's sky130A.magicrc cannot be found")
    path = pathlib.Path(root) / MAGICRC
    if not path.is_file():
        raise ExportError(f"no Magic startup file at {path} (PDK_ROOT={root})")
    return path


# SCHEMATIC
def subcircuits(path):
    """{name: (ports, instance lines)} of every subcircuit in a SPICE file."""
    try:
        statements = logical_lines(path)
    except SpiceError as error:
        raise ExportError(f"schematic {error}") from None
    found = {}
    current = None
    for _, line in statements:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or current is not None:
                raise ExportError(f"{path}: cannot read subcircuit line {line!r}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm":
            found[current][1].append(words)
    if current is not None:
        raise ExportError(f"{path}: subcircuit {current} has no .ends")
    return found


def schematic_ports(path, cell):
    found = subcircuits(path)
    if cell not in found:
        raise ExportError(f"{path} holds no subcircuit {cell}")
    ports = found[cell][0]
    if not ports:
        raise ExportError(f"{path}: subcircuit {cell} has no ports")
    if len(set(ports)) != len(ports):
        raise ExportError(f"{path}: subcircuit {cell} names a port twice")
    return ports


def port_roles(path, cell):
    """{port: (class, use)} where the schematic implies them, and (None, None) where it does not.

    A supply is known by its name. A port that reaches only gates and bodies is an input, and one that reaches
    the channel of at least one nfet and one pfet is a CMOS output.
    """
    found = subcircuits(path)
    if cell not in found:
        raise ExportError(f"{path} holds no subcircuit {cell}")
    return _roles(found, cell, path, ())


def _roles(found, cell, path, above):
    if cell in above:
        raise ExportError(f"{path}: subcircuit {cell} holds itself")
    ports, instances = found[cell]
    touches = {port: set() for port in ports}
    for words in instances:
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) < 2:
            raise ExportError(f"{path}: cannot read instance line {' '.join(words)!r}")
        model, nets = nets[-1], nets[:-1]
        kind = "n" if "nfet" in model else "p" if "pfet" in model else None
        if kind and len(nets) == 4:
            for net, terminal in zip(nets, ("channel", "gate", "channel", "body")):
                if net in touches:
                    touches[net].add(f"{terminal}_{kind}" if terminal == "channel" else terminal)
            continue
        inner = _roles(found, model, path, above + (cell,)) if model in found else {}
        inner_ports = found[model][0] if model in found else []
        if model in found and len(inner_ports) != len(nets):
            raise ExportError(f"{path}: instance {words[0]} of {model} has {len(nets)} nets for "
                              f"{len(inner_ports)} ports")
        for position, net in enumerate(nets):
            if net not in touches:
                continue
            kind_of = inner.get(inner_ports[position], (None, None))[0] if inner_ports else None
            touches[net].add({"input": "gate", "output": "driven"}.get(kind_of, "unknown"))

    roles = {}
    for port in ports:
        touched = touches[port]
        if POWER.match(port):
            roles[port] = ("bidirectional", "power")
        elif GROUND.match(port):
            roles[port] = ("bidirectional", "ground")
        elif "unknown" in touched or not touched:
            roles[port] = (None, None)
        elif touched <= {"gate", "body"} and "gate" in touched:
            roles[port] = ("input", "signal")
        elif "driven" in touched or {"channel_n", "channel_p"} <= touched:
            roles[port] = ("output", "signal")
        else:
            roles[port] = (None, None)
    return roles


# LAYOUT
def read_gds(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ExportError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExportError(f"cannot read GDS {path}: {error}") from None
    return layout


def hierarchy(path, cell):
    """The names of every cell under the named cell of a GDS, and the labels of the cell itself."""
    layout = read_gds(path)
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(each.name for each in layout.each_cell())) or "none"
        raise ExportError(f"{path} holds no cell {cell} (cells: {names})")
    below = [layout.cell(index).name for index in top.called_cells()]
    labels = []
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each():
            if shape.is_text():
                labels.append(shape.text.string)
    return sorted(below), list(dict.fromkeys(labels))


def tcl_word(text):
    if not re.fullmatch(r"[A-Za-z0-9_./+-]+", text):
        raise ExportError(f"cannot pass {text!r} to Magic as a plain word")
    return text


def script(cell, gds, ports, roles, labels, subcells):
    """Magic Tcl that reads the GDS, numbers the ports as the schematic does and saves the cell in the run folder.

    Subcells come from their own export, copied into the run folder, so the cell's uses match their timestamps.
    """
    lines = [
        "proc refuse {message} {",
        "    puts stderr \"export: $message\"",
        "    exit 1",
        "}",
        "",
    ]
    if subcells:
        lines += ["# SUBCELLS, from their own export"]
        lines += [f"load {tcl_word(name)}" for name in subcells]
        lines += ["gds noduplicates true", ""]
    lines += [
        "# LAYOUT",
        f"gds read {tcl_word(str(gds))}",
        f"if {{[lsearch -exact [cellname list allcells] {tcl_word(cell)}] < 0}} {{",
        f"    refuse \"the GDS holds no cell {cell}\"",
        "}",
        f"load {cell}",
        "select top cell",
        "",
        "# PORTS, in the order of the subcircuit line",
    ]
    for index, port in enumerate(ports, start=1):
        lines.append(f"port {tcl_word(port)} index {index}")
    for index, port in enumerate(ports, start=1):
        lines.append(f"if {{[port {port} index] != {index}}} {{refuse \"no port {port} at index {index}\"}}")
    for port in ports:
        port_class, use = roles.get(port, (None, None))
        if port_class:
            lines.append(f"port {port} class {port_class}")
            lines.append(f"port {port} use {use}")
    extra = [label for label in labels if label not in ports]
    if extra:
        lines += ["", "# LABELS THAT ARE NOT PORTS"]
        lines += [f"port {tcl_word(label)} remove" for label in extra]
    lines += ["", f"save {cell}", "quit -noprompt", ""]
    return "\n".join(lines)


def mag_ports(path):
    """[(index, name, class, use)] of the ports declared in a .mag file, by index."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ExportError(f"cannot read {path}: {error}") from None
    if len(lines) < 2 or lines[0] != "magic" or lines[1] != "tech sky130A":
        raise ExportError(f"{path} is not a sky130A Magic cell")
    found = {}
    label = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if words[:1] in (["rlabel"], ["flabel"]):
            label = words[-1]
        elif words[:1] == ["port"]:
            if label is None or len(words) not in (3, 5) or not words[1].isdigit():
                raise ExportError(f"{path}:{number}: cannot read port line {line!r}")
            index = int(words[1])
            use, port_class = (words[3], words[4]) if len(words) == 5 else ("default", "default")
            entry = (index, label, port_class, use)
            if found.get(label, entry) != entry:
                raise ExportError(f"{path}: port {label} is declared twice, differently")
            found[label] = entry
            label = None
        else:
            label = None
    ordered = sorted(found.values())
    indexes = [entry[0] for entry in ordered]
    if len(set(indexes)) != len(indexes):
        raise ExportError(f"{path}: two ports share an index")
    return ordered


def port_problems(found, ports, roles):
    """What differs between the ports read back from a .mag and the schematic's order and roles."""
    problems = []
    names = [entry[1] for entry in found]
    if names != list(ports):
        problems.append(f"ports {' '.join(names) or 'none'}, schematic {' '.join(ports)}")
    for index, name, port_class, use in found:
        if index != names.index(name) + 1:
            problems.append(f"port {name} has index {index}")
        wanted_class, wanted_use = (value or "default" for value in roles.get(name, (None, None)))
        if (port_class, use) != (wanted_class, wanted_use):
            problems.append(f"port {name} is {port_class} {use}, schematic implies {wanted_class} {wanted_use}")
    return problems


# EXPORT
def run_magic(folder, script_text, rcfile, log_name):
    """Run Magic on a script in its own folder, without a display and with nothing on its standard input."""
    if shutil.which("magic") is None:
        raise ExportError("magic is not on PATH")
    write_text(folder / f"{log_name}.tcl", script_text)
    with open(folder / f"{log_name}.log", "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"{log_name}.tcl"],
                              cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode


def export(cell, gds, schematic, out, run, rcfile):
    """Write OUT/CELL.mag from the GDS, with the schematic's ports; remove it and raise when anything fails.

    The run folder is emptied first. A failed export leaves in it only the script and log of its own Magic run, and
    the ExportError names every file that it removed: the older .mag, the earlier run's files and its own .mag.
    """
    out, run = pathlib.Path(out), pathlib.Path(run)
    target = out / f"{cell}.mag"
    written = run / f"{cell}.mag"
    earlier = clear(target, run)
    try:
        run.mkdir(parents=True)
        _export(cell, gds, schematic, out, run, rcfile)
        out.mkdir(parents=True, exist_ok=True)
        replace(target, lambda temporary: shutil.copyfile(written, temporary))
    except Exception as error:
        mine = [written] if discard(written) else []
        if run.is_dir() and not any(run.iterdir()):
            run.rmdir()
        message = str(error) if isinstance(error, ExportError) else f"{cell}: {type(error).__name__}: {error}"
        removed = [path for path in dict.fromkeys(earlier + mine) if not path.exists()]
        raise ExportError(message, removed) from None
    return target


def _export(cell, gds, schematic, out, run, rcfile):
    gds = pathlib.Path(gds).resolve()
    subcells, labels = hierarchy(gds, cell)
    ports = schematic_ports(schematic, cell)
    roles = port_roles(schematic, cell)
    unlabelled = [port for port in ports if port not in labels]
    if unlabelled:
        raise ExportError(f"{gds}: {cell} has no label for port {', '.join(unlabelled)} of {schematic}")

    for name in subcells:
        source = out / f"{name}.mag"
        if not source.is_file():
            raise ExportError(f"{cell} holds {name}, which has no export at {source}")
        shutil.copyfile(source, run / source.name)

    status = run_magic(run, script(cell, gds, ports, roles, labels, subcells), rcfile, "export")
    written = run / f"{cell}.mag"
    if status != 0 or not written.is_file():
        raise ExportError(f"{cell}: Magic ended with exit {status} and {'a' if written.is_file() else 'no'} "
                          f".mag; see {run / 'export.log'}")
    problems = port_problems(mag_ports(written), ports, roles)
    if problems:
        raise ExportError(f"{cell}: {'; '.join(problems)}; see {run / 'export.log'}")


def clear(target, run):
    """Remove a cell's .mag and its run folder, and return the files that were there."""
    run = pathlib.Path(run)
    found = [target] if discard(target) else []
    if run.is_dir():
        found += sorted(path for path in run.rglob("*") if not path.is_dir())
        shutil.rmtree(run)
    elif run.exists():
        found.append(run)
        run.unlink()
    return found


def write_gds(mag, cell, out_gds, run, rcfile):
    """Have Magic write a cell's .mag, with the subcells beside it, back to GDS."""
    mag = pathlib.Path(mag).resolve()
    run = pathlib.Path(run)
    if not (mag / f"{cell}.mag").is_file():
        raise ExportError(f"no export {mag / (cell + '.mag')}")
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    out_gds = pathlib.Path(out_gds).resolve()
    lines = [
        f"addpath {tcl_word(str(mag))}",
        f"load {tcl_word(cell)}",
        f"gds write {tcl_word(str(out_gds))}",
        "quit -noprompt",
        "",
    ]
    discard(out_gds)
    status = run_magic(run, "\n".join(lines), rcfile, "write_gds")
    if status != 0 or not out_gds.is_file():
        raise ExportError(f"{cell}: Magic wrote no GDS (exit {status}); see {run / 'write_gds.log'}")
    return out_gds


def xor(first, second, cell, layers=KEPT):
    """{layer: number of polygons that differ} between one cell, flattened, in two GDS files."""
    regions = []
    layouts = []  # a region taken from a layout reads it lazily, so every layout must outlive the XOR
    for path in (first, second):
        layout = read_gds(path)
        layouts.append(layout)
        top = layout.cell(cell)
        if top is None:
            raise ExportError(f"{path} holds no cell {cell}")
        found = {}
        for layer in layers:
            index = layout.find_layer(*LAYERS[layer])
            found[layer] = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        regions.append(found)
    return {layer: (regions[0][layer] ^ regions[1][layer]).merged().count() for layer in layers}


# VARIANT
def usable_cores():
    """The cores that this process may run on, which CI and taskset can narrow below the machine's count."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return max(1, os.cpu_count() or 1)


def variant_cells(variant):
    """The cells that the build draws for a variant, and {generator: reason} for each that cannot list its cells."""
    cells, unlisted = [], {}
    for module in build.modules(variant):
        try:
            cells += build.cell_names(module, variant)
        except Exception as error:
            unlisted[module.NAME] = f"{module.NAME} cannot list its cells: {error}"
    return list(dict.fromkeys(cells)), unlisted


def mag_uses(path):
    """The cells that an existing .mag uses, or none when there is no readable file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        return []
    return sorted({line.split()[1] for line in lines if line.startswith("use ") and len(line.split()) >= 2})


def contents(variant, cells):
    """{cell: the cells of the variant that it holds} from each GDS, and {cell: why its GDS cannot tell}.

    A cell whose GDS cannot be read is taken to hold what its older .mag uses: only such a .mag would be left with
    uses of another cell's older export.
    """
    below, unread = {}, {}
    for cell in cells:
        try:
            names = hierarchy(gds_folder(variant) / f"{cell}.gds", cell)[0]
        except ExportError as error:
            unread[cell] = str(error)
            names = mag_uses(mag_folder(variant) / f"{cell}.mag")
        below[cell] = [name for name in names if name in cells and name != cell]
    return below, unread


def holders(wanted, below):
    """The wanted cells and every cell that holds one of them, at any depth."""
    chosen = set(wanted)
    while True:
        more = {cell for cell, names in below.items() if cell not in chosen and chosen.intersection(names)}
        if not more:
            return chosen
        chosen |= more


def order(chosen, below):
    """The chosen cells in levels, each holding only cells of earlier levels or cells that are not chosen,
    and the cells that hold each other."""
    levels, placed = [], set()
    while len(placed) < len(chosen):
        level = sorted(cell for cell in chosen if cell not in placed and all(
            name in placed or name not in chosen for name in below.get(cell, ())))
        if not level:
            return levels, sorted(chosen - placed)
        levels.append(level)
        placed.update(level)
    return levels, []


def withdraw(variant, cell, reason):
    """Remove a cell's .mag and run folder, naming each file that went."""
    for path in clear(mag_folder(variant) / f"{cell}.mag", run_folder(variant, cell)):
        print(f"removed {path.relative_to(ROOT)}: {reason}")


def export_cell(variant, cell, rcfile):
    begin = time.perf_counter()
    target = export(cell, gds_folder(variant) / f"{cell}.gds", schematic_path(variant, cell), mag_folder(variant),
                    run_folder(variant, cell), rcfile)
    return target, time.perf_counter() - begin


def main(argv):
    status = answered(argv, USAGE)
    if status is not None:
        return status
    variant, wanted = argv[0], list(dict.fromkeys(argv[1:]))
    cells, unlisted = variant_cells(variant)
    if not cells and not unlisted:
        print(f"no cell is built for variant {variant!r}", file=sys.stderr)
        return 2
    known = cells + [name for name in unlisted if name not in cells]
    unknown = [cell for cell in wanted if cell not in known]
    if unknown:
        listed = ", ".join(sorted(known))
        print(f"no cell {', '.join(unknown)} in variant {variant!r} (cells: {listed})", file=sys.stderr)
        for reason in unlisted.values():
            print(reason, file=sys.stderr)
        return 2

    # FAILURES KNOWN BEFORE ANY EXPORT
    below, unread = contents(variant, known)
    unread.update(unlisted)
    # a cell is exported again with every cell that holds it, so that no use keeps an old timestamp
    chosen = holders(wanted or known, below)
    levels, looped = order(chosen, below)
    failed = {}
    for cell in sorted(chosen):
        if cell in unread:
            failed[cell] = unread[cell]
    for cell in looped:
        failed.setdefault(cell, f"cells {', '.join(looped)} hold each other")
    if not any(gds_folder(variant).glob("*.gds")):
        print(f"no layout in {gds_folder(variant).relative_to(ROOT)} for variant {variant!r}; run make first",
              file=sys.stderr)
    rcfile = None
    try:
        rcfile = magicrc()
    except ExportError as error:
        for cell in chosen:
            failed.setdefault(cell, str(error))
    for reason in dict.fromkeys(failed.values()):
        print(reason, file=sys.stderr)
    for cell in sorted(failed):
        # a cell that was not asked for is here because it holds one that was
        held = [name for name in wanted if name in below[cell]] if wanted and cell not in wanted else []
        withdraw(variant, cell, f"not exported, and it holds {', '.join(held)}, which was asked for" if held
                 else "not exported")

    # EXPORT, level by level
    workers = max(1, min(len(chosen), usable_cores()))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for level in levels:
            jobs = {}
            for cell in level:
                if cell in failed:
                    continue
                stopped = [name for name in below[cell] if name in failed]
                if stopped:
                    print(f"{cell}: not exported, because {', '.join(stopped)} failed", file=sys.stderr)
                    failed[cell] = "stopped"
                    withdraw(variant, cell, f"{cell} holds {', '.join(stopped)}, which failed")
                    continue
                jobs[pool.submit(export_cell, variant, cell, rcfile)] = cell
            for job in concurrent.futures.as_completed(jobs):
                cell = jobs[job]
                try:
                    target, seconds = job.result()
                except ExportError as error:
                    print(error, file=sys.stderr)
                    for path in error.removed:
                        print(f"removed {path.relative_to(ROOT)}: not exported")
                    failed[cell] = str(error)
                    continue
                print(f"{cell}: {seconds:.1f} s -> {target.relative_to(ROOT)}")

    # a whole export leaves only the cells of this build
    if not wanted:
        for stale in sorted(mag_folder(variant).glob("*.mag")):
            if stale.stem not in known:
                withdraw(variant, stale.stem, "not built by this run")
        runs = runs_folder(variant)
        for stale in sorted(runs.iterdir()) if runs.is_dir() else []:
            if stale.name not in known:
                withdraw(variant, stale.name, "not built by this run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
