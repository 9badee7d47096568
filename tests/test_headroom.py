import math
import re

import pytest

from coclite import headroom, netlist, spice
from coclite.spice import ROOT

CELLS = ["ip/la_stage.spice", "ip/cml_buffer.spice"]


def bench_text(replace=()):
    text = "\n".join(spice.inline(spice.BENCHES / "tail_headroom.sp")) + "\n"
    text += "".join((ROOT / path).read_text() for path in CELLS)
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    return text


def test_tails_of_the_built_stages():
    found = headroom.tails(bench_text())
    assert found == {
        "la1": ("xdut.xcore.tail_la1", ["@n.xdut.xcore.xla1.xm3.nsg13_lv_nmos"]),
        "la2": ("xdut.xcore.tail_la2", ["@n.xdut.xcore.xla2.xm3.nsg13_lv_nmos"]),
        "buffer": ("xdut.xcore.xbuf.tail", ["@n.xdut.xcore.xbuf.xm3.nsg13_lv_nmos"])}


def edited(pattern, replacement, text):
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, pattern
    return changed


def test_tails_found_by_connection_not_by_name():
    # an extracted stage: devices renumbered, drain and source swapped, the tail split in two
    text = bench_text()
    buffer = text.index(".subckt cml_buffer")
    head, body = text[:buffer], text[buffer:]
    body = edited(r"^XM3 tail ibn vss vss (sg13_lv_nmos) .*$",
                  r"X7 vss ibn net_4 vss \1 w=320u l=1u ng=40\nX9 net_4 ibn vss vss \1 w=320u l=1u ng=40",
                  body)
    body = edited(r"^XM1 outn inp tail tail ", "XM1 outn inp net_4 net_4 ", body)
    body = edited(r"^XM2 outp inn tail tail ", "XM2 outp inn net_4 net_4 ", body)
    node, devices = headroom.tails(head + body)["buffer"]
    assert node == "xdut.xcore.xbuf.net_4"
    assert devices == ["@n.xdut.xcore.xbuf.x7.nsg13_lv_nmos", "@n.xdut.xcore.xbuf.x9.nsg13_lv_nmos"]


def test_a_tail_on_a_port_takes_the_name_of_the_net_outside():
    text = edited(r"^(XLA2 la1p la1n la2p la2n) tail_la2 ", r"\1 common_la2 ", bench_text())
    assert headroom.tails(text)["la2"][0] == "xdut.xcore.common_la2"


def test_a_tail_that_leaves_the_receiver_fails():
    text = edited(r"^(\.subckt coclite_core .*)$", r"\1 tail_la2", bench_text())
    text = edited(r"^(XCORE .*) coclite_core$", r"\1 vss coclite_core", text)
    with pytest.raises(netlist.NetlistError):
        headroom.tails(text)


@pytest.mark.parametrize("pattern, replacement", [
    (r"^XLA2 ", "XLA3 "),
    (r"^(XBUF .*) cml_buffer$", r"\1 la_stage"),
    (r"^XCORE ", "XCHIP "),
    (r"^(XM3 tail ibn) vss (vss sg13_lv_nmos w=1280u)", r"\1 vdd \2"),
    (r"^XM2 outp inn tail tail (sg13_lv_nmos w=48u l=0.2u ng=12)\s*$",
     r"XM2 outp inp tail tail \1"),
    (r"^\.subckt cml_buffer", ".subckt cml_output")])
def test_a_missing_name_fails(pattern, replacement):
    text = bench_text()
    buffer = text.index(".subckt cml_buffer")
    if pattern.startswith(("^(XM3", "^XM2")):
        text = text[:buffer] + edited(pattern, replacement, text[buffer:])
    else:
        text = edited(pattern, replacement, text)
    with pytest.raises(netlist.NetlistError):
        headroom.tails(text)


def printed_values(found, values):
    """Printed figures for every device: values maps a stage to a list of (vds, vdss) pairs."""
    printed = {}
    for label, pairs in values.items():
        printed[f"tail_{label}_v"] = pairs[0][0]
        for index, (vds, vdss) in enumerate(pairs):
            printed.update({headroom.name(label, index, "vds"): vds,
                            headroom.name(label, index, "vdss"): vdss,
                            headroom.name(label, index, "vgs"): 0.4,
                            headroom.name(label, index, "vth"): 0.25,
                            headroom.name(label, index, "ids"): 5e-4})
    return printed


def stages(counts):
    return {label: (f"x.{label}.tail", [f"@n.{label}.d{index}" for index in range(count)])
            for label, count in counts.items()}


@pytest.mark.parametrize("pairs, margin", [
    ([(0.30, 0.14), (0.30, 0.17)], 0.13), ([(0.30, 0.17), (0.30, 0.14)], 0.13)])
def test_margin_takes_the_worse_device_in_both_orders(pairs, margin):
    found = stages({"la1": 2})
    figures = headroom.margins(found, printed_values(found, {"la1": pairs}))
    assert figures["la1"]["margin"] == pytest.approx(margin)
    assert figures["la1"]["vdsat"] == pytest.approx(0.17)
    assert figures["la1"]["overdrive"] == pytest.approx(0.15)


@pytest.mark.parametrize("drop", ["tail_la1_v", "tail_la1_0_vdss", "tail_la1_1_ids"])
def test_a_missing_figure_fails(drop):
    found = stages({"la1": 2})
    printed = printed_values(found, {"la1": [(0.3, 0.14), (0.3, 0.15)]})
    del printed[drop]
    with pytest.raises(spice.SimulationError):
        headroom.margins(found, printed)


@pytest.mark.parametrize("name, value", [("tail_la1_0_vds", math.nan), ("tail_la1_0_ids", 0.0)])
def test_a_bad_figure_fails(name, value):
    found = stages({"la1": 1})
    printed = printed_values(found, {"la1": [(0.3, 0.14)]})
    printed[name] = value
    with pytest.raises(spice.SimulationError):
        headroom.margins(found, printed)


@pytest.mark.parametrize("worst", ["la1", "la2", "buffer"])
def test_bench_prints_each_tail_and_the_worst_of_three(tmp_path, monkeypatch, capsys, worst):
    header = tmp_path / "header.spice"
    header.write_text(".param iavg=5u\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / path).read_text() for path in CELLS))
    point = spice.Point({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
                         "SIGNOFF_DIR": str(tmp_path)})
    values = {label: [(0.40, 0.15)] for label in ("la1", "la2", "buffer")}
    values[worst] = [(0.16, 0.17)]
    decks = []

    def run(text, folder, name):
        decks.append(text)
        return printed_values(headroom.tails(bench_text()), values), ""

    monkeypatch.setattr(spice, "run", run)
    headroom.run_tail_headroom(point, 16)
    found = spice.figures(capsys.readouterr().out)
    assert found["margin_mv"] == pytest.approx(-10)
    assert found[f"margin_{worst}_mv"] == pytest.approx(-10)
    assert found[f"tail_{worst}_mv"] == pytest.approx(160)
    assert "@n.xdut.xcore.xbuf.xm3.nsg13_lv_nmos[vdss]" in decks[0]
    assert ".param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1" in decks[0]
