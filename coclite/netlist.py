"""Devices of a cell found by their connections, in the schematic or the extracted netlist."""

import re
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist that does not hold the cell or device looked for."""


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Name -> (ports, instance lines) for every .subckt of a netlist."""
    found = {}
    current = None
    for line in logical_lines(text):
        match = SUBCKT.match(line)
        if match:
            name = match.group(1).lower()
            ports = [field.lower() for field in match.group(2).split() if "=" not in field]
            current = found[name] = (ports, [])
        elif ENDS.match(line):
            current = None
        elif current is not None and line[0] in "xX":
            current[1].append(line)
    return found


def instance_fields(line):
    """Name, nodes and model of an X line (parameters dropped)."""
    fields = [field for field in line.split() if "=" not in field]
    return fields[0].lower(), [field.lower() for field in fields[1:-1]], fields[-1].lower()


def flatten(cells, top):
    """MOS devices of top as (instance path, model, {d, g, s, b} in top's nets)."""
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(name, path, nets):
        ports, lines = cells[name]
        for line in lines:
            instance, nodes, model = instance_fields(line)
            local = [nets.get(node, f"{path}{node}") for node in nodes]
            if model in MOS_MODELS:
                devices.append((f"{path}{instance}", model, dict(zip("dgsb", local))))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(local):
                    raise NetlistError(f"{path}{instance} has {len(local)} nodes, {model} has "
                                       f"{len(inner_ports)} ports")
                walk(model, f"{path}{instance}.", dict(zip(inner_ports, local)))

    ports = cells[top][0]
    walk(top, "", {port: port for port in ports})
    return devices


def devices_between(devices, model, gate, drain_side, other_side):
    """Instances of model with gate on one net and their channel between two others."""
    chosen = [path for path, kind, pins in devices
              if kind == model and pins["g"] == gate
              and {pins["d"], pins["s"]} == {drain_side, other_side}]
    if not chosen:
        raise NetlistError(f"no {model} with gate {gate} between {drain_side} and {other_side}")
    return chosen


def tia_devices(path):
    """Input and load devices of the main and replica TIA in the tia_pair cell."""
    cells = subcircuits(Path(path).read_text())
    devices = flatten(cells, "tia_pair")
    nets = {net for _, _, pins in devices for net in pins.values()}
    replica_input = "in_r" if "in_r" in nets else "xreplica.in"
    if replica_input not in nets:
        raise NetlistError("the replica input net is neither in_r nor xreplica.in")
    return {
        "main_input": devices_between(devices, "sg13_lv_nmos", "iin", "out_m", "vss"),
        "main_load": devices_between(devices, "sg13_lv_pmos", "ibp", "out_m", "vdd"),
        "replica_input": devices_between(devices, "sg13_lv_nmos", replica_input, "out_r", "vss"),
        "replica_load": devices_between(devices, "sg13_lv_pmos", "ibp", "out_r", "vdd"),
    }
