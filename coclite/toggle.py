"""Rate toggled twice with 500 Mb/s data: bit errors from 20 us after each toggle.

The data runs only in a window around each judged stretch, and the light
between the windows is the data's mean, so the offset loop sees the same
average as with data throughout and the run takes coarse steps there.
"""

import math

import numpy as np

from . import eye, prbs, spice
from .part import code_params
from .rates import RATES

DATA = RATES[0]
SWING = 40e-6
SETTLE = 20e-6
WINDOW = 1e-6

# toggle times and stop of benches/rate_toggle.sp, checked against what it prints
RISE = 1e-6
FALL = 22e-6
STOP = 43e-6

# five PRBS7 periods a window, so the data in it has the mean of the light outside
WINDOW_BITS = 5 * prbs.PRBS7_PERIOD


def judged(rise=RISE, fall=FALL, stop=STOP):
    """Start and end of the judged stretch after each toggle."""
    return {"rise": (rise + SETTLE, min(rise + SETTLE + WINDOW, fall)),
            "fall": (fall + SETTLE, min(fall + SETTLE + WINDOW, stop))}


def data_source(stretches, rate=DATA, swing=SWING, count=WINDOW_BITS):
    """PWL data current around zero in a window ending at the end of each stretch.

    Each window holds count bits of PRBS7 and starts from the mean, which
    the current keeps between the windows. Times are multiples of half an
    edge, so seven digits place every point exactly up to 43 us. Returns
    the bits of a window, the time its first bit starts in each window
    (keyed as stretches) and the source text.
    """
    bits = prbs.prbs7(count)
    low, high = -swing / 2, swing / 2
    mean = low + (high - low) * sum(bits) / len(bits)
    points, previous_end, starts = [(0.0, mean)], 0.0, {}
    for label, (since, until) in sorted(stretches.items(), key=lambda item: item[1]):
        start = round((until - count * rate.bit_time) / (rate.edge / 2)) * rate.edge / 2
        if start > since or start - rate.bit_time < previous_end:
            raise ValueError("the windows must cover their stretches and not overlap")
        window, _ = prbs.photocurrent_pwl(bits, rate.bit_time, rate.edge, low, high, 1)
        offset = start - rate.bit_time
        points += [(time + offset, value) for time, value in window[1:]]
        end = start + count * rate.bit_time
        points.append((end + rate.edge, mean))
        previous_end = end + rate.edge
        starts[label] = start
    body = "\n".join(f"+ {time:.6e} {value:.6e}" for time, value in points)
    return bits, starts, f"Idata 0 pd PWL(\n{body} )\n"


def window_figures(time, signal, bits, start, since, until, bit_time=DATA.bit_time):
    """Eye figures of the bits that lie wholly between since and until."""
    if not start <= since < until:
        raise eye.EyeError("the window must start after the data and end after it starts")
    first = math.ceil(round((since - start) / bit_time, 6))
    begin = start + first * bit_time
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    # from the last point at or before the window's first bit, which a run seldom lands on
    lead = np.nonzero(time <= begin)[0]
    if not lead.size:
        raise eye.EyeError("the waveform starts after the window")
    kept = slice(lead[-1], np.searchsorted(time, until, side="right"))
    window_time, window_signal = time[kept], signal[kept]
    if window_time.size < 3 or window_time[-1] < until - bit_time:
        raise eye.EyeError("the waveform does not cover the window")
    count = int(round((until - begin) / bit_time, 6))
    if first + count > len(bits):
        raise eye.EyeError("the window reaches past the data")
    return eye.measure_eye(window_time, window_signal, bits[first:first + count], bit_time, begin)


def check_timing(found):
    """The deck's toggles and stop, which the data windows were placed for."""
    for label, expected in (("rise_s", RISE), ("fall_s", FALL), ("stop_s", STOP)):
        value = found.get(label)
        if value is None:
            raise spice.SimulationError(f"rate_toggle: {label} was not printed")
        if abs(value - expected) > 1e-12:
            raise spice.SimulationError(
                f"rate_toggle: {label} is {value:g}, but the data windows are placed for {expected:g}")


def run_rate_toggle(point, code, nodesets):
    stretches = judged()
    bits, starts, source = data_source(stretches)
    text = spice.deck("rate_toggle", point, code_params(code) + list(nodesets) + source.splitlines())
    found, _ = spice.run(text, point.folder, "rate_toggle")
    check_timing(found)
    time, signal = spice.read_table(point.folder / "rate_toggle.txt", 2)
    errors = 0
    for label, (since, until) in stretches.items():
        figures = window_figures(time, signal, bits, starts[label], since, until)
        print(f"bit_errors_{label} = {figures['bit_errors']}")
        print(f"compared_bits_{label} = {figures['compared']}")
        print(f"height_{label}_mv = {figures['height'] * 1e3:.2f}")
        print(f"jitter_{label}_ui = {figures['jitter']:.4f}")
        errors += figures["bit_errors"]
    print(f"bit_errors = {errors}")
