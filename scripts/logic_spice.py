#!/usr/bin/env python3
"""Gate-level Verilog to a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ("vdd", "vss")

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"^\s*({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?\s*$")
CONSTANT = re.compile(r"^\s*1'([bhd])([01])\s*$")
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?({IDENTIFIER})\s*$")
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\((.*)\)\s*$", re.S)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)\s*$", re.S)
PIN = re.compile(rf"\.({IDENTIFIER})\s*\(([^()]*)\)")
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$", re.S)


class NetlistError(Exception):
    pass


def plain(name):
    return name[1:] if name.startswith("\\") else name


def read_file(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"can't read {what} {path}: {error.strerror}")


def read_kit(path):
    """Return the port list of every subcircuit in the kit's SPICE."""
    text = read_file(path, "kit SPICE")

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)

    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"no subcircuit in kit SPICE {path}")
    return cells


def statements(text):
    """Split a structural Verilog module into statements without comments."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    for chunk in text.split(";"):
        chunk = " ".join(chunk.split())
        while chunk.startswith("endmodule"):
            yield "endmodule"
            chunk = chunk[len("endmodule"):].strip()
        if chunk:
            yield chunk


class Module:
    def __init__(self, name, port_names):
        self.name = name
        self.port_names = port_names
        self.ranges = {}
        self.directions = {}
        self.instances = []
        self.aliases = []

    def bits(self, name):
        if name in self.ranges:
            left, right = self.ranges[name]
            step = -1 if left > right else 1
            return [f"{name}[{index}]" for index in range(left, right + step, step)]
        return [name]

    def port_bits(self):
        return [bit for name in self.port_names for bit in self.bits(name)]


def net_of(module, text, where):
    """Name one net bit or constant as the netlist writes it."""
    constant = CONSTANT.match(text)
    if constant:
        return "vdd" if constant.group(2) == "1" else "vss"
    match = NET.match(text)
    if not match:
        raise NetlistError(f"{where}: can't read net '{text.strip()}'")
    name, index = plain(match.group(1)), match.group(2)
    if index is not None:
        if name not in module.ranges:
            raise NetlistError(f"{where}: '{name}' is not a bus")
        bit = f"{name}[{index}]"
        if bit not in module.bits(name):
            raise NetlistError(f"{where}: {bit} is out of range")
        return bit
    bus = re.match(r"^(.*)\[\d+\]$", name)
    if bus and bus.group(1) in module.ranges:
        raise NetlistError(f"{where}: net '{name}' would merge with a bit of bus '{bus.group(1)}'")
    if name in module.ranges:
        if len(module.bits(name)) != 1:
            raise NetlistError(f"{where}: whole bus '{name}' on a one-bit connection")
        return module.bits(name)[0]
    return name


def read_verilog(path, top):
    text = read_file(path, "netlist")

    module = None
    found = None
    for statement in statements(text):
        if statement == "endmodule":
            if module is not None and module.name == top:
                found = module
            module = None
            continue

        match = MODULE.match(statement)
        if match:
            ports = [plain(word.strip()) for word in match.group(2).split(",") if word.strip()]
            module = Module(plain(match.group(1)), ports)
            continue
        if module is None:
            raise NetlistError(f"statement outside a module: '{statement[:60]}'")

        match = DECLARATION.match(statement)
        if match:
            kind, left, right, name = match.groups()
            name = plain(name)
            if left is not None:
                module.ranges[name] = (int(left), int(right))
            if kind != "wire":
                module.directions[name] = kind
            continue

        match = ASSIGN.match(statement)
        if match:
            where = f"assign in {module.name}"
            module.aliases.append((net_of(module, match.group(1), where), net_of(module, match.group(2), where)))
            continue

        match = INSTANCE.match(statement)
        if match:
            cell, instance, body = plain(match.group(1)), plain(match.group(2)), match.group(3)
            pins = PIN.findall(body)
            leftover = PIN.sub("", body).replace(",", "").strip()
            if leftover:
                raise NetlistError(f"instance {instance}: can't read connection '{leftover[:40]}'")
            connections = {}
            for pin, net in pins:
                pin = plain(pin)
                if pin in connections:
                    raise NetlistError(f"instance {instance}: pin {pin} connected twice")
                connections[pin] = None if not net.strip() else net_of(module, net, f"instance {instance}")
            module.instances.append((cell, instance, connections))
            continue

        raise NetlistError(f"can't read statement '{statement[:60]}'")

    if module is not None:
        raise NetlistError(f"module {module.name} has no endmodule")
    if found is None:
        raise NetlistError(f"no module {top} in {path}")
    missing = [name for name in found.port_names if name not in found.directions]
    if missing:
        raise NetlistError(f"ports without a direction: {' '.join(missing)}")
    return found


def expand_ports(spec):
    """Expand 'a b[2:0] c' to bits, left index first."""
    bits = []
    for word in spec.split():
        match = re.match(r"^([A-Za-z_][A-Za-z0-9_]*)\[(\d+):(\d+)\]$", word)
        if match:
            name, left, right = match.group(1), int(match.group(2)), int(match.group(3))
            step = -1 if left > right else 1
            bits += [f"{name}[{index}]" for index in range(left, right + step, step)]
        else:
            bits.append(word)
    return bits


def resolve_aliases(module):
    """Join assigned nets and pick the name that each group keeps."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in module.aliases:
        parent[find(left)] = find(right)

    groups = {}
    for net in parent:
        groups.setdefault(find(net), []).append(net)

    # Keep a port or supply name, and refuse to join two of them
    ports = set(module.port_bits()) | set(SUPPLIES)
    rename = {}
    for members in groups.values():
        fixed = sorted(net for net in members if net in ports)
        if len(fixed) > 1:
            raise NetlistError(f"assign joins {' and '.join(fixed)}, which a subcircuit can't do without a cell")
        keep = fixed[0] if fixed else sorted(members)[0]
        for net in members:
            rename[net] = keep
    return rename


def convert(module, kit, ports):
    port_bits = module.port_bits()
    for name in SUPPLIES:
        if name in port_bits or name in (plain(n) for n in module.ranges):
            raise NetlistError(f"the netlist uses the supply name {name} as a signal")

    # Check the subcircuit port order against the module
    order = ports if ports is not None else port_bits + list(SUPPLIES)
    if sorted(order) != sorted(port_bits + list(SUPPLIES)):
        extra = sorted(set(order) - set(port_bits) - set(SUPPLIES))
        absent = sorted(set(port_bits + list(SUPPLIES)) - set(order))
        repeated = sorted({bit for bit in order if order.count(bit) > 1})
        raise NetlistError(
            "port order does not match the module: "
            f"unknown {extra or '-'}, missing {absent or '-'}, repeated {repeated or '-'}")

    rename = resolve_aliases(module)
    lines = []
    names = {}
    for cell, instance, connections in module.instances:
        if cell not in kit:
            raise NetlistError(f"instance {instance}: cell {cell} is not in the kit")
        unknown = sorted(set(connections) - set(kit[cell]))
        if unknown:
            raise NetlistError(f"instance {instance}: cell {cell} has no pin {' '.join(unknown)}")

        # Place nets in the kit's pin order
        nodes = []
        for pin in kit[cell]:
            if pin in SUPPLY_PINS and pin not in connections:
                nodes.append(SUPPLY_PINS[pin])
            elif connections.get(pin) is None:
                nodes.append(f"nc_{instance}_{pin}")
            else:
                net = connections[pin]
                nodes.append(rename.get(net, net))

        # Reject names that ngspice would fold together
        element = "x" + instance
        if element.lower() in names:
            raise NetlistError(f"instances {names[element.lower()]} and {instance} differ only in case")
        names[element.lower()] = instance
        lines.append(f"X{instance} {' '.join(nodes)} {cell}")

    used = {}
    for line in lines:
        for node in line.split()[1:-1]:
            other = used.setdefault(node.lower(), node)
            if other != node:
                raise NetlistError(f"nets {other} and {node} differ only in case")
    driven = {node.lower() for node in used}
    outputs = [bit for name in module.port_names if module.directions[name] == "output" for bit in module.bits(name)]
    floating = [bit for bit in outputs if rename.get(bit, bit).lower() not in driven]
    if floating:
        raise NetlistError(f"outputs that no cell drives: {' '.join(floating)}")

    text = [f".subckt {module.name} {' '.join(order)}"]
    text += lines
    text.append(f".ends {module.name}")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level netlist from Yosys")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", default="sar_ctrl", help="module to convert")
    parser.add_argument("--kit", default=None, help="kit cell SPICE (default from PDK_ROOT)")
    parser.add_argument("--ports", default=None,
                        help="subcircuit port order, buses as name[msb:lsb], supplies as vdd and vss")
    args = parser.parse_args(argv)

    kit_path = args.kit
    if kit_path is None:
        if "PDK_ROOT" not in os.environ:
            print("logic_spice: PDK_ROOT is not set and no --kit was given", file=sys.stderr)
            return 1
        kit_path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

    try:
        kit = read_kit(kit_path)
        print(f"logic_spice: {len(kit)} kit cells read from {kit_path}")
        module = read_verilog(args.verilog, args.top)
        print(f"logic_spice: module {module.name}, {len(module.instances)} instances")
        ports = expand_ports(args.ports) if args.ports else None
        text = convert(module, kit, ports)
    except NetlistError as error:
        print(f"logic_spice: error: {error}", file=sys.stderr)
        return 1

    # Write only the subcircuit, since the simulator supplies the kit cells
    header = f"* {module.name}: kit cells from {os.path.basename(args.verilog)}\n"
    directory = os.path.dirname(args.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(header + text)
    print(f"logic_spice: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
