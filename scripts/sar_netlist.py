#!/usr/bin/env python3
# ----------------------------------------------------------------------
# sar_netlist.py  Mapped SAR logic to a SPICE subcircuit
# ----------------------------------------------------------------------
"""Write the Yosys-mapped lumen_sar netlist as a SPICE subcircuit of
sky130_fd_sc_hd cells, with each cell's port order taken from the kit."""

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

def read_kit_ports(path):
    """Map each kit subcircuit name to its port list, in the kit's order."""
    ports = {}
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()[1:]
        for follow in lines[index + 1:]:
            if not follow.startswith("+"):
                break
            words += follow[1:].split()
        name, pins = words[0], [w for w in words[1:] if "=" not in w]
        ports[name] = pins
    return ports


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


# ---- SPICE writer ------------------------------------------------------

def write_spice(ports, aliases, instances, kit_ports, source):
    if set(ports) != set(PORTS) - set(POWER.values()):
        raise NetlistError(f"module ports {ports} differ from the subcircuit's")
    name_of = resolve_nets(ports, aliases, instances)

    lines = [
        "* lumen_sar.spice  Generated by scripts/sar_netlist.py, do not edit",
        f"* from {source}, cells of sky130_fd_sc_hd",
        "",
        ".subckt lumen_sar " + " ".join(PORTS),
    ]
    fanout = {}
    for cell, instance, pins in sorted(instances, key=lambda item: item[1]):
        if cell not in kit_ports:
            raise NetlistError(f"{cell} is not in the kit's SPICE file")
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
    lines += ["", "* estimated wire loads, kit wire-load model Small"]
    for net in sorted(fanout):
        lines.append(f"Cw_{net} {net} vss {wire_ff(fanout[net]):.3f}f")
    lines += [".ends lumen_sar", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="mapped netlist from Yosys")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--kit-spice", help="kit cell SPICE file (default under $PDK_ROOT)")
    args = parser.parse_args(argv)

    kit_spice = args.kit_spice
    if kit_spice is None:
        if "PDK_ROOT" not in os.environ:
            parser.error("PDK_ROOT is not set and --kit-spice is not given")
        kit_spice = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)

    try:
        ports, aliases, instances = read_mapped_verilog(args.verilog, "lumen_sar")
        text = write_spice(ports, aliases, instances, read_kit_ports(kit_spice), args.verilog)
    except NetlistError as error:
        print(f"sar_netlist.py: {error}", file=sys.stderr)
        return 1
    Path(args.spice).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
