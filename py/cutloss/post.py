import os
import sys
from pathlib import Path

# Run as a script, the folder above the package must be put on the path by hand.
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cutloss.measure import BENCHES
from cutloss.records import RecordError


def measure(bench, folder, env):
    """Figures of one bench run as (name, value) pairs."""
    if bench not in BENCHES:
        raise RecordError(f"unknown bench '{bench}' (known: {', '.join(BENCHES)})")
    return BENCHES[bench](Path(folder), env)


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{float(value) + 0.0:.6g}"  # no "-0"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: python3 -m cutloss.post BENCH  (one of {', '.join(BENCHES)})", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or "."
    try:
        figures = measure(argv[0], folder, os.environ)
    except RecordError as error:
        print(f"cutloss.post {argv[0]}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
