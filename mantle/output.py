import os
import pathlib
import tempfile


def umask():
    current = os.umask(0o022)
    os.umask(current)
    return current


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
        # mkstemp makes the file 0600, and the output must get the mode that any new file would
        os.chmod(temporary, 0o666 & ~umask())
        os.replace(temporary, path)
    except BaseException:
        discard(temporary)
        raise


def write_text(path, text):
    replace(path, lambda temporary: pathlib.Path(temporary).write_text(text))


def discard(path):
    """Remove an output that could not be made again, so that no older copy stands in for it.

    Returns whether there was a file to remove.
    """
    try:
        os.unlink(path)
    except FileNotFoundError:
        return False
    return True
