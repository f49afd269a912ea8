import sys


def answered(argv, usage, least=1):
    """The exit status when -h or --help was asked or the arguments are refused, and None when the command goes on.

    Options other than help are refused, so that a mistyped one never reaches a name that is read as a cell or net.
    """
    if argv[:1] in (["-h"], ["--help"]):
        print(usage)
        return 0
    if len(argv) < least or any(word.startswith("-") for word in argv):
        print(usage, file=sys.stderr)
        return 2
    return None
