"""Frequency-response figures: bandwidth, low corner and phase margin."""

import numpy as np


class ResponseError(ValueError):
    """The response cannot be measured."""


def _check(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 3:
        raise ResponseError("frequency and response must be equal 1-D arrays of 3 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ResponseError("response holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ResponseError("frequencies must be positive and rise strictly")
    return freq, values


def _log_cross(freq, level, index):
    """Frequency between index and index + 1 where level crosses zero."""
    f0, f1 = np.log(freq[index]), np.log(freq[index + 1])
    l0, l1 = level[index], level[index + 1]
    return float(np.exp(f0 + (f1 - f0) * l0 / (l0 - l1)))


def _reference(freq, magnitude, ref_freq):
    if not freq[0] <= ref_freq <= freq[-1]:
        raise ResponseError("reference frequency outside the sweep")
    ref = np.exp(np.interp(np.log(ref_freq), np.log(freq), np.log(magnitude)))
    if ref <= 0:
        raise ResponseError("no gain at the reference frequency")
    return ref


def bandwidth(freq, response, ref_freq):
    """Upper -3 dB frequency, relative to the gain at ref_freq; None if not reached."""
    freq, response = _check(freq, response)
    magnitude = np.abs(response)
    level = np.log(magnitude / _reference(freq, magnitude, ref_freq)) + 0.5 * np.log(2)
    for index in range(np.searchsorted(freq, ref_freq), freq.size - 1):
        if level[index] >= 0 > level[index + 1]:
            return _log_cross(freq, level, index)
    return None


def low_corner(freq, response, ref_freq):
    """Lower -3 dB frequency, relative to the gain at ref_freq; None if not reached."""
    freq, response = _check(freq, response)
    magnitude = np.abs(response)
    level = np.log(magnitude / _reference(freq, magnitude, ref_freq)) + 0.5 * np.log(2)
    for index in range(np.searchsorted(freq, ref_freq) - 1, -1, -1):
        if level[index] < 0 <= level[index + 1]:
            return _log_cross(freq, level, index)
    return None


def phase_margin(freq, loop_gain):
    """Phase margin in degrees of a return ratio T, closed loop 1 / (1 + T).

    The phase at the lowest frequency is taken in (-180, 180] and followed
    continuously from there, so a loop whose phase runs past -180 deg
    shows a negative margin rather than a wrapped positive one. None
    where T at the lowest frequency shows positive feedback, or where it
    never crosses unity. A negative-feedback loop that is proportional or
    integrating there has a phase from -90 to 0 deg, and a
    positive-feedback one from 90 to 180 deg, so the phase must lie
    within 90 deg of -45 deg. Where T crosses unity more than once, the
    worst crossing counts.
    """
    freq, loop_gain = _check(freq, loop_gain)
    if not np.iscomplexobj(loop_gain):
        raise ResponseError("loop gain must be complex")
    if (loop_gain[0] * np.exp(1j * np.pi / 4)).real <= 0:
        return None
    level = np.log(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    margins = []
    for index in range(freq.size - 1):
        if (level[index] >= 0) != (level[index + 1] >= 0):
            crossing = _log_cross(freq, level, index)
            at = np.interp(np.log(crossing), np.log(freq[index:index + 2]),
                           phase[index:index + 2])
            margins.append(180 - abs(at))
    return float(min(margins)) if margins else None
