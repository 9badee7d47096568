import math

import numpy as np
import pytest

from coclite import bench, eye, model, prbs
from coclite.rates import RATES, rate

ROOM = 27.0
KT = 1.380649e-23 * 300.15


# rates

@pytest.mark.parametrize("pin, bit_time, band", [("0", 2e-9, 500e6), (1, 0.8e-9, 1.25e9),
                                                 ("1.0", 0.8e-9, 1.25e9)])
def test_rate_of_a_pin(pin, bit_time, band):
    chosen = rate(pin)
    assert chosen.bit_time == pytest.approx(bit_time)
    assert chosen.noise_band == (1e6, band)


@pytest.mark.parametrize("pin", [2, "-1", "x", None, 0.5])
def test_wrong_pin_fails(pin):
    with pytest.raises(ValueError):
        rate(pin)


def test_rate_1_stimulus_and_model_points():
    assert RATES[1].swing == pytest.approx(40e-6) and RATES[1].edge == pytest.approx(40e-12)
    assert RATES[1].currents == ("25u", "50u") and RATES[0].currents == ("5u", "50u")


# model pieces at rate 1

def test_node_noise_of_r_parallel_c_is_kt_over_c():
    resistance, capacitance = 85e3, 2e-12
    freq = np.logspace(0, 12, 4000)
    impedance = resistance / (1 + 2j * math.pi * freq * resistance * capacitance)
    density = model.node_noise(impedance, ROOM)
    assert density[0] == pytest.approx(4 * KT * resistance, rel=1e-6)
    assert model.integrate(freq, density, 1.0, 1e12) == pytest.approx(KT / capacitance, rel=0.01)


def test_node_noise_of_a_garbled_impedance_fails():
    with pytest.raises(model.ModelError):
        model.node_noise(np.array([1e3, np.nan]), ROOM)


def test_replica_noise_falls_with_its_low_pass():
    freq = np.array([1e3, 1e6, 100e6])
    low_pass = 1 / (1 + 1j * freq / 1e6)
    zt_main = np.full(3, 4e3 + 0j)
    zt_replica = np.full(3, 2e3 + 0j)
    gain = model.replica_referral(zt_main, zt_replica, low_pass)
    assert gain[0] == pytest.approx(0.25, rel=1e-5)
    assert gain[1] == pytest.approx(0.125, rel=1e-6)
    assert gain[2] == pytest.approx(0.25 / (1 + 1e4), rel=1e-6)


def test_one_pole_cursors_halve_each_bit_at_1g25():
    freq = np.logspace(6, math.log10(20e9), 300)
    tau = 0.8e-9 / math.log(2)
    response = model.one_pole(freq, 1.0, 1 / (2 * math.pi * tau))
    main, others = model.pulse_cursors(freq, response, RATES[1].bit_time)
    assert main == pytest.approx(0.5, rel=0.03)
    assert others[8] == pytest.approx(0.25, rel=0.03)
    # the same chain leaves more of a 2 ns bit
    assert model.eye_fraction(freq, response, 1.0, RATES[1].bit_time) < \
        model.eye_fraction(freq, response, 1.0, RATES[0].bit_time) - 0.2


# the rate toggle

def switch_run(la2_up=0.0, la2_down=0.0, vint_up=0.0, vint_down=0.0):
    found = {"rise_s": 1e-6, "fall_s": 22e-6,
             "la2_settled_0": 0.002, "la2_settled_1": -0.003,
             "vint_settled_0": 0.50, "vint_settled_1": 0.52,
             "la2_gain_0": 50e3, "la2_gain_1": 10e3,
             "sink_gm_0": 400e-6, "sink_gmb_0": 50e-6, "sink_ids_0": 30e-6, "sink_source_0": 0.1,
             "sink_gm_1": 400e-6, "sink_gmb_1": 50e-6, "sink_ids_1": 30e-6, "sink_source_1": 0.1}
    time = np.linspace(0, 42.2e-6, 2111)
    la2 = np.where(time < 22e-6, -0.003 + la2_up, 0.002 + la2_down)
    vint = np.where(time < 22e-6, 0.52 + vint_up, 0.50 + vint_down)
    return found, time, la2, vint


def test_sink_transconductance():
    # 0.1 V over 30 uA is 3.33 kOhm
    gm = bench.sink_transconductance(400e-6, 50e-6, 30e-6, 0.1)
    assert gm == pytest.approx(400e-6 / (1 + 450e-6 * 0.1 / 30e-6))


def test_settled_toggles_give_no_error():
    errors, _ = bench.switch_errors(*switch_run())
    assert max(errors.values()) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("la2_up, la2_down, worst, value", [
    (0.02, 0.0, "la2_up", 2e-6), (0.0, -0.02, "la2_down", 0.4e-6),
    (0.01, 0.1, "la2_down", 2e-6), (0.05, 0.01, "la2_up", 5e-6)])
def test_la2_error_refers_through_the_gain_of_its_rate(la2_up, la2_down, worst, value):
    errors, deviations = bench.switch_errors(*switch_run(la2_up=la2_up, la2_down=la2_down))
    assert max(errors, key=errors.get) == worst
    assert errors[worst] == pytest.approx(value, rel=1e-6)
    assert deviations["la2_up"] == pytest.approx(la2_up, abs=1e-12)


def test_integrator_error_refers_through_the_sink():
    gm = bench.sink_transconductance(400e-6, 50e-6, 30e-6, 0.1)
    errors, deviations = bench.switch_errors(*switch_run(vint_up=-0.004, vint_down=0.001))
    assert errors["vint_up"] == pytest.approx(0.004 * gm, rel=1e-6)
    assert errors["vint_down"] == pytest.approx(0.001 * gm, rel=1e-6)
    assert deviations["vint_up"] == pytest.approx(-0.004)


@pytest.mark.parametrize("change", ["missing", "short", "no_gain", "no_sink", "backwards"])
def test_garbled_toggle_run_fails(change):
    found, time, la2, vint = switch_run()
    if change == "missing":
        del found["la2_settled_1"]
    elif change == "short":
        time, la2, vint = time[:1500], la2[:1500], vint[:1500]
    elif change == "no_gain":
        found["la2_gain_0"] = 0.0
    elif change == "no_sink":
        found["sink_ids_1"] = 0.0
    elif change == "backwards":
        time = time[::-1]
    with pytest.raises((bench.spice.SimulationError, bench.response.ResponseError)):
        bench.switch_errors(found, time, la2, vint)


# the rate 1 eye through the bench

@pytest.fixture
def folder(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "production_trim", lambda point: 16)
    decks = []
    guess = [".nodeset v(outp)=0.9"]
    monkeypatch.setattr(bench, "starting_point", lambda point, code: guess)
    monkeypatch.setattr(bench, "run_deck", lambda point, name, code, extra=():
                        decks.append(name) if list(extra) == guess else None)
    return tmp_path, decks


def write_eye(path, bit_time, height=0.5):
    bits = prbs.prbs7(2 * prbs.PRBS7_PERIOD)
    start = prbs.LEAD_BITS * bit_time
    time = np.arange(0, start + (len(bits) + 2) * bit_time, bit_time / 40)
    value = np.zeros_like(time)
    for index, bit in enumerate(bits):
        inside = (time >= start + (index + 0.3) * bit_time) & (time < start + (index + 1.3) * bit_time)
        value[inside] = height / 2 if bit else -height / 2
    np.savetxt(path, np.column_stack([time, value, time, 0.9 + value / 2, time, 0.9 - value / 2]))


def test_rate_1_eye_takes_its_deck_and_bit_time(folder, capsys):
    tmp_path, decks = folder
    (tmp_path / "header.spice").write_text(".param iavg=25u\n.param rate=1\n")
    write_eye(tmp_path / "eye.txt", 0.8e-9)
    assert bench.main(["bench", "eye"]) == 0
    found = bench.spice.figures(capsys.readouterr().out)
    assert decks == ["eye_rate1"]
    assert found["bit_errors"] == 0
    assert found["height_mv"] == pytest.approx(500, abs=1)
    assert found["jitter_ui"] < 0.05
    assert found["swing_outp_mv"] == pytest.approx(250, abs=1)
    assert found["swing_outn_mv"] == pytest.approx(250, abs=1)


def test_rate_0_bit_time_on_a_rate_1_waveform_fails(folder, capsys):
    tmp_path, decks = folder
    (tmp_path / "header.spice").write_text(".param iavg=25u\n")
    write_eye(tmp_path / "eye.txt", 0.8e-9)
    status = bench.main(["bench", "eye"])
    found = bench.spice.figures(capsys.readouterr().out)
    assert decks == ["eye"]
    assert status == 1 or found["bit_errors"] > 20


def test_garbled_rate_fails_the_bench(folder):
    tmp_path, decks = folder
    (tmp_path / "header.spice").write_text(".param rate=3\n")
    write_eye(tmp_path / "eye.txt", 0.8e-9)
    assert bench.main(["bench", "eye"]) == 1
    assert decks == []
