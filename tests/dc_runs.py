import pathlib
import resource

from mantle import ngspice


def write_run(folder, deck, cards, init):
    """run.sp in its own folder: the deck's title line, the cards that stand for signoff's models, corner and
    cells, then the rest of the deck; and the .spiceinit lines, which ngspice reads there as its home."""
    title, _, body = pathlib.Path(deck).read_text().partition("\n")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join([title, *cards, body]))
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    return folder / "run.sp"


def run(folder):
    """Run the folder's run.sp with ngspice, and return the CPU seconds that it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run(folder / "run.sp", folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
