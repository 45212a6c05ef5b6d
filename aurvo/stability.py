"""Phase margin of the V-to-I loop from the loop gain that benches/stability.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from aurvo import measure


def read_loop_gain(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise measure.MeasureError(f"{path}:{number}: expected frequency, real, imaginary")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise measure.MeasureError(f"{path}:{number}: {exc}") from exc
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: no loop gain data")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, loop = read_loop_gain(folder / "loopgain.txt")
    print(f"phase_margin_deg = {measure.phase_margin(frequency, loop):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
