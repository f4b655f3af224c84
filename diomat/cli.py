"""Command line runs"""

import signal
import sys


class FlowError(RuntimeError):
    """A problem that the user can mend, such as a missing tool, a wrong kit or a bad input."""


def _stop(number, frame):
    raise SystemExit(128 + number)


def run(main, argv=None) -> int:
    """Run a command's main, and print a flow error as one line with exit status 1."""
    # turn a stop into an exit, so that scratch folders are removed on the way out
    for number in (signal.SIGTERM, signal.SIGHUP):
        signal.signal(number, _stop)

    try:
        return main(argv)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
