from pathlib import Path

import pytest

from coclite import bench, part, spice
from coclite.rates import RATES

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_last_value_wins():
    found = spice.figures((CASES / "ngspice_log.txt").read_text())
    assert found == {"vtest_low": 0.6512, "vtest_high": 0.6112, "in_rms_na": 125.0}


def test_read_table():
    freq, real, imag = spice.read_table(CASES / "table_good.txt", 3)
    assert freq == [1e6, 2e6, 3e6]
    assert imag[2] == -200.0


@pytest.mark.parametrize("name", ["table_short_row.txt", "table_text.txt",
                                  "table_one_row.txt", "table_missing.txt"])
def test_garbled_table_fails(name):
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_table(CASES / name, 3)


def test_point_needs_signoff():
    with pytest.raises(spice.SimulationError):
        spice.Point({})


def test_deck_places_header_after_defaults(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param iavg=50u\n")
    netlist.write_text("* cells\n")
    point = spice.Point({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                         "SIGNOFF_DIR": str(tmp_path)})
    text = spice.deck("ac", point, [".param trim_code=7"])
    lines = text.splitlines()
    assert lines[0].startswith("Coclite")
    defaults = next(index for index, line in enumerate(lines)
                    if line.startswith(".param iavg=5u cpd=0.5p"))
    assert lines.index(f".include {header}") > defaults
    assert lines[-2:] == [".param trim_code=7", ".end"]
    assert not any(line.lower().startswith(".include ../") for line in lines)


def test_code_params():
    assert part.code_params(19)[0] == ".param bit0=1 bit1=1 bit2=0 bit3=0 bit4=1"


def point_with(tmp_path, header_text):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(header_text)
    netlist.write_text("* cells\n")
    return spice.Point({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_DIR": str(tmp_path)})


@pytest.mark.parametrize("text, pin", [
    (".temp 27\n.param vdd=1.2\n", 0),
    (".param iavg=25u\n.param rate=1.0\n", 1),
    (".param rate=1 iavg=25u\n.param rate=0\n", 0),
    (".param RATE=1\n", 1)])
def test_rate_from_the_header(tmp_path, text, pin):
    assert point_with(tmp_path, text).rate is RATES[pin]


@pytest.mark.parametrize("text", [".param rate=2\n", ".param rate=fast\n", ".param rate=0.5\n"])
def test_garbled_rate_fails(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        point_with(tmp_path, text).rate


@pytest.mark.parametrize("final, expected", [(1.0, 3e-6), (-1.0, 3e-6)])
def test_settling_time(final, expected):
    time = [k * 1e-6 for k in range(11)]
    value = [0.0, 0.0, 0.0, 0.5 * final, 0.9 * final, 0.995 * final] + [final] * 5
    assert bench.settling_time(time, value, final, 1e-6) == pytest.approx(expected)


def test_unsettled_gives_none():
    time = [k * 1e-6 for k in range(5)]
    assert bench.settling_time(time, [0.0, 0.2, 0.4, 0.6, 0.8], 1.0, 0.0) is None


def test_no_bench_defines_the_trim_code():
    for path in spice.BENCHES.glob("*"):
        text = path.read_text().lower()
        assert ".param bit" not in text and "trim_code=" not in text, path.name


def test_clean_log_has_no_failures():
    assert spice.failures((CASES / "ngspice_log.txt").read_text()) == []


def test_figure_without_a_number_fails():
    bad = spice.failures((CASES / "ngspice_log_unset.txt").read_text())
    assert bad == ["idd_ma = ", "in_rms_na = nan"]


def test_transient_op_fails_the_run():
    log = (CASES / "ngspice_log_transient_op.txt").read_text()
    assert spice.failures(log) == ["Note: Transient op started"]
    assert spice.failures(log, transient_start=True) == []


@pytest.mark.parametrize("text, intended", [
    ("Deck\n* transient op intended: the latch starts from the supply ramp\n.end\n", True),
    ("Deck\n*Transient op intended\n.end\n", True),
    ("Deck\n* no transient op intended here\n.end\n", False),
    ("Deck\n.control\necho transient op intended\n.endc\n", False)])
def test_transient_op_marker(text, intended):
    assert bool(spice.TRANSIENT_INTENDED.search(text)) is intended


def test_no_bench_intends_a_transient_op():
    for path in spice.BENCHES.glob("*"):
        assert not spice.TRANSIENT_INTENDED.search(path.read_text()), path.name


def test_node_voltages_leave_out_branches_and_internals(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text("atestn = 7.5326697013e-05\n"
                    "n.xdut.xcore.xbias.xmin.nsg13_lv_nmos#gp = 9.4248937196e-12\n"
                    "vsup#branch = -4.0e-03\n"
                    "xdut.xcore.xdcoc.vint = 7.5838133235e-01\n\n")
    found = spice.node_voltages(path)
    assert found == {"atestn": 7.5326697013e-05, "xdut.xcore.xdcoc.vint": 0.75838133235}
    assert spice.nodeset_lines(found) == [".nodeset v(atestn)=7.532669701e-05",
                                          ".nodeset v(xdut.xcore.xdcoc.vint)=0.7583813324"]


@pytest.mark.parametrize("text", [None, "", "vsup#branch = 1\n", "no voltages here\n"])
def test_missing_or_empty_node_voltages_fail(tmp_path, text):
    path = tmp_path / "operating_point.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.node_voltages(path)


DECK_WITH_SHUNT = "title\n.option rshunt=1e9 noopiter gminsteps=0\n.option noopiter\n.end\n"


def test_shunt_retries_change_only_the_shunt():
    retries = spice.shunt_retries(DECK_WITH_SHUNT)
    assert [spice.SHUNT.search(text).group(2) for text in retries] == ["1e10", "1e11"]
    for text in retries:
        assert text.replace(spice.SHUNT.search(text).group(2), "1e9", 1) == DECK_WITH_SHUNT


def test_a_deck_without_a_shunt_has_no_retry():
    assert spice.shunt_retries("title\n.option noopiter\n.end\n") == []


def scripted(monkeypatch, logs):
    """spice.attempt answering with the given logs in turn; returns the decks it was given."""
    decks = []

    def attempt(text, folder, name, minutes):
        decks.append(text)
        return 0, logs[len(decks) - 1]

    monkeypatch.setattr(spice, "attempt", attempt)
    monkeypatch.setattr(spice, "spiceinit", lambda: "")
    return decks


def test_a_failed_source_stepping_is_run_again_with_another_shunt(tmp_path, monkeypatch):
    failed = "Warning: source stepping failed\nNote: Transient op started\n"
    decks = scripted(monkeypatch, [failed, "gain = 2.5\n"])
    found, _ = spice.run(DECK_WITH_SHUNT, tmp_path, "deck")
    assert found == {"gain": 2.5}
    assert "rshunt=1e10" in decks[1]
    record = (tmp_path / "deck.log").read_text()
    assert record.index("source stepping failed") < record.index("gain = 2.5")


def test_every_shunt_failing_fails_the_run(tmp_path, monkeypatch):
    failed = "Warning: source stepping failed\nNote: Transient op started\ngain = 0.1\n"
    decks = scripted(monkeypatch, [failed] * 3)
    with pytest.raises(spice.SimulationError):
        spice.run(DECK_WITH_SHUNT, tmp_path, "deck")
    assert len(decks) == 3


def test_a_good_run_is_not_repeated(tmp_path, monkeypatch):
    decks = scripted(monkeypatch, ["gain = 2.5\n"])
    spice.run(DECK_WITH_SHUNT, tmp_path, "deck")
    assert len(decks) == 1
