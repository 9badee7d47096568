from pathlib import Path

import numpy as np
import pytest

from coclite import plots

CASES = Path(__file__).resolve().parent / "cases"


def test_zt_code_sorted_by_code():
    code, zt = plots.read_zt_code(CASES / "model_zt_code_good.txt")
    assert list(code) == list(range(32))
    assert zt[0] == 3300 and zt[31] == 3300 + 45 * 31


@pytest.mark.parametrize("name", ["model_zt_code_short.txt", "model_zt_code_three_columns.txt",
                                  "model_zt_code_missing.txt"])
def test_bad_zt_code_fails(name):
    with pytest.raises(plots.PlotError, match=name):
        plots.read_zt_code(CASES / name)


def test_ber_keeps_zero():
    swing, ber = plots.read_ber(CASES / "model_ber_good.txt")
    assert list(swing) == [1e-6, 2e-6, 3e-6]
    assert ber[2] == 0


@pytest.mark.parametrize("name", ["model_ber_over_one.txt", "model_ber_falling_swing.txt",
                                  "model_ber_missing.txt"])
def test_bad_ber_fails(name):
    with pytest.raises(plots.PlotError, match=name):
        plots.read_ber(CASES / name)


def test_point_folder_from_where(tmp_path):
    (tmp_path / "eye/ff_hot_low_iavg_50u").mkdir(parents=True)
    assert plots.point_folder(tmp_path, "eye", "ff_hot_low iavg=50u").name == "ff_hot_low_iavg_50u"
    with pytest.raises(plots.PlotError, match="tt_iavg_5u"):
        plots.point_folder(tmp_path, "eye", "tt iavg=5u")


def test_worst_eye_skips_other_rows():
    rows = [{"row": "eye_height", "where": "tt iavg=5u", "value": "636"},
            {"row": "eye_height", "where": "ff_hot_low iavg=50u", "value": "363"},
            {"row": "eye_height_ambient", "where": "ff_hot_low iavg=55u", "value": "362"},
            {"row": "eye_height_mismatch", "where": "tt iavg=5u sample 4", "value": "300"}]
    assert plots.worst_eye(rows) == (363.0, "ff_hot_low iavg=50u")


def test_model_folders(tmp_path):
    with pytest.raises(plots.PlotError, match="no tt point"):
        plots.model_folders(tmp_path)
    for name in ("tt_iavg_5u", "ss_hot", "ff_hot_low"):
        (tmp_path / "model" / name).mkdir(parents=True)
    assert sorted(plots.model_folders(tmp_path)) == ["ff_hot_low", "ss_hot", "tt"]
    (tmp_path / "model/tt").mkdir()
    with pytest.raises(plots.PlotError, match="more than one point of tt"):
        plots.model_folders(tmp_path)


def test_held_points_must_be_complete():
    rows = [{"row": "transimpedance", "where": f"{corner} temp={temp} vdd={vdd}", "value": "4.0"}
            for corner in plots.CORNERS for temp in (-40, 27, 125) for vdd in plots.SUPPLIES]
    assert len(plots.held_points(rows)["tt"]["1.2"]) == 3
    with pytest.raises(plots.PlotError, match="ff_cold at 1.32 V"):
        plots.held_points([row for row in rows if row["where"] != "ff_cold temp=125 vdd=1.32"])


def write_supply(folder, freq, rate_0, rate_1, again=None):
    folder.mkdir(parents=True)
    again = freq if again is None else again
    np.savetxt(folder / "supply_rejection.txt", np.column_stack([freq, rate_0, again, rate_1]))
    (folder / "cells.spice").write_text("* tia_pair schematic\n")


def test_supply_rejection_curve(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.logspace(4, 10, 61)
    write_supply(tmp_path / "supply/tt_iavg_25u", freq, 1e-7 * freq / 1e4, 2e-7 * freq / 1e4)
    path = plots.supply_rejection(plt, tmp_path, tmp_path)
    assert path.name == "supply_rejection.png" and path.stat().st_size > 0


@pytest.mark.parametrize("change", ["negative", "other_sweep", "missing"])
def test_garbled_supply_rejection_fails(tmp_path, change):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.logspace(4, 10, 61)
    rate_1 = np.full(freq.shape, 1e-6)
    if change == "negative":
        rate_1[30] = -1e-6
    again = freq * 1.1 if change == "other_sweep" else None
    if change != "missing":
        write_supply(tmp_path / "supply/tt_iavg_25u", freq, rate_1, rate_1, again)
    with pytest.raises(plots.PlotError, match="supply"):
        plots.supply_rejection(plt, tmp_path, tmp_path)


def test_model_folders_take_rate_0(tmp_path):
    for name in ("tt", "tt_rate_1", "ss_hot_rate_1.0", "ss_hot", "ff_cold_rate_1"):
        (tmp_path / "model" / name).mkdir(parents=True)
    folders = plots.model_folders(tmp_path)
    assert {corner: folder.name for corner, folder in folders.items()} == {"tt": "tt",
                                                                          "ss_hot": "ss_hot"}
