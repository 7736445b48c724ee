"""Progress and error lines of a bench"""

import sys


def reporter(tool):
    """say and fail functions that prefix each line with the tool's name."""
    def say(text):
        print(f"{tool}: {text}", flush=True)

    def fail(text):
        print(f"{tool}: error: {text}", file=sys.stderr, flush=True)
        sys.exit(1)

    return say, fail
