import math

import numpy as np
import pytest

from coclite import model, model_bench, netlist, spice

FREQ = np.logspace(6, math.log10(20e9), 300)
ROOM = 27.0
KT4 = 4 * 1.380649e-23 * 300.15


def dc_ports(gm, go, gf, count=1):
    """(in, fb, out) admittances of an ideal TIA: gm from in to out, Gf from in to fb."""
    ports = np.zeros((count, 3, 3), dtype=complex)
    ports[:, 0, 0] = gf
    ports[:, 0, 1] = ports[:, 1, 0] = -gf
    ports[:, 1, 1] = gf
    ports[:, 2, 0] = gm
    ports[:, 2, 2] = go
    return ports


# noise of passive parts

def test_lone_resistor_noise():
    assert model.resistor_noise(1e3, ROOM) == pytest.approx(KT4 / 1e3, rel=1e-9)
    assert model.resistor_noise(4e3, 125) == pytest.approx(4 * 1.380649e-23 * 398.15 / 4e3)


def test_network_noise_of_a_resistor_between_two_nodes():
    conductance = 1 / 5e3
    admittance = np.array([[[conductance, -conductance], [-conductance, conductance]]])
    covariance = model.network_noise(admittance, ROOM)[0]
    assert covariance[0, 0].real == pytest.approx(KT4 * conductance)
    assert covariance[0, 1].real == pytest.approx(-KT4 * conductance)


def test_a_capacitor_is_silent():
    admittance = np.array([[[2j * math.pi * 1e8 * 1e-12]]])
    assert abs(model.network_noise(admittance, ROOM)[0, 0, 0]) < 1e-40


# integration

def test_one_pole_integral():
    pole = 300e6
    density = 1e-24 / (1 + (FREQ / pole) ** 2)
    expected = 1e-24 * pole * (math.atan(20e9 / pole) - math.atan(1e6 / pole))
    assert model.integrate(FREQ, density, 1e6, 20e9) == pytest.approx(expected, rel=0.002)


def test_flat_band_integral_between_grid_points():
    assert model.integrate(FREQ, np.full_like(FREQ, 2.0), 1e6, 500e6) \
        == pytest.approx(2.0 * 499e6, rel=1e-9)


def test_integral_outside_the_grid_fails():
    with pytest.raises(model.ModelError):
        model.integrate(FREQ, np.ones_like(FREQ), 1e5, 500e6)


def test_garbled_density_fails():
    density = np.ones_like(FREQ)
    density[10] = np.nan
    with pytest.raises(model.ModelError):
        model.integrate(FREQ, density, 1e6, 500e6)


# Gaussian tail

def test_q_for_ber():
    assert model.q_for_ber(1e-12) == pytest.approx(7.0345, abs=2e-4)
    assert model.q_for_ber(1e-9) == pytest.approx(5.9978, abs=2e-4)


def test_ber_for_q():
    assert model.ber_for_q(0) == pytest.approx(0.5)
    assert model.ber_for_q(model.q_for_ber(1e-12)) == pytest.approx(1e-12, rel=1e-3)


@pytest.mark.parametrize("ber", [0, 0.5, -1e-12, float("nan")])
def test_q_for_a_wrong_ber_fails(ber):
    with pytest.raises(model.ModelError):
        model.q_for_ber(ber)


# stages and the TIA

@pytest.mark.parametrize("pole", [400e6, 1.2e9])
def test_one_pole_fit(pole):
    gain, found = model.fit_one_pole(FREQ, model.one_pole(FREQ, 3.2, pole))
    assert gain == pytest.approx(3.2, rel=1e-3)
    assert found == pytest.approx(pole, rel=0.01)


def test_resample_keeps_a_pole():
    grid = np.logspace(6, 10, 57)
    moved = model.resample(FREQ, model.one_pole(FREQ, 3.2, 800e6), grid)
    assert np.allclose(moved, model.one_pole(grid, 3.2, 800e6), rtol=2e-3)


def test_resample_outside_the_sweep_fails():
    with pytest.raises(model.ModelError):
        model.resample(FREQ, model.one_pole(FREQ, 3.2, 800e6), np.array([1e5, 1e9]))


def test_fit_without_a_corner_fails():
    with pytest.raises(model.ModelError):
        model.fit_one_pole(FREQ, model.one_pole(FREQ, 3.2, 1e12))


def test_closed_loop_transimpedance():
    ports = dc_ports(10e-3, 0.5e-3, 0.25e-3)
    zt = model.transimpedance(model.closed_loop(ports))[0]
    assert zt.real == pytest.approx(-3714.29, rel=1e-5)


def test_transimpedance_with_a_large_gain_is_rf():
    zt = model.transimpedance(model.closed_loop(dc_ports(1e3, 0.5e-3, 0.25e-3)))[0]
    assert zt.real == pytest.approx(-4000, rel=1e-5)


def test_array_noise_with_a_large_gain_is_that_of_rf():
    ports = dc_ports(1e3, 0.5e-3, 0.25e-3)
    closed = model.closed_loop(ports)
    array, _ = model.tia_input_noise(FREQ[:1], closed, ports[:, :2, :2], np.zeros(1), ROOM)
    assert array[0] == pytest.approx(KT4 * 0.25e-3, rel=1e-5)


def test_drain_noise_refers_through_the_gain():
    gm, gf = 10e-3, 0.25e-3
    ports = dc_ports(gm, 0.5e-3, gf)
    closed = model.closed_loop(ports)
    _, devices = model.tia_input_noise(FREQ[:1], closed, ports[:, :2, :2], np.array([1e-22]),
                                       ROOM)
    assert devices[0] == pytest.approx(1e-22 * (gf / (gm - gf)) ** 2, rel=1e-9)


def test_photodiode_fraction():
    admittance, fraction = model.photodiode(np.array([1 / (2 * math.pi * 50 * 0.5e-12)]),
                                            50, 0.5e-12)
    assert abs(fraction[0]) == pytest.approx(1 / math.sqrt(2))
    assert abs(admittance[0]) == pytest.approx(1 / (50 * math.sqrt(2)))


def test_degenerated_sink_limits():
    plain = model.degenerated_sink(FREQ[:1], 1e-3, 0, 1e-23, 0, 0, ROOM)
    assert plain[0] == pytest.approx(1e-23)
    heavy = model.degenerated_sink(FREQ[:1], 1e-3, 0, 0, 0, 1e7, ROOM)
    assert heavy[0] == pytest.approx(KT4 / 1e7, rel=1e-3)


def test_mirror_ratio_squares():
    assert model.mirrored(FREQ[:1], 1e-24, 0, 0.2)[0] == pytest.approx(4e-26)


def test_offset_sigma_of_two_pairs():
    expected = math.sqrt(2 * 3.9e-3 ** 2 / 80 + 2 * 3.9e-3 ** 2 / 9.6)
    assert model.offset_sigma((80, 9.6)) == pytest.approx(expected)


def test_offset_of_a_garbled_area_fails():
    with pytest.raises(model.ModelError):
        model.offset_sigma((80, float("nan")))


# inter-symbol interference

def test_fast_chain_has_an_open_eye():
    main, others = model.pulse_cursors(FREQ, model.one_pole(FREQ, 2.0, 5e9))
    assert main == pytest.approx(2.0, rel=0.02)
    assert np.max(np.abs(others)) < 0.05


def test_one_pole_cursors_halve_each_bit():
    # e^(-T/tau) = 1/2 for a 2 ns bit
    tau = 2e-9 / math.log(2)
    main, others = model.pulse_cursors(FREQ, model.one_pole(FREQ, 1.0, 1 / (2 * math.pi * tau)))
    assert main == pytest.approx(0.5, rel=0.03)
    assert others[8] == pytest.approx(0.25, rel=0.03)
    assert others[9] == pytest.approx(0.125, rel=0.05)
    assert abs(others[7]) < 0.01


def test_sensitivity_adds_noise_offset_and_isi():
    q = model.q_for_ber(1e-12)
    assert model.sensitivity(1e-7, 0, 1) == pytest.approx(2 * q * 1e-7)
    assert model.sensitivity(1e-7, 0.1e-6, 1) == pytest.approx(2 * q * 1e-7 + 0.2e-6)
    assert model.sensitivity(1e-7, 0, 0.5) == pytest.approx(4 * q * 1e-7)


def test_closed_eye_fails():
    with pytest.raises(model.ModelError):
        model.sensitivity(1e-7, 0, 0)


def test_ber_curve_meets_the_target_at_the_sensitivity():
    swing = model.sensitivity(1e-7, 0.1e-6, 0.9)
    low, at, high = model.ber_curve([0.9 * swing, swing, 1.1 * swing], 1e-7, 0.1e-6, 0.9)
    assert at == pytest.approx(1e-12, rel=1e-3)
    assert low > 1e-12 > high


# netlist and bench inputs

def schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((spice.ROOT / "ip/tia_pair.spice").read_text()
                    + (spice.ROOT / "ip/tia.spice").read_text())
    return path


def test_tia_devices_of_the_schematic(tmp_path):
    found = netlist.tia_devices(schematic(tmp_path))
    assert found == {"main_input": ["xmain.xmn"], "main_load": ["xmain.xmp"],
                     "replica_input": ["xreplica.xmn"], "replica_load": ["xreplica.xmp"]}


def test_tia_devices_of_flat_fingers(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("\n".join([
        ".subckt tia_pair iin out_m fb_m out_r fb_r ibp vdd vss",
        "X1 vss iin out_m vss sg13_lv_nmos w=4u l=0.2u",
        "X2 out_m iin vss vss sg13_lv_nmos w=4u l=0.2u",
        "X3 out_m ibp vdd vdd sg13_lv_pmos w=10u l=0.5u",
        "X4 vss in_r out_r vss sg13_lv_nmos w=4u l=0.2u",
        "X5 vdd ibp out_r vdd sg13_lv_pmos w=10u",
        "+ l=0.5u",
        "X6 in_r trim0 branch vss sg13_lv_nmos w=1u l=0.13u",
        ".ends"]))
    found = netlist.tia_devices(path)
    assert found["main_input"] == ["x1", "x2"]
    assert found["replica_load"] == ["x5"]


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt nokit_cell a b\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.tia_devices(path)


def test_pair_area_reads_the_netlist():
    text = (spice.ROOT / "ip/cml_buffer.spice").read_text()
    assert model_bench.pair_area(text, "cml_buffer", "xm1") == pytest.approx(9.6)


def test_pair_area_without_sizes_fails():
    with pytest.raises(netlist.NetlistError):
        model_bench.pair_area(".subckt p a b\nXM1 a b c d sg13_lv_nmos\n.ends\n", "p", "xm1")


class Header:
    def __init__(self, path):
        self.header = path


def test_header_temperature_takes_the_last(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib x mos_tt\n.temp 27\n.param vdd=1.2\n.temp -40\n")
    assert model_bench.header_temperature(Header(path)) == -40


def test_header_without_temperature_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=1.2\n")
    with pytest.raises(spice.SimulationError):
        model_bench.header_temperature(Header(path))


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError):
        model_bench.need({"v_in": 0.5}, "v_out_m", "model_op_5u")


# the model's runs against the netlists

def cap_size(text, instance):
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance.lower():
            return {key: value for key, value in (field.split("=") for field in fields if "=" in field)}
    raise AssertionError(f"no {instance}")


def test_replica_stand_in_is_the_replica_input_cap():
    pair = (spice.ROOT / "ip/tia_pair.spice").read_text()
    bench = (spice.ROOT / "benches/model_tia.sp").read_text()
    stand_in = cap_size(bench, "XCreplica")
    replica = cap_size(pair, "XCR")
    assert (stand_in["w"], stand_in["l"]) == (replica["w"], replica["l"])


def test_offset_loop_paths_name_devices_of_the_dcoc_cell():
    cells = netlist.subcircuits((spice.ROOT / "ip/dcoc.spice").read_text())
    ports, lines = cells["dcoc"]
    instances = {line.split()[0].lower(): line.split()[1:] for line in lines}
    for path in (model_bench.SINK, model_bench.PEDESTAL, model_bench.PEDESTAL_DIODE):
        assert path.startswith("xdut.xcore.xdcoc.")
        assert path.rsplit(".", 1)[1] in instances
    sink_nodes = instances[model_bench.SINK.rsplit(".", 1)[1]]
    assert sink_nodes[2] == model_bench.SINK_SOURCE.rsplit(".", 1)[1]


def test_replica_low_pass_reaches_ref_in_the_core():
    core = (spice.ROOT / "ip/coclite_core.spice").read_text()
    tia = next(line for line in core.splitlines() if line.startswith("XTIA"))
    la1 = next(line for line in core.splitlines() if line.startswith("XLA1"))
    assert tia.split()[6] == "ref" and la1.split()[1] == "ref"
    model_tia = (spice.ROOT / "benches/model_tia.sp").read_text()
    assert "xcore.ref" in model_tia
