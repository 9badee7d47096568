import numpy as np
import pytest

from coclite import response
from coclite.response import (ResponseError, bandwidth, loop_margins, low_corner,
                              magnitude_at, phase_margin)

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


@pytest.mark.parametrize("at", [50e6, 300e6, 1.234e9])
def test_magnitude_between_sweep_points(at):
    coarse = np.logspace(6, 10, 41)
    response = 4000 / (1 + 1j * coarse / 300e6)
    expected = 4000 / np.sqrt(1 + (at / 300e6) ** 2)
    assert magnitude_at(coarse, response, at) == pytest.approx(expected, rel=0.01)


def test_magnitude_outside_sweep_fails():
    with pytest.raises(ResponseError):
        magnitude_at(FREQ, lowpass(300e6), 1e12)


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


# The TIA bench sweeps from 1 MHz, 40 points a decade.
TIA_FREQ = np.logspace(6, 11, 201)
TIA_S = 2j * np.pi * TIA_FREQ


def unity_crossing(magnitude, low, high):
    """Frequency between low and high where a falling or rising magnitude is one."""
    rising = magnitude(high) > magnitude(low)
    for _ in range(200):
        mid = np.sqrt(low * high)
        if (magnitude(mid) > 1) != rising:
            low = mid
        else:
            high = mid
    return np.sqrt(low * high)


def tia_loop(gain, input_pole, output_pole, s=TIA_S):
    return gain / ((1 + s / (2 * np.pi * input_pole)) * (1 + s / (2 * np.pi * output_pole)))


def tia_margin(gain, input_pole, output_pole):
    crossing = unity_crossing(lambda f: gain / np.sqrt((1 + (f / input_pole) ** 2)
                                              * (1 + (f / output_pole) ** 2)), 1e6, 1e11)
    return (180 - np.degrees(np.arctan(crossing / input_pole))
            - np.degrees(np.arctan(crossing / output_pole)))


def integrator_with_pole(unity, pole, sign=1, s=S):
    return sign * 2 * np.pi * unity / s / (1 + s / (2 * np.pi * pole))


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


def test_positive_feedback_gives_a_negative_margin():
    found = phase_margin(FREQ, integrator_with_pole(1e6, 3e6, sign=-1))
    assert found == pytest.approx(expected_margin(1e6, 3e6) - 180, abs=0.2)


def test_never_reaching_unity_gives_no_margin():
    assert phase_margin(FREQ, 0.5 / (1 + S / 1e6)) is None


def test_wrapped_phase_is_not_a_margin_of_270():
    # three poles take the phase to -253 deg, which a wrapped reading would pass as +107
    x = S / (2 * np.pi * 1e7)
    crossing = unity_crossing(lambda f: 1000 / (1 + (f / 1e7) ** 2) ** 1.5, 1e6, 1e10)
    expected = 180 - 3 * np.degrees(np.arctan(crossing / 1e7))
    assert expected < -60
    assert phase_margin(FREQ, 1000 / (1 + x) ** 3) == pytest.approx(expected, abs=0.2)


def three_crossings():
    # falls through unity near 10 kHz, rises near 1 MHz and falls again near 1 GHz
    x = S / (2 * np.pi)
    return (1e4 / x) * (1 + x / 1e5) ** 2 / (1 + x / 1e8) ** 3


def test_worst_of_three_crossings():
    loop = three_crossings()
    margins = []
    for low, high in ((1e3, 1e5), (1e5, 1e7), (1e8, 1e10)):
        crossing = unity_crossing(lambda f: (1e4 / f) * abs(1 + 1j * f / 1e5) ** 2
                         / abs(1 + 1j * f / 1e8) ** 3, low, high)
        lag = (-90 + 2 * np.degrees(np.arctan(crossing / 1e5))
               - 3 * np.degrees(np.arctan(crossing / 1e8)))
        margins.append(180 - abs(lag))
    assert margins[2] < 30 < margins[0]
    assert phase_margin(FREQ, loop) == pytest.approx(min(margins), abs=0.2)


def offset_doublet(s=TIA_S):
    # the offset loop seen through the broken TIA: 35 at +72 deg at 1 MHz, gone by the crossing
    return -35 * (2 * np.pi * 1e6) / s / (1 + s / (2 * np.pi * 3e6))


def test_doublet_ahead_of_a_clean_crossing():
    loop = tia_loop(16, 22e6, 1.2e9) + offset_doublet()
    assert np.degrees(np.angle(loop[0])) > 45
    expected = tia_margin(16, 22e6, 1.2e9)
    assert 70 < expected < 85
    assert phase_margin(TIA_FREQ, loop) == pytest.approx(expected, abs=0.2)


def nested_resonance(s=TIA_S):
    # a nested loop near oscillation: |T| peaks at 110 near 2 MHz, at -148 deg
    x = s / (2 * np.pi * 2.1e6)
    return 25 / x / (1 + x / 5 + x * x)


def test_resonance_ahead_of_a_clean_crossing():
    loop = tia_loop(16, 22e6, 1.2e9) + nested_resonance()
    peak = np.argmax(abs(loop))
    assert abs(loop[peak]) > 100 and abs(np.degrees(np.angle(loop[peak]))) > 135
    assert phase_margin(TIA_FREQ, loop) == pytest.approx(tia_margin(16, 22e6, 1.2e9), abs=0.2)


def test_excess_delay_past_minus_180():
    # a delay adds 100 deg at the crossing, which the magnitude does not show
    crossing = unity_crossing(lambda f: 16 / np.sqrt((1 + (f / 22e6) ** 2) * (1 + (f / 1.2e9) ** 2)),
                     1e6, 1e11)
    delay = 100 / 360 / crossing
    loop = tia_loop(16, 22e6, 1.2e9) * np.exp(-TIA_S * delay)
    expected = tia_margin(16, 22e6, 1.2e9) - 100
    assert expected < 0
    assert phase_margin(TIA_FREQ, loop) == pytest.approx(expected, abs=0.2)


def test_doublet_does_not_hide_positive_feedback():
    assert phase_margin(TIA_FREQ, -tia_loop(16, 22e6, 1.2e9) + offset_doublet()) < -90


# a positive loop -G is read 180 deg behind G
@pytest.mark.parametrize("loop, expected", [
    (-tia_loop(16, 22e6, 1.2e9), tia_margin(16, 22e6, 1.2e9) - 180),
    (integrator_with_pole(3e7, 1e8, sign=-1, s=TIA_S), expected_margin(3e7, 1e8) - 180),
    (-1e6 / (1 + TIA_S / (2 * np.pi * 1e7)) ** 3, -3 * np.degrees(np.arctan(np.sqrt(1e4 - 1)))),
])
def test_positive_feedback_loops_give_negative_margins(loop, expected):
    assert phase_margin(TIA_FREQ, loop) == pytest.approx(expected, abs=0.3)


def test_crossing_near_the_sweep_start():
    loop = integrator_with_pole(2e6, 3e6, s=TIA_S)
    assert phase_margin(TIA_FREQ, loop) == pytest.approx(expected_margin(2e6, 3e6), abs=0.2)


def test_loop_without_crossing_fails():
    with pytest.raises(ResponseError, match="replica"):
        loop_margins(TIA_FREQ, {"main": tia_loop(16, 22e6, 1.2e9),
                                "replica": tia_loop(0.8, 22e6, 1.2e9)})


@pytest.mark.parametrize("worse", ["main", "replica"])
def test_worst_of_a_loop_pair(worse):
    poor, good = (16, 60e6, 400e6), (16, 22e6, 1.2e9)
    loops = {"main": tia_loop(*(poor if worse == "main" else good)),
             "replica": tia_loop(*(good if worse == "main" else poor))}
    margins, worst = loop_margins(TIA_FREQ, loops)
    expected_poor, expected_good = tia_margin(*poor), tia_margin(*good)
    assert expected_good - expected_poor > 10
    assert margins[worse] == pytest.approx(expected_poor, abs=0.2)
    other = "replica" if worse == "main" else "main"
    assert margins[other] == pytest.approx(expected_good, abs=0.2)
    assert worst == margins[worse]


def test_real_loop_gain_fails():
    with pytest.raises(ResponseError):
        phase_margin(FREQ, np.abs(integrator_with_pole(1e6, 3e6)))


# integrated noise

def test_flat_noise_integrates_to_the_root_of_the_band():
    freq = np.linspace(1e6, 500e6, 500)
    assert response.noise_rms(freq, np.full(freq.size, 1e-12), 1e6, 500e6) == pytest.approx(
        1e-12 * np.sqrt(499e6), rel=1e-9)


def test_rising_noise_follows_the_cube_of_the_band():
    # density a f gives a sqrt((f2^3 - f1^3) / 3); the trapezoid stays within 1e-5 here
    freq = np.linspace(1e6, 1.25e9, 1250)
    value = response.noise_rms(freq, 1e-21 * freq, 1e6, 1.25e9)
    assert value == pytest.approx(1e-21 * np.sqrt((1.25e9 ** 3 - 1e6 ** 3) / 3), rel=1e-5)


def test_noise_band_inside_the_sweep_only_counts_itself():
    freq = np.linspace(1e6, 1e9, 1000)
    density = np.where(freq <= 500e6, 1e-12, 5e-12)
    low_half = response.noise_rms(freq, density, 1e6, 500e6)
    assert low_half == pytest.approx(1e-12 * np.sqrt(499e6), rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.5e6, 500e6), (1e6, 600e6), (400e6, 300e6)])
def test_noise_band_outside_the_sweep_fails(low, high):
    freq = np.linspace(1e6, 500e6, 500)
    with pytest.raises(response.ResponseError):
        response.noise_rms(freq, np.full(freq.size, 1e-12), low, high)


@pytest.mark.parametrize("bad", [np.nan, -1e-12])
def test_garbled_noise_fails(bad):
    freq = np.linspace(1e6, 500e6, 500)
    density = np.full(freq.size, 1e-12)
    density[100] = bad
    with pytest.raises(response.ResponseError):
        response.noise_rms(freq, density, 1e6, 500e6)
