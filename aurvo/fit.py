"""Parameters of the real-number model, fitted to block curves."""

from dataclasses import dataclass

import numpy as np

from aurvo.measure import MeasureError

# the model's dac: M = M0 * (1 + code / DAC_STEPS)
DAC_STEPS = 28.0
RING_STAGES = 3


def _pairs(x, y, least=3):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError("curve must be two 1-D arrays of one length")
    if x.size < least:
        raise MeasureError(f"curve has {x.size} points, {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("curve holds a non-finite value")
    return x, y


@dataclass
class InputStage:
    resistance_ohm: float
    offset_v: float
    mirror_ratio: float
    ictl_max_a: float
    compression_order: float
    # the offset with chop high; unchopped, it equals offset_v
    offset_chop_v: float = None

    def __post_init__(self):
        if self.offset_chop_v is None:
            self.offset_chop_v = self.offset_v

    def ictl(self, vin, chop=0):
        offset = self.offset_chop_v if chop else self.offset_v
        linear = np.maximum(self.mirror_ratio * (np.asarray(vin, dtype=float) - offset)
                            / self.resistance_ohm, 0.0)
        order = self.compression_order
        return linear / (1 + (linear / self.ictl_max_a) ** order) ** (1 / order)


def input_stage(vin, ictl, resistance_ohm, span=(0.1, 0.6), orders=np.arange(2.0, 40.5, 0.5)):
    """Line through ictl over the span, then the compression that the whole sweep shows.

    resistance_ohm is measured on its own (top of R over the pass device's current), so the
    line's slope gives the mirror ratio and its intercept the offset.
    """
    vin, ictl = _pairs(vin, ictl)
    if not resistance_ohm > 0:
        raise MeasureError("resistance is not positive")
    inside = (vin >= span[0] - 1e-9) & (vin <= span[1] + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three points inside the span")
    slope, intercept = np.polyfit(vin[inside], ictl[inside], 1)
    if not slope > 0:
        raise MeasureError("ictl does not rise with vin")
    ictl_max = float(ictl.max())

    # the order that best follows the knee, judged on every point above the span's start
    judged = vin >= span[0] - 1e-9
    best = None
    for order in orders:
        stage = InputStage(resistance_ohm, -intercept / slope, slope * resistance_ohm, ictl_max,
                           float(order))
        error = np.abs(stage.ictl(vin[judged]) - ictl[judged]).max()
        if best is None or error < best[0]:
            best = (error, stage)
    return best[1]


def chopped_input_stage(vin, ictl_low, ictl_high, resistance_ohm, span=(0.1, 0.6)):
    """The stage fitted with chop low, and the offset with chop high on that stage's slope.

    Returns (stage, high), where high is the chop-high curve fitted on its own, so that its
    mirror ratio and knee can be compared with the stage's.
    """
    stage = input_stage(vin, ictl_low, resistance_ohm, span)
    high = input_stage(vin, ictl_high, resistance_ohm, span)
    vin, ictl_high = _pairs(vin, ictl_high)
    inside = (vin >= span[0] - 1e-9) & (vin <= span[1] + 1e-9)

    # least squares of ictl against vin with the slope held leaves the mean of the offsets
    slope = stage.mirror_ratio / stage.resistance_ohm
    stage.offset_chop_v = float(np.mean(vin[inside] - ictl_high[inside] / slope))
    return stage, high


def dac(ictl, tail, code, span_ictl):
    """Unit ratio M0 and offset of the line tail = M0 (1 + code/28) ictl + offset.

    The line is fitted over the control currents that the input span gives, so M0 is the
    incremental ratio there.
    """
    ictl, tail = _pairs(ictl, tail)
    if not 0 <= code <= 31:
        raise MeasureError(f"trim code {code} outside 0..31")
    inside = (ictl >= span_ictl[0]) & (ictl <= span_ictl[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three dac points inside the span")
    slope, offset = np.polyfit(ictl[inside], tail[inside], 1)
    if not slope > 0:
        raise MeasureError("dac ratio is not positive")
    return slope / (1 + code / DAC_STEPS), float(offset)


@dataclass
class Ring:
    gain_hz_per_a: float
    offset_a: float
    stage_delay_s: float
    deficit_hz: float = 0.0
    deficit_tail_a: float = 1.0
    deficit_current_a: float = 1.0

    def held(self, tail):
        """The ring while the loop holds its swing: charge time plus a fixed delay per stage."""
        linear = self.gain_hz_per_a * (np.asarray(tail, dtype=float) + self.offset_a)
        safe = np.where(linear > 0, linear, 1.0)
        return np.where(linear > 0, 1 / (1 / safe + 2 * RING_STAGES * self.stage_delay_s), 0.0)

    def frequency(self, tail):
        tail = np.asarray(tail, dtype=float)
        deficit = self.deficit_hz * np.exp(-(tail - self.deficit_tail_a) / self.deficit_current_a)
        return np.maximum(self.held(tail) - deficit, 0.0)


def _held_swing(tail, frequency):
    """1/f = 1/(g (I + I_offset)) + 6 t_stage, least relative error over the points.

    For each trial offset the rest is linear in 1/g and t_stage, so a grid over the offset
    with a weighted line at each step finds the best of all three.
    """
    best = None
    for offset in np.linspace(-0.9, 0.9, 1801) * tail.min():
        columns = np.column_stack([1 / (tail + offset), np.ones_like(tail)])
        # rows scaled by f, so each residual is a relative error in frequency
        solution, *_ = np.linalg.lstsq(columns * frequency[:, None], np.ones_like(tail), rcond=None)
        if not solution[0] > 0:
            continue
        error = np.abs(1 / (columns @ solution) / frequency - 1).max()
        if best is None or error < best[0]:
            best = (error, Ring(1 / solution[0], float(offset), solution[1] / (2 * RING_STAGES)))
    if best is None:
        raise MeasureError("no ring fit with a positive gain")
    return best[1]


def ring(tail, frequency, lower_points=3):
    """The held-swing law on the upper points, then the low-tail deficit below them.

    At the lowest tails the ring runs slower than the held-swing law, by a deficit that dies
    out exponentially with the tail. It is fitted to the lower points that show it; with fewer
    than two such points the deficit is left at zero.
    """
    tail, frequency = _pairs(tail, frequency, least=lower_points + 3)
    if np.any(tail <= 0) or np.any(frequency <= 0):
        raise MeasureError("ring curve needs positive tails and frequencies")
    order = np.argsort(tail)
    tail, frequency = tail[order], frequency[order]
    fitted = _held_swing(tail[lower_points:], frequency[lower_points:])

    deficit = fitted.held(tail[:lower_points]) - frequency[:lower_points]
    shown = deficit > 0
    if np.count_nonzero(shown) >= 2:
        slope, intercept = np.polyfit(tail[:lower_points][shown], np.log(deficit[shown]), 1)
        if slope < 0:
            fitted.deficit_tail_a = float(tail[0])
            fitted.deficit_current_a = float(-1 / slope)
            fitted.deficit_hz = float(np.exp(intercept + slope * tail[0]))
    return fitted
