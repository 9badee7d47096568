import numpy as np
import pytest

from coclite.response import ResponseError, bandwidth, low_corner, phase_margin

FREQ = np.logspace(2, 11, 1801)
S = 2j * np.pi * FREQ


def lowpass(fc, order=1):
    x = S / (2 * np.pi * fc)
    if order == 1:
        return 4000 / (1 + x)
    return 4000 / (1 + np.sqrt(2) * x + x * x)


def test_first_order_bandwidth():
    # the 50 MHz reference sits slightly below DC gain, which moves the corner up
    expected = 300e6 * np.sqrt(1 + 2 * (50 / 300) ** 2)
    assert bandwidth(FREQ, lowpass(300e6), 50e6) == pytest.approx(expected, rel=0.002)


@pytest.mark.parametrize("fc", [300e6, 600e6, 150e6])
def test_butterworth_bandwidth(fc):
    expected = fc * (1 + 2 * (50e6 / fc) ** 4) ** 0.25
    assert bandwidth(FREQ, lowpass(fc, order=2), 50e6) == pytest.approx(expected, rel=0.002)


def test_peaking_finds_the_falling_crossing():
    x = S / (2 * np.pi * 500e6)
    peaked = 1 / (1 + 0.5 * x + x * x)
    found = bandwidth(FREQ, peaked, 50e6)
    assert found > 500e6
    reference = abs(1 / (1 + 0.5j * 0.1 - 0.01))
    at_found = abs(1 / (1 + 0.5j * found / 500e6 - (found / 500e6) ** 2))
    assert at_found / reference == pytest.approx(2 ** -0.5, rel=0.002)


def test_no_corner_in_sweep():
    assert bandwidth(FREQ, lowpass(1e12), 50e6) is None


@pytest.mark.parametrize("corner", [100e3, 20e3, 400e3])
def test_low_corner(corner):
    band = (S / (S + 2 * np.pi * corner)) * (1 / (1 + S / (2 * np.pi * 1e13)))
    assert low_corner(FREQ, band, 50e6) == pytest.approx(corner, rel=0.002)


def test_no_low_corner():
    assert low_corner(FREQ, lowpass(300e6), 50e6) is None


@pytest.mark.parametrize("freq, values", [
    (FREQ[::-1], lowpass(300e6)),
    (FREQ[:-1], lowpass(300e6)),
    (FREQ, np.where(FREQ > 1e8, np.nan, lowpass(300e6))),
    (FREQ[:2], lowpass(300e6)[:2]),
    (-FREQ, lowpass(300e6)),
])
def test_garbled_response_fails(freq, values):
    with pytest.raises(ResponseError):
        bandwidth(freq, values, 50e6)


def test_reference_outside_sweep_fails():
    with pytest.raises(ResponseError):
        bandwidth(FREQ, lowpass(300e6), 1.0)


def integrator_with_pole(unity, pole, sign=1):
    return sign * 2 * np.pi * unity / S / (1 + S / (2 * np.pi * pole))


def expected_margin(unity, pole):
    low, high = 1.0, 1e12
    for _ in range(200):
        mid = np.sqrt(low * high)
        if unity / mid / np.sqrt(1 + (mid / pole) ** 2) > 1:
            low = mid
        else:
            high = mid
    return 90 - np.degrees(np.arctan(low / pole))


@pytest.mark.parametrize("unity, pole", [(1e6, 3e6), (1e6, 1e6), (2e7, 5e6)])
def test_phase_margin(unity, pole):
    found = phase_margin(FREQ, integrator_with_pole(unity, pole))
    assert found == pytest.approx(expected_margin(unity, pole), abs=0.2)


def test_positive_feedback_gives_no_margin():
    assert phase_margin(FREQ, integrator_with_pole(1e6, 3e6, sign=-1)) is None


def test_never_reaching_unity_gives_no_margin():
    assert phase_margin(FREQ, 0.5 / (1 + S / 1e6)) is None


def test_wrapped_phase_is_not_a_margin_of_270():
    # three poles take the phase past -180, which an unwrapped reading would pass
    x = S / (2 * np.pi * 1e7)
    assert phase_margin(FREQ, 1000 / (1 + x) ** 3) < 0


def two_crossings(first_pole, second_pole):
    # a loop that falls through unity, comes back over it and falls again
    x = S / (2 * np.pi)
    return 100 * (1 + x / 1e6) / ((1 + x / first_pole) * (1 + x / 3e4)) / (1 + x / second_pole) ** 2


def test_worst_of_two_crossings_in_both_orders():
    a = two_crossings(1e3, 1e9)
    b = two_crossings(1e3, 2e7)
    margin_a, margin_b = phase_margin(FREQ, a), phase_margin(FREQ, b)
    assert margin_b < margin_a
    assert phase_margin(FREQ, b) == margin_b


def test_real_loop_gain_fails():
    with pytest.raises(ResponseError):
        phase_margin(FREQ, np.abs(integrator_with_pole(1e6, 3e6)))
