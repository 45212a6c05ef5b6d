"""Settling of ictl after each chop toggle, from the table that benches/chop_settle.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from aurvo import measure

TOLERANCE = 0.01
# the settled value is the mean over the last part of each state
SETTLED_WINDOW = 0.5e-6
# largest spread inside that window, as a share of the band
DRIFT = 0.2
# the next toggle disturbs ictl a little before chop crosses mid-rail
GUARD = 20e-9
# each state of the deck lasts 2.4 us or more, and the input steps between the second and third
STATE = 2.4e-6
TOGGLES = 4


def read_table(path):
    """Time, ictl and chop columns."""
    return measure.read_columns(path, ("time", "ictl", "chop"))


def settle_time(time, value, start, stop, tolerance=TOLERANCE, window=SETTLED_WINDOW):
    """Time after start until value stays within tolerance of its mean over the last window before stop."""
    time, value = measure._arrays(time, value)
    if not start < stop - window:
        raise measure.MeasureError("the state is shorter than the settled window")
    inside = (time >= start) & (time <= stop)
    tail = inside & (time >= stop - window)
    if np.count_nonzero(tail) < 2:
        raise measure.MeasureError("no samples in the settled window")
    settled = value[tail].mean()
    if settled == 0:
        raise measure.MeasureError("settled value is zero")
    band = tolerance * abs(settled)
    if np.ptp(value[tail]) > DRIFT * band:
        raise measure.MeasureError(f"still drifting in the window at {stop - window:.4g} s")
    index = np.nonzero(inside)[0]
    outside = index[np.abs(value[index] - settled) > band]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] >= stop - window:
        raise measure.MeasureError(f"not settled before the window at {stop - window:.4g} s")
    # interpolate the return into the band between the last sample outside and the next
    error0 = abs(value[last] - settled) - band
    error1 = abs(value[last + 1] - settled) - band
    share = error0 / (error0 - error1) if error0 != error1 else 1.0
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def toggle_settle_times(time, ictl, chop, toggles=TOGGLES, state=STATE):
    """Settling time after each toggle of chop.

    Each state ends at the next toggle, at state after its own toggle or at the record's end,
    whichever comes first.
    """
    time, chop = measure._arrays(time, chop)
    level = (chop.max() + chop.min()) / 2
    if chop.max() - chop.min() < 0.5:
        raise measure.MeasureError("chop never toggles")
    edges = np.sort(np.concatenate([measure.crossings(time, chop, level, "rise"),
                                    measure.crossings(time, chop, level, "fall")]))
    if edges.size != toggles:
        raise measure.MeasureError(f"{edges.size} chop toggles, {toggles} expected")
    following = [edge - GUARD for edge in edges[1:]] + [time[-1]]
    stops = [min(limit, edge + state) for edge, limit in zip(edges, following)]
    return [(start, settle_time(time, ictl, start, stop)) for start, stop in zip(edges, stops)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = toggle_settle_times(*read_table(folder / "chop_settle.txt"))
    except measure.MeasureError as exc:
        print(f"chop_settle: {exc}", file=sys.stderr)
        return 1
    for start, settle in results:
        print(f"toggle at {start * 1e6:.3f} us settles in {settle * 1e9:.1f} ns")
    print(f"settle_ns = {max(settle for _, settle in results) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
