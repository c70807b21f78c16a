#!/usr/bin/env python3

import argparse
import os
import re
import sys


class NetlistError(Exception):
    pass


# KIT VIEWS

def read_spice_ports(path):
    """Port order of every .subckt in the kit's SPICE library."""
    ports = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                ports[words[1]] = [w for w in words[2:] if "=" not in w]
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def read_liberty_directions(path):
    """Pin directions of every cell in a Liberty file."""
    pattern = re.compile(
        r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)'
        r'|\bpin\s*\(\s*"?([\w$]+)"?\s*\)'
        r'|\bdirection\s*:\s*"?(\w+)"?')
    with open(path) as handle:
        text = handle.read()

    directions = {}
    cell = pin = None
    for match in pattern.finditer(text):
        if match.group(1):
            cell, pin = match.group(1), None
            directions[cell] = {}
        elif match.group(2):
            pin = match.group(2)
        elif cell and pin:
            directions[cell][pin] = match.group(3)
            pin = None
    if not directions:
        raise NetlistError(f"no cell found in {path}")
    return directions


# VERILOG READER
# Reads exactly what write_verilog -noattr -noexpr gives for a mapped design:
# port, wire and cell declarations with named connections.

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][\w$]*)
  | (?P<symbol>[()\[\]{},;.:=])
  | (?P<bad>\S)
""", re.VERBOSE)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "bad":
            raise NetlistError(f"unexpected character {value!r}")
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position][1]
        return None

    def take(self, kind=None, value=None):
        if self.position >= len(self.tokens):
            raise NetlistError("netlist ends early")
        token_kind, token_value = self.tokens[self.position]
        if kind and token_kind != kind or value and token_value != value:
            expected = value or kind
            raise NetlistError(f"expected {expected}, found {token_value!r}")
        self.position += 1
        return token_value

    def number(self):
        value = self.take("number")
        if not value.isdigit():
            raise NetlistError(f"expected an index, found {value!r}")
        return int(value)


def read_range(reader):
    if reader.peek() != "[":
        return None
    reader.take(value="[")
    high = reader.number()
    reader.take(value=":")
    low = reader.number()
    reader.take(value="]")
    return high, low


def read_reference(reader):
    """A connection: a net, one bit of a bus, or nothing."""
    if reader.peek() == ")":
        return None
    if reader.peek() == "{":
        raise NetlistError("concatenation on a cell pin")
    token_kind = reader.tokens[reader.position][0]
    if token_kind == "number":
        raise NetlistError(f"constant {reader.peek()} on a cell pin, map it to a tie cell")
    name = reader.take("name")
    if reader.peek() == "[":
        reader.take(value="[")
        index = reader.number()
        if reader.peek() == ":":
            raise NetlistError(f"part select of {name} on a cell pin")
        reader.take(value="]")
        return name, index
    return name, None


def read_module(text):
    reader = Reader(tokenize(text))
    reader.take(value="module")
    module = {"name": reader.take("name"), "order": [], "ports": {},
              "wires": {}, "cells": []}

    reader.take(value="(")
    while reader.peek() != ")":
        module["order"].append(reader.take("name"))
        if reader.peek() == ",":
            reader.take(value=",")
    reader.take(value=")")
    reader.take(value=";")

    while reader.peek() != "endmodule":
        word = reader.peek()
        if word is None:
            raise NetlistError("missing endmodule")

        if word in ("input", "output", "inout", "wire"):
            reader.take()
            if reader.peek() in ("wire", "reg"):
                reader.take()
            bits = read_range(reader)
            names = [reader.take("name")]
            while reader.peek() == ",":
                reader.take(value=",")
                names.append(reader.take("name"))
            reader.take(value=";")
            for name in names:
                if word == "wire":
                    module["wires"][name] = bits
                else:
                    module["ports"][name] = (word, bits)
                    module["wires"][name] = bits
            continue

        if word in ("assign", "reg", "always", "initial", "module", "supply0", "supply1"):
            raise NetlistError(f"unsupported statement '{word}', the netlist must hold cells only")

        cell_type = reader.take("name")
        instance = reader.take("name")
        reader.take(value="(")
        pins = {}
        while reader.peek() != ")":
            reader.take(value=".")
            pin = reader.take("name")
            reader.take(value="(")
            if pin in pins:
                raise NetlistError(f"pin {pin} of {instance} connected twice")
            pins[pin] = read_reference(reader)
            reader.take(value=")")
            if reader.peek() == ",":
                reader.take(value=",")
        reader.take(value=")")
        reader.take(value=";")
        module["cells"].append((cell_type, instance, pins))

    reader.take(value="endmodule")
    if reader.peek() is not None:
        raise NetlistError("more than one module in the netlist")

    for name in module["order"]:
        if name not in module["ports"]:
            raise NetlistError(f"port {name} has no direction")
    return module


# NET NAMES

def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text.replace("]", "")).lower()
    return name if name[:1].isalpha() else "n" + name


def bit_names(module):
    """SPICE name of every bit, with port buses as NAME0, NAME1 and so on."""
    names = {}
    for wire, bits in module["wires"].items():
        port = wire in module["ports"]
        if bits is None:
            names[(wire, None)] = spice_name(wire)
            continue
        high, low = bits
        for index in range(min(high, low), max(high, low) + 1):
            separator = "" if port else "_"
            names[(wire, index)] = spice_name(f"{wire}{separator}{index}")

    seen = {}
    for key, name in names.items():
        if name in ("vdd", "vss", "0"):
            raise NetlistError(f"net {key[0]} clashes with a supply")
        if name in seen:
            raise NetlistError(f"nets {seen[name][0]} and {key[0]} both become {name}")
        seen[name] = key
    return names


def port_list(module, names):
    result = []
    for port in module["order"]:
        bits = module["ports"][port][1]
        if bits is None:
            result.append(names[(port, None)])
        else:
            high, low = bits
            for index in range(min(high, low), max(high, low) + 1):
                result.append(names[(port, index)])
    return result


# CONVERSION

def convert(module, kit_ports, directions):
    names = bit_names(module)
    drivers = {}
    readers = set()
    lines = []
    instances = set()
    used = set()

    for port, (direction, _) in module["ports"].items():
        if direction == "inout":
            raise NetlistError(f"inout port {port} is not supported")

    def net_of(reference, where):
        name, index = reference
        if name not in module["wires"]:
            raise NetlistError(f"{where} uses undeclared net {name}")
        if module["wires"][name] is not None and index is None:
            raise NetlistError(f"{where} takes the whole bus {name}")
        if (name, index) not in names:
            raise NetlistError(f"{where} uses {name}[{index}], out of range")
        return names[(name, index)]

    for key, name in names.items():
        if key[0] in module["ports"] and module["ports"][key[0]][0] == "input":
            drivers[name] = "input port"

    for cell_type, instance, pins in module["cells"]:
        if cell_type not in kit_ports:
            raise NetlistError(f"unknown cell {cell_type} ({instance})")
        if cell_type not in directions:
            raise NetlistError(f"cell {cell_type} is missing from the Liberty file")
        used.add(cell_type)

        instance_name = "x" + spice_name(instance).removeprefix("n")
        if instance_name in instances:
            raise NetlistError(f"instance name {instance_name} used twice")
        instances.add(instance_name)

        for pin in pins:
            if pin not in kit_ports[cell_type]:
                raise NetlistError(f"{cell_type} has no pin {pin} ({instance})")

        nodes = []
        for pin in kit_ports[cell_type]:
            where = f"{instance}.{pin}"
            direction = directions[cell_type].get(pin)
            if direction is None:
                if pin.upper() == "VDD":
                    nodes.append("vdd")
                elif pin.upper() == "VSS":
                    nodes.append("vss")
                else:
                    raise NetlistError(f"cannot tie pin {where}")
                continue

            reference = pins.get(pin)
            if reference is None:
                if direction == "output":
                    nodes.append(f"{instance_name}_{pin.lower()}_open")
                    continue
                raise NetlistError(f"input {where} is not connected")

            net = net_of(reference, where)
            if direction == "output":
                if net in drivers:
                    raise NetlistError(f"net {net} driven by {drivers[net]} and {where}")
                drivers[net] = where
            else:
                readers.add(net)
            nodes.append(net)

        lines.append(" ".join([instance_name] + nodes + [cell_type]))

    for net in sorted(readers):
        if net not in drivers:
            raise NetlistError(f"net {net} is read but never driven")
    for key, name in names.items():
        if key[0] in module["ports"] and module["ports"][key[0]][0] == "output":
            if name not in drivers:
                raise NetlistError(f"output {name} is not driven")
    if not lines:
        raise NetlistError("the netlist holds no cell")

    header = " ".join([".subckt", spice_name(module["name"])] + port_list(module, names) + ["vdd", "vss"])
    return [header] + lines + [f".ends {spice_name(module['name'])}"], sorted(used)


def main():
    parser = argparse.ArgumentParser(description="Mapped Yosys netlist to a SPICE subcircuit of kit cells")
    parser.add_argument("netlist")
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--ports", help="required subcircuit ports, as one string")
    args = parser.parse_args()

    try:
        with open(args.netlist) as handle:
            module = read_module(handle.read())
        lines, used = convert(module, read_spice_ports(args.kit_spice),
                              read_liberty_directions(args.liberty))
        if args.ports and lines[0].split()[2:] != args.ports.split():
            raise NetlistError(f"subcircuit ports differ from the interface: {lines[0]}")
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    # The sign-off tool includes this netlist as it is and does not look inside it for kit
    # cells, so the kit's cell library is included here.
    with open(args.out, "w") as handle:
        handle.write(f".include {os.path.abspath(args.kit_spice)}\n")
        handle.write("\n".join(lines) + "\n")
    with open(args.cells, "w") as handle:
        handle.write("\n".join(used) + "\n")
    print(f"netlist_to_spice: {len(lines) - 2} cells, {len(used)} kinds, {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
