"""Phase margin of a loop from the loop gains that a stability deck writes.

With no arguments the deck's loopgain.txt is read. With several files, each margin is
printed and phase_margin_deg is the smallest of them.
"""

import os
import sys
from pathlib import Path

from aurvo import measure


def read_loop_gain(path):
    frequency, real, imaginary = measure.read_columns(path, ("frequency", "real", "imaginary"))
    return frequency, real + 1j * imaginary


def margins(paths):
    """Phase margin of each loop gain file, keyed by the file's stem."""
    if not paths:
        raise measure.MeasureError("no loop gain file given")
    result = {}
    for path in map(Path, paths):
        result[path.stem] = measure.phase_margin(*read_loop_gain(path))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = argv or ["loopgain.txt"]
    try:
        found = margins([folder / name for name in names])
    except measure.MeasureError as exc:
        print(f"stability: {exc}", file=sys.stderr)
        return 1
    if len(found) > 1:
        for stem, margin in found.items():
            label = stem.removeprefix("loopgain_")
            print(f"phase_margin_{label}_deg = {margin:.2f}")
    print(f"phase_margin_deg = {min(found.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
