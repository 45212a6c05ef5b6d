"""Production trim: binary search of the five trim bits for 32 MHz at 0.35 V, 27 C.

In the chopped mode each code is measured with chop held low and then high, and the mean
of the two frequencies is trimmed, because the codes are means of one window in each state.
"""

import sys

from aurvo import circuit, measure, ngspice

TARGET_HZ = 32e6
TOLERANCE = 0.02
TRIM_TEMP = 27.0
TRIM_VIN = 0.35
# the bias is settled before en; vc and the tails settle within 0.2 us after it
EN_RISE = 10e-9
START = 0.3e-6
STOP = 0.5e-6
STEP = 1e-9


class TrimError(RuntimeError):
    def __init__(self, code, frequency):
        error = 100 * (frequency / TARGET_HZ - 1)
        super().__init__(f"trim out of range: best code {code}, {frequency / 1e6:.3f} MHz, "
                         f"error {error:+.2f}%")
        self.code = code
        self.frequency = frequency


class Rig:
    """The part on the trim bench, loaded once; each code is one short transient."""

    def __init__(self, setting):
        self.setting = setting
        text = circuit.deck(setting, TRIM_TEMP, 0, [(0, TRIM_VIN)], EN_RISE, STOP, [], step=STEP)
        self.session = ngspice.Session(text, setting.folder / "trim", "trim")

    def frequency(self, code):
        """Frequency at fout for one trim code, the mean of both chop states when chopped."""
        for line in circuit.trim_sources(code).splitlines():
            source, _, _, level = line.split()
            volts = self.setting.vdd if level == "{vdd}" else 0.0
            self.session.command(f"alter {source} dc = {volts:g}")
        if not self.setting.chop_en:
            return self.measure()
        states = []
        for chop in (0, 1):
            self.session.command(f"alter vchop dc = {self.setting.vdd * chop:g}")
            states.append(self.measure())
        print(f"trim code {code:2d}: chop low {states[0] / 1e6:.3f} MHz, "
              f"chop high {states[1] / 1e6:.3f} MHz", file=sys.stderr)
        return sum(states) / 2

    def measure(self):
        waves = self.session.transient(STEP, STOP, ["v(fbuf)"])
        return measure.frequency(waves["time"], waves["v(fbuf)"], self.setting.vdd / 2, start=START)


def search(setting, log=sys.stderr, frequency_of=None):
    """Return (code, frequency) closest to 32 MHz; raise TrimError when it misses 2%."""
    if frequency_of is None:
        frequency_of = Rig(setting).frequency
    measured = {}

    def at(code):
        if code not in measured:
            measured[code] = frequency_of(code)
            print(f"trim code {code:2d}: {measured[code] / 1e6:.3f} MHz", file=log)
        return measured[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if at(code | bit) <= TARGET_HZ:
            code |= bit

    # the last step leaves the target between code and code + 1. code - 1 lies further below
    # it than code, so only the two sides of that step are measured.
    for neighbour in (code, code + 1):
        if neighbour <= 31:
            at(neighbour)
    best = min(measured, key=lambda c: abs(measured[c] - TARGET_HZ))
    error = measured[best] / TARGET_HZ - 1
    if abs(error) > TOLERANCE:
        raise TrimError(best, measured[best])
    return best, measured[best]


def main():
    setting = circuit.Setting.from_environment()
    try:
        code, frequency = search(setting)
    except TrimError as exc:
        # the best figure still goes out, so the row fails on its own limit
        print(exc, file=sys.stderr)
        code, frequency = exc.code, exc.frequency
    mode = "chopped" if setting.chop_en else "unchopped"
    print(f"trim code {code}: {frequency / 1e6:.3f} MHz at {setting.corner}, {setting.vdd:g} V, "
          f"{TRIM_TEMP:g} C, {mode}", file=sys.stderr)
    print(f"code={code}")
    print(f"f_mid_mhz={frequency / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
