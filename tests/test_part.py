import re

import pytest

from coclite import part, spice, trim


@pytest.fixture
def point(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 125\n.param vdd=1.08\n.param rate=1\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return spice.Point({"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                        "SIGNOFF_DIR": str(tmp_path)})


def printed(zt_of_code, codes, low=0.1):
    """Test voltages that a part with these transimpedances would print."""
    high_current = trim.TEST_CURRENTS[1]
    found = {}
    for code in codes:
        found[f"vtest_low_{code}"] = low
        found[f"vtest_high_{code}"] = low - zt_of_code(code) * high_current
    return found


def fake_run(monkeypatch, zt_of_code):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        codes = [int(code) for code in re.findall(r'^echo "vtest_low_(\d+) =', text, re.MULTILINE)]
        return printed(zt_of_code, codes), ""

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_control_sets_every_bit_of_each_code():
    lines = part.control_lines([3, 16])
    assert lines[0] == ".control" and lines[-1] == ".endc"
    first = lines.index("alter vtrim0 dc = 1*supply")
    assert lines[first:first + 5] == ["alter vtrim0 dc = 1*supply", "alter vtrim1 dc = 1*supply",
                                      "alter vtrim2 dc = 0*supply", "alter vtrim3 dc = 0*supply",
                                      "alter vtrim4 dc = 0*supply"]
    assert "alter vtrim4 dc = 1*supply" in lines[first + 5:]
    assert lines.count("op") == 4
    assert lines.index("alter iph dc = itest_low") < lines.index("alter iph dc = itest_high")


def test_transimpedance_of_each_code():
    found = printed(lambda code: 4000.0 + 10 * code, [5, 9])
    assert part.transimpedances(found, [5, 9], "run") == pytest.approx({5: 4050.0, 9: 4090.0})


@pytest.mark.parametrize("drop", ["vtest_low_9", "vtest_high_5"])
def test_missing_test_voltage_fails(drop):
    found = printed(lambda code: 4000.0, [5, 9])
    del found[drop]
    with pytest.raises(spice.SimulationError, match=drop):
        part.transimpedances(found, [5, 9], "run")


def test_reversed_test_voltages_fail():
    found = printed(lambda code: -4000.0, [5])
    with pytest.raises(trim.TrimError):
        part.transimpedances(found, [5], "run")


@pytest.mark.parametrize("zt_of_code", [lambda code: 4400.0 - 30.0 * code,
                                        lambda code: 1 / (1 / 4700.0 + code / 397440.0),
                                        lambda code: 3900.0 - code,
                                        lambda code: 5000.0 - code])
def test_one_run_gives_the_code_of_the_search(point, monkeypatch, zt_of_code):
    decks = fake_run(monkeypatch, zt_of_code)
    assert part.production_trim(point) == trim.search(zt_of_code)
    assert len(decks) == 1


def test_trim_runs_at_27_c_1v2_and_rate_0_after_the_header(point, monkeypatch):
    decks = fake_run(monkeypatch, lambda code: 4400.0 - 30.0 * code)
    part.production_trim(point)
    lines = decks[0].splitlines()
    header = lines.index(f".include {point.header}")
    for line in part.TRIM_POINT:
        assert lines.index(line) > header
    assert ".param rate=0" in part.TRIM_POINT


def test_held_code_runs_at_the_point(point, monkeypatch):
    decks = fake_run(monkeypatch, lambda code: 1000.0 + code)
    held = part.measure_codes(point, [7, 16], (), "trim_held")
    assert held == pytest.approx({7: 1007.0, 16: 1016.0})
    assert not any(line in decks[0].splitlines() for line in part.TRIM_POINT)
