"""Tail devices of the limiting stages and the buffer: VDS against the saturation voltage."""

import math

from . import netlist, spice
from .part import code_params

# instance path of coclite_core inside the bench, and the stages judged in it
CORE = ("xdut", "coclite_rx", "xcore", "coclite_core")
STAGES = (("la1", "xla1", "la_stage"), ("la2", "xla2", "la_stage"), ("buffer", "xbuf", "cml_buffer"))
INPUTS = ("inp", "inn")
GROUND = "vss"
# op parameters of the kit's PSP103 instance; vdss is the model's own drain saturation voltage
FIGURES = ("vds", "vdss", "vgs", "vth", "ids")


def instance_model(cells, cell, instance):
    """Model of an instance of a cell; a missing cell or instance fails."""
    if cell not in cells:
        raise netlist.NetlistError(f"no subcircuit {cell}")
    for line in cells[cell][1]:
        name, _, model = netlist.instance_fields(line)
        if name == instance:
            return model
    raise netlist.NetlistError(f"{cell} has no instance {instance}")


def tail_of(cells, cell):
    """The tail devices of a differential stage and the net between them and the pair.

    The pair is the NMOS pair whose gates are the cell's inputs; the tail is
    every NMOS with its channel between the pair's common source and vss.
    Returns (net, [device paths]) in the cell's own names.
    """
    devices = netlist.flatten(cells, cell)
    pair = [pins for _, model, pins in devices
            if model == "sg13_lv_nmos" and pins["g"] in INPUTS]
    if {pins["g"] for pins in pair} != set(INPUTS):
        raise netlist.NetlistError(f"{cell}: no NMOS pair on the inputs {' and '.join(INPUTS)}")
    common = set.intersection(*({pins["d"], pins["s"]} for pins in pair))
    if len(common) != 1:
        raise netlist.NetlistError(f"{cell}: the input pair shares no single source net")
    net = common.pop()
    tails = [path for path, model, pins in devices
             if model == "sg13_lv_nmos" and {pins["d"], pins["s"]} == {net, GROUND}]
    if not tails:
        raise netlist.NetlistError(f"{cell}: no NMOS between {net} and {GROUND}")
    return net, tails


def instance_nodes(cells, cell, instance):
    """The parent's nets on an instance's ports, keyed by the port names of its cell."""
    for line in cells[cell][1]:
        name, nodes, model = netlist.instance_fields(line)
        if name == instance:
            ports = cells[model][0]
            if len(ports) != len(nodes):
                raise netlist.NetlistError(f"{cell}.{instance} has {len(nodes)} nodes, "
                                           f"{model} has {len(ports)} ports")
            return dict(zip(ports, nodes))
    raise netlist.NetlistError(f"{cell} has no instance {instance}")


def node_path(cells, top, net, levels):
    """ngspice name of a net seen from inside levels [(parent cell, instance), ...] under top.

    A net that is a port of its cell takes the name of the parent's net on that port; a
    net that reaches the ports of the outermost cell fails, since the bench names it.
    """
    for depth in range(len(levels), 0, -1):
        parent, instance = levels[depth - 1]
        if net not in cells[instance_model(cells, parent, instance)][0]:
            return ".".join([top] + [name for _, name in levels[:depth]] + [net])
        net = instance_nodes(cells, parent, instance)[net]
    raise netlist.NetlistError(f"{net} is a port of {levels[0][0]}, outside the receiver")


def tails(text):
    """Stage label -> (tail node, [device op paths]) in the bench's hierarchy."""
    cells = netlist.subcircuits(text)
    top, rx, core, core_cell = CORE
    if instance_model(cells, rx, core) != core_cell:
        raise netlist.NetlistError(f"{rx}.{core} is not a {core_cell}")
    prefix = f"{top}.{core}"
    found = {}
    for label, instance, cell in STAGES:
        model = instance_model(cells, core_cell, instance)
        if model != cell:
            raise netlist.NetlistError(f"{core_cell}.{instance} is a {model}, not a {cell}")
        net, devices = tail_of(cells, cell)
        found[label] = (node_path(cells, top, net, [(rx, core), (core_cell, instance)]),
                        [f"@n.{prefix}.{instance}.{device}.nsg13_lv_nmos" for device in devices])
    return found


def name(label, index, figure):
    return f"tail_{label}_{index}_{figure}"


def control_lines(found):
    lines = [".control", "op"]
    for label, (node, devices) in found.items():
        lines += [f"let tail_{label}_v = v({node})", f'echo "tail_{label}_v = $&tail_{label}_v"']
        for index, device in enumerate(devices):
            for figure in FIGURES:
                vector = name(label, index, figure)
                lines += [f"let {vector} = {device}[{figure}]", f'echo "{vector} = $&{vector}"']
    return lines + [".endc"]


def margins(found, printed):
    """Per stage: tail voltage, the worst device's VDS, VDSAT, VDS - VDSAT and overdrive."""
    figures = {}
    for label, (_, devices) in found.items():
        voltage = printed.get(f"tail_{label}_v")
        if voltage is None or not math.isfinite(voltage):
            raise spice.SimulationError(f"tail_headroom: the {label} tail voltage was not printed")
        worst = None
        for index in range(len(devices)):
            values = {}
            for figure in FIGURES:
                value = printed.get(name(label, index, figure))
                if value is None or not math.isfinite(value):
                    raise spice.SimulationError(
                        f"tail_headroom: {figure} of {devices[index]} was not printed")
                values[figure] = value
            if not values["ids"] > 0:
                raise spice.SimulationError(f"tail_headroom: {devices[index]} carries no current")
            margin = values["vds"] - values["vdss"]
            if worst is None or margin < worst["margin"]:
                worst = {"margin": margin, "vds": values["vds"], "vdsat": values["vdss"],
                         "overdrive": values["vgs"] - values["vth"], "ids": values["ids"]}
        figures[label] = {"tail": voltage, **worst}
    return figures


def run_tail_headroom(point, code):
    text = "\n".join(spice.inline(spice.BENCHES / "tail_headroom.sp")) + "\n" + \
        point.netlist.read_text()
    try:
        found = tails(text)
    except netlist.NetlistError as error:
        raise spice.SimulationError(f"tail_headroom: {error}") from error
    deck = spice.deck("tail_headroom", point, code_params(code) + control_lines(found))
    printed, _ = spice.run(deck, point.folder, "tail_headroom")
    figures = margins(found, printed)
    for label, values in figures.items():
        print(f"tail_{label}_mv = {values['tail'] * 1e3:.2f}")
        print(f"vds_{label}_mv = {values['vds'] * 1e3:.2f}")
        print(f"vdsat_{label}_mv = {values['vdsat'] * 1e3:.2f}")
        print(f"overdrive_{label}_mv = {values['overdrive'] * 1e3:.2f}")
        print(f"ids_{label}_ua = {values['ids'] * 1e6:.2f}")
        print(f"margin_{label}_mv = {values['margin'] * 1e3:.2f}")
    print(f"margin_mv = {min(values['margin'] for values in figures.values()) * 1e3:.2f}")
