#!/usr/bin/env python3
# ----------------------------------------------------------------------
# sar_netlist.py  Mapped or routed SAR logic to a SPICE subcircuit
# ----------------------------------------------------------------------
"""Write the mapped or routed lumen_sar netlist as a SPICE subcircuit of
sky130_fd_sc_hd cells, with each cell's port order taken from the kit and
each net's wire capacitance estimated or read from the flow's SPEF."""

import argparse
import os
import re
import sys
from pathlib import Path

PORTS = (
    "vdd vss clk en cmp rst rst_b selh "
    "sel0 sel1 sel2 sel3 sel4 sel5 "
    "selh_b sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 "
    "code0 code1 code2 code3 code4 code5 valid"
).split()

POWER = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

CELL_PREFIX = "sky130_fd_sc_hd__"

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Wire load of each net, from the kit's default wire-load model "Small" in
# the sky130_fd_sc_hd Liberty files: 0.0142 fF per um of wire, a length for
# each fanout up to 6, and 8.3631 um for each further input.
WIRE_FF_PER_UM = 0.0142
WIRE_UM = {1: 23.2746, 2: 32.1136, 3: 48.4862, 4: 64.0974, 5: 86.2649, 6: 84.2649}
WIRE_SLOPE_UM = 8.3631


class NetlistError(Exception):
    pass


# ---- Kit port order ----------------------------------------------------

def read_kit(path):
    """Port list of each kit subcircuit, in the kit's order, and the set of
    subcircuits that hold no device."""
    ports, empty = {}, set()
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()[1:]
        follow = index + 1
        while follow < len(lines) and lines[follow].startswith("+"):
            words += lines[follow][1:].split()
            follow += 1
        name, pins = words[0], [w for w in words[1:] if "=" not in w]
        ports[name] = pins
        if follow < len(lines) and lines[follow].lower().startswith(".ends"):
            empty.add(name)
    return ports, empty


def read_kit_ports(path):
    return read_kit(path)[0]


# ---- Mapped Verilog ----------------------------------------------------

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[\d+\])?"


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_key(text):
    """Canonical form of a Verilog net reference."""
    text = text.strip()
    if text.startswith("\\"):
        name, _, rest = text.partition(" ")
        return name[1:] + rest.replace(" ", "")
    return text.replace(" ", "")


def read_mapped_verilog(path, module):
    text = strip_comments(Path(path).read_text())
    match = re.search(r"\bmodule\s+" + re.escape(module) + r"\s*\((.*?)\)\s*;(.*?)\bendmodule",
                      text, flags=re.S)
    if not match:
        raise NetlistError(f"module {module} not found in {path}")
    header, body = match.group(1), match.group(2)
    ports = [net_key(p) for p in header.split(",") if p.strip()]

    aliases = []
    for left, right in re.findall(r"\bassign\s+(" + IDENT + r")\s*=\s*(" + IDENT + r")\s*;", body):
        aliases.append((net_key(left), net_key(right)))
    leftover = re.sub(r"\bassign\s+" + IDENT + r"\s*=\s*" + IDENT + r"\s*;", "", body)
    if re.search(r"\bassign\b", leftover):
        raise NetlistError("an assign other than a plain alias is left in the mapped netlist")

    instances = []
    pattern = re.compile(r"\b(" + CELL_PREFIX + r"\w+)\s+(" + IDENT + r")\s*\((.*?)\)\s*;", re.S)
    for cell, name, connections in pattern.findall(body):
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
            pins[pin] = net_key(net) if net.strip() else None
        instances.append((cell, net_key(name), pins))

    others = re.findall(r"^\s*(\w+)\s+\S+\s*\(", re.sub(pattern, "", leftover), flags=re.M)
    if others:
        raise NetlistError(f"instances of non-kit cells: {sorted(set(others))}")
    return ports, aliases, instances


# ---- Net names ---------------------------------------------------------

def spice_name(key):
    """Legal SPICE node name for a Verilog net."""
    name = re.sub(r"\[(\d+)\]$", r"_\1", key)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name[0].isalpha():
        name = "n" + name
    return name.lower()


def resolve_nets(ports, aliases, instances):
    """Merge aliased nets and name each merged net, ports by their own name."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in aliases:
        parent[find(left)] = find(right)

    names, taken = {}, set(PORTS)
    for port in ports:
        root = find(port)
        if root in names:
            raise NetlistError(f"ports {names[root]} and {port} are the same net")
        names[root] = port
    for _, _, pins in instances:
        for net in pins.values():
            if net is None or re.fullmatch(r"\d+'[bh][01xz]+", net):
                continue
            root = find(net)
            if root in names:
                continue
            name = base = spice_name(root)
            count = 1
            while name in taken:
                name = f"{base}_{count}"
                count += 1
            taken.add(name)
            names[root] = name
    return lambda net: names[find(net)]


# ---- Wire loads --------------------------------------------------------

def wire_ff(fanout):
    """Estimated wire capacitance of a net with this many cell inputs. A net
    with none still runs to its pin, so it counts as one."""
    fanout = max(fanout, 1)
    if fanout in WIRE_UM:
        length = WIRE_UM[fanout]
    else:
        length = WIRE_UM[6] + WIRE_SLOPE_UM * (fanout - 6)
    return WIRE_FF_PER_UM * length


# ---- Extracted wire capacitance ----------------------------------------

def read_spef(path):
    """Total capacitance of each net in a SPEF file, in fF, by net name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    text = "\n".join(lines)
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(PF|FF)\s*$", text, flags=re.M | re.I)
    if not unit:
        raise NetlistError(f"{path} has no *C_UNIT in pF or fF")
    scale = float(unit.group(1)) * (1000.0 if unit.group(2).upper() == "PF" else 1.0)

    names = {}
    if "*NAME_MAP" in lines:
        for line in lines[lines.index("*NAME_MAP") + 1:]:
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or not re.fullmatch(r"\*\d+", words[0]):
                break
            names[words[0]] = words[1]

    caps, ends = {}, 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:1] == ["*END"]:
            ends += 1
        if words[:1] != ["*D_NET"]:
            continue
        if len(words) != 3:
            raise NetlistError(f"{path}:{number}: malformed *D_NET line")
        name = names.get(words[1], words[1])
        if re.fullmatch(r"\*\d+", name):
            raise NetlistError(f"{path}:{number}: {name} is not in the name map")
        try:
            caps[name.replace("\\", "")] = float(words[2]) * scale
        except ValueError:
            raise NetlistError(f"{path}:{number}: capacitance {words[2]} is not a number")
    if not caps:
        raise NetlistError(f"{path} holds no *D_NET")
    if ends != len(caps):
        raise NetlistError(f"{path} has {len(caps)} *D_NET and {ends} *END, so it is cut short")
    return caps


# ---- SPICE writer ------------------------------------------------------

def write_spice(ports, aliases, instances, kit, source, spef=None, wire_caps=None):
    """The subcircuit as text. With wire_caps from read_spef, each net
    carries its extracted capacitance, otherwise a wire-load estimate."""
    kit_ports, kit_empty = kit
    if set(ports) != set(PORTS) - set(POWER.values()):
        raise NetlistError(f"module ports {ports} differ from the subcircuit's")
    name_of = resolve_nets(ports, aliases, instances)

    lines = [
        "* lumen_sar.spice  Generated by scripts/sar_netlist.py, do not edit",
        f"* from {source}, cells of sky130_fd_sc_hd",
    ]
    if wire_caps is not None:
        lines.append(f"* wire capacitance of each net from the flow's extraction in {spef}")
    lines += ["", ".subckt lumen_sar " + " ".join(PORTS)]

    # Fill and tap cells are left out, because their kit subcircuits hold
    # no device and would add nothing but empty instances.
    left_out = {}
    fanout = {}
    for cell, instance, pins in sorted(instances, key=lambda item: item[1]):
        if cell not in kit_ports:
            raise NetlistError(f"{cell} is not in the kit's SPICE file")
        if cell in kit_empty:
            if set(pins) - set(POWER):
                raise NetlistError(f"{instance} ({cell}) has signal pins but no device")
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        order = kit_ports[cell]
        outputs = order[order.index("VPWR") + 1:] if "VPWR" in order else []
        nodes = []
        for pin in order:
            net = pins.get(pin)
            if pin in POWER:
                nodes.append(POWER[pin])
            elif net is None:
                if pin not in outputs:
                    raise NetlistError(f"input {pin} of {instance} ({cell}) is not connected")
                nodes.append(spice_name(f"nc_{instance}_{pin}"))
            elif re.fullmatch(r"\d+'[bh][01xz]+", net):
                raise NetlistError(f"{instance} ({cell}) pin {pin} is tied to constant {net}")
            else:
                node = name_of(net)
                nodes.append(node)
                fanout[node] = fanout.get(node, 0) + (pin not in outputs)
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{instance} ({cell}) has pins {sorted(unknown)} not in the kit")
        lines.append(f"X{spice_name(instance)} {' '.join(nodes)} {cell}")

    if wire_caps is None:
        lines += ["", "* estimated wire loads, kit wire-load model Small"]
        loads = {net: wire_ff(count) for net, count in fanout.items()}
    else:
        lines += ["", "* extracted wire capacitance, lumped to vss"]
        loads = extracted_loads(wire_caps, name_of, fanout)
    for net in sorted(loads):
        lines.append(f"Cw_{net} {net} vss {loads[net]:.3f}f")
    if left_out:
        lines += ["", "* left out, no device in the kit: " +
                  ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items()))]
    lines += [".ends lumen_sar", ""]
    return "\n".join(lines)


def extracted_loads(wire_caps, name_of, fanout):
    """Extracted capacitance of each node. Every net of the SPEF must be
    in the netlist and every connected node in the SPEF."""
    loads = {}
    for net, capacitance in wire_caps.items():
        try:
            node = name_of(net)
        except KeyError:
            raise NetlistError(f"net {net} of the SPEF is not in the netlist")
        loads[node] = loads.get(node, 0.0) + capacitance
    missing = sorted(set(fanout) - set(loads))
    if missing:
        raise NetlistError(f"nets without extracted capacitance: {missing}")
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="mapped or routed netlist")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--kit-spice", help="kit cell SPICE file (default under $PDK_ROOT)")
    parser.add_argument("--spef", help="extracted parasitics of the routed netlist")
    args = parser.parse_args(argv)

    kit_spice = args.kit_spice
    if kit_spice is None:
        if "PDK_ROOT" not in os.environ:
            parser.error("PDK_ROOT is not set and --kit-spice is not given")
        kit_spice = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)

    try:
        ports, aliases, instances = read_mapped_verilog(args.verilog, "lumen_sar")
        wire_caps = read_spef(args.spef) if args.spef else None
        text = write_spice(ports, aliases, instances, read_kit(kit_spice), args.verilog,
                           args.spef, wire_caps)
    except NetlistError as error:
        print(f"sar_netlist.py: {error}", file=sys.stderr)
        return 1
    Path(args.spice).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
