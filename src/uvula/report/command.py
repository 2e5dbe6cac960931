# ---------------------------------------------------------------------------
# command.py: command line shared by the report modules
# ---------------------------------------------------------------------------

import sys
from pathlib import Path


def run_report(argv, usage, counts, label, error, build, out=-1):
    """Exit status of one report command: 0 written, 1 on error, 2 on a wrong argument count.

    argv[out] names the output file, and build gets the other arguments in order. Only the
    module's own error class is caught, so any other fault still ends in a traceback.
    """
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) not in counts:
        print(f"usage: {usage}", file=sys.stderr)
        return 2

    arguments = list(argv)
    path = arguments.pop(out)
    try:
        text = build(*arguments)
    except error as caught:
        print(f"{label}: error: {caught}", file=sys.stderr)
        return 1

    Path(path).write_text(text)
    return 0
