import pytest

from coclite import results

ENTRIES = [("tt iavg=5u", 399.4, "MHz"), ("ss_hot iavg=5u", 339.5, "MHz"),
           ("ff_cold iavg=50u", 418.9, "MHz")]


@pytest.mark.parametrize("order", [ENTRIES, ENTRIES[::-1]])
def test_worst_of_a_lower_limit_is_the_least(order):
    assert results.worst({"min": 300}, order)[0] == "ss_hot iavg=5u"


@pytest.mark.parametrize("order", [ENTRIES, ENTRIES[::-1]])
def test_worst_of_an_upper_limit_is_the_greatest(order):
    assert results.worst({"max": 500}, order)[0] == "ff_cold iavg=50u"


def test_limit_text():
    assert results.limit_text({"min": 3.8, "max": 4.2, "unit": "kOhm"}) == "3.8 to 4.2 kOhm"
    assert results.limit_text({"max": 0}) == "at most 0"
    assert results.limit_text({"stretch": True}) == "none"


def test_status():
    assert results.status({"min": 300}, ENTRIES) == "met"
    assert results.status({"min": 350}, ENTRIES) == "missed"
    assert results.status({"min": 350, "stretch": True}, ENTRIES) == "missed (stretch)"
    assert results.status({"stretch": True}, ENTRIES) == "reported (stretch)"


def test_missing_run_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.values_of(tmp_path, "coclite")


def test_garbled_value_fails(tmp_path):
    folder = tmp_path / "coclite/spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\nnoise,tt,abc,nA,schematic\n")
    with pytest.raises(results.ResultsError):
        results.values_of(tmp_path, "coclite")


def test_table_names_bench_and_source(tmp_path, monkeypatch):
    rows = {"coclite": [{"name": "sensitivity", "figure": "model.sensitivity_uapp", "max": 6},
                        {"name": "bandwidth", "figure": "ac.bw_mhz", "min": 300}],
            "tia_pair": [{"name": "tia_match", "figure": "match.zt_match_pct", "max": 0.5}]}
    monkeypatch.setattr(results, "rows_of", rows.get)
    records = {"coclite": "sensitivity,tt,1.8,uA\nbandwidth,tt,399.4,MHz\nbandwidth,ss_hot,339.5,MHz\n",
               "tia_pair": "tia_match,tt,0.1,%\n"}
    for config, text in records.items():
        folder = tmp_path / config / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text("row,where,value,unit\n" + text)
    lines = results.table(tmp_path)
    assert [line[4:6] for line in lines] == [("model", "model"),
                                             ("ac", "schematic with the extracted pair"),
                                             ("match", "extracted pair")]
    assert lines[1][3] == "339.5 MHz (ss_hot)"


def test_rate_rows_stand_beside_their_rate_0_row():
    lines = [("bandwidth", "at least 300 MHz", "399 MHz", "339.5 MHz (ss_hot)", "ac", "x", "met"),
             ("rate_switch", "at most 5 uA", "0.02 uA", "0.09 uA (ss_hot)", "rate_switch", "x", "met"),
             ("rate_bandwidth", "at least 625 MHz", "880 MHz", "676 MHz (ss_hot)", "ac", "x", "met")]
    rate_0, rate_1 = results.by_rate(lines)
    assert [line[0] for line in rate_0] == ["bandwidth"]
    assert [(line[0], line[4]) for line in rate_1] == [("rate_switch", "-"),
                                                      ("rate_bandwidth", "339.5 MHz (ss_hot)")]
    assert all(len(line) == len(results.RATE_HEADER) for line in rate_1)
    text = results.markdown(lines)
    assert text.count("| Row") == 2 and "| rate_bandwidth | at least 625 MHz |" in text
