"""Rate toggled twice with 500 Mb/s data running: bit errors from 20 us after each toggle."""

from . import eye, prbs, spice
from .part import code_params
from .rates import RATES

DATA = RATES[0]
SWING = 40e-6
SETTLE = 20e-6
WINDOW = 1e-6
MINUTES = 150
STOP = 43e-6


def data_source(duration, rate=DATA, swing=SWING):
    """PRBS7 data current around zero at the data rate, long enough for duration.

    Times are multiples of half an edge, so seven digits place every point
    exactly up to 43 us.
    """
    count = int(duration / rate.bit_time) + 1
    bits = prbs.prbs7(count)
    points, start = prbs.photocurrent_pwl(bits, rate.bit_time, rate.edge,
                                          -swing / 2, swing / 2, prbs.LEAD_BITS)
    body = "\n".join(f"+ {time:.6e} {value:.6e}" for time, value in points)
    return bits, start, f"Idata 0 pd PWL(\n{body} )\n"


def window_figures(time, signal, bits, start, since, until, bit_time=DATA.bit_time):
    """Eye figures of the bits that lie wholly between since and until."""
    if not start <= since < until:
        raise eye.EyeError("the window must start after the data and end after it starts")
    first = int(-(-(since - start) // bit_time))
    begin = start + first * bit_time
    kept = [(t, v) for t, v in zip(time, signal) if begin <= t <= until]
    if len(kept) < 3 or kept[-1][0] < until - bit_time:
        raise eye.EyeError("the waveform does not cover the window")
    count = int((until - begin) / bit_time)
    window_time, window_signal = zip(*kept)
    return eye.measure_eye(list(window_time), list(window_signal), bits[first:first + count],
                           bit_time, begin)


def run_rate_toggle(point, code):
    bits, start, source = data_source(STOP)
    text = spice.deck("rate_toggle", point, code_params(code) + source.splitlines())
    found, _ = spice.run(text, point.folder, "rate_toggle", minutes=MINUTES)
    toggles = {"rise": found.get("rise_s"), "fall": found.get("fall_s")}
    stop = found.get("stop_s")
    if None in toggles.values() or stop is None:
        raise spice.SimulationError("rate_toggle: rise_s, fall_s or stop_s was not printed")
    time, signal = spice.read_table(point.folder / "rate_toggle.txt", 2)
    ends = {"rise": toggles["fall"], "fall": stop}
    errors = 0
    for label, toggle in toggles.items():
        figures = window_figures(time, signal, bits, start, toggle + SETTLE,
                                 min(toggle + SETTLE + WINDOW, ends[label]))
        print(f"bit_errors_{label} = {figures['bit_errors']}")
        print(f"compared_bits_{label} = {figures['compared']}")
        print(f"height_{label}_mv = {figures['height'] * 1e3:.2f}")
        errors += figures["bit_errors"]
    print(f"bit_errors = {errors}")
