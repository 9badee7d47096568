import math

import pytest

from coclite.trim import TrimError, code_bits, search, transimpedance


def test_transimpedance_from_two_points():
    assert transimpedance(0.10, 0.06) == pytest.approx(4000.0)
    assert transimpedance(0.10, 0.08, 0.0, 5e-6) == pytest.approx(4000.0)


@pytest.mark.parametrize("low, high", [(0.06, 0.10), (0.1, 0.1)])
def test_wrong_sign_fails(low, high):
    with pytest.raises(TrimError):
        transimpedance(low, high)


@pytest.mark.parametrize("low, high", [(None, 0.1), (math.nan, 0.1), ("0.1", 0.06)])
def test_missing_point_fails(low, high):
    with pytest.raises(TrimError):
        transimpedance(low, high)


def array(base, unit):
    """Zt of a base resistor with binary-weighted branches, 4.0 kOhm amplifier ratio aside."""
    return lambda code: 1.0 / (1.0 / base + code / unit)


def table(values):
    return lambda code: values[code]


def test_nearer_code_below_target():
    values = {code: 4400.0 - 30.0 * code for code in range(32)}
    values[13], values[14] = 4010.0, 3985.0
    assert search(table(values)) == 13


def test_nearer_code_above_target():
    values = {code: 4400.0 - 30.0 * code for code in range(32)}
    values[13], values[14] = 4015.0, 3990.0
    assert search(table(values)) == 14


def test_search_on_an_array():
    measure = array(4700.0, 27.6e3 * 16 * 0.9)
    code = search(measure)
    best = min(range(32), key=lambda candidate: abs(measure(candidate) - 4000.0))
    assert code == best


def test_each_code_measured_once():
    seen = []

    def measure(code):
        seen.append(code)
        return 4400.0 - 25.0 * code

    search(measure)
    assert len(seen) == len(set(seen)) <= 6


def test_ends_of_range():
    assert search(lambda code: 3900.0 - code) == 0
    assert search(lambda code: 5000.0 - code) == 31


def test_code_bits():
    assert code_bits(19) == [1, 1, 0, 0, 1]
    with pytest.raises(TrimError):
        code_bits(32)
