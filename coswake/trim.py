"""Trim code search: successive approximation, then a check of the neighbouring code."""

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class TrimResult:
    code: int
    point: float
    measurements: list
    out_of_range: bool


def search(measure, target=2.0e-3, bits=6, rising=True):
    """Find the code whose decision point (V) is nearest target.

    measure(code) returns the decision point at a code. With rising=True the point rises with the
    code. The successive approximation keeps a bit while the point stays on the low side of target
    (at or below it when rising, at or above it when falling), so it ends on the last code before
    target. That code and the one above are then compared, which bounds the residual by half a
    step plus the carry error. Codes are measured once each, at most bits + 2 calls in all.
    out_of_range is set when the target lies beyond the end code returned.
    """
    if not callable(measure):
        raise ValueError("measure must be callable as measure(code)")
    if isinstance(bits, bool) or not isinstance(bits, int) or not 1 <= bits <= 16:
        raise ValueError(f"bits must be an integer from 1 to 16, got {bits!r}")
    try:
        target = float(target)
    except (TypeError, ValueError):
        raise ValueError(f"target must be a number, got {target!r}") from None
    if not math.isfinite(target):
        raise ValueError(f"target must be finite, got {target!r}")

    top = (1 << bits) - 1
    measurements = []
    points = {}

    def point_at(code):
        if code not in points:
            value = measure(code)
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise ValueError(f"measure({code}) returned {value!r}, not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"measure({code}) returned {value!r}, not a finite decision point")
            points[code] = value
            measurements.append((code, value))
        return points[code]

    def short_of_target(value):
        return value <= target if rising else value >= target

    # successive approximation from the MSB
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if short_of_target(point_at(trial)):
            code = trial

    # neighbour step, ties stay on the lower code
    best = code
    sar_point = point_at(code)
    if code < top and abs(point_at(code + 1) - target) < abs(sar_point - target):
        best = code + 1
    point = point_at(best)

    beyond_low = best == 0 and not short_of_target(point) and point != target
    beyond_high = best == top and short_of_target(point) and point != target
    return TrimResult(code=best, point=point, measurements=measurements, out_of_range=beyond_low or beyond_high)
