"""Error and exit handling of the command benches that run no ngspice."""

import sys


class BenchError(RuntimeError):
    pass


def run(main, label):
    """main(), with a BenchError printed under label and turned into exit code 1."""
    try:
        main()
    except BenchError as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
