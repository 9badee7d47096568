import numpy as np
import pytest

from coclite import bench
from coclite.spice import ROOT

FREQ = np.logspace(6, 11, 201)
S = 2j * np.pi * FREQ


def tia_loop(gain, input_pole, output_pole):
    return gain / ((1 + S / (2 * np.pi * input_pole)) * (1 + S / (2 * np.pi * output_pole)))


def write_table(path, freq, *vectors):
    columns = []
    for vector in vectors:
        columns += [freq, np.real(vector), np.imag(vector)]
    np.savetxt(path, np.column_stack(columns))


@pytest.fixture
def folder(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "production_trim", lambda point: 16)
    monkeypatch.setattr(bench, "run_deck", lambda point, name, code: {
        "vint_settled": 0.5, "release_s": 2e-6})
    return tmp_path


def printed(capsys):
    return bench.spice.figures(capsys.readouterr().out)


def test_tia_loop_prints_both_loops_and_the_worse(folder, capsys):
    write_table(folder / "tia_loop.txt", FREQ, tia_loop(16, 22e6, 1.2e9), tia_loop(16, 60e6, 400e6))
    assert bench.main(["bench", "tia_loop"]) == 0
    found = printed(capsys)
    assert found["pm_replica_deg"] < found["pm_main_deg"] - 10
    assert found["pm_deg"] == found["pm_replica_deg"]


def test_tia_loop_without_a_figure_fails(folder, capsys):
    write_table(folder / "tia_loop.txt", FREQ, tia_loop(16, 22e6, 1.2e9), tia_loop(0.8, 22e6, 1.2e9))
    assert bench.main(["bench", "tia_loop"]) == 1
    assert "pm_deg" not in printed(capsys)


def test_inverted_replica_loop_prints_a_failing_margin(folder, capsys):
    write_table(folder / "tia_loop.txt", FREQ, tia_loop(16, 22e6, 1.2e9), -tia_loop(16, 22e6, 1.2e9))
    assert bench.main(["bench", "tia_loop"]) == 0
    found = printed(capsys)
    assert found["pm_replica_deg"] < -90 < 0 < found["pm_main_deg"]
    assert found["pm_deg"] == found["pm_replica_deg"]


def write_dcoc(folder, sign=1, settle=True):
    low = np.logspace(0, 9, 181)
    s = 2j * np.pi * low
    write_table(folder / "dcoc_return.txt", low,
                sign * 2 * np.pi * 1.2e5 / s / (1 + s / (2 * np.pi * 3e6)))
    chain = 27e3 * s / (s + 2 * np.pi * 1e5) / (1 + s / (2 * np.pi * 4e8))
    write_table(folder / "dcoc_chain.txt", low * 100, chain)
    time = np.linspace(0, 250e-6, 501)
    final = 0.5 if settle else 0.4
    for label in ("test", "high"):
        value = np.where(time < 60e-6, 0.0, final)
        np.savetxt(folder / f"dcoc_acquire_{label}.txt", np.column_stack([time, value]))


def test_dcoc_loop_prints_every_figure(folder, capsys):
    write_dcoc(folder)
    assert bench.main(["bench", "dcoc_loop"]) == 0
    found = printed(capsys)
    assert found["pm_deg"] == pytest.approx(90 - np.degrees(np.arctan(0.04)), abs=0.2)
    assert found["acquire_us"] == pytest.approx(60, abs=0.6)
    assert "corner_khz" in found


@pytest.mark.parametrize("settle, status", [(True, 0), (False, 1)])
def test_unstable_dcoc_loop_prints_a_failing_margin(folder, capsys, settle, status):
    write_dcoc(folder, sign=-1, settle=settle)
    assert bench.main(["bench", "dcoc_loop"]) == status
    found = printed(capsys)
    assert found["pm_deg"] == pytest.approx(-90 - np.degrees(np.arctan(0.04)), abs=0.2)
    assert ("acquire_us" in found) == settle


def test_unsettled_dcoc_loop_fails(folder, capsys):
    write_dcoc(folder, settle=False)
    assert bench.main(["bench", "dcoc_loop"]) == 1


def test_noise_sweeps_end_on_the_band_edges():
    # A dec sweep stops short of its stop frequency; lin ends on it.
    lines = [line.split() for line in (ROOT / "benches/noise.sp").read_text().splitlines()
             if line.strip().startswith("noise ")]
    assert [fields[3] for fields in lines] == ["lin", "lin"]
    assert sorted(tuple(fields[5:7]) for fields in lines) == [("1meg", "1250meg"),
                                                              ("1meg", "500meg")]


def test_supply_rejection_at_both_rates(folder, capsys):
    freq = np.logspace(4, 10, 121)
    rate_0 = 1e-7 * (1 + freq / 1e6)
    rate_1 = 4e-7 * (1 + freq / 1e6)
    np.savetxt(folder / "supply_rejection.txt", np.column_stack([freq, rate_0, freq, rate_1]))
    assert bench.main(["bench", "supply"]) == 0
    found = printed(capsys)
    assert found["supply_rate0_1mhz_na_per_v"] == pytest.approx(200, rel=1e-3)
    assert found["supply_rate1_1mhz_na_per_v"] == pytest.approx(800, rel=1e-3)
    assert found["supply_rate1_100mhz_na_per_v"] == pytest.approx(4 * 101 * 100, rel=1e-3)


def test_supply_rejection_without_its_table_fails(folder):
    assert bench.main(["bench", "supply"]) == 1


def lowpass(gain, pole):
    return gain / (1 + S / (2 * np.pi * pole))


def test_ac_prints_each_stage_gain(folder, capsys):
    chain = lowpass(-60e3, 350e6)
    write_table(folder / "ac.txt", FREQ, chain)
    write_table(folder / "ac_stages.txt", FREQ, lowpass(4e3, 2e9), lowpass(-8e3, 1.5e9),
                lowpass(20e3, 1.2e9))
    assert bench.main(["bench", "ac"]) == 0
    found = printed(capsys)
    assert found["zt_tia_kohm"] == pytest.approx(4.0, rel=0.01)
    assert found["gain_la1"] == pytest.approx(2.0, rel=0.01)
    assert found["gain_la2"] == pytest.approx(2.5, rel=0.01)
    assert found["gain_buffer"] == pytest.approx(3.0, rel=0.02)
    assert found["gain_after_tia"] == pytest.approx(15.0, rel=0.02)


def test_ac_stages_swept_apart_from_the_chain_fail(folder, capsys):
    write_table(folder / "ac.txt", FREQ, lowpass(-60e3, 350e6))
    write_table(folder / "ac_stages.txt", FREQ * 1.01, lowpass(4e3, 2e9), lowpass(-8e3, 1.5e9),
                lowpass(20e3, 1.2e9))
    assert bench.main(["bench", "ac"]) == 1
    assert "gain_la1" not in printed(capsys)


def test_ac_without_its_stage_table_fails(folder, capsys):
    write_table(folder / "ac.txt", FREQ, lowpass(-60e3, 350e6))
    assert bench.main(["bench", "ac"]) == 1


def test_starting_point_sets_every_node_of_the_operating_point(folder, monkeypatch):
    ran = []

    def operating_point(point, name, code, extra=()):
        ran.append(name)
        (folder / "operating_point.txt").write_text(
            "outp = 9.4464422761e-01\nvsup#branch = -4.0e-03\nxdut.xcore.xdcoc.vint = 0.7583813\n")
        return {}

    monkeypatch.setattr(bench, "run_deck", operating_point)
    point = bench.spice.Point()
    assert bench.starting_point(point, 16) == [".nodeset v(outp)=0.9446442276",
                                               ".nodeset v(xdut.xcore.xdcoc.vint)=0.7583813"]
    assert ran == ["operating_point"]


def offset_decks(folder, ratio):
    ran = []

    def run_deck(point, name, code, extra=()):
        ran.append((name, len(extra)))
        if name == "operating_point":
            (folder / "operating_point.txt").write_text("outp = 0.83\noutn = 0.84\n")
            return {}
        return {"ioffset_ua": 0.249, "offset_signed_ua": -0.249, "vint_v": 0.692,
                "vint_margin_mv": 507.9, "ac_op_current_ratio": ratio}
    return ran, run_deck


def test_offset_starts_from_the_operating_point(folder, monkeypatch, capsys):
    ran, run_deck = offset_decks(folder, 1.00001)
    monkeypatch.setattr(bench, "run_deck", run_deck)
    assert bench.main(["bench", "offset"]) == 0
    assert ran == [("operating_point", 0), ("offset", 2)]
    assert printed(capsys)["ioffset_ua"] == pytest.approx(0.249)


# tt, rate 1, 55 uA, sample 20 of 30: the ac's own solve found LA1 at 2 mA a device and LA2
# off, 2.24 times the op's stage currents, and the offset came out at 2879 uA
@pytest.mark.parametrize("ratio", [2.24, 0.98, float("nan")])
def test_offset_whose_ac_found_another_state_fails(folder, monkeypatch, capsys, ratio):
    _, run_deck = offset_decks(folder, ratio)
    monkeypatch.setattr(bench, "run_deck", run_deck)
    assert bench.main(["bench", "offset"]) == 1
    assert "ioffset_ua" not in printed(capsys)


def write_outputs(path, shift=0.0, difference=None):
    time = np.linspace(0, 10e-9, 11)
    positive, negative = 0.9 + 0.1 * np.sin(time * 1e9), 0.9 - 0.1 * np.sin(time * 1e9)
    if difference is None:
        difference = positive - negative
    np.savetxt(path, np.column_stack([time, difference, time + shift, positive, time, negative]))


def test_eye_outputs_are_read_on_one_time_axis(tmp_path):
    write_outputs(tmp_path / "eye.txt")
    time, difference, positive, negative = bench.read_outputs(tmp_path / "eye.txt")
    assert len(time) == 11 and np.allclose(difference, np.subtract(positive, negative))


@pytest.mark.parametrize("shift, difference", [(1e-12, None), (0.0, np.zeros(11))])
def test_eye_outputs_that_disagree_fail(tmp_path, shift, difference):
    write_outputs(tmp_path / "eye.txt", shift, difference)
    with pytest.raises(bench.spice.SimulationError):
        bench.read_outputs(tmp_path / "eye.txt")


def test_start_up_settles_and_reports_the_final_level():
    time = np.linspace(0, 300e-6, 3001)
    vint = 0.5 * (1 - np.exp(-time / 20e-6))
    idd = np.full_like(time, 4e-3)
    settled, final, current = bench.start_up(time, vint, idd, 300e-6)
    # 1% of the final level is reached after ln(100) time constants
    assert settled == pytest.approx(20e-6 * np.log(100), rel=0.02)
    assert final == pytest.approx(0.5, rel=1e-6)
    assert current == pytest.approx(4e-3)


def test_start_up_still_moving_at_the_end_fails():
    time = np.linspace(0, 300e-6, 3001)
    vint = 0.5 * (1 - np.exp(-time / 200e-6))
    with pytest.raises(bench.response.ResponseError):
        bench.start_up(time, vint, np.full_like(time, 4e-3), 300e-6)


def test_start_up_with_a_dead_receiver_fails():
    time = np.linspace(0, 300e-6, 3001)
    with pytest.raises(bench.response.ResponseError):
        bench.start_up(time, np.full_like(time, 0.3), np.zeros_like(time), 300e-6)


def test_start_up_cut_short_fails():
    time = np.linspace(0, 150e-6, 1501)
    with pytest.raises(bench.spice.SimulationError):
        bench.start_up(time, np.full_like(time, 0.3), np.full_like(time, 4e-3), 300e-6)
