import numpy as np
import pytest

from coclite.eye import EyeError, flat_top, longest_runs, measure_eye, zero_crossings
from coclite.prbs import prbs7

BIT = 2e-9
START = 4e-9
BITS = prbs7(254)


def waveform(bits=BITS, delay=0.3 * BIT, one=0.3, zero=-0.3, shift=None, levels=None,
             step=10e-12):
    """A waveform with raised-cosine edges of 200 ps, at delay after each bit start.

    shift maps a bit index to a time added to the edge that starts it,
    and levels maps a bit index to its level at the bit centre.
    """
    shift = shift or {}
    levels = levels or {}
    time = np.arange(0, START + (len(bits) + 3) * BIT, step)
    value = np.full(time.shape, 0.0)
    level = [levels.get(index, one if bit else zero) for index, bit in enumerate(bits)]
    previous = 0.0
    for index, target in enumerate(level):
        edge = START + index * BIT + delay + shift.get(index, 0.0)
        ramp = np.clip((time - edge + 100e-12) / 200e-12, 0, 1)
        value += (target - previous) * (0.5 - 0.5 * np.cos(np.pi * ramp))
        previous = target
    return time, value


def test_clean_eye():
    time, value = waveform()
    eye = measure_eye(time, value, BITS, BIT, START)
    assert eye["bit_errors"] == 0
    assert eye["height"] == pytest.approx(0.6, abs=1e-6)
    assert eye["jitter"] == pytest.approx(0.0, abs=0.005)
    assert eye["compared"] == len(BITS)


@pytest.mark.parametrize("delay, latency", [(0.3, 0), (1.6, 1), (3.2, 3)])
def test_latency(delay, latency):
    time, value = waveform(delay=delay * BIT)
    eye = measure_eye(time, value, BITS, BIT, START)
    assert eye["latency"] == latency
    assert eye["bit_errors"] == 0


def test_height_takes_the_worst_one_and_zero_in_both_orders():
    ones = [index for index, bit in enumerate(BITS) if bit]
    zeros = [index for index, bit in enumerate(BITS) if not bit]
    low_one = {ones[5]: 0.2, zeros[40]: -0.25}
    high_zero = {ones[40]: 0.25, zeros[5]: -0.1}
    time, value = waveform(levels=low_one)
    assert measure_eye(time, value, BITS, BIT, START)["height"] == pytest.approx(0.2 + 0.25, abs=0.01)
    time, value = waveform(levels=high_zero)
    assert measure_eye(time, value, BITS, BIT, START)["height"] == pytest.approx(0.25 + 0.1, abs=0.01)


def test_asymmetric_levels():
    time, value = waveform(one=0.4, zero=-0.1)
    assert measure_eye(time, value, BITS, BIT, START)["height"] == pytest.approx(0.5, abs=1e-6)


def test_jitter_from_shifted_edges():
    transitions = [index for index in range(1, len(BITS)) if BITS[index] != BITS[index - 1]]
    rising = [index for index in transitions if BITS[index]]
    falling = [index for index in transitions if not BITS[index]]
    shift = {rising[3]: 0.1 * BIT, falling[7]: -0.05 * BIT}
    time, value = waveform(shift=shift)
    eye = measure_eye(time, value, BITS, BIT, START)
    assert eye["jitter"] == pytest.approx(0.15, abs=0.01)
    assert eye["bit_errors"] == 0


def test_flipped_bits_are_counted():
    flipped = list(BITS)
    for index in (30, 31, 100):
        flipped[index] ^= 1
    time, value = waveform(bits=flipped)
    eye = measure_eye(time, value, BITS, BIT, START)
    assert eye["bit_errors"] == 3
    assert eye["height"] < 0


def test_inverted_polarity_fails_every_bit():
    time, value = waveform()
    eye = measure_eye(time, -value, BITS, BIT, START, max_latency=0)
    assert eye["bit_errors"] == len(BITS)


def test_zero_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert zero_crossings(time, np.array([-1.0, 1.0, 3.0, -1.0])) == pytest.approx([0.5, 2.75])


@pytest.mark.parametrize("change", ["nan", "short", "backwards", "flat", "late_start", "bad_bits"])
def test_garbled_waveform_fails(change):
    time, value = waveform()
    bits, start = BITS, START
    if change == "nan":
        value[500] = np.nan
    elif change == "short":
        time, value = time[: len(time) // 3], value[: len(time) // 3]
    elif change == "backwards":
        time = time[::-1]
    elif change == "flat":
        value = np.full(value.shape, 0.3)
    elif change == "late_start":
        start = time[-1] + BIT
    elif change == "bad_bits":
        bits = [2] * len(BITS)
    with pytest.raises(EyeError):
        measure_eye(time, value, bits, BIT, start)


# flat top of each output

ONES_RUN, ZEROS_RUN = (127, 7), (134, 6)


def outputs(delay=0.3 * BIT, high=(1.0, 1.0), low=(0.7, 0.8), centre=None):
    """outp and outn with their own levels, from one differential shape.

    centre moves the level of the bits at the centre of the last longest
    runs, so a reading off the centre shows.
    """
    ones = {130: 1.2}
    zeros = {136: -1.2, 137: -1.2}
    time, shape = waveform(delay=delay, one=1.0, zero=-1.0,
                           levels={**ones, **zeros} if centre else None)
    unit = (shape + 1) / 2
    positive = low[0] + (high[0] - low[0]) * unit
    negative = high[1] - (high[1] - low[1]) * unit
    return time, shape, positive, negative


def swing_of(time, shape, positive, negative, bits=BITS):
    eye = measure_eye(time, shape, bits, BIT, START)
    return flat_top(time, positive, negative, bits, BIT, START, eye["phase"], eye["latency"])


def test_longest_runs_of_prbs7():
    assert longest_runs(BITS, 1) == [(0, 7), ONES_RUN]
    assert longest_runs(BITS, 0) == [(7, 6), ZEROS_RUN]
    assert longest_runs([0, 1, 1, 0, 1, 1], 1) == [(1, 2), (4, 2)]


@pytest.mark.parametrize("low", [(0.7, 0.8), (0.8, 0.7)])
def test_swing_of_each_side_in_both_orders(low):
    figures = swing_of(*outputs(low=low))
    assert figures["swing_positive"] == pytest.approx(1.0 - low[0], abs=1e-6)
    assert figures["swing_negative"] == pytest.approx(1.0 - low[1], abs=1e-6)
    assert figures["positive_one"] == pytest.approx(1.0, abs=1e-6)
    assert figures["negative_one"] == pytest.approx(low[1], abs=1e-6)


def test_swapped_outputs_give_negative_swings():
    time, shape, positive, negative = outputs()
    figures = flat_top(time, negative, positive, BITS, BIT, START,
                       measure_eye(time, shape, BITS, BIT, START)["phase"], 0)
    assert figures["swing_positive"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["swing_negative"] == pytest.approx(-0.3, abs=1e-6)


@pytest.mark.parametrize("delay", [0.3, 1.6, 3.2])
def test_swing_is_read_at_the_run_centres_at_any_latency(delay):
    # the centre bits sit at 1.2 of the swing, so a reading one bit off gives 1.0
    figures = swing_of(*outputs(delay=delay * BIT, centre=True))
    assert figures["swing_positive"] == pytest.approx(0.3 * 1.2, abs=1e-3)
    assert figures["swing_negative"] == pytest.approx(0.2 * 1.2, abs=1e-3)


@pytest.mark.parametrize("change", ["nan", "length", "one_value", "short", "negative_latency"])
def test_garbled_outputs_fail(change):
    time, shape, positive, negative = outputs()
    bits, latency = BITS, 0
    if change == "nan":
        negative[2000] = np.nan
    elif change == "length":
        negative = negative[:-1]
    elif change == "one_value":
        bits = [1] * len(BITS)
    elif change == "short":
        keep = time < START + 120 * BIT
        time, positive, negative = time[keep], positive[keep], negative[keep]
    elif change == "negative_latency":
        latency = -1
    with pytest.raises(EyeError):
        flat_top(time, positive, negative, bits, BIT, START, 0.3 * BIT, latency)
