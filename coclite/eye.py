"""Eye of a differential data waveform: height, jitter and bit errors."""

import numpy as np


class EyeError(ValueError):
    """The waveform cannot be measured."""


def _check(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise EyeError("time and signal must be equal 1-D arrays of 3 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise EyeError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise EyeError("time must rise strictly")
    return time, signal


def zero_crossings(time, signal):
    """Times at which the signal changes sign, by linear interpolation."""
    time, signal = _check(time, signal)
    positive = signal > 0
    index = np.nonzero(positive[1:] != positive[:-1])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * v0 / (v0 - v1)


def _wrap(phase, period):
    return (phase + period / 2) % period - period / 2


def _circular_mean(phase, period):
    angle = 2 * np.pi * phase / period
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return (mean * period / (2 * np.pi)) % period


def measure_eye(time, signal, bits, bit_time, start, max_latency=16):
    """Eye figures of a waveform that carries bits from start on.

    The crossing phase gives the eye centre, half a bit after it. The
    decisions at the centre are matched to the bits at each latency up
    to max_latency bits, and the best match sets the latency. Jitter is
    the peak-to-peak spread of the crossings that lie between two bits
    of unlike value. Returns a dict with height (signal units), jitter
    (UI), bit_errors, latency (bits) and compared (bits).
    """
    time, signal = _check(time, signal)
    bits = [int(bit) for bit in bits]
    if len(bits) < 2 * max_latency or set(bits) - {0, 1}:
        raise EyeError("bits must be 0 or 1, and more than twice max_latency")
    if bit_time <= 0 or not time[0] <= start < time[-1]:
        raise EyeError("bit time must be positive and start inside the waveform")

    crossings = zero_crossings(time, signal)
    crossings = crossings[crossings >= start]
    if crossings.size < 2:
        raise EyeError("the waveform does not cross zero after start")
    phase = _circular_mean(crossings - start, bit_time)

    centres = start + phase + bit_time / 2 + bit_time * np.arange(
        int((time[-1] - start) / bit_time) + 1)
    centres = centres[centres <= time[-1]]
    samples = np.interp(centres, time, signal)
    decisions = (samples > 0).astype(int)

    best = None
    for latency in range(max_latency + 1):
        count = min(len(bits), len(decisions) - latency)
        if count <= 0:
            break
        errors = int(np.sum(decisions[latency:latency + count] != bits[:count]))
        if best is None or errors / count < best[1] / best[2]:
            best = (latency, errors, count)
    latency, errors, count = best
    if count < len(bits) - max_latency:
        raise EyeError("the waveform is too short for the bits")

    expected = np.array(bits[:count])
    received = samples[latency:latency + count]
    ones, zeros = received[expected == 1], received[expected == 0]
    if ones.size == 0 or zeros.size == 0:
        raise EyeError("the bits need both values")
    height = float(np.min(ones) - np.max(zeros))

    # jitter from true transitions only
    edges = []
    for crossing in crossings:
        slot = int(np.floor((crossing - start - phase + bit_time / 2) / bit_time))
        before, after = slot - 1 - latency, slot - latency
        if 0 <= before and after < count and expected[before] != expected[after]:
            edges.append(crossing)
    if len(edges) < 2:
        raise EyeError("too few data transitions for jitter")
    deviation = _wrap(np.array(edges) - start - phase, bit_time)
    jitter = float((deviation.max() - deviation.min()) / bit_time)

    return {"height": height, "jitter": jitter, "bit_errors": errors,
            "latency": latency, "compared": count, "phase": float(phase)}


def longest_runs(bits, value):
    """(first index, length) of every longest run of value in bits."""
    runs, first = [], None
    for index, bit in enumerate(list(bits) + [None]):
        if bit == value and first is None:
            first = index
        elif bit != value and first is not None:
            runs.append((first, index - first))
            first = None
    if not runs:
        raise EyeError(f"the bits hold no {value}")
    longest = max(length for _, length in runs)
    return [run for run in runs if run[1] == longest]


def flat_top(time, positive, negative, bits, bit_time, start, phase, latency):
    """Single-ended swing of each output at the flat top of the eye.

    Each output is read at the centre of the last longest run of ones and
    of zeros among the bits, placed by the phase and latency that
    measure_eye found. Light drives the positive output up, so its swing
    is its level in the ones less its level in the zeros, and the negative
    output's the other way round; a swapped pair gives two negative swings.
    Returns a dict of swing_positive and swing_negative, and the four
    levels, in signal units.
    """
    time, positive = _check(time, positive)
    _, negative = _check(time, negative)
    bits = [int(bit) for bit in bits]
    if set(bits) != {0, 1} or bit_time <= 0 or latency < 0:
        raise EyeError("bits must hold both values, and bit time and latency be positive")

    def centre(run):
        first, length = run
        return start + phase + bit_time / 2 + bit_time * (latency + first + (length - 1) / 2)

    at = {value: centre(longest_runs(bits, value)[-1]) for value in (0, 1)}
    if not time[0] <= min(at.values()) <= max(at.values()) <= time[-1]:
        raise EyeError("the longest runs lie outside the waveform")
    levels = {f"{name}_{label}": float(np.interp(at[value], time, signal))
              for name, signal in (("positive", positive), ("negative", negative))
              for label, value in (("one", 1), ("zero", 0))}
    return {"swing_positive": levels["positive_one"] - levels["positive_zero"],
            "swing_negative": levels["negative_zero"] - levels["negative_one"], **levels}
