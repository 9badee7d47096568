"""Block runs that feed the model, and the model's figures at one corner."""

import math
import re

import numpy as np

from . import model, netlist, part, response, spice, trim, trim_yield
from .rates import PRODUCTION

DEVICE_FIGURES = ("gm", "gmb", "gds", "sid", "sfl", "cdd", "cjd", "ids")
SINK = "xdut.xcore.xdcoc.xmsk"
PEDESTAL = "xdut.xcore.xdcoc.xmped"
PEDESTAL_DIODE = "xdut.xcore.xdcoc.xmpb"
SINK_SOURCE = "xdut.xcore.xdcoc.ns"
PORTS = ("in", "fb", "out")
SWEEP = "dec 20 1meg 20g"
YIELD_SAMPLES = 2000
YIELD_SEED = 7
SWING_GRID = np.linspace(0.5e-6, 10e-6, 96)
TEMP_LINE = re.compile(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", re.IGNORECASE)


def header_temperature(point):
    """The point's temperature, the last .temp of its header."""
    found = [float(match.group(1)) for match in map(TEMP_LINE.match,
             point.header.read_text().splitlines()) if match]
    if not found:
        raise spice.SimulationError("the header sets no .temp")
    return found[-1]


def need(found, name, run):
    if name not in found:
        raise spice.SimulationError(f"{run}: {name} was not printed")
    return found[name]


def label(path):
    return re.sub(r"[^a-z0-9]+", "_", path.lower()).strip("_")


def device_lines(path, kind):
    inner = f"@n.{path}.n{kind}"
    for figure in DEVICE_FIGURES:
        name = f"{label(path)}_{figure}"
        yield f"let {name} = {inner}[{figure}]"
        yield f'echo "{name} = $&{name}"'


def device(found, path, run):
    return {figure: need(found, f"{label(path)}_{figure}", run) for figure in DEVICE_FIGURES}


def operating_point(point, code, current, tia):
    """Node voltages and device figures of the receiver at its operating point."""
    paths = [(f"xdut.xcore.xtia.{finger}", kind)
             for group, kind in (("main_input", "sg13_lv_nmos"), ("main_load", "sg13_lv_pmos"),
                                 ("replica_input", "sg13_lv_nmos"),
                                 ("replica_load", "sg13_lv_pmos"))
             for finger in tia[group]]
    paths += [(SINK, "sg13_lv_nmos"), (PEDESTAL, "sg13_lv_pmos"),
              (PEDESTAL_DIODE, "sg13_lv_pmos")]
    names = [f"{label(path)}_{figure}" for path, _ in paths for figure in DEVICE_FIGURES]
    control = [".control", "op"]
    for name, node in (("v_in", "iin"), ("v_out_m", "xdut.out_m"), ("v_out_r", "xdut.out_r"),
                       ("v_sink_source", SINK_SOURCE)):
        control += [f"let {name} = v({node})", f'echo "{name} = $&{name}"']
    control += ["let photodiode_ohm = @rpd[resistance]", 'echo "photodiode_ohm = $&photodiode_ohm"',
                'echo "photodiode_f = $&photodiode_f"']
    for path, kind in paths:
        control += list(device_lines(path, kind))
    control += [".endc"]
    run = f"model_op_{current}"
    lines = part.code_params(code) + [f".param iavg={current}"] + control
    found, _ = spice.run(spice.deck("model_op", point, lines), point.folder, run)
    names += ["v_in", "v_out_m", "v_out_r", "v_sink_source", "photodiode_ohm", "photodiode_f"]
    for name in names:
        if not math.isfinite(need(found, name, run)):
            raise spice.SimulationError(f"{run}: {name} is not a number")
    return found


def tia_ports(point, code, current, found):
    """Admittances of the main TIA's in, fb and out ports and of the replica stand-in,
    and the replica's low-pass to LA1."""
    control = [".control"]
    columns = "i(vhold_in) i(vhold_fb) i(vhold_out) i(vprobe_replica)"
    drives = PORTS + ("replica", "ref")
    for index, drive in enumerate(drives):
        if index:
            control.append(f"alterparam drive_{drives[index - 1]}=0")
        control += [f"alterparam drive_{drive}=1", "reset", f"ac {SWEEP}"]
        if drive in PORTS:
            control.append(f"wrdata model_y_{drive}_{current}.txt {columns}")
        elif drive == "replica":
            control.append(f"wrdata model_filter_{current}.txt v(xcore.ref) v(out_r)")
        else:
            control.append(f"wrdata model_ref_{current}.txt v(xcore.ref)")
    control.append(".endc")
    lines = part.code_params(code) + [
        f".param iavg={current}",
        f".param v_in={found['v_in']:.9g} v_out={found['v_out_m']:.9g}"] + control
    spice.run(spice.deck("model_tia", point, lines), point.folder, f"model_tia_{current}")
    admittance = None
    for column, port in enumerate(PORTS):
        table = spice.read_table(point.folder / f"model_y_{port}_{current}.txt", 12)
        freq = np.array(table[0])
        currents = [np.array(table[1 + 3 * k]) + 1j * np.array(table[2 + 3 * k])
                    for k in range(4)]
        if admittance is None:
            admittance = np.zeros((len(freq), 3, 3), dtype=complex)
        for row in range(3):
            admittance[:, row, column] = -currents[row]
        if port == "in":
            replica = -currents[3]
    filter_table = spice.read_table(point.folder / f"model_filter_{current}.txt", 6)
    ref_table = spice.read_table(point.folder / f"model_ref_{current}.txt", 3)
    for table in (filter_table, ref_table):
        if len(table[0]) != len(freq) or not np.allclose(table[0], freq):
            raise spice.SimulationError(f"model_tia_{current}: the low-pass sweep differs")
    at_ref, at_out = (np.array(filter_table[1 + 3 * k]) + 1j * np.array(filter_table[2 + 3 * k])
                      for k in range(2))
    low_pass = {"transfer": at_ref / at_out,
                "impedance": np.array(ref_table[1]) + 1j * np.array(ref_table[2])}
    return freq, admittance, replica, low_pass


def chain_stages(point, level):
    """Gain of LA1, LA2 and the buffer, and the chain's noise at the LA1 input."""
    spice.run(spice.deck("model_chain", point, [f".param v_cm={level:.9g}"]), point.folder,
              "model_chain")
    table = spice.read_table(point.folder / "model_stages.txt", 9)
    freq = np.array(table[0])
    stages = [np.array(table[1 + 3 * k]) + 1j * np.array(table[2 + 3 * k]) for k in range(3)]
    noise_freq, noise = (np.array(column) for column in
                         spice.read_table(point.folder / "model_chain_noise.txt", 2))
    return freq, stages, noise_freq, noise ** 2


def chain_noise(folder, rate):
    """Input noise of the chain over the rate's band, from the noise bench's spectrum."""
    freq, inoise, _, _ = spice.read_table(folder / "noise_spectrum.txt", 4)
    return response.noise_rms(freq, inoise, *rate.noise_band)


def transistor_noise(point, code, current):
    """The chain's own .noise figure, which the model is compared with."""
    spice.run(spice.deck("noise", point, part.code_params(code) + [f".param iavg={current}"]),
              point.folder, f"model_noise_{current}")
    return chain_noise(point.folder, point.rate)


def trim_point(point, temp, vdd):
    """gm, go and the array conductance by branch, alone at one temperature and supply."""
    control = [".control", "op", "alterparam drive_in=1", "reset", "ac lin 1 1k 1k",
               "let gm_dc = -real(i(vhold_out))", 'echo "gm_dc = $&gm_dc"',
               "alterparam drive_in=0", "alterparam drive_out=1", "reset", "ac lin 1 1k 1k",
               "let go_dc = -real(i(vhold_out))", 'echo "go_dc = $&go_dc"',
               "alterparam drive_out=0", "alterparam drive_in=1"]
    for code in [0] + [1 << bit for bit in range(trim.CODE_BITS)]:
        bits = trim.code_bits(code)
        control += [f"alterparam bit{index}={bit}" for index, bit in enumerate(bits)]
        control += ["reset", "ac lin 1 1k 1k",
                    f"let array_{code} = -real(i(vhold_in))",
                    f'echo "array_{code} = $&array_{code}"']
    control.append(".endc")
    run = f"model_trim_{temp:g}_{vdd:g}".replace("-", "m").replace(".", "p")
    found, _ = spice.run(spice.deck("model_trim", point, [f".temp {temp}", f".param vdd={vdd}"]
                                    + control), point.folder, run)
    base = need(found, "array_0", run)
    branches = tuple(need(found, f"array_{1 << bit}", run) - base
                     for bit in range(trim.CODE_BITS))
    return trim_yield.OperatingPoint(temp=temp, vdd=vdd, gm=need(found, "gm_dc", run),
                                     go=need(found, "go_dc", run), base_conductance=base,
                                     branch_conductance=branches)


def pair_area(text, cell, instance):
    """W L of one side of a differential pair, in um^2, from its cell's netlist."""
    cells = netlist.subcircuits(text)
    if cell not in cells:
        raise netlist.NetlistError(f"no subcircuit {cell}")
    for line in cells[cell][1]:
        if line.split()[0].lower() == instance:
            sizes = dict(re.findall(r"\b([wl])=([0-9.]+(?:e[-+]?[0-9]+)?)u\b", line.lower()))
            if set(sizes) != {"w", "l"}:
                raise netlist.NetlistError(f"{instance} in {cell} has no w and l in um")
            return float(sizes["w"]) * float(sizes["l"])
    raise netlist.NetlistError(f"no {instance} in {cell}")


def wire_capacitance(net):
    """Estimated wire load on a net of coclite_core, in farads."""
    text = (spice.ROOT / "ip/coclite_core.spice").read_text()
    match = re.search(rf"^Cw_\w+\s+{net}\s+vss\s+([0-9.]+)f\s*$", text, re.MULTILINE)
    if not match:
        raise netlist.NetlistError(f"coclite_core has no wire load on {net}")
    return float(match.group(1)) * 1e-15


def tia_summary(freq, admittance, closed):
    """Lumped figures of the TIA: Rf, A, input and output capacitance, output pole."""
    low = 0
    high = int(np.argmin(np.abs(freq - 100e6)))
    omega = 2 * math.pi * freq[high]
    conductance = -admittance[low, 0, 1].real
    gm = admittance[low, 2, 0].real
    go = admittance[low, 2, 2].real
    output_capacitance = closed[high, 1, 1].imag / omega
    return {"rf_kohm": 1e-3 / conductance,
            "gain_a": (gm - conductance) / (go + conductance),
            "cin_ff": closed[high, 0, 0].imag / omega * 1e15,
            "cout_ff": output_capacitance * 1e15,
            "output_pole_mhz": (go + conductance) / (2 * math.pi * output_capacitance) / 1e6}


def stage_figures(freq, stage):
    """Low-frequency gain of a stage and its -3 dB point, None where it has none."""
    try:
        return model.fit_one_pole(freq, stage)
    except model.ModelError:
        return float(abs(stage[0])), None


def evaluate(freq, admittance, replica_probe, low_pass, op, chain, temp, tia, areas, rate):
    """Input noise by source, chain response, and the sensitivity figures at a rate."""
    stage_freq, stages, noise_freq, noise = chain
    # A noise sweep stops short of its stop frequency, so it runs past the TIA's.
    if noise_freq[0] > freq[0] * (1 + 1e-6) or noise_freq[-1] < freq[-1]:
        raise spice.SimulationError("model_chain: the noise sweep does not cover the TIA's")
    chain_noise = model.log_interp(freq, noise_freq, noise)
    omega = 2 * math.pi * freq
    source_admittance, source_fraction = model.photodiode(
        freq, op["photodiode_ohm"], op["photodiode_f"])
    closed = model.closed_loop(admittance)
    main = closed.copy()
    main[:, 0, 0] += source_admittance
    array_ports = admittance[:, :2, :2]

    def drain(groups):
        total = {figure: sum(op[f"{label('xdut.xcore.xtia.' + finger)}_{figure}"]
                             for group in groups for finger in tia[group])
                 for figure in ("sid", "sfl")}
        return model.channel_noise(freq, total["sid"], total["sfl"])

    main_array, main_devices = model.tia_input_noise(
        freq, main, array_ports, drain(("main_input", "main_load")), temp)

    sink, pedestal, diode = (device(op, path, "model_op")
                             for path in (SINK, PEDESTAL, PEDESTAL_DIODE))
    source_resistance = op["v_sink_source"] / sink["ids"]
    sink_noise = model.degenerated_sink(freq, sink["gm"], sink["gmb"], sink["sid"], sink["sfl"],
                                        source_resistance, temp)
    pedestal_noise = model.channel_noise(freq, pedestal["sid"], pedestal["sfl"]) \
        + model.mirrored(freq, diode["sid"], diode["sfl"], pedestal["gm"] / diode["gm"])
    photodiode_noise = 4 * model.kt(temp) * op["photodiode_ohm"] * np.abs(source_admittance) ** 2

    # The replica sees its cap_cmim instead of the photodiode, wire and offset sink.
    extra = sink["cdd"] + sink["cjd"] + pedestal["cdd"] + pedestal["cjd"] + wire_capacitance("iin")
    replica = closed.copy()
    replica[:, 0, 0] += replica_probe - 1j * omega * extra
    replica_array, replica_devices = model.tia_input_noise(
        freq, replica, array_ports, drain(("replica_input", "replica_load")), temp)

    # The replica reaches LA1 through its low-pass, whose resistor adds 4kT Re(Z) at ref.
    zt_main = model.transimpedance(main)
    zt_replica = model.transimpedance(replica)
    to_source = 1 / np.abs(source_fraction) ** 2
    replica_gain = model.replica_referral(zt_main, zt_replica, low_pass["transfer"]) * to_source
    filter_noise = model.node_noise(low_pass["impedance"], temp)
    sources = {
        "main_array": main_array * to_source,
        "main_devices": main_devices * to_source,
        "replica_array": replica_array * replica_gain,
        "replica_devices": replica_devices * replica_gain,
        "replica_filter": filter_noise / np.abs(zt_main * source_fraction) ** 2,
        "photodiode": photodiode_noise * to_source,
        "sink": sink_noise * to_source,
        "pedestal": pedestal_noise * to_source,
        "limiting": chain_noise / np.abs(zt_main * source_fraction) ** 2,
    }
    total = sum(sources.values())

    response = -zt_main * source_fraction
    for stage in stages:
        response = response * model.resample(stage_freq, stage, freq)
    midband = float(model.log_interp(model.MIDBAND, freq, np.abs(response)))
    output = model.integrate(freq, total * np.abs(response) ** 2, *model.OUTPUT_BAND)
    sigma = math.sqrt(output) / midband
    sense_gain = abs(zt_main[0] * source_fraction[0] * stages[0][0] * stages[1][0])
    offset = 3 * model.offset_sigma(areas) / sense_gain
    eye = model.eye_fraction(freq, response, midband, rate.bit_time)
    figures = {
        "in_band": math.sqrt(model.integrate(freq, total, *rate.noise_band)),
        "by_source": {name: math.sqrt(model.integrate(freq, density, *rate.noise_band))
                      for name, density in sources.items()},
        "sigma": sigma, "offset": offset, "eye": eye,
        "sensitivity": model.sensitivity(sigma, offset, eye),
        "stages": [stage_figures(stage_freq, stage) for stage in stages],
        "summary": tia_summary(freq, admittance, closed),
        "density": total, "freq": freq,
    }
    return figures


def run_model(point, code):
    rate = point.rate
    currents = rate.currents
    temp = header_temperature(point)
    cells = point.netlist.read_text()
    tia = netlist.tia_devices(point.netlist)
    areas = (pair_area(cells, "dcoc", "xm1"), pair_area(cells, "cml_buffer", "xm1"))
    errors, sensitivities, results = {}, {}, {}
    for current in currents:
        op = operating_point(point, code, current, tia)
        freq, admittance, replica_probe, low_pass = tia_ports(point, code, current, op)
        chain = chain_stages(point, (op["v_out_m"] + op["v_out_r"]) / 2)
        result = evaluate(freq, admittance, replica_probe, low_pass, op, chain, temp, tia, areas,
                          rate)
        measured = transistor_noise(point, code, current)
        error = 100 * abs(result["in_band"] - measured) / measured
        tag = current.replace("u", "ua")
        print(f"noise_model_{tag}_na = {result['in_band'] * 1e9:.3f}")
        print(f"noise_transistors_{tag}_na = {measured * 1e9:.3f}")
        print(f"noise_error_{tag}_pct = {error:.3f}")
        for name, value in result["by_source"].items():
            print(f"noise_{name}_{tag}_na = {value * 1e9:.3f}")
        print(f"sigma_output_{tag}_na = {result['sigma'] * 1e9:.3f}")
        print(f"offset_model_{tag}_ua = {result['offset'] * 1e6:.4f}")
        print(f"eye_fraction_{tag} = {result['eye']:.4f}")
        print(f"sensitivity_{tag}_uapp = {result['sensitivity'] * 1e6:.4f}")
        for name, value in result["summary"].items():
            print(f"tia_{name}_{tag} = {value:.5g}")
        for stage, (gain, pole) in zip(("la1", "la2", "buffer"), result["stages"]):
            print(f"{stage}_gain_{tag} = {gain:.4f}")
            if pole is not None:
                print(f"{stage}_pole_{tag}_mhz = {pole / 1e6:.2f}")
        errors[current] = error
        sensitivities[current] = result["sensitivity"]
        results[current] = result
        np.savetxt(point.folder / f"model_noise_density_{tag}.txt",
                   np.column_stack([freq, np.sqrt(result["density"])]))

    worst = max(currents, key=lambda current: sensitivities[current])
    result = results[worst]
    ber = model.ber_curve(SWING_GRID, result["sigma"], result["offset"], result["eye"])
    np.savetxt(point.folder / "model_ber.txt", np.column_stack([SWING_GRID, ber]))
    print(f"noise_error_pct = {max(errors.values()):.3f}")
    print(f"q_ber = {model.q_for_ber(model.BER_TARGET):.4f}")
    print(f"sensitivity_uapp = {sensitivities[worst] * 1e6:.4f}")
    if rate != PRODUCTION:
        return

    points = [trim_point(point, temp_c, vdd) for temp_c in trim_yield.TEMPERATURES
              for vdd in trim_yield.SUPPLIES]
    nominal = next(item for item in points if (item.temp, item.vdd) == trim_yield.TRIM_POINT)
    table = [(code_value, trim_yield.transimpedance(nominal, code_value))
             for code_value in range(1 << trim.CODE_BITS)]
    np.savetxt(point.folder / "model_zt_code.txt", np.array(table), fmt=["%d", "%.3f"])
    modelled = trim_yield.transimpedance(nominal, code)
    measured = part.trimmed_transimpedance(point, code)
    print(f"zt_model_kohm = {modelled / 1e3:.5f}")
    print(f"zt_trim_kohm = {measured / 1e3:.5f}")
    print(f"zt_model_error_pct = {abs(modelled / measured - 1) * 100:.3f}")
    # Slow and fast passive corners are themselves draws of the sheet, so the
    # sheet spread is only drawn around typical passives.
    typical = "res_typ" in point.header.read_text()
    sheet = trim_yield.SHEET_SIGMA if typical else 0.0
    outcome = trim_yield.trim_yield(points, YIELD_SAMPLES, YIELD_SEED, sheet_sigma=sheet)
    print(f"trim_yield_sheet_sigma_pct = {sheet * 100:.2f}")
    print(f"trim_yield_untrimmed_low_kohm = {outcome.untrimmed_range[0] / 1e3:.4f}")
    print(f"trim_yield_untrimmed_high_kohm = {outcome.untrimmed_range[1] / 1e3:.4f}")
    print(f"trim_yield_pct = {outcome.yield_pct:.2f}")
