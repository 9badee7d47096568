from pathlib import Path

import pytest

from coclite.prbs import photocurrent_pwl, prbs7, stimulus_file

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


def test_committed_stimulus_is_current():
    assert (ROOT / "benches/prbs7_photocurrent.spice").read_text() == stimulus_file()
