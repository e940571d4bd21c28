#!/usr/bin/env python3
import argparse
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OTHER_SUPPLIES = {"KAPWR", "VPWRIN", "LOWLVPWR"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bBdDhHoO][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.=:])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# CELL LIBRARY

def read_cells(paths):
    """Port list and input pins of every .subckt in the given SPICE files."""
    cells = {}
    for path in paths:
        with open(path) as handle:
            lines = handle.read().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        name = None
        for line in joined:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                name = fields[1]
                ports = [field for field in fields[2:] if "=" not in field]
                cells[name] = {"ports": ports, "gates": set(), "channels": set()}
            elif keyword == ".ends":
                name = None
            elif name and keyword.startswith("x"):
                # A pin that reaches transistor gates alone is an input.
                terminals = [field for field in fields[1:] if "=" not in field][:-1]
                model = [field for field in fields[1:] if "=" not in field][-1]
                if "fet" in model and len(terminals) == 4:
                    cells[name]["gates"].add(terminals[1])
                    cells[name]["channels"].update((terminals[0], terminals[2]))
                else:
                    cells[name]["channels"].update(terminals)
    for cell in cells.values():
        cell["inputs"] = {pin for pin in cell["ports"] if pin in cell["gates"] and pin not in cell["channels"]}
    return cells


# VERILOG

def tokens(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot read {text[position:position + 30].splitlines()[0]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind != "space":
            if kind == "escaped":
                kind, value = "name", value[1:]
            yield kind, value, line
        line += value.count("\n") if kind == "space" else 0
        position = match.end()


class Parser:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.index = 0

    def peek(self):
        if self.index >= len(self.items):
            return None, None, self.items[-1][2] if self.items else 0
        return self.items[self.index]

    def next(self, expected=None):
        kind, value, line = self.peek()
        if kind is None:
            raise NetlistError(f"line {line}: the netlist ends early")
        if expected is not None and value != expected:
            raise NetlistError(f"line {line}: expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value, line

    def name(self):
        kind, value, line = self.next()
        if kind != "name":
            raise NetlistError(f"line {line}: expected a name, found {value!r}")
        return value

    def number(self):
        kind, value, line = self.next()
        if kind != "number":
            raise NetlistError(f"line {line}: expected a number, found {value!r}")
        return int(value)

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.next("[")
        msb = self.number()
        self.next(":")
        lsb = self.number()
        self.next("]")
        return msb, lsb

    def bit(self):
        """A single-bit net reference: (name, index or None), or a constant."""
        kind, value, line = self.peek()
        if kind == "constant":
            self.next()
            if value not in CONSTANTS:
                raise NetlistError(f"line {line}: constant {value} is not a single 0 or 1")
            return CONSTANTS[value], "supply", line
        name = self.name()
        index = None
        if self.peek()[1] == "[":
            self.next("[")
            index = self.number()
            self.next("]")
        return name, index, line


def parse(text, top):
    """Ports, bus ranges, aliases and instances of module top in a gate-level netlist."""
    parser = Parser(text)
    module = None
    while parser.peek()[0] is not None:
        kind, value, line = parser.next()
        if value != "module":
            raise NetlistError(f"line {line}: expected module, found {value!r}")
        name = parser.name()
        if name != top:
            raise NetlistError(f"line {line}: module {name} is not {top}, and the netlist must hold {top} alone")
        if module is not None:
            raise NetlistError(f"line {line}: module {top} appears twice")
        module = parse_module(parser)
    if module is None:
        raise NetlistError(f"no module {top} in the netlist")
    return module


def parse_module(parser):
    order, directions, ranges, aliases, instances = [], {}, {}, [], []
    if parser.peek()[1] == "(":
        parser.next("(")
        while parser.peek()[1] != ")":
            order.append(parser.name())
            if parser.peek()[1] == ",":
                parser.next(",")
        parser.next(")")
    parser.next(";")

    while True:
        kind, value, line = parser.next()
        if value == "endmodule":
            break
        if value in ("input", "output", "inout", "wire"):
            bits = parser.range()
            while True:
                name = parser.name()
                if value != "wire":
                    if name not in order:
                        raise NetlistError(f"line {line}: {name} is declared {value} but is not a port")
                    directions[name] = value
                if bits is not None:
                    ranges[name] = bits
                if parser.peek()[1] != ",":
                    break
                parser.next(",")
            parser.next(";")
        elif value == "assign":
            left = parser.bit()
            parser.next("=")
            right = parser.bit()
            parser.next(";")
            aliases.append((left, right))
        elif kind == "name":
            instance = parser.name()
            pins = {}
            parser.next("(")
            while parser.peek()[1] != ")":
                parser.next(".")
                pin = parser.name()
                parser.next("(")
                pins[pin] = None if parser.peek()[1] == ")" else parser.bit()
                parser.next(")")
                if parser.peek()[1] == ",":
                    parser.next(",")
            parser.next(")")
            parser.next(";")
            instances.append((value, instance, pins, line))
        else:
            raise NetlistError(f"line {line}: cannot read a statement that starts with {value!r}")

    missing = [port for port in order if port not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    return {"order": order, "directions": directions, "ranges": ranges, "aliases": aliases,
            "instances": instances}


# SPICE NODES

def bits_of(name, ranges):
    if name not in ranges:
        return [(name, None)]
    msb, lsb = ranges[name]
    step = -1 if msb >= lsb else 1
    return [(name, index) for index in range(msb, lsb + step, step)]


def supply_ports(module):
    """The module's own supply ports (inout VDD and VSS in a netlist written with its power pins)."""
    return {port: port.lower() for port in module["order"]
            if module["directions"][port] == "inout" and port.lower() in ("vdd", "vss")
            and port not in module["ranges"]}


class Nodes:
    """SPICE node names for Verilog bits, with assign statements merged."""

    def __init__(self, module):
        self.ranges = module["ranges"]
        self.ports = {}
        for port in module["order"]:
            for name, index in bits_of(port, self.ranges):
                self.ports[name, index] = name if index is None else f"{name}{index}"
        self.ports.update({(port, None): supply for port, supply in supply_ports(module).items()})
        self.fixed = set(self.ports.values()) | {"vdd", "vss"}
        self.parent = {}
        self.names = {}
        self.taken = set(self.fixed)

    def key(self, reference):
        name, index, line = reference
        if index == "supply":
            return name
        if index is None and name in self.ranges:
            msb, lsb = self.ranges[name]
            if msb != lsb:
                raise NetlistError(f"line {line}: bus {name} is used whole where one bit is needed")
            index = msb
        if index is not None:
            bounds = self.ranges.get(name)
            if bounds is None or not min(bounds) <= index <= max(bounds):
                raise NetlistError(f"line {line}: {name}[{index}] is outside its declaration")
        if (name, index) in self.ports:
            return self.ports[name, index]
        return ("net", name, index)

    def find(self, key):
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def merge(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if isinstance(second, str) and not isinstance(first, str):
            first, second = second, first
        self.parent[second] = first

    def node(self, key):
        root = self.find(key)
        if isinstance(root, str):
            return root
        if root not in self.names:
            _, name, index = root
            base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name if index is None else f"{name}_{index}")
            candidate, count = base, 1
            while candidate in self.taken:
                count += 1
                candidate = f"{base}_{count}"
            self.taken.add(candidate)
            self.names[root] = candidate
        return self.names[root]


# CONVERSION

def convert(text, cells, top="swavelo_logic", source="the gate-level netlist"):
    module = parse(text, top)
    nodes = Nodes(module)

    # ASSIGNS
    # Ports and supplies cannot be merged in a subckt, so two of them on one net
    # are joined by a 0 V source instead.
    links, joined = [], {}

    def group(name):
        while joined.get(name, name) != name:
            name = joined[name]
        return name

    for left, right in module["aliases"]:
        first, second = nodes.find(nodes.key(left)), nodes.find(nodes.key(right))
        if isinstance(first, str) and isinstance(second, str):
            first_group, second_group = group(first), group(second)
            if first_group == second_group:
                continue
            if {first_group, second_group} <= {"vdd", "vss"}:
                raise NetlistError(f"line {left[2]}: assign shorts vdd to vss")
            if second_group in ("vdd", "vss"):
                first_group, second_group = second_group, first_group
            joined[second_group] = first_group
            links.append((first, second))
        else:
            nodes.merge(first, second)

    # INSTANCES
    lines, names, skipped = [], set(), 0
    for cell, instance, pins, line in module["instances"]:
        if cell not in cells:
            raise NetlistError(f"line {line}: cell {cell} of instance {instance} is not in the cell library")
        ports = cells[cell]["ports"]
        unknown = [pin for pin in pins if pin not in ports]
        if unknown:
            raise NetlistError(f"line {line}: {cell} has no pin {', '.join(unknown)}")
        supplies = sorted(OTHER_SUPPLIES.intersection(ports))
        if supplies:
            raise NetlistError(f"line {line}: {cell} has supply pins {', '.join(supplies)}, "
                               "which cannot be tied to vdd and vss")
        if all(pin in SUPPLY_PINS for pin in ports):
            # Fill, tap and decap cells carry no logic and are left out.
            skipped += 1
            continue
        connections = []
        for pin in ports:
            if pin in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin])
            elif pins.get(pin) is not None:
                connections.append(nodes.node(nodes.key(pins[pin])))
            elif pin in cells[cell]["inputs"]:
                raise NetlistError(f"line {line}: input {pin} of {instance} ({cell}) is not connected")
            else:
                connections.append(nodes.node(("net", f"{instance}.{pin}", None)))
        name = base = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        count = 1
        while name in names:
            count += 1
            name = f"{base}_{count}"
        names.add(name)
        lines.append(f"{name} {' '.join(connections)} {cell}")

    # The supply ports become the subckt's own vdd and vss at the end of the port list.
    supplies = supply_ports(module)
    order = [nodes.ports[bit] for port in module["order"] if port not in supplies
             for bit in bits_of(port, module["ranges"])]
    output = [f"* Generated by flow/netlist_spice.py from {source}. Do not edit; run the generator again.",
              f"* {len(lines)} cells. Cells without logic pins (fill, tap, decap) left out: {skipped}.",
              f".subckt {top} {' '.join(order)} vdd vss"]
    output += lines
    output += [f"vlink{k} {first} {second} 0" for k, (first, second) in enumerate(links)]
    output += [f".ends {top}", ""]
    return "\n".join(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate-level Verilog netlist to a SPICE subckt of kit cells")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cells", action="append", required=True, help="SPICE file of the cell library")
    parser.add_argument("--top", default="swavelo_logic")
    args = parser.parse_args(argv)
    try:
        cells = read_cells(args.cells)
        with open(args.netlist) as handle:
            text = convert(handle.read(), cells, args.top, source=args.netlist)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: {args.netlist}: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
