import math
import os
import pathlib
import re
import shutil
import subprocess

ERROR = re.compile(r"error|fatal|cannot|can't|not found|no such", re.IGNORECASE)


class NgspiceError(RuntimeError):
    """An ngspice run that failed, or an output that cannot be read."""


def run(deck, folder):
    """Run one deck in batch mode in its own folder, and return what ngspice printed.

    HOME and the working folder are the run folder, so that no .spiceinit of the user or the project
    changes the run. A message of ngspice's that reads as an error fails the run, because ngspice goes on
    past most errors of a control block and exits 0.
    """
    if not shutil.which("ngspice"):
        raise NgspiceError("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise NgspiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    deck = pathlib.Path(deck)
    folder = pathlib.Path(folder)
    environment = dict(os.environ, HOME=str(folder.resolve()), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(output)
    if result.returncode != 0:
        raise NgspiceError(f"{folder / deck.name}: ngspice exited {result.returncode}: {tail(output)}")
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if errors:
        raise NgspiceError(f"{folder / deck.name}: ngspice reported: {errors[0]}")
    return output


def tail(text, lines=5):
    return " | ".join(line.strip() for line in text.strip().splitlines()[-lines:])


def output_lines(path):
    """The lines of a file that an ngspice run wrote; a missing or unreadable file is an error."""
    path = pathlib.Path(path)
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise NgspiceError(f"{path}: ngspice wrote no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NgspiceError(f"{path}: cannot be read ({error})") from None


def read_columns(path, names, rising=None):
    """The named columns of a file written by wrdata with wr_vecnames, as lists of floats.

    A header repeated by appendwrite is skipped. Every row must hold one finite number for each name of
    the header, and the column named by rising, if any, must grow from each row to the next.
    """
    path = pathlib.Path(path)
    lines = [line for line in output_lines(path) if line.strip()]
    if not lines:
        raise NgspiceError(f"{path}: is empty")
    header = lines[0].split()
    missing = [name for name in tuple(names) + ((rising,) if rising else ()) if name not in header]
    if missing:
        raise NgspiceError(f"{path}: has no column {missing[0]!r} (columns: {', '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if fields == header:
            continue
        if len(fields) != len(header):
            raise NgspiceError(f"{path}: line {number} has {len(fields)} values for {len(header)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NgspiceError(f"{path}: line {number} holds a value that is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise NgspiceError(f"{path}: line {number} holds a value that is not finite: {line.strip()!r}")
        if rising and rows and not values[header.index(rising)] > rows[-1][header.index(rising)]:
            raise NgspiceError(f"{path}: line {number} does not rise in {rising} from the row before it: "
                               f"{line.strip()!r}")
        rows.append(values)
    if not rows:
        raise NgspiceError(f"{path}: holds a header and no values")
    return {name: [row[header.index(name)] for row in rows] for name in names}


def read_values(path, required, optional=()):
    """The 'name value' lines that a deck echoed to a file, as floats by name: every required name once,
    optional names at most once, no other name, and finite numbers only."""
    path = pathlib.Path(path)
    found = {}
    for number, line in enumerate(output_lines(path), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in tuple(required) + tuple(optional):
            raise NgspiceError(f"{path}: line {number} is not one known name and its value: {line.strip()!r}")
        if fields[0] in found:
            raise NgspiceError(f"{path}: line {number} gives {fields[0]} a second time")
        try:
            value = float(fields[1])
        except ValueError:
            raise NgspiceError(f"{path}: line {number} holds a value that is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise NgspiceError(f"{path}: line {number} holds a value that is not finite: {line.strip()!r}")
        found[fields[0]] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise NgspiceError(f"{path}: has no {missing[0]}")
    return found
