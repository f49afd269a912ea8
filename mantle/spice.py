import pathlib
import re

INLINE_COMMENT = re.compile(r"\s\$.*|;.*")


class SpiceError(Exception):
    """A SPICE file that cannot be read."""


def logical_lines(path):
    """(first line number, text) of every statement, with + continuations joined and comments dropped."""
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise SpiceError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: cannot be read ({error})") from None

    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise SpiceError(f"{path}:{number}: continuation line with no statement before it")
            statements[-1][1] += " " + line[1:].strip()
            continue
        statements.append([number, line])
    return statements
