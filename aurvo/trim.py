"""Production trim: binary search of the five trim bits for 32 MHz at 0.35 V, 27 C."""

import sys

from aurvo import circuit, measure

TARGET_HZ = 32e6
TOLERANCE = 0.02
TRIM_TEMP = 27.0
TRIM_VIN = 0.35
# the bias is settled before en; vc and the tails settle within 0.2 us after it
EN_RISE = 10e-9
START = 0.3e-6
STOP = 0.7e-6


class TrimError(RuntimeError):
    def __init__(self, code, frequency):
        error = 100 * (frequency / TARGET_HZ - 1)
        super().__init__(f"trim out of range: best code {code}, {frequency / 1e6:.3f} MHz, "
                         f"error {error:+.2f}%")
        self.code = code
        self.frequency = frequency


def ring_frequency(setting, code):
    """Frequency at fout for one trim code, one short transient."""
    text = circuit.deck(setting, TRIM_TEMP, code, [(0, TRIM_VIN)], EN_RISE, STOP,
                        ["v(fbuf)"], step=0.5e-9)
    waves = circuit.simulate(setting, f"trim_{code:02d}", text)
    return measure.frequency(waves["time"], waves["v(fbuf)"], setting.vdd / 2, start=START)


def search(setting, log=sys.stderr):
    """Return (code, frequency) closest to 32 MHz; raise TrimError when it misses 2%."""
    measured = {}

    def at(code):
        if code not in measured:
            measured[code] = ring_frequency(setting, code)
            print(f"trim code {code:2d}: {measured[code] / 1e6:.3f} MHz", file=log)
        return measured[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if at(code | bit) <= TARGET_HZ:
            code |= bit

    # the last step leaves the target between code and code + 1
    for neighbour in (code - 1, code, code + 1):
        if 0 <= neighbour <= 31:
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
    print(f"trim code {code}: {frequency / 1e6:.3f} MHz at {setting.corner}, {setting.vdd:g} V, "
          f"{TRIM_TEMP:g} C", file=sys.stderr)
    print(f"code={code}")
    print(f"f_mid_mhz={frequency / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
