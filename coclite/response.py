"""Frequency-response figures: bandwidth, low corner, phase margin and integrated noise."""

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


def magnitude_at(freq, response, at):
    """|response| at one frequency, interpolated on log scales."""
    freq, response = _check(freq, response)
    return float(_reference(freq, np.abs(response), at))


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

    The sign of the loop is read a decade below its highest falling unity
    crossing, where the loop that crosses dominates. A slower loop nested
    around it, such as the offset loop around the TIA, can lead the phase
    at the sweep start or put a resonance there, so neither the start nor
    the largest |T| is used. At the reference, a negative-feedback loop
    lags by about 90 deg for every 20 dB per decade of fall (Bode's
    gain-phase relation) and an inverted one sits 180 deg away, so a phase
    more than 90 deg from that estimate is positive feedback. The phase
    branch nearest the estimate is followed continuously to every crossing,
    so a loop past -180 deg gives a negative margin. A positive-feedback
    loop is given the branch 180 deg behind the estimate, so its margin is
    negative too (the margin of -T less 180 deg). Where T crosses unity
    more than once, the worst crossing counts.

    None where T never falls through unity.
    """
    freq, loop_gain = _check(freq, loop_gain)
    if not np.iscomplexobj(loop_gain):
        raise ResponseError("loop gain must be complex")
    level = np.log(np.abs(loop_gain))
    crossings = [k for k in range(freq.size - 1) if (level[k] >= 0) != (level[k + 1] >= 0)]
    falling = [k for k in crossings if level[k] >= 0]
    if not falling:
        return None

    # sign and phase branch a decade below the highest falling crossing
    last = _log_cross(freq, level, falling[-1])
    reference = min(int(np.searchsorted(freq, last / 10)), falling[-1])
    estimate = 90 * np.gradient(level, np.log(freq))[reference]
    departure = (np.degrees(np.angle(loop_gain[reference])) - estimate + 180) % 360 - 180
    if departure >= 90:
        departure -= 360
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase += estimate + departure - phase[reference]

    margins = []
    for index in crossings:
        crossing = _log_cross(freq, level, index)
        at = np.interp(np.log(crossing), np.log(freq[index:index + 2]), phase[index:index + 2])
        margins.append(180 - abs(at))
    return float(min(margins))


def loop_margins(freq, loops):
    """Margin of every named loop and the worst of them; a loop without one fails."""
    margins = {}
    for name, loop_gain in loops.items():
        margin = phase_margin(freq, loop_gain)
        if margin is None:
            raise ResponseError(f"the {name} loop has no falling unity crossing")
        margins[name] = margin
    if not margins:
        raise ResponseError("no loop to judge")
    return margins, min(margins.values())


def noise_rms(freq, density, low, high):
    """RMS over [low, high] of a noise density per root hertz, by the trapezoid rule on its square.

    ngspice's own integrated total can come back as not a number while its
    spectrum is finite, so the figure is taken from the spectrum.
    """
    freq, density = _check(freq, density)
    if np.iscomplexobj(density) or np.any(density < 0):
        raise ResponseError("a noise density must be real and not negative")
    if high <= low or low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise ResponseError(f"band {low:.4g} to {high:.4g} Hz is not inside the sweep")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    power = np.interp(grid, freq, density ** 2)
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2))
