import numpy as np
import pytest

from coclite.eye import EyeError
from coclite.prbs import prbs7
from coclite import spice
from coclite.toggle import (WINDOW_BITS, data_source, judged, run_rate_toggle,
                            window_figures)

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


def source_points(text):
    rows = [line.lstrip("+ ").rstrip(" )").split() for line in text.splitlines()[1:]]
    return np.array([[float(time), float(value)] for time, value in rows])


def test_windows_end_with_their_stretches_and_hold_the_mean_between():
    stretches = judged()
    assert stretches == {"rise": (pytest.approx(21e-6), pytest.approx(22e-6)),
                         "fall": (pytest.approx(42e-6), pytest.approx(43e-6))}
    bits, starts, text = data_source(stretches)
    assert len(bits) == WINDOW_BITS
    points = source_points(text)
    times, values = points[:, 0], points[:, 1]
    assert np.all(np.diff(times) > 0)
    assert np.allclose(np.round(times / 50e-12) * 50e-12, times, rtol=0, atol=1e-15)
    mean = -20e-6 + 40e-6 * sum(bits) / len(bits)
    for label, (since, until) in stretches.items():
        start = starts[label]
        assert start <= since and start + WINDOW_BITS * BIT == pytest.approx(until)
        inside = (times > start + 1e-12) & (times < until - 1e-12)
        assert set(np.round(values[inside] * 1e6, 6)) == {-20.0, 20.0}
    between = (times > starts["rise"] + WINDOW_BITS * BIT + 150e-12) & (times < starts["fall"] - 1e-9)
    assert values[0] == pytest.approx(mean) and np.allclose(values[between], mean, rtol=0, atol=1e-12)
    assert mean == pytest.approx(20e-6 / 127, rel=1e-6)


def synthetic_run(text, flipped=()):
    """The data current itself as the output, 0.3 of a bit late, with some bits flipped."""
    bits, starts, _ = data_source(judged())
    points = source_points(text)
    grids = [np.arange(0, 43e-6, 20e-9)]
    grids += [np.arange(start - 10e-9, start + (WINDOW_BITS + 1) * BIT, 50e-12)
              for start in starts.values()]
    time = np.unique(np.concatenate(grids))
    time = time[time <= 43e-6]
    signal = np.interp(time - 0.3 * BIT, points[:, 0], points[:, 1]) - points[0, 1]
    for label, index in flipped:
        begin = starts[label] + (index + 0.3) * BIT
        inside = (time > begin + 100e-12) & (time < begin + BIT - 100e-12)
        signal[inside] = -signal[inside]
    return time, signal


@pytest.mark.parametrize("flipped, errors", [
    ((), {"rise": 0, "fall": 0}),
    ((("rise", 200), ("fall", 600), ("fall", 601)), {"rise": 1, "fall": 2}),
    ((("rise", 100), ("fall", 134)), {"rise": 0, "fall": 0})])
def test_judged_stretches_count_only_their_own_bits(flipped, errors):
    # bits 135 to 634 of each window lie in its stretch; 100 and 134 are in the lead
    bits, starts, text = data_source(judged())
    time, signal = synthetic_run(text, flipped)
    for label, (since, until) in judged().items():
        figures = window_figures(time, signal, bits, starts[label], since, until)
        assert figures["compared"] == 500
        assert figures["bit_errors"] == errors[label]
        if not errors[label]:
            assert figures["height"] == pytest.approx(40e-6, rel=0.01)


@pytest.mark.parametrize("stretches", [
    {"rise": (21e-6, 22e-6), "fall": (21.5e-6, 22.5e-6)},
    {"rise": (19e-6, 22e-6)}])
def test_windows_that_overlap_or_miss_their_stretch_fail(stretches):
    with pytest.raises(ValueError):
        data_source(stretches)


def run_folder(tmp_path, monkeypatch, printed, flipped=()):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    point = spice.Point({"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                         "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                         "SIGNOFF_DIR": str(tmp_path)})
    decks = []

    def run(text, folder, name):
        decks.append(text)
        source = text[text.index("\nIdata 0") + 1:]
        source = source[:source.index(")") + 1]
        np.savetxt(tmp_path / "rate_toggle.txt", np.column_stack(synthetic_run(source, flipped)))
        return printed, ""

    monkeypatch.setattr(spice, "run", run)
    return point, decks


def test_bench_judges_both_stretches_from_its_windows(tmp_path, monkeypatch, capsys):
    point, decks = run_folder(tmp_path, monkeypatch, {"rise_s": 1e-6, "fall_s": 22e-6, "stop_s": 43e-6},
                              flipped=(("fall", 300),))
    run_rate_toggle(point, 16, [".nodeset v(outp)=0.9"])
    found = spice.figures(capsys.readouterr().out)
    assert found["bit_errors_rise"] == 0 and found["bit_errors_fall"] == 1
    assert found["bit_errors"] == 1
    assert found["compared_bits_rise"] == found["compared_bits_fall"] == 500
    assert ".nodeset v(outp)=0.9" in decks[0]


@pytest.mark.parametrize("printed", [
    {"rise_s": 1e-6, "fall_s": 20e-6, "stop_s": 43e-6},
    {"rise_s": 1e-6, "stop_s": 43e-6}])
def test_deck_timing_unlike_the_windows_fails(tmp_path, monkeypatch, printed):
    point, _ = run_folder(tmp_path, monkeypatch, printed)
    with pytest.raises(spice.SimulationError):
        run_rate_toggle(point, 16, [])
