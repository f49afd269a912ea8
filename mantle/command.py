import os
import sys


def answered(argv, usage, least=1, most=None):
    """The exit status when -h or --help was asked or the arguments are refused, and None when the command goes on.

    Options other than help are refused, so that a mistyped one never reaches a name that is read as a cell or net,
    and so are fewer than least arguments or more than most.
    """
    if argv[:1] in (["-h"], ["--help"]):
        print(usage)
        return 0
    if len(argv) < least or (most is not None and len(argv) > most) or any(word.startswith("-") for word in argv):
        print(usage, file=sys.stderr)
        return 2
    return None


def post_script(argv, usage, name, printed, error):
    """The exit status of a bench's post script, which prints the lines that printed(folder) gives for the run
    folder named, or for $SIGNOFF_DIR, and names the folder's fault on stderr when it raises error."""
    status = answered(argv, usage, least=0, most=1)
    if status is not None:
        return status
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: give the run folder, or run it from signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        lines = printed(folder)
    except error as fault:
        print(f"{name}: {fault}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
