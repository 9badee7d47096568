"""Production trim of the feedback array.

The part is put in test mode, two test currents go into iin, and the
slope of atestp - atestn gives the DC transimpedance. A successive
approximation from the MSB keeps each bit while the transimpedance stays
at or above target, then the nearer of the final code and the next one
down in Rf is kept.
"""

import math

TARGET_OHM = 4000.0
TEST_CURRENTS = (0.0, 10e-6)
CODE_BITS = 5
MID_CODE = 1 << (CODE_BITS - 1)


class TrimError(ValueError):
    """A measurement that the trim cannot use."""


def transimpedance(v_low, v_high, i_low=TEST_CURRENTS[0], i_high=TEST_CURRENTS[1]):
    """DC transimpedance in ohms from atestp - atestn at two test currents.

    More current into iin pulls atestp down, so the slope is negative for
    a working part and the sign is turned here.
    """
    values = (v_low, v_high, i_low, i_high)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise TrimError("test point is missing or not a number")
    if i_high <= i_low:
        raise TrimError("the second test current must be the larger")
    zt = -(v_high - v_low) / (i_high - i_low)
    if zt <= 0:
        raise TrimError(f"transimpedance of {zt:.4g} ohm has the wrong sign")
    return zt


def search(measure, target=TARGET_OHM, bits=CODE_BITS):
    """Code chosen by successive approximation and the nearer-neighbour step.

    measure(code) returns the transimpedance in ohms at that code; a
    higher code lowers it. Each code is measured at most once.
    """
    cache = {}

    def zt(code):
        if code not in cache:
            cache[code] = measure(code)
        return cache[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if zt(trial) >= target:
            code = trial
    candidates = [code]
    if code + 1 < (1 << bits):
        candidates.append(code + 1)
    return min(candidates, key=lambda candidate: (abs(zt(candidate) - target), candidate))


def code_bits(code, bits=CODE_BITS):
    """The trim pins trim0 to trim4 for a code, trim0 the LSB."""
    if not 0 <= code < (1 << bits):
        raise TrimError(f"code {code} is out of range")
    return [(code >> bit) & 1 for bit in range(bits)]
