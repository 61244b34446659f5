#!/usr/bin/env python3
"""Event-driven controller as a SPICE subcircuit for the conversion benches."""

import argparse
import os
import re
import sys

from logic_spice import NetlistError, expand_ports, read_file, read_kit, read_verilog, resolve_aliases

# Pins that a kit cell drives
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO"}
KIT_SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
BUFFER_STRENGTHS = (1, 2, 4, 6, 8, 12, 16)
HEADER_LINE = re.compile(r"^VL_DATA\((\d+),(\w+),(\d+),(\d+)\)$")
CELL = re.compile(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)')
PIN = re.compile(r'^\s*pin\s*\(\s*"?([\w]+)"?\s*\)')
CAPACITANCE = re.compile(r"^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;")


def read_header(path):
    """Ports of the Verilated model in the order that the shim takes them, each bus MSB first."""
    text = read_file(path, "Verilator header")
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("/*")]
    bits = []
    for line in lines:
        match = HEADER_LINE.match(line)
        if not match:
            raise NetlistError(f"{path}: can't read '{line}'")
        width, name, msb, lsb = int(match[1]), match[2], int(match[3]), int(match[4])
        if msb > 30 or msb < lsb:
            raise NetlistError(f"{path}: port {name}[{msb}:{lsb}] is wider than the shim's 31 bits")
        if msb == 0 and lsb == 0:
            bits.append(name)
        else:
            bits += [f"{name}[{index}]" for index in range(msb, lsb - 1, -1)]
    if not bits:
        raise NetlistError(f"{path} lists no port")
    return bits


def read_pin_capacitance(path, cells):
    """Input capacitance in pF of every pin of the named cells, from a Liberty file."""
    text = read_file(path, "Liberty")
    capacitance = {}
    cell = pin = None
    for line in text.splitlines():
        match = CELL.match(line)
        if match:
            cell, pin = match[1], None
            continue
        match = PIN.match(line)
        if match:
            pin = match[1]
            continue
        match = CAPACITANCE.match(line)
        if match and cell in cells and pin is not None and (cell, pin) not in capacitance:
            capacitance[(cell, pin)] = float(match[1])
    return capacitance


def flat(bit):
    """Name of a node without brackets, which XSPICE vectors can't hold."""
    return bit.replace("[", "").replace("]", "")


def digital(bit):
    return "d_" + flat(bit)


def drive_strength(cell):
    match = re.search(r"_(\d+)$", cell)
    if not match:
        raise NetlistError(f"cell {cell} has no drive strength")
    strength = int(match[1])
    return max(size for size in BUFFER_STRENGTHS if size <= max(strength, 1))


def wrapper(module, kit, capacitance, inputs, outputs, ports, library, timing, direct=(), cell_loads=()):
    port_bits = module.port_bits()
    direction = {bit: module.directions[name] for name in module.port_names for bit in module.bits(name)}
    if sorted(inputs + outputs) != sorted(port_bits):
        raise NetlistError("the Verilated ports differ from the gate netlist's")
    if any(direction[bit] != "input" for bit in inputs) or any(direction[bit] != "output" for bit in outputs):
        raise NetlistError("a Verilated port has the wrong direction")
    if sorted(ports) != sorted(port_bits + ["vdd", "vss"]):
        raise NetlistError("the port order does not match the gate netlist")
    unknown = sorted(set(direct) - set(outputs))
    if unknown:
        raise NetlistError(f"{' '.join(unknown)} are no outputs of the netlist")
    unknown = sorted(set(cell_loads) - set(inputs))
    if unknown:
        raise NetlistError(f"{' '.join(unknown)} are no inputs of the netlist")

    # Find the cell that drives each output and the cell pins on each input
    rename = resolve_aliases(module)
    drivers, readers = {}, {bit: [] for bit in inputs}
    for cell, instance, connections in module.instances:
        for pin, net in connections.items():
            if net is None:
                continue
            net = rename.get(net, net)
            if pin in OUTPUT_PINS and net in outputs:
                drivers[net] = cell
            elif pin not in OUTPUT_PINS and net in readers:
                readers[net].append((cell, instance, pin))
    missing = [bit for bit in outputs if bit not in drivers]
    if missing:
        raise NetlistError(f"no cell drives {' '.join(missing)}")

    # Name the ports without brackets, since the instance above connects them by position
    text = [f".subckt {module.name} {' '.join(flat(port) for port in ports)}"]

    # Bridge the inputs into the Verilated netlist
    text += ["", "* Inputs, switching between 40 and 60 % of the supply"]
    text.append(f"ainputs [{' '.join(flat(bit) for bit in inputs)}] [{' '.join(digital(bit) for bit in inputs)}]"
                " controller_inputs")
    text.append(f".model controller_inputs adc_bridge in_low={{{timing['low']}*vdd}} in_high={{{timing['high']}*vdd}}"
                f" rise_delay={timing['bridge']} fall_delay={timing['bridge']}")
    text += ["", "* Gate netlist, zero cell delay, one output delay"]
    text.append(f"alogic [{' '.join(digital(bit) for bit in inputs)}] [{' '.join(digital(bit) for bit in outputs)}]"
                " null controller_logic")
    text.append(f'.model controller_logic d_cosim simulation="{library}" delay={timing["delay"]}')
    text += ["", "* Outputs to analog inputs through kit buffers of the product's drive strength"]
    text.append(f"aoutputs [{' '.join(digital(bit) for bit in outputs)}] "
                f"[{' '.join(flat(bit) if bit in direct else 'edge_' + flat(bit) for bit in outputs)}]"
                " controller_outputs")
    text.append(f".model controller_outputs dac_bridge out_low=0 out_high={{vdd}} t_rise={timing['edge']}"
                f" t_fall={timing['edge']}")
    for bit in outputs:
        if bit in direct:
            continue
        buffer = f"sky130_fd_sc_hd__buf_{drive_strength(drivers[bit])}"
        if buffer not in kit:
            raise NetlistError(f"kit has no {buffer}")
        nodes = {"A": "edge_" + flat(bit), "X": flat(bit), **KIT_SUPPLIES}
        text.append(f"xbuffer_{flat(bit)} {' '.join(nodes[pin] for pin in kit[buffer])} {buffer}")

    # Load each input with the pins it drives in the product
    # The named inputs get the very cells on transistors, with their other inputs low, and the rest the Liberty
    # capacitance of their pins, which keeps the flip-flops of the clock tree out of the simulation.
    text += ["", "* Input loads of the product's cells"]
    for bit in inputs:
        if bit in cell_loads:
            for cell, instance, pin in readers[bit]:
                nodes = []
                for name in kit[cell]:
                    if name in KIT_SUPPLIES:
                        nodes.append(KIT_SUPPLIES[name])
                    elif name == pin:
                        nodes.append(flat(bit))
                    elif name in OUTPUT_PINS:
                        nodes.append(f"open_{instance}_{name}")
                    else:
                        nodes.append("vss")
                text.append(f"xload_{instance} {' '.join(nodes)} {cell}")
            continue
        total = 0.0
        for cell, instance, pin in readers[bit]:
            if (cell, pin) not in capacitance:
                raise NetlistError(f"Liberty gives no capacitance for {cell} pin {pin}")
            total += capacitance[(cell, pin)]
        if total > 0:
            text.append(f"c{flat(bit)}_pins {flat(bit)} vss {total * 1e3:.2f}f")

    text.append(f".ends {module.name}")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level netlist from Yosys")
    parser.add_argument("headers", help="folder of the inputs.h and outputs.h that vlnggen wrote")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--library", required=True, help="shared library as the d_cosim model names it")
    parser.add_argument("--ports", required=True, help="subcircuit port order, as for logic_spice.py")
    parser.add_argument("--top", default="sar_ctrl")
    parser.add_argument("--delay", default="0.2n", help="d_cosim output delay")
    parser.add_argument("--bridge", default="10p", help="adc_bridge delay")
    parser.add_argument("--edge", default="0.1n", help="dac_bridge rise and fall time")
    parser.add_argument("--direct", default="", help="outputs that the bridge drives with no kit buffer")
    parser.add_argument("--cell-loads", default="", help="inputs loaded by their cells on transistors")
    args = parser.parse_args(argv)

    if "PDK_ROOT" not in os.environ:
        print("cosim_spice: PDK_ROOT is not set", file=sys.stderr)
        return 1
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd")
    timing = {"low": 0.4, "high": 0.6, "bridge": args.bridge, "delay": args.delay, "edge": args.edge}

    try:
        kit = read_kit(os.path.join(library, "spice/sky130_fd_sc_hd.spice"))
        module = read_verilog(args.verilog, args.top)
        print(f"cosim_spice: module {module.name}, {len(module.instances)} instances")
        cells = {cell for cell, _, _ in module.instances}
        capacitance = read_pin_capacitance(os.path.join(library, "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"), cells)
        inputs = read_header(os.path.join(args.headers, "inputs.h"))
        outputs = read_header(os.path.join(args.headers, "outputs.h"))
        print(f"cosim_spice: Verilated inputs {' '.join(inputs)}")
        print(f"cosim_spice: Verilated outputs {' '.join(outputs)}")
        text = wrapper(module, kit, capacitance, inputs, outputs, expand_ports(args.ports), args.library, timing,
                       expand_ports(args.direct), expand_ports(args.cell_loads))
    except NetlistError as error:
        print(f"cosim_spice: error: {error}", file=sys.stderr)
        return 1

    header = f"* {module.name}: d_cosim of {os.path.basename(args.verilog)}, written by cosim_spice.py\n"
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(header + text)
    print(f"cosim_spice: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
