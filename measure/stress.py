"""Device stress of the whole IP"""

from itertools import combinations
from typing import NamedTuple

import numpy as np

MOS_MODELS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
PASSIVE_MODELS = ("sky130_fd_pr__cap_mim_m3_", "sky130_fd_pr__res_")
SKIPPED_ELEMENTS = "bcefghiklrv"
GROUND = ("0", "gnd")
TERMINALS = ("drain", "gate", "source", "body")
JUNCTIONS = {"n": [("body", "source"), ("body", "drain")], "p": [("source", "body"), ("drain", "body")]}


class Device(NamedTuple):
    name: str
    model: str
    polarity: str
    rated_1v8: bool
    nets: tuple


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation '{line}' follows no line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def positional(fields):
    """Node and model fields of an instance line, ahead of its parameters."""
    names = []
    for field in fields:
        if "=" in field or field.lower() == "params:":
            break
        names.append(field)
    return names


def subcircuits(texts):
    """Ports and element lines of every .subckt in the texts, by lowercase name."""
    cells, current = {}, None
    for line in logical_lines("\n".join(texts)):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f".subckt inside {current[0]}: nested definitions are not handled")
            if len(fields) < 2:
                raise ValueError(f"'{line}' names no subcircuit")
            current = (fields[1].lower(), [port.lower() for port in positional(fields[2:])], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"'{line}' closes no subcircuit")
            name, ports, body = current
            if name in cells and cells[name] != (ports, body):
                raise ValueError(f"subcircuit {name} is defined twice, differently")
            cells[name] = (ports, body)
            current = None
        elif current is not None:
            if not keyword.startswith("."):
                current[2].append(fields)
        elif not keyword.startswith("."):
            raise ValueError(f"element '{line}' lies outside every subcircuit")
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return cells


def resolve(net, path, ports):
    net = net.lower()
    if net in GROUND:
        return "0"
    if net in ports:
        return ports[net]
    return f"{path}.{net}" if path else net


def walk(cells, body, path, ports, found, parents):
    for fields in body:
        name = f"{path}.{fields[0]}".lower() if path else fields[0].lower()
        element = fields[0][0].lower()
        if element in SKIPPED_ELEMENTS:
            continue
        if element != "x":
            raise ValueError(f"{name}: element type '{element}' is not handled")
        names = positional(fields[1:])
        if len(names) < 2:
            raise ValueError(f"{name}: no nodes and model in '{' '.join(fields)}'")
        model, nodes = names[-1].lower(), [resolve(node, path, ports) for node in names[:-1]]

        # Take a kit MOS device
        if model.startswith(MOS_MODELS):
            if len(nodes) != 4:
                raise ValueError(f"{name}: {model} takes 4 nodes, the line gives {len(nodes)}")
            polarity = "n" if model.startswith(MOS_MODELS[0]) else "p"
            found.append(Device(name, model, polarity, "01v8" in model, tuple(nodes)))
            continue

        # Walk into a cell of the design or a kit standard cell
        if model in cells:
            formal, inner = cells[model]
            if len(nodes) != len(formal):
                raise ValueError(f"{name}: {model} has {len(formal)} ports, the line gives {len(nodes)}")
            if model in parents:
                raise ValueError(f"{name}: {model} instantiates itself")
            mapping = dict(zip(formal, nodes))

            # Reject a GND port tied off ground. ngspice grounds every net named gnd, port or
            # not, so the devices would sit on ground while the walk named another net.
            for port in GROUND:
                if mapping.get(port, "0") != "0":
                    raise ValueError(f"{name}: port {port.upper()} of {model} is tied to {mapping[port]}, "
                                     "but ngspice grounds every net named GND")
            walk(cells, inner, name, mapping, found, parents + (model,))
            continue

        # Skip kit passives and refuse anything else
        if model.startswith(PASSIVE_MODELS):
            continue
        raise ValueError(f"{name}: model {model} is neither a kit MOS device, a kit passive nor a subcircuit")


def devices(cells, instances):
    """Kit MOS devices under the bench's instance lines, with nets named as ngspice names them.

    cells holds the texts of every subcircuit used, instances the bench's top-level lines.
    Each device's nets are given as (drain, gate, source, body), with ground as 0.
    """
    if isinstance(cells, str):
        cells = [cells]
    if isinstance(instances, str):
        instances = [instances]
    definitions = subcircuits(cells)
    top = [line.split() for line in logical_lines("\n".join(instances))]

    # Walk from the bench's own lines
    found = []
    walk(definitions, top, "", {}, found, ())
    if not found:
        raise ValueError("no kit MOS device under the instance lines")

    # Check for clashing names
    names = [device.name for device in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"device names {', '.join(repeated)} occur more than once")
    return found


def vectors(found):
    """Node vectors that a deck must save for the devices, ground left out."""
    return [f"v({net})" for net in sorted({net for device in found for net in device.nets if net != "0"})]


def worst(table, found):
    """Worst terminal pair and worst forward body bias of the 1.8 V devices, and the worst
    forward body bias of every device for the record.

    Each result gives volts, device, model, terminals (the higher side first for a
    junction) and time.
    """
    if not found:
        raise ValueError("no devices to check")
    if "time" not in table:
        raise ValueError("the table has no time column")
    time = np.asarray(table["time"], dtype=float)
    if time.ndim != 1 or time.size == 0 or not np.all(np.isfinite(time)):
        raise ValueError("time must be a non-empty finite record")

    # Read the levels of each net once
    levels = {"0": np.zeros_like(time)}

    def level(net):
        if net not in levels:
            column = f"v({net})"
            if column not in table:
                raise ValueError(f"the table has no column {column}")
            values = np.asarray(table[column], dtype=float)
            if values.shape != time.shape:
                raise ValueError(f"{column} has shape {values.shape} and time has shape {time.shape}")
            if not np.all(np.isfinite(values)):
                raise ValueError(f"{column} holds a non-finite value")
            levels[net] = values
        return levels[net]

    def peak(current, device, first, second, across):
        index = int(np.argmax(across))
        if current is not None and across[index] <= current["volts"]:
            return current
        return {"volts": float(across[index]), "device": device.name, "model": device.model,
                "terminals": f"{first}-{second}", "time": float(time[index])}

    # Keep the worst pair and junction over every device
    pair = body = body_any = None
    for device in found:
        if device.polarity not in JUNCTIONS:
            raise ValueError(f"{device.name}: polarity {device.polarity!r} is neither n nor p")
        terminal = dict(zip(TERMINALS, (level(net) for net in device.nets)))
        if device.rated_1v8:
            for first, second in combinations(TERMINALS, 2):
                pair = peak(pair, device, first, second, np.abs(terminal[first] - terminal[second]))
        for high, low in JUNCTIONS[device.polarity]:
            body_any = peak(body_any, device, high, low, terminal[high] - terminal[low])
            if device.rated_1v8:
                body = peak(body, device, high, low, terminal[high] - terminal[low])

    if pair is None:
        raise ValueError("no 1.8 V device among the devices")
    return {"pair": pair, "body": body, "body_any": body_any}
