import math

import numpy as np
import pytest

from coclite import trim, trim_yield as model
from coclite.spice import ROOT
from coclite.trim_yield import OperatingPoint, transimpedance, trim_yield

NINE = [(temp, vdd) for temp in (-40.0, 27.0, 125.0) for vdd in (1.08, 1.2, 1.32)]
STEP = trim.TEST_CURRENTS[1] - trim.TEST_CURRENTS[0]
QUIET = dict(sheet_sigma=0.0, unit_sigma=0.0, base_sigma=0.0, gain_sigma=0.0, meter_sigma_v=0.0)
IDEAL_GM = 1e3
IDEAL_GO = 1e-9
TINY = 1e-12


def normal_cdf(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def band_pct(fraction, samples):
    """Four binomial standard errors, in percent."""
    return 400.0 * math.sqrt(fraction * (1.0 - fraction) / samples)


def hand_zt(point, code, rf_scale=1.0):
    """Rf A / (1 + A) with A loaded by the array, worked apart from the module."""
    gf = point.base_conductance
    for bit in range(5):
        if code & (1 << bit):
            gf += point.branch_conductance[bit]
    gf /= rf_scale
    gain = (point.gm - gf) / (point.go + gf)
    return gain / (1.0 + gain) / gf


def circuit_points(hot_drift=0.0205, cold_drift=-0.0096):
    """Points shaped like the tia cell: 5.15 kOhm base, 28.4 kOhm units, A from 17.7 cold to 13.0 hot."""
    gain = {-40.0: 17.67, 27.0: 15.78, 125.0: 12.97}
    drift = {-40.0: cold_drift, 27.0: 0.0, 125.0: hot_drift}
    go = 0.75e-3
    points = []
    for temp, vdd in NINE:
        scale = 1.0 + drift[temp]
        branches = tuple(1.0 / (units * 28.4e3 * scale) for units in (16, 8, 4, 2, 1))
        points.append(OperatingPoint(temp, vdd, go * gain[temp], go, 1.0 / (5.15e3 * scale), branches))
    return points


def ideal_points(base, branches, scale_at=None):
    """Points with A near infinity, so Zt is 1/Gf, the same at every point but scale_at."""
    points = []
    for temp, vdd in NINE:
        scale = scale_at[1] if scale_at and (temp, vdd) == scale_at[0] else 1.0
        points.append(
            OperatingPoint(temp, vdd, IDEAL_GM, IDEAL_GO, base / scale, tuple(value / scale for value in branches))
        )
    return points


def at_trim_point(points):
    return next(point for point in points if (point.temp, point.vdd) == (27.0, 1.2))


# closed-loop transimpedance


def test_transimpedance_by_hand():
    point = OperatingPoint(27.0, 1.2, 10e-3, 0.5e-3, 0.25e-3, (1e-6, 2e-6, 4e-6, 8e-6, 16e-6))
    assert transimpedance(point, 0) == pytest.approx(4000.0 * 13.0 / 14.0, rel=1e-9)
    assert transimpedance(point, 17) == pytest.approx(hand_zt(point, 17), rel=1e-9)
    assert transimpedance(point, 17) < transimpedance(point, 16) < transimpedance(point, 1)


def test_infinite_gain_limit():
    point = OperatingPoint(27.0, 1.2, 1e6, 0.5e-3, 0.25e-3, (1e-6, 2e-6, 4e-6, 8e-6, 16e-6))
    assert transimpedance(point, 0) == pytest.approx(4000.0, rel=1e-6)
    assert transimpedance(point, 31) == pytest.approx(1.0 / 0.281e-3, rel=1e-6)


def test_spread_terms_move_the_right_way():
    point = OperatingPoint(27.0, 1.2, 1e6, 0.5e-3, 0.25e-3, (1e-6, 2e-6, 4e-6, 8e-6, 16e-6))
    assert transimpedance(point, 0, sheet=0.1) == pytest.approx(4400.0, rel=1e-6)
    assert transimpedance(point, 0, base_error=-0.05) == pytest.approx(3800.0, rel=1e-6)
    shifted = transimpedance(point, 16, branch_error=(0, 0, 0, 0, 1.0))
    assert shifted == pytest.approx(1.0 / 0.258e-3, rel=1e-6)
    assert transimpedance(point, 0, branch_error=(0, 0, 0, 0, 1.0)) == pytest.approx(4000.0, rel=1e-6)

    finite = OperatingPoint(27.0, 1.2, 10e-3, 0.5e-3, 0.25e-3, (1e-6, 2e-6, 4e-6, 8e-6, 16e-6))
    stronger = OperatingPoint(27.0, 1.2, 15e-3, 0.5e-3, 0.25e-3, (1e-6, 2e-6, 4e-6, 8e-6, 16e-6))
    assert transimpedance(finite, 0, gain_error=0.5) == pytest.approx(hand_zt(stronger, 0), rel=1e-9)


def test_kit_figures():
    assert model.rppd_resistance(0.5, 55.7) == pytest.approx(28.4e3, rel=0.002)
    assert model.rppd_resistance(1.0, 19.77) == pytest.approx(5.15e3, rel=0.002)
    assert model.SHEET_SIGMA == pytest.approx(26.0 / 260.0 / 3.0)
    assert model.UNIT_SIGMA == pytest.approx(0.00384, rel=0.02)
    assert model.BASE_SIGMA == pytest.approx(0.00401, rel=0.02)
    assert model.GAIN_SIGMA == pytest.approx(0.0103, rel=0.03)


def drawn_size(path, instance):
    for line in (ROOT / path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] == instance:
            size = dict(word.split("=") for word in words if "=" in word)
            return tuple(float(size[key].rstrip("u")) for key in ("w", "l"))
    raise AssertionError(f"{instance} is not in {path}")


def test_sizes_follow_the_netlists():
    assert model.UNIT_SIZE == drawn_size("ip/tia.spice", "XR0_0")
    assert model.BASE_SIZE == drawn_size("ip/tia.spice", "XRB")
    assert model.INPUT_SIZE == drawn_size("ip/tia.spice", "XMN")
    assert model.LOAD_SIZE == drawn_size("ip/tia.spice", "XMP")
    assert model.DIODE_SIZE == drawn_size("ip/tia_pair.spice", "XMD")


# no spread


def test_no_spread_inside_the_window():
    points = circuit_points()
    result = trim_yield(points, 3, seed=1, **QUIET)
    reference = at_trim_point(points)
    code = trim.search(lambda candidate: hand_zt(reference, candidate))
    held = [hand_zt(point, code) for point in points]

    assert all(3800.0 <= value <= 4200.0 for value in held)
    assert result.yield_pct == 100.0
    assert result.samples == 3
    assert list(result.codes) == [code] * 3
    assert result.held[0] == pytest.approx(held, rel=1e-9)
    assert result.points == tuple(NINE)
    untrimmed = [hand_zt(point, trim.MID_CODE) for point in points]
    assert result.untrimmed[2] == pytest.approx(untrimmed, rel=1e-9)


def test_no_spread_outside_the_window_when_hot():
    points = circuit_points(hot_drift=0.09)
    result = trim_yield(points, 3, seed=1, **QUIET)
    reference = at_trim_point(points)
    code = trim.search(lambda candidate: hand_zt(reference, candidate))
    hot = [hand_zt(point, code) for point in points if point.temp == 125.0]
    cool = [hand_zt(point, code) for point in points if point.temp != 125.0]

    assert all(value > 4200.0 for value in hot)
    assert all(3800.0 <= value <= 4200.0 for value in cool)
    assert result.yield_pct == 0.0
    assert result.passed == 0


def test_search_is_the_production_one(monkeypatch):
    calls = []
    production = trim.search

    def counted(measure, *args, **kwargs):
        calls.append(measure)
        return production(measure, *args, **kwargs)

    monkeypatch.setattr(trim, "search", counted)
    points = circuit_points()
    result = trim_yield(points, 4, seed=3, **QUIET)
    expected = production(lambda code: transimpedance(at_trim_point(points), code))

    assert len(calls) == 4
    assert list(result.codes) == [expected] * 4
    assert calls[0](expected) == pytest.approx(transimpedance(at_trim_point(points), expected), rel=1e-9)


# known normal spreads


def sheet_only_yield(sigma, samples, seed):
    points = ideal_points(1.0 / 3900.0, (TINY,) * 5)
    spread = dict(QUIET, sheet_sigma=sigma)
    return trim_yield(points, samples, seed, **spread)


def sheet_only_expected(sigma):
    return normal_cdf((4200.0 / 3900.0 - 1.0) / sigma) - normal_cdf((3800.0 / 3900.0 - 1.0) / sigma)


def test_yield_of_a_known_sheet_spread():
    samples = 4000
    narrow = sheet_only_yield(0.03, samples, seed=11)
    wide = sheet_only_yield(0.06, samples, seed=11)
    expected_narrow = sheet_only_expected(0.03)
    expected_wide = sheet_only_expected(0.06)

    assert narrow.yield_pct == pytest.approx(100.0 * expected_narrow, abs=band_pct(expected_narrow, samples))
    assert wide.yield_pct == pytest.approx(100.0 * expected_wide, abs=band_pct(expected_wide, samples))
    assert narrow.yield_pct - wide.yield_pct > 20.0
    assert np.std(narrow.held[:, 0]) == pytest.approx(3900.0 * 0.03, rel=0.1)


@pytest.mark.parametrize("dominant, unit_sigma", [(4, 0.02), (0, 0.08)])
def test_unit_mismatch_shrinks_with_the_units_of_a_branch(dominant, unit_sigma):
    # Only one branch conducts, so Zt is 4150 Ohm times its error at every code that holds it.
    branches = [TINY] * 5
    branches[dominant] = 1.0 / 4150.0
    points = ideal_points(TINY, branches)
    samples = 3000
    result = trim_yield(points, samples, 5, **dict(QUIET, unit_sigma=unit_sigma))
    expected = normal_cdf((4200.0 / 4150.0 - 1.0) / 0.02) - normal_cdf((3800.0 / 4150.0 - 1.0) / 0.02)

    assert np.std(result.held[:, 0]) == pytest.approx(4150.0 * 0.02, rel=0.1)
    assert result.yield_pct == pytest.approx(100.0 * expected, abs=band_pct(expected, samples))


def meter_case():
    # Code 0 measures 4050 Ohm and code 1 3940 Ohm, every other code far below the
    # target, so code 0 is kept when the two slope errors sum to less than 10 Ohm.
    base = 1.0 / 4050.0
    branches = (1.0 / 3940.0 - base, 1e-3, 1e-3, 1e-3, 1e-3)
    return ideal_points(base, branches, scale_at=((125.0, 1.08), 0.95))


def test_meter_noise_of_a_known_size():
    samples = 3000
    points = meter_case()
    held = [hand_zt(point, 0) for point in points] + [hand_zt(point, 1) for point in points]
    assert min(held[:9]) >= 3800.0 and min(held[9:]) < 3800.0

    result = trim_yield(points, samples, 7, **dict(QUIET, meter_sigma_v=50e-6))
    doubled = trim_yield(points, samples, 7, **dict(QUIET, meter_sigma_v=100e-6))
    slope_sum_sigma = 2.0 * 50e-6 / STEP
    expected = normal_cdf(10.0 / slope_sum_sigma)
    expected_doubled = normal_cdf(5.0 / slope_sum_sigma)

    assert set(result.codes) == {0, 1}
    assert result.yield_pct == pytest.approx(100.0 * expected, abs=band_pct(expected, samples))
    assert doubled.yield_pct == pytest.approx(100.0 * expected_doubled, abs=band_pct(expected_doubled, samples))


# seeds


def test_fixed_seed_repeats():
    points = circuit_points()
    first = trim_yield(points, 200, seed=42)
    second = trim_yield(points, 200, seed=42)

    assert first.yield_pct == second.yield_pct
    assert np.array_equal(first.held, second.held)
    assert np.array_equal(first.codes, second.codes)


def test_other_seed_within_the_statistical_band():
    samples = 2000
    first = sheet_only_yield(0.03, samples, seed=1)
    second = sheet_only_yield(0.03, samples, seed=2)
    fraction = sheet_only_expected(0.03)

    assert not np.array_equal(first.held, second.held)
    assert abs(first.yield_pct - second.yield_pct) < math.sqrt(2.0) * band_pct(fraction, samples)


def test_default_sigmas_run_the_circuit_case():
    result = trim_yield(circuit_points(), 300, seed=1)
    low, high = result.untrimmed_range

    assert result.samples == 300
    assert result.held.shape == (300, 9)
    assert 0.0 <= result.yield_pct <= 100.0
    assert high - low > 500.0


# garbled input


def test_missing_point_fails():
    with pytest.raises(ValueError, match="missing"):
        trim_yield(circuit_points()[:-1], 10, seed=1)


def test_point_outside_the_nine_fails():
    points = circuit_points()
    stray = points[0]
    points[0] = OperatingPoint(
        85.0, stray.vdd, stray.gm, stray.go, stray.base_conductance, stray.branch_conductance
    )
    with pytest.raises(ValueError):
        trim_yield(points, 10, seed=1)


def test_repeated_point_fails():
    points = circuit_points()
    with pytest.raises(ValueError):
        trim_yield(points + [points[4]], 10, seed=1)


@pytest.mark.parametrize(
    "gm, go, base, branches",
    [
        (math.nan, 0.75e-3, 2e-4, (1e-5,) * 5),
        (12e-3, -0.75e-3, 2e-4, (1e-5,) * 5),
        (12e-3, 0.75e-3, 0.0, (1e-5,) * 5),
        (12e-3, 0.75e-3, 2e-4, (1e-5, 1e-5, -1e-5, 1e-5, 1e-5)),
        (12e-3, 0.75e-3, 2e-4, (1e-5,) * 4),
        (12e-3, 0.75e-3, 2e-4, (1e-5, 1e-5, math.nan, 1e-5, 1e-5)),
        (None, 0.75e-3, 2e-4, (1e-5,) * 5),
    ],
)
def test_garbled_point_fails(gm, go, base, branches):
    with pytest.raises(ValueError):
        OperatingPoint(27.0, 1.2, gm, go, base, branches)


@pytest.mark.parametrize("samples", [0, -5, 2.5, True])
def test_bad_sample_count_fails(samples):
    with pytest.raises(ValueError):
        trim_yield(circuit_points(), samples, seed=1)


def test_negative_sigma_fails():
    with pytest.raises(ValueError):
        trim_yield(circuit_points(), 10, seed=1, sheet_sigma=-0.01)


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        transimpedance(circuit_points()[0], 32)
