"""Production trim: the code that brings the charge per count nearest 1 pC.

Cref = (84 + code) x unit, so the charge is taken as proportional to
(84 + code). We measure code 16, predict the code, measure it and its
neighbour toward the remaining error, and keep the closer of the two. The
neighbour is left unmeasured when, even with each measurement off by
TOLERANCE in the worst direction, it could not come closer to the target.
"""

from dataclasses import dataclass

BASE_UNITS = 84
START_CODE = 16
CODES = range(32)
TARGET = 1e-12
# code-dependent error that a measurement may carry, as in the trim's unit test
TOLERANCE = 0.0025


@dataclass
class Trim:
    code: int
    charge: float                 # C per count at the chosen code
    measured: dict                # code -> C per count, every code that was run

    @property
    def error_pct(self):
        return 100.0 * (self.charge / TARGET - 1.0)


def predict(code, charge):
    """Nearest code for the target, from one measurement at code."""
    if not charge > 0:
        raise ValueError(f"charge per count must be positive, got {charge!r}")
    units = (BASE_UNITS + code) * TARGET / charge
    return min(max(int(round(units - BASE_UNITS)), CODES[0]), CODES[-1])


def neighbour_can_win(code, charge, neighbour):
    """Whether neighbour, scaled from code's charge with TOLERANCE on each of the two
    measurements, could land closer to the target than charge."""
    scale = (BASE_UNITS + neighbour) / (BASE_UNITS + code)
    low = charge * scale * (1 - TOLERANCE) / (1 + TOLERANCE)
    high = charge * scale * (1 + TOLERANCE) / (1 - TOLERANCE)
    if low <= TARGET <= high:
        return True
    return min(abs(low - TARGET), abs(high - TARGET)) < abs(charge - TARGET)


def choose(measure):
    """measure(code) -> charge per count in C; returns the trim."""
    measured = {START_CODE: measure(START_CODE)}
    code = predict(START_CODE, measured[START_CODE])
    if code not in measured:
        measured[code] = measure(code)
    # one code toward the target: a low charge needs more units
    neighbour = code + (1 if measured[code] < TARGET else -1)
    if (neighbour in CODES and neighbour not in measured
            and neighbour_can_win(code, measured[code], neighbour)):
        measured[neighbour] = measure(neighbour)
    candidates = [c for c in (code, neighbour) if c in measured]
    best = min(candidates, key=lambda c: (abs(measured[c] - TARGET), c))
    return Trim(code=best, charge=measured[best], measured=measured)
