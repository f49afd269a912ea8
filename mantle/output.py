import os
import pathlib
import tempfile


def replace(path, write):
    """Have write(temporary path) make the file, and move it onto path only when write returns.

    The temporary file keeps the suffix of path, because KLayout picks the stream format from it.
    """
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=path.suffix, dir=path.parent)
    os.close(handle)
    try:
        write(temporary)
        os.replace(temporary, path)
    except BaseException:
        discard(temporary)
        raise


def write_text(path, text):
    replace(path, lambda temporary: pathlib.Path(temporary).write_text(text))


def discard(path):
    """Remove an output that could not be made again, so that no older copy stands in for it."""
    try:
        os.unlink(path)
    except FileNotFoundError:
        pass
