import numpy as np
import pytest

from coclite.eye import EyeError
from coclite.prbs import prbs7
from coclite.toggle import data_source, window_figures

BIT = 2e-9
START = 4e-9
BITS = prbs7(600)


def square(bits=BITS, flipped=(), step=50e-12):
    """Bits as +-0.3 V levels with 200 ps ramps, 0.3 of a bit late, some flipped."""
    time = np.arange(0, START + (len(bits) + 1) * BIT, step)
    level = np.array([(-1 if index in flipped else 1) * (0.3 if bit else -0.3)
                      for index, bit in enumerate(bits)])
    index = np.clip(((time - START - 0.3 * BIT) // BIT).astype(int), 0, len(bits) - 1)
    return time, level[index]


def test_clean_window_has_no_error():
    time, signal = square()
    figures = window_figures(time, signal, BITS, START, 200e-9, 1000e-9)
    assert figures["bit_errors"] == 0
    assert figures["height"] == pytest.approx(0.6, rel=0.02)
    assert 350 <= figures["compared"] <= 400


@pytest.mark.parametrize("flipped, errors", [((150, 151), 2), ((450,), 1), ((50,), 0)])
def test_only_errors_inside_the_window_count(flipped, errors):
    # bits 98 to 497 lie inside 200 to 1000 ns; bit 50 is before it
    time, signal = square(flipped=flipped)
    assert window_figures(time, signal, BITS, START, 200e-9, 1000e-9)["bit_errors"] == errors


@pytest.mark.parametrize("since, until", [(2e-9, 100e-9), (500e-9, 400e-9), (200e-9, 5e-6)])
def test_window_outside_the_data_fails(since, until):
    time, signal = square()
    with pytest.raises(EyeError):
        window_figures(time, signal, BITS, START, since, until)


def test_data_source_covers_the_run_with_exact_times():
    bits, start, text = data_source(43e-6)
    assert start == pytest.approx(4e-9) and len(bits) * BIT >= 43e-6
    times = [float(line.split()[1]) for line in text.splitlines()[1:]]
    assert times == sorted(times) and times[-1] >= 43e-6
    steps = np.round(np.array(times) / 50e-12)
    assert np.allclose(steps * 50e-12, times, rtol=0, atol=1e-15)
    levels = {float(line.split()[2].rstrip(")")) for line in text.splitlines()[2:-1]}
    assert max(levels) == pytest.approx(20e-6) and min(levels) == pytest.approx(-20e-6)
