#!/usr/bin/env python3
"""Structural Verilog of the control generator from its SPICE netlist."""

import argparse
import os
import re
import sys

CELL_PREFIX = "sky130_fd_sc_hd__"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_FF_PER_UM2 = 2.0
GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPWR", "VPB")

# The kit's functional models give the gates no delay, so every cell output is
# delayed here by 40 ps plus 4.5 ps per fF of MIM load over the drive strength,
# a rough fit to inv_1 in the kit's typical Liberty. Gate and wire loads are
# left out. The figures only have to keep the order of the edges, so that the
# clear pulse and the gap from CK_C to CLKD exist in simulation.
INTRINSIC_NS = 0.04
NS_PER_FF = 0.0045

MODULE = "clg_gates"
FILE_NAME = MODULE + ".v"


class NetlistError(Exception):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd")


def read_kit_pins(spice_text):
    """Port order of every kit subcircuit."""
    pins = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", spice_text, re.MULTILINE | re.IGNORECASE):
        pins[match.group(1)] = match.group(2).split()
    return pins


def read_kit_outputs(verilog_text):
    """Output pins of every kit cell, from its black-box module."""
    outputs = {}
    for match in re.finditer(r"^module\s+(\S+)\s*\((.*?)^endmodule", verilog_text, re.MULTILINE | re.DOTALL):
        outputs[match.group(1)] = re.findall(r"^\s*output\s+(\w+)\s*;", match.group(2), re.MULTILINE)
    return outputs


def logical_lines(text):
    """Numbered lines with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_spice(text, kit_pins):
    """Ports, cell instances and MIM load per net of the one subcircuit in text."""
    name = None
    ports = []
    instances = []
    loads = {}
    closed = False
    for number, line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()

        if keyword == ".subckt":
            if name is not None or len(tokens) < 3:
                raise NetlistError(f"line {number}: cannot map '{line}' (one subcircuit with ports expected)")
            name, ports = tokens[1], tokens[2:]
            continue
        if keyword == ".ends":
            if name is None or closed:
                raise NetlistError(f"line {number}: .ends without an open subcircuit")
            closed = True
            continue
        if name is None or closed or not keyword.startswith("x"):
            raise NetlistError(f"line {number}: cannot map '{line}'")

        params = [token for token in tokens[1:] if "=" in token]
        words = [token for token in tokens[1:] if "=" not in token]
        if len(words) < 2:
            raise NetlistError(f"line {number}: cannot map '{line}' (no nets or no cell)")
        cell, nets = words[-1], words[:-1]

        if cell == MIM:
            values = dict(param.lower().split("=", 1) for param in params)
            if len(nets) != 2 or sorted(values) != ["l", "w"]:
                raise NetlistError(f"line {number}: cannot map '{line}' (a MIM needs two nets, w and l)")
            try:
                femtofarad = float(values["w"]) * float(values["l"]) * MIM_FF_PER_UM2
            except ValueError:
                raise NetlistError(f"line {number}: cannot read the size in '{line}'") from None
            for net in nets:
                loads[net] = loads.get(net, 0.0) + femtofarad
            continue

        if not cell.startswith(CELL_PREFIX) or cell not in kit_pins:
            raise NetlistError(f"line {number}: cannot map '{line}' ({cell} is not a cell of the kit)")
        if params:
            raise NetlistError(f"line {number}: cannot map '{line}' (a kit cell takes no parameters)")
        if len(nets) != len(kit_pins[cell]):
            raise NetlistError(
                f"line {number}: cannot map '{line}' ({cell} has {len(kit_pins[cell])} pins, "
                f"the line connects {len(nets)})")
        instances.append((number, tokens[0], cell, dict(zip(kit_pins[cell], nets))))

    if name is None or not closed:
        raise NetlistError("no complete .subckt ... .ends in the input")
    if not instances:
        raise NetlistError(f"subcircuit {name} holds no kit cells")
    return name, ports, instances, loads


def drive_strength(cell):
    match = re.search(r"_(\d+)$", cell)
    return int(match.group(1)) if match else 1


def build(ports, instances, loads, kit_outputs, module=MODULE):
    """Verilog text of the netlist and the slowest input to output path in ns."""
    ground = set()
    supply = set()
    drivers = {}
    delays = {}
    arcs = []
    for number, instance, cell, pins in instances:
        outputs = kit_outputs.get(cell)
        if not outputs:
            raise NetlistError(f"line {number}: no output pins of {cell} in the kit's Verilog")
        for pin, net in pins.items():
            if pin in GROUND_PINS:
                ground.add(net)
            elif pin in SUPPLY_PINS:
                supply.add(net)
        for pin in outputs:
            net = pins[pin]
            if net in drivers:
                raise NetlistError(f"line {number}: net {net} is driven by {drivers[net]} and {instance}")
            drivers[net] = instance
            delays[net] = INTRINSIC_NS + NS_PER_FF * loads.get(net, 0.0) / drive_strength(cell)
            sources = [pins[other] for other in pins
                       if other not in outputs and other not in GROUND_PINS + SUPPLY_PINS]
            arcs.append((net, sources))
    if ground & supply:
        raise NetlistError(f"nets {sorted(ground & supply)} are both ground and supply")

    rails = ground | supply
    inputs = [port for port in ports if port not in drivers]
    used = {net for _, _, _, pins in instances for net in pins.values()}
    undriven = sorted(used - set(drivers) - set(ports))
    if undriven:
        raise NetlistError(f"nets {', '.join(undriven)} have no driver and are not ports")
    for port in ports:
        if port in rails and port in drivers:
            raise NetlistError(f"supply port {port} is driven by {drivers[port]}")

    # slowest path
    arrival = {port: 0.0 for port in inputs}
    sources_of = dict(arcs)
    visiting = set()

    def arrive(net):
        if net in arrival:
            return arrival[net]
        if net in visiting:
            raise NetlistError(f"loop through net {net}")
        visiting.add(net)
        arrival[net] = delays[net] + max((arrive(source) for source in sources_of[net]), default=0.0)
        visiting.discard(net)
        return arrival[net]

    outputs = [port for port in ports if port in drivers]
    slowest = max((arrive(port) for port in outputs), default=0.0)

    # text
    lines = [
        f"// {module}: written by bench/clg_netlist.py, MIM capacitors dropped and their load kept as delay",
        "`timescale 1ns / 1ps",
        f"`define CLG_GATES_SLOWEST_NS {slowest:.3f}",
        "`default_nettype none",
        "",
        f"module {module} (",
    ]
    declarations = []
    for port in ports:
        direction = "output" if port in drivers else "input "
        declarations.append(f"    {direction} wire {port}")
    lines.append(",\n".join(declarations))
    lines.append(");")
    lines.append("")
    for net in sorted(used - set(ports)):
        lines.append(f"    wire {net};")
    lines.append("")

    # each cell drives its own wire, which reaches the net through the delay
    taken = used | set(ports)
    raw = {}
    for number, instance, cell, pins in instances:
        for pin in kit_outputs[cell]:
            name = f"{instance}_{pin.lower()}"
            if name in taken:
                raise NetlistError(f"line {number}: name {name} for the output of {instance} is already a net")
            taken.add(name)
            raw[instance, pin] = name
            lines.append(f"    wire {name};")
    lines.append("")

    for number, instance, cell, pins in instances:
        connections = [f".{pin}({raw.get((instance, pin), net)})" for pin, net in pins.items()]
        lines.append(f"    {cell} {instance} ({', '.join(connections)});")
        for pin in kit_outputs[cell]:
            lines.append(f"    assign #{delays[pins[pin]]:.3f} {pins[pin]} = {raw[instance, pin]};")
    lines.append("")
    lines.append("endmodule")
    lines.append("")
    lines.append("`default_nettype wire")
    return "\n".join(lines) + "\n", slowest


def write(spice_path, folder, kit=None):
    """Writes folder/clg_gates.v and returns its path and the slowest path in ns."""
    kit = kit or kit_folder()
    with open(os.path.join(kit, "spice", "sky130_fd_sc_hd.spice")) as handle:
        kit_pins = read_kit_pins(handle.read())
    with open(os.path.join(kit, "verilog", "sky130_fd_sc_hd__blackbox_pp.v")) as handle:
        kit_outputs = read_kit_outputs(handle.read())
    with open(spice_path) as handle:
        _, ports, instances, loads = parse_spice(handle.read(), kit_pins)
    text, slowest = build(ports, instances, loads, kit_outputs)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, FILE_NAME)
    with open(path, "w") as handle:
        handle.write(text)
    return path, slowest


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate netlist of the control generator for Icarus")
    parser.add_argument("spice", help="SPICE netlist of kit cells (ip/clg.spice)")
    parser.add_argument("folder", help="folder that receives " + FILE_NAME)
    args = parser.parse_args(argv)
    try:
        path, slowest = write(args.spice, args.folder)
    except (NetlistError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"{path}: slowest input to output path {slowest:.3f} ns", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
