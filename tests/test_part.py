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


def deck_search(zt_of_code):
    """What the deck's own search prints: the codes it visits, and code 0 if it kept no bit."""
    visited = []

    def measure(code):
        visited.append(code)
        return zt_of_code(code)

    code = 0
    for bit in reversed(range(trim.CODE_BITS)):
        if measure(code | (1 << bit)) >= trim.TARGET_OHM:
            code |= 1 << bit
    if code == 0:
        visited.append(0)
    found = printed(zt_of_code, visited)
    found["approximation_code"] = code
    return found


def fake_run(monkeypatch, zt_of_code, change=None):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if "approximation_code" in text:
            found = deck_search(zt_of_code)
        else:
            codes = [int(code) for code in re.findall(r"^let trial = (\d+)$", text, re.MULTILINE)]
            found = printed(zt_of_code, codes)
        if change:
            change(found)
        return found, ""

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_measure_lines_set_every_bit_of_the_trial():
    lines = part.measure_lines()
    for bit in range(5):
        assert f"let bit{bit} = floor(trial / {1 << bit}) - 2 * floor(trial / {2 << bit})" in lines
        assert f"alter vtrim{bit} dc = bit{bit} * supply" in lines
    assert lines.count("op") == 2
    assert lines.index("alter iph dc = itest_low") < lines.index("alter iph dc = itest_high")
    # the bit formula itself, for a code with unlike neighbours
    code = 0b10110
    assert [code // (1 << bit) - 2 * (code // (2 << bit)) for bit in range(5)] == trim.code_bits(code)


def test_search_block_starts_at_the_msb_and_targets_4_kohm():
    lines = part.search_lines()
    assert lines[:4] == [".control", "let target = 4000", "let code = 0", "let step = 16"]
    assert "if zt >= target" in lines and "if code < 0.5" in lines


def test_control_block_measures_each_code():
    lines = part.control_lines([3, 16])
    assert [line for line in lines if line.startswith("let trial")] == ["let trial = 3",
                                                                      "let trial = 16"]
    with pytest.raises(trim.TrimError):
        part.control_lines([32])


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


SLOPES = [lambda code: 4400.0 - 30.0 * code,
          lambda code: 1 / (1 / 4700.0 + code / 397440.0),
          lambda code: 3900.0 - code,
          lambda code: 5000.0 - code,
          lambda code: 4400.0 - 30.0 * code + (25.0 if code == 13 else 0.0)]


def test_the_search_visits_the_next_code_up_itself():
    for reached in range(31):
        visited = [(reached >> bit | 1) << bit for bit in range(5) if not reached >> bit & 1]
        assert reached + 1 in visited


@pytest.mark.parametrize("zt_of_code", SLOPES)
def test_one_run_gives_the_code_of_the_search(point, monkeypatch, zt_of_code):
    decks = fake_run(monkeypatch, zt_of_code)
    assert part.production_trim(point) == trim.search(zt_of_code)
    assert len(decks) == 1


def test_a_code_the_deck_did_not_measure_fails(point, monkeypatch):
    def forget(found):
        del found["vtest_low_12"], found["vtest_high_12"]

    fake_run(monkeypatch, SLOPES[0], forget)
    with pytest.raises(spice.SimulationError, match="code 12"):
        part.production_trim(point)


@pytest.mark.parametrize("deck_code", [None, 11, 14])
def test_a_deck_that_disagrees_fails(point, monkeypatch, deck_code):
    # the search of SLOPES[0] reaches 13 and keeps it
    def disagree(found):
        if deck_code is None:
            del found["approximation_code"]
        else:
            found["approximation_code"] = deck_code

    fake_run(monkeypatch, SLOPES[0], disagree)
    with pytest.raises(spice.SimulationError, match="reached"):
        part.production_trim(point)


def test_trim_runs_at_27_c_1v2_and_rate_0_after_the_header(point, monkeypatch):
    decks = fake_run(monkeypatch, SLOPES[0])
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


def test_trimmed_transimpedance_reads_the_trim_search_log(point):
    lines = [f"{name} = {value}" for name, value in printed(lambda code: 4010.0, [16]).items()]
    (point.folder / "trim_search.log").write_text("\n".join(lines) + "\n")
    assert part.trimmed_transimpedance(point, 16) == pytest.approx(4010.0)
    with pytest.raises(spice.SimulationError):
        part.trimmed_transimpedance(point, 17)


def test_trimmed_transimpedance_without_a_trim_fails(point):
    with pytest.raises(spice.SimulationError):
        part.trimmed_transimpedance(point, 16)
