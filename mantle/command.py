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
