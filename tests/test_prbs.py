from pathlib import Path

import pytest

from coclite.prbs import photocurrent_pwl, prbs7, stimulus_file, stimulus_name
from coclite.rates import RATES

ROOT = Path(__file__).resolve().parent.parent


def test_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(prbs7(127)[k:k + 7] != [0] * 7 for k in range(121))


def test_first_bits_of_x7_x6_1():
    assert "".join(map(str, prbs7(21))) == "111111100000010000011"


def test_bad_state_fails():
    with pytest.raises(ValueError):
        prbs7(10, state=0)


def test_pwl_levels_and_edges():
    points, start = photocurrent_pwl([1, 0, 0, 1], 2e-9, 100e-12, 0.0, 10e-6, lead_bits=2)
    assert start == pytest.approx(4e-9)
    assert points[0] == (0.0, pytest.approx(5e-6))
    assert points[1] == (pytest.approx(3.95e-9), pytest.approx(5e-6))
    assert points[2] == (pytest.approx(4.05e-9), 10e-6)
    assert points[3] == (pytest.approx(5.95e-9), 10e-6)
    assert points[4] == (pytest.approx(6.05e-9), 0.0)


@pytest.mark.parametrize("pin", [0, 1])
def test_committed_stimulus_is_current(pin):
    rate = RATES[pin]
    assert (ROOT / "benches" / stimulus_name(rate)).read_text() == stimulus_file(rate)


def levels_and_edges(text):
    points = [line[1:].split()[:2] for line in text.splitlines() if line.startswith("+")]
    times = [float(time) for time, _ in points]
    values = [float(value.strip("{}").replace("iavg", "")) for _, value in points]
    return times, values


@pytest.mark.parametrize("pin, bit, edge, swing", [(0, 2e-9, 100e-12, 10e-6),
                                                   (1, 0.8e-9, 40e-12, 40e-6)])
def test_stimulus_bits_edges_and_swing(pin, bit, edge, swing):
    times, values = levels_and_edges(stimulus_file(RATES[pin]))
    assert max(values) == pytest.approx(swing / 2) and min(values) == pytest.approx(-swing / 2)
    # first bit after two lead bits, then seven ones
    assert times[2] - times[1] == pytest.approx(edge)
    assert (times[1] + times[2]) / 2 == pytest.approx(2 * bit)
    assert times[4] - times[3] == pytest.approx(edge)
    assert (times[3] + times[4]) / 2 == pytest.approx(9 * bit)
    assert times[-1] == pytest.approx((2 + 254) * bit)
