"""Merges the parallel fingers of an extracted netlist into one device each.

Usage: python3 tools/merge_parallel.py EXTRACTED SCHEMATIC MERGED

Magic extracts every finger of a transistor and every unit of a MIM array as a device of its
own, 810 in the multiplier against the schematic's 91, and every bench would carry them all.
Fingers with the same model, length, gate, body and source-drain pair
become one device whose width, nf, junction areas and perimeters are the fingers' sums (a
finger drawn the other way round has its drain and source figures exchanged); units of a MIM
array with the same size and plates become one instance with m, the only multiplier that
ngspice and the sign-off's LVS both read. Parasitic capacitors between the same two nets add
up. Each merged device takes the name and the terminal order of the schematic's device on
the same nets, so that the benches find the diodes (XD1B, XD1G0, ...) with their drains on
their gates; a device that matches none, or two, fails. The subcircuit takes the schematic's
name and port order, and each port must be a net of the extraction. Nothing else is changed:
net names and every capacitance stay as extracted.
"""
import re
import sys
from collections import OrderedDict

MOS_SUMS = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def parameters(fields):
    values = OrderedDict()
    for field in fields:
        key, sep, value = field.partition("=")
        if not sep:
            raise ValueError(f"unparsed field {field!r}")
        values[key.lower()] = value
    return values


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unparsed number {text!r}")
    scale = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise ValueError(f"unknown suffix in {text!r}")
    return float(match.group(1)) * scale[suffix]


def merge(lines):
    """Returns the merged netlist's lines."""
    head, tail = [], []
    mos, mim, caps = OrderedDict(), OrderedDict(), OrderedDict()
    inside = False
    for raw in lines:
        # ext2spice ends a substrate capacitor with '$ **FLOATING' when the substrate is no port
        line = raw.split("$")[0].strip()
        if line.lower().startswith(".subckt"):
            inside = True
            head.append(raw.rstrip("\n"))
            continue
        if line.lower().startswith(".ends"):
            inside = False
            tail.append(raw.rstrip("\n"))
            continue
        if not inside or not line or line.startswith("*"):
            (head if not inside and not tail else tail).append(raw.rstrip("\n"))
            continue
        if line.startswith("+"):
            raise ValueError(f"continuation lines are not read: {line!r}")
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) != 4:
                raise ValueError(f"unparsed capacitor {line!r}")
            pair = tuple(sorted(fields[1:3]))
            caps[pair] = caps.get(pair, 0.0) + number(fields[3])
        elif kind == "X" and "cap_mim" in line:
            top, bottom, model = fields[1:4]
            values = parameters(fields[4:])
            if set(values) - {"w", "l", "m"}:
                raise ValueError(f"unexpected MIM parameters in {line!r}")
            key = (model, top, bottom, values["w"], values["l"])
            mim[key] = mim.get(key, 0) + int(values.get("m", "1"))
        elif kind == "X" and len(fields) >= 6:
            drain, gate, source, body, model = fields[1:6]
            values = parameters(fields[6:])
            missing = set(MOS_SUMS + ("l",)) - set(values)
            if missing:
                raise ValueError(f"{fields[0]} lacks {', '.join(sorted(missing))}")
            flip = drain > source
            if flip:
                drain, source = source, drain
                values = OrderedDict((SWAPPED.get(k, k), v) for k, v in values.items())
            key = (model, values["l"], drain, gate, source, body)
            entry = mos.setdefault(key, {k: 0.0 for k in MOS_SUMS} | {"nf": 0})
            for k in MOS_SUMS:
                entry[k] += number(values[k])
            entry["nf"] += int(values.get("nf", "1"))
        else:
            raise ValueError(f"unparsed line {line!r}")
    body = []
    for n, ((model, length, drain, gate, source, bulk), entry) in enumerate(mos.items()):
        sizes = " ".join(f"{k}={entry[k]:.6g}" for k in MOS_SUMS)
        body.append(f"XM{n} {drain} {gate} {source} {bulk} {model} {sizes} l={length} nf={entry['nf']}")
    for n, ((model, top, bottom, w, length), count) in enumerate(mim.items()):
        body.append(f"XC{n} {top} {bottom} {model} w={w} l={length} m={count}")
    for n, ((a, b), value) in enumerate(caps.items()):
        body.append(f"C{n} {a} {b} {value * 1e15:.6g}f")
    return head + body + tail


def schematic_devices(lines):
    """The schematic's devices: name -> (model, nets), nets in its own order."""
    devices = {}
    for raw in lines:
        if raw.lower().startswith(".subckt"):
            continue
        fields = raw.split(";")[0].split()
        if not fields or fields[0][0].upper() != "X":
            continue
        model = next((f for f in fields if f.startswith("sky130_")), None)
        if model is None:
            raise ValueError(f"no model on schematic line {raw.strip()!r}")
        nets = [n.lower() for n in fields[1:fields.index(model)]]
        devices[fields[0]] = (model, nets)
    return devices


def rename(merged, schematic):
    """Gives each merged device its schematic name and terminal order."""
    index = {}
    for name, (model, nets) in schematic.items():
        key = (model, nets[1], frozenset((nets[0], nets[2])), nets[3]) if len(nets) == 4 else (model, tuple(nets))
        if key in index:
            raise ValueError(f"{name} and {index[key][0]} sit on the same nets")
        index[key] = (name, nets)
    result, used = [], set()
    for line in merged:
        fields = line.split()
        if not fields or fields[0][0] != "X":
            result.append(line)
            continue
        model = next(f for f in fields if f.startswith("sky130_"))
        at = fields.index(model)
        nets = fields[1:at]
        lower = [n.lower() for n in nets]
        key = (model, lower[1], frozenset((lower[0], lower[2])), lower[3]) if len(nets) == 4 else (model, tuple(lower))
        if key not in index:
            raise ValueError(f"no schematic device on the nets of {line!r}")
        name, order = index[key]
        if name in used:
            raise ValueError(f"{name} matches two merged devices")
        used.add(name)
        values = fields[at + 1:]
        if len(nets) == 4 and lower[0] != order[0]:
            nets = [nets[2], nets[1], nets[0], nets[3]]
            values = [SWAPPED.get(v.split("=")[0], v.split("=")[0]) + "=" + v.split("=", 1)[1] for v in values]
        result.append(" ".join([name] + nets + [model] + values))
    missing = sorted(set(schematic) - used)
    if missing:
        raise ValueError(f"the extraction has no device for {', '.join(missing)}")
    return result


def schematic_header(lines):
    """The schematic's .subckt line, which names the cell and orders its ports."""
    headers = [raw.split(";")[0].strip() for raw in lines if raw.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise ValueError(f"the schematic holds {len(headers)} subcircuits, not one")
    return headers[0]


def with_header(merged, header):
    """The merged lines under the schematic's header; every port must be a net of the extraction."""
    ports = header.split()[2:]
    nets = {net.lower() for line in merged if line[:1] in ("X", "C") for net in line.split()[1:5]}
    if absent := [port for port in ports if port.lower() not in nets]:
        raise ValueError(f"the extraction has no net for the ports {', '.join(absent)}")
    name = header.split()[1]
    return [header if line.lower().startswith(".subckt") else f".ends {name}" if line.lower().startswith(".ends") else line
            for line in merged]


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    with open(argv[1]) as handle:
        lines = handle.readlines()
    with open(argv[2]) as handle:
        schematic_lines = handle.readlines()
    merged = with_header(rename(merge(lines), schematic_devices(schematic_lines)), schematic_header(schematic_lines))
    note = f"* merged by tools/merge_parallel.py from {argv[1]}, device names from {argv[2]}"
    with open(argv[3], "w") as handle:
        handle.write("\n".join([merged[0], note] + merged[1:]) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError) as error:
        sys.exit(f"merge_parallel: {error}")
