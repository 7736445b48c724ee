"""Decks of the whole-IP rectifier bench"""

import re
from pathlib import Path

from measure import inplace

CARRIER = 10e6
SOURCE_OHMS = 50.0
OUTPUT_SIDE_UM = 100
RANGE_CAPACITORS = ["xcr1", "xcr2", "xcr3", "xcr4"]
SELECTOR_CAPACITORS = ["xcc1", "xcc2", "xcc3"]
OFF_NODE = "v(xdut.xsel.off)"
DIODE_LINE = re.compile(r"^(XD(\d)(B|G\d|R))\s", re.IGNORECASE)


def inverter_subcircuit(pdk_root):
    library = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text().splitlines()
    start = next(i for i, line in enumerate(text) if line.lower().startswith(".subckt sky130_fd_sc_hd__inv_1 "))
    end = next(i for i in range(start, len(text)) if text[i].lower().startswith(".ends"))
    return "\n".join(text[start:end + 1])


def prelude(setup, title):
    return "\n".join([
        title,
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {setup['top']}",
        setup["inverter"],
        "",
    ])


def pins(code, hirange, supply):
    """CODE0 to CODE2 and RANGE tied to supply or ground."""
    if not 0 <= code <= 7:
        raise ValueError(f"code {code} is not from 0 to 7")
    ties = [supply if (code >> bit) & 1 else "0" for bit in range(3)]
    ties.append(supply if hirange else "0")
    return " ".join(ties)


LINES = "B0 B1 B2 BN0 BN1 BN2 R RN RNP"


def multiplier_lines(suffix=""):
    """Line nets of a multiplier copy, as range select drives them."""
    return " ".join(f"{line}{suffix}" for line in LINES.split())


def selector(name, code, hirange, supply, off, suffix=""):
    """Range select on a DC rail with its off level held, since its rectifier needs the carrier."""
    lines = " ".join(f"{line}{suffix}" for line in LINES.split())
    return [
        f"V{name}RF {name}RF 0 0",
        f"X{name} {pins(code, hirange, supply)} {name}RF {supply} 0 {lines} range_select",
        f"V{name}OFF x{name.lower()}.off 0 {off:.4f}",
    ]


def whole_ip(code, hirange, iload):
    return [
        f"XDUT RFIN VOUT 0 READY {pins(code, hirange, 'VOUT')} pico_doubler",
        f"RSRC SRC RFIN {SOURCE_OHMS}",
        f"XCOUT VOUT 0 sky130_fd_pr__cap_mim_m3_1 w={OUTPUT_SIDE_UM} l={OUTPUT_SIDE_UM}",
        f"ILOAD VOUT 0 {iload:g}",
        "XLOAD READY 0 0 VOUT VOUT READY_B sky130_fd_sc_hd__inv_1",
        "CW_READY_B READY_B 0 2f",
    ]


def start_levels(vout):
    """Node levels of a warm start: stage nodes at k/4 of the output, pump nodes between."""
    levels = {"vout": vout}
    for k in range(1, inplace.STAGES):
        levels[f"xdut.n{k}"] = k * vout / inplace.STAGES
    for k in range(1, inplace.STAGES + 1):
        middle = (2 * k - 1) * vout / (2 * inplace.STAGES)
        levels[f"xdut.xmult.a{k}"] = middle
        levels[f"xdut.xmult.ar{k}"] = middle
    return levels


def model_levels(nodes):
    """Warm-start levels from the model's ladder nodes 1 to 8 (a1, n1, ..., a4, vout)."""
    levels = {}
    for index, level in nodes.items():
        stage = (index + 1) // 2
        if index == 2 * inplace.STAGES:
            levels["vout"] = level
        elif index % 2:
            levels[f"xdut.xmult.a{stage}"] = level
            levels[f"xdut.xmult.ar{stage}"] = level
        else:
            levels[f"xdut.n{stage}"] = level
    if len(levels) != 3 * inplace.STAGES:
        raise ValueError(f"model nodes {sorted(nodes)} are not the ladder's 1 to {2 * inplace.STAGES}")
    return levels


def transient(setup, code, hirange, iload, source_amplitude, stop_us, start=None, extra=()):
    """Whole IP from empty capacitors, or from a warm start: an output level, or levels by node.

    extra names further vectors to save and write, such as the nodes of a stress check.
    """
    deck = [prelude(setup, "whole IP transient")]
    deck += whole_ip(code, hirange, iload)
    deck.append(f"VSRC SRC 0 DC 0 SIN(0 {source_amplitude:.6g} {CARRIER:g})")
    if start is not None:
        levels = start if isinstance(start, dict) else start_levels(start)
        deck.append(".ic " + " ".join(f"v({node})={level:.4f}" for node, level in levels.items()))
    vectors = " ".join(["v(src) v(rfin) v(vout) v(ready) v(xdut.rf)", OFF_NODE] + bank_columns() + selector_columns()
                       + [vector for vector in extra if vector not in ("v(vout)", "v(ready)", "v(rfin)", OFF_NODE)])
    deck += [
        ".options method=gear",
        ".control",
        f"save {vectors}",
        f"tran 1n {stop_us}u 0 2n uic",
        f"wrdata transient.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def off_level(setup, code, hirange, vout, vpk, stop_us=30, window_us=5):
    """Range select alone on a held rail with the carrier on its RF port, for its off level."""
    deck = [prelude(setup, "off level of range select")]
    deck += [
        f"VRAIL VOUT 0 {vout:.4f}",
        f"VRF RF 0 DC 0 SIN(0 {vpk:.6g} {CARRIER:g})",
        f"XSEL {pins(code, hirange, 'VOUT')} RF VOUT 0 {LINES} range_select",
        ".control",
        "save v(xsel.off)",
        f"tran 2n {stop_us}u 0 2n uic",
        f"meas tran off_value avg v(xsel.off) from={stop_us - window_us}u to={stop_us}u",
        "echo off_level $&off_value",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def selector_draw(setup, code, hirange, vout, off, stop_us=20, window_us=5):
    """Current that range select takes from a held rail with its off level held, from a transient."""
    deck = [prelude(setup, "range select draw from the rail")]
    deck += [f"VRAIL VOUT 0 {vout:.4f}"] + selector("SEL", code, hirange, "VOUT", off) + [
        ".control",
        "save i(vrail)",
        f"tran 10n {stop_us}u 0 10n uic",
        "let draw = -i(vrail)",
        f"meas tran draw_value avg draw from={stop_us - window_us}u to={stop_us}u",
        "echo selector_draw $&draw_value",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def bank_columns():
    """Currents of the capacitors that carry the carrier into the range bank."""
    return [f"@c.xdut.xmult.{name}.c1[i]" for name in RANGE_CAPACITORS]


def selector_columns():
    """Currents of the capacitors that carry the carrier into the off level's rectifier."""
    return [f"@c.xdut.xsel.{name}.c1[i]" for name in SELECTOR_CAPACITORS]


def input_gain(setup, code, hirange, iload):
    """Small-signal gain from the source to RFIN at the carrier, from the empty state."""
    deck = [prelude(setup, "input gain at the carrier")]
    deck += whole_ip(code, hirange, iload)
    deck += [
        "VSRC SRC 0 DC 0 AC 1",
        ".control",
        f"ac lin 1 {CARRIER:g} {CARRIER:g}",
        "let gain = mag(v(rfin))",
        "echo gain_value $&gain",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def ladder_nets(copy, node):
    """Nets of one multiplier copy at a ladder node; a pump level has its range twin."""
    if node.startswith("a"):
        return [f"xm{copy}.{node}", f"xm{copy}.ar{node[1:]}"]
    return [f"d{copy}{node}"]


def follows(net, hirange):
    """Whether a net moves with its ladder node: a range pump node does so only at the high range."""
    return hirange or ".ar" not in net


def diode_devices(netlist_text, code, hirange):
    """The multiplier's diode device lines of each diode that conduct at a code and range."""
    inside, devices = False, {number: [] for number in inplace.DIODES}
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "multiplier"
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        match = DIODE_LINE.match(line) if inside else None
        if not match:
            continue
        number, group = int(match.group(2)), match.group(3).upper()
        on = group == "B" or (group == "R" and hirange) or (group.startswith("G") and (code >> int(group[1])) & 1)
        if on:
            devices[number].append(fields)
    empty = [number for number, found in devices.items() if not any(f[0].upper().endswith("B") for f in found)]
    if empty:
        raise ValueError(f"the multiplier has no base device for diode {', '.join(map(str, empty))}")
    return devices


def single_devices(number, devices):
    """Lines of one diode's conducting devices on their own, between nets SA<n> and SK<n>."""
    lines = []
    for fields in devices:
        name, drain, gate, source, _body = fields[:5]
        if drain != gate:
            raise ValueError(f"{name} is not diode-connected")
        lines.append(" ".join([f"XALONE{name[2:]}", f"SA{number}", f"SA{number}", f"SK{number}", "0"] + fields[5:]))
    return lines


def selector_lines(setup, code, hirange, vout, off):
    """Operating point of range select alone on a DC rail with its off level held, printing
    each line's level to 12 digits as 'line_NAME = value'."""
    lines = [prelude(setup, "range select's lines on a DC rail")]
    lines.append(f"VSEL SEL 0 {vout}")
    lines += selector("SEL", code, hirange, "SEL", off)
    control = [".control", "set numdgt=12", "op"]
    for line in LINES.split():
        control += [f"let line_{line.lower()} = v({line.lower()})", f"print line_{line.lower()}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def printed_lines(text):
    """The line levels that a selector_lines run printed; a missing or garbled one raises."""
    levels = {}
    for line in LINES.split():
        found = re.findall(rf"^line_{line.lower()} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"the lines run printed {len(found)} levels of {line}")
        levels[line] = float(found[0])
    return levels


def characterise(setup, code, hirange, vout, devices, sweep, line_levels):
    """I-V of each diode in place, and of the same devices on their own at the same levels.

    Every ladder node of a multiplier copy is forced so that only its diode is biased,
    with the diode's source at its operating level, and the diode's current is read at
    its cathode. At the high range the range bank's pump nodes follow the low pump nodes,
    so a joined range diode adds to its low diode as it does in operation. At the low
    range they are held still at their levels, so the idle bank stays out of the reading.
    The switch lines are held at the levels that range select gives them at this rail
    (selector_lines): the gates draw no DC current, so the levels are those of range select
    in the deck, and range select's own high-impedance nodes would otherwise need gmin
    stepping at every point of the sweep (71 s against 5 s a sweep at ff_hot on the
    schematic multiplier, development runs; doc/failures.md, rect's time-out at ff_hot).
    Returns (deck, {diode: in-place columns}, {diode: single-device column}).
    """
    low, high, step = sweep
    lines = [prelude(setup, "in-place diode characterisation")]
    lines += [f"VL{line} {line} 0 {line_levels[line]:.12g}" for line in LINES.split()]
    lines.append("VSWEEP SWEEP 0 0")
    inplace_columns, single_columns = {}, {}
    for number in inplace.DIODES:
        lines.append(f"VRF{number} RF{number} 0 0")
        lines.append(f"XM{number} RF{number} D{number}N4 0 D{number}N1 D{number}N2 D{number}N3 "
                     f"{multiplier_lines()} multiplier")
        anode, cathode = inplace.terminals(number)
        nodes = inplace.plan(number, vout)
        for node, (level, slope) in nodes.items():
            for index, net in enumerate(ladder_nets(number, node)):
                name = f"{number}{node}{index}"
                moving = slope if follows(net, hirange) else 0
                lines.append(f"EF{name} F{name} 0 VALUE={{{level:.4f} + {moving} * V(SWEEP)}}")
                lines.append(f"VM{name} F{name} {net} 0")
                if node == cathode and follows(net, hirange):
                    inplace_columns.setdefault(number, []).append(f"i(vm{name})")

        # Same devices alone, body on ground
        anode_level, anode_slope = nodes.get(anode, (0.0, 0))
        cathode_level, cathode_slope = nodes[cathode]
        lines.append(f"ESA{number} FSA{number} 0 VALUE={{{anode_level:.4f} + {anode_slope} * V(SWEEP)}}")
        lines.append(f"VSA{number} FSA{number} SA{number} 0")
        lines.append(f"ESK{number} FSK{number} 0 VALUE={{{cathode_level:.4f} + {cathode_slope} * V(SWEEP)}}")
        lines.append(f"VSK{number} FSK{number} SK{number} 0")
        lines += single_devices(number, devices[number])
        single_columns[number] = f"i(vsk{number})"

    names = [column for number in inplace.DIODES for column in inplace_columns[number]]
    names += [single_columns[number] for number in inplace.DIODES]
    lines += [
        f".dc VSWEEP {low} {high} {step}",
        ".control",
        "run",
        "wrdata characterise.txt " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", inplace_columns, single_columns


def stray(setup, codes, hirange, vout, off):
    """Small-signal capacitances of the ladder nodes at the carrier, one multiplier a code.

    Every node sits at its level for output vout. Three AC runs drive in turn the pump
    nodes, the stage nodes with the output, and the RF rail, with every other node held,
    and echo each node's capacitance from the imaginary part of its source's current. At
    the high range a pump node and its range twin are driven together.
    """
    lines = [prelude(setup, "ladder capacitance at the carrier")]
    lines.append(f"VSEL SEL 0 {vout}")
    for copy, code in enumerate(codes):
        lines += selector(f"SEL{copy}", code, hirange, "SEL", off, suffix=str(copy))
        lines.append(f"XM{copy} RF{copy} O{copy} 0 N1{copy} N2{copy} N3{copy} "
                     f"{multiplier_lines(str(copy))} multiplier")
        lines.append(f"XLIM{copy} O{copy} 0 limiter")
        lines.append(f"XDET{copy} O{copy} 0 READY{copy} detector")
        lines.append(f"XLOAD{copy} READY{copy} 0 0 O{copy} O{copy} READY_B{copy} sky130_fd_sc_hd__inv_1")
        lines.append(f"CW_READY_B{copy} READY_B{copy} 0 2f")
        lines.append(f"XCOUT{copy} O{copy} 0 sky130_fd_pr__cap_mim_m3_1 w={OUTPUT_SIDE_UM} l={OUTPUT_SIDE_UM}")
        lines.append(f"VRF{copy} RF{copy} 0 DC 0 AC 0")
        for k in range(1, inplace.STAGES + 1):
            level = (2 * k - 1) * vout / (2 * inplace.STAGES)
            lines.append(f"VA{k}C{copy} xm{copy}.a{k} 0 DC {level:.4f} AC 1")
            lines.append(f"VR{k}C{copy} xm{copy}.ar{k} 0 DC {level:.4f} AC {1 if hirange else 0}")
            node = f"N{k}{copy}" if k < inplace.STAGES else f"O{copy}"
            lines.append(f"VN{k}C{copy} {node} 0 DC {k * vout / inplace.STAGES:.4f} AC 0")

    def echo(prefix, name, sources):
        current = " + ".join(f"i({source})" for source in sources)
        return [f"let {name} = -imag({current}) / (2 * pi * {CARRIER:g})", f"echo {prefix} $&{name}"]

    control = [".control", f"ac lin 1 {CARRIER:g} {CARRIER:g}"]
    for copy in range(len(codes)):
        for k in range(1, inplace.STAGES + 1):
            sources = [f"va{k}c{copy}"] + ([f"vr{k}c{copy}"] if hirange else [])
            control += echo(f"node_{copy}_a{k}", f"a{k}c{copy}", sources)
    control += [f"alter @va{k}c{copy}[acmag] = 0" for copy in range(len(codes)) for k in range(1, inplace.STAGES + 1)]
    control += [f"alter @vr{k}c{copy}[acmag] = 0" for copy in range(len(codes)) for k in range(1, inplace.STAGES + 1)]
    control += [f"alter @vn{k}c{copy}[acmag] = 1" for copy in range(len(codes)) for k in range(1, inplace.STAGES + 1)]
    control.append(f"ac lin 1 {CARRIER:g} {CARRIER:g}")
    for copy in range(len(codes)):
        for k in range(1, inplace.STAGES + 1):
            control += echo(f"node_{copy}_n{k}", f"n{k}c{copy}", [f"vn{k}c{copy}"])
    control += [f"alter @vn{k}c{copy}[acmag] = 0" for copy in range(len(codes)) for k in range(1, inplace.STAGES + 1)]
    control += [f"alter @vrf{copy}[acmag] = 1" for copy in range(len(codes))]
    control.append(f"ac lin 1 {CARRIER:g} {CARRIER:g}")
    for copy in range(len(codes)):
        for k in range(1, inplace.STAGES + 1):
            sources = [f"va{k}c{copy}"] + ([f"vr{k}c{copy}"] if hirange else [])
            control += [f"let p{k}c{copy} = imag({' + '.join(f'i({s})' for s in sources)}) / (2 * pi * {CARRIER:g})",
                        f"echo pump_{copy}_{k} $&p{k}c{copy}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def detector_bench(setup, path):
    """The detector bench's own deck under this run's models and cells, with its includes dropped."""
    lines = Path(path).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([prelude(setup, lines[0])] + body) + "\n"


def idle_table(setup, code, hirange, off, top=1.9, step=0.05):
    """Current that the rail's own loads draw from a forced output, swept up from 0 V."""
    lines = [prelude(setup, "rail current of limiter, detector and range select")]
    lines += [
        "VRAIL VOUT 0 0",
        "XLIM VOUT 0 limiter",
        "XDET VOUT 0 READY detector",
        "XLOAD READY 0 0 VOUT VOUT READY_B sky130_fd_sc_hd__inv_1",
        "CW_READY_B READY_B 0 2f",
    ] + selector("SEL", code, hirange, "VOUT", off) + [
        f".dc VRAIL 0 {top} {step}",
        ".control",
        "run",
        "let rail_current = -i(vrail)",
        "wrdata idle.txt rail_current",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
