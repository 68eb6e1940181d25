import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402
from wrdata import InputError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "spice" / "reuband_core.spice"
CORE = "reuband_core"

GATES = {  # net: driving capacitor, device whose gates are the load
    "g1": ("xc2", "xm1"),
    "g2": ("xc1", "xm2"),
    "g5": ("xc6", "xm5"),
}
PORTS = ("rfin", "tank", "mid", "l4", "vss")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?")


# NETLIST

@dataclass
class Element:
    name: str
    nodes: list
    model: str = None
    value: str = None
    params: dict = field(default_factory=dict)
    line: int = 0

    @property
    def kind(self):
        return self.name[0]


@dataclass
class Subckt:
    path: Path
    name: str
    ports: list
    elements: list

    def fail(self, message):
        raise InputError(f"{self.path}: {message}")

    def instances(self):
        return [element for element in self.elements if element.kind == "x"]

    def wires(self):
        return [element for element in self.elements if element.kind == "r"]


def net_of(node):
    """g2__a_10003_27248t13 is a node of net g2 in a netlist extracted with resistance."""
    return node.split("__", 1)[0]


def is_mos(element):
    return element.kind == "x" and "fet" in element.model and len(element.nodes) == 4


def logical_lines(path):
    try:
        text = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file")
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError(f"{path}: line {number} continues no line")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def parse_element(path, number, line):
    tokens = line.split()
    name = tokens[0]
    positional = [token for token in tokens[1:] if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    element = Element(name, positional, params=params, line=number)
    if element.kind == "x":
        if len(positional) < 2:
            raise InputError(f"{path}: line {number}: instance {name} has no terminals or no model")
        element.nodes, element.model = positional[:-1], positional[-1]
    elif element.kind in "rcl":
        if len(positional) < 2:
            raise InputError(f"{path}: line {number}: {name} has fewer than two terminals")
        element.nodes = positional[:2]
        element.value = positional[2] if len(positional) > 2 else None
    return element


def read_subckt(path, name=CORE):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    lines = logical_lines(path)

    starts = [index for index, (_, line) in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if not starts:
        raise InputError(f"{path}: no .subckt {name}")
    if len(starts) > 1:
        raise InputError(f"{path}: .subckt {name} is defined {len(starts)} times")
    header = lines[starts[0]][1].split()
    ports = [token for token in header[2:] if "=" not in token]

    elements = []
    seen = set()
    for number, line in lines[starts[0] + 1:]:
        if line.startswith(".ends"):
            return Subckt(path, name, ports, elements)
        if line.startswith(".subckt"):
            raise InputError(f"{path}: line {number}: .subckt inside {name}")
        if line.startswith("."):
            continue
        element = parse_element(path, number, line)
        if element.name in seen:
            raise InputError(f"{path}: line {number}: {element.name} appears twice in {name}")
        seen.add(element.name)
        elements.append(element)
    raise InputError(f"{path}: .subckt {name} has no .ends")


def resistance(subckt, wire):
    if wire.value is None:
        subckt.fail(f"line {wire.line}: {wire.name} has no value")
    match = NUMBER.fullmatch(wire.value)
    if not match:
        subckt.fail(f"line {wire.line}: {wire.name} has the value {wire.value!r}, which is not a number")
    value = float(match[1]) * SCALE.get(match[2], 1.0)
    if not np.isfinite(value) or value <= 0:
        subckt.fail(f"line {wire.line}: {wire.name} has the value {wire.value}, which is not a positive resistance")
    return value


# SCHEMATIC DEVICES

def signature(element):
    """What a device must share with its schematic counterpart to be taken for it.

    Extraction can swap a MOS device's drain and source, or the two ends of a resistor, and
    can name a body net differently, so those are compared without order or left out.
    """
    nets = [net_of(node) for node in element.nodes]
    if is_mos(element):
        drain, gate, source, _ = nets
        return element.model, gate, tuple(sorted((drain, source)))
    if "__res_" in element.model and len(nets) >= 2:
        return element.model, tuple(sorted(nets[:2]))
    return element.model, tuple(nets)


def assign(core, schematic):
    """Schematic device name of every instance of the core, by model and terminal nets.

    An instance that carries a schematic device's own name keeps it, so the schematic core
    maps onto itself. Schematic devices that are exact parallel twins (XR2 and XR2B) cannot be
    told apart in a layout, so they share a joined name such as xr2_xr2b.
    """
    devices = {}
    for device in schematic.instances():
        devices.setdefault(signature(device), []).append(device)

    names = {}
    for instance in core.instances():
        candidates = devices.get(signature(instance), [])
        found = [device.name for device in candidates]
        if instance.name in found:
            names[instance.name] = instance.name
            continue
        if not candidates:
            nets = " ".join(net_of(node) for node in instance.nodes)
            core.fail(f"line {instance.line}: {instance.name} ({instance.model} on {nets}) "
                      f"matches no device of {schematic.path}")
        if any(device.params != candidates[0].params for device in candidates):
            core.fail(f"line {instance.line}: {instance.name} matches {' and '.join(found)} of {schematic.path}, "
                      f"which differ in size")
        names[instance.name] = "_".join(found)
    return names


# WIRE NETWORK

def effective_resistance(core, net, source, loads):
    """Resistance of the wires of net from node source to the nodes loads, all shorted together."""
    loads = set(loads)
    wires = [wire for wire in core.wires() if net in {net_of(node) for node in wire.nodes}]
    for wire in wires:
        ends = {net_of(node) for node in wire.nodes}
        if len(ends) > 1:
            core.fail(f"line {wire.line}: wire {wire.name} joins the nets {' and '.join(sorted(ends))}")
    values = [resistance(core, wire) for wire in wires]
    if not wires:
        if loads == {source}:
            return 0.0
        core.fail(f"net {net} has no wire resistors, but its terminals lie on different nodes "
                  f"({source} and {', '.join(sorted(loads - {source}))})")

    # CONNECTIVITY
    parent = {node: node for wire in wires for node in wire.nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for wire in wires:
        parent[root(wire.nodes[0])] = root(wire.nodes[1])
    for node in [source, *sorted(loads)]:
        if node not in parent:
            core.fail(f"terminal node {node} touches no wire of net {net}")
    for node in sorted(loads):
        if root(node) != root(source):
            core.fail(f"no wire path on net {net} from {source} to {node}")
    if source in loads:
        return 0.0

    # NODAL SOLUTION
    # The load terminals are shorted into one node, which is the reference.
    reached = sorted(node for node in parent if root(node) == root(source) and node not in loads)
    position = {node: place for place, node in enumerate(reached)}
    conductance = np.zeros((len(reached), len(reached)))
    for wire, value in zip(wires, values):
        first, second = wire.nodes
        if root(first) != root(source) or first == second:
            continue
        places = [position.get(first), position.get(second)]  # None for the load node
        for place in places:
            if place is not None:
                conductance[place, place] += 1 / value
        if None not in places:
            conductance[places[0], places[1]] -= 1 / value
            conductance[places[1], places[0]] -= 1 / value
    current = np.zeros(len(reached))
    current[position[source]] = 1.0
    voltage = np.linalg.solve(conductance, current)
    return float(voltage[position[source]])


# TERMINALS

def gate_terminals(core, names, net):
    driver, load = GATES[net]

    def on_net(instance):
        nodes = [node for node in instance.nodes if net_of(node) == net]
        if len(nodes) != 1:
            core.fail(f"line {instance.line}: {instance.name} has {len(nodes)} terminals on net {net}, not one")
        return nodes[0]

    drivers = [instance for instance in core.instances() if names[instance.name] == driver]
    if len(drivers) != 1:
        core.fail(f"net {net} needs one driving terminal on {driver}, but {len(drivers)} instances map to it")
    loads = [instance for instance in core.instances() if names[instance.name] == load]
    if not loads:
        core.fail(f"no instance maps to {load}, whose gates load net {net}")
    for instance in loads:
        if net_of(instance.nodes[1]) != net:
            core.fail(f"line {instance.line}: the gate of {instance.name} is not on net {net}")
    return on_net(drivers[0]), [instance.nodes[1] for instance in loads]


def port_terminals(core, net):
    if net not in core.ports:
        core.fail(f"{net} is not a port of {core.name}, so net {net} has no driving terminal")
    touched = {node for element in core.elements for node in element.nodes}
    if net not in touched:
        core.fail(f"no element touches the port node {net}")
    loads = [node for instance in core.instances() if is_mos(instance)
             for node in (instance.nodes[0], instance.nodes[2]) if net_of(node) == net]
    if not loads:
        core.fail(f"no MOS drain or source lies on net {net}")
    return net, loads


# COMMAND LINE

def measure(argv=None):
    parser = argparse.ArgumentParser(
        description="Wire resistance of core nets from their driving terminal to their device terminals.")
    parser.add_argument("nets", nargs="*", default=[*GATES, *PORTS],
                        help=f"nets to report (default {' '.join([*GATES, *PORTS])})")
    parser.add_argument("--netlist", help="netlist holding .subckt reuband_core (default $SIGNOFF_DIR/cells.spice)")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="schematic of the core, for the gate nets")
    args = parser.parse_args(argv)
    if args.netlist:
        netlist = Path(args.netlist)
    elif os.environ.get("SIGNOFF_DIR"):
        netlist = Path(os.environ["SIGNOFF_DIR"]) / "cells.spice"
    else:
        raise InputError("no netlist given and SIGNOFF_DIR is not set")

    nets = [net.lower() for net in args.nets]
    core = read_subckt(netlist)
    names = assign(core, read_subckt(args.schematic)) if any(net in GATES for net in nets) else {}
    figures = {}
    for net in nets:
        source, loads = gate_terminals(core, names, net) if net in GATES else port_terminals(core, net)
        figures[f"r_{net}_ohm"] = effective_resistance(core, net, source, loads)
    return figures


def main(argv=None):
    return wrdata.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
