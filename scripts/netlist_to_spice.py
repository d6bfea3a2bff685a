#!/usr/bin/env python3
"""Write a flat Yosys gate netlist on sky130_fd_sc_hd as a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys
from pathlib import Path

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLIES = ["VDD", "VSS"]

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<punct>[()\[\]:;,.{}=#])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    return Path(root, pdk, "libs.ref", "sky130_fd_sc_hd", *parts)


# kit views

def read_kit_pins(spice_path):
    """Pin order of every .subckt in the kit's SPICE file, with + continuations joined."""
    pins = {}
    text = Path(spice_path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"{spice_path}: no .subckt found")
    return pins


def read_kit_outputs(verilog_path):
    """Output pins of every cell, from the kit's blackbox Verilog."""
    outputs = {}
    cell = None
    for line in Path(verilog_path).read_text().splitlines():
        match = re.match(r"\s*module\s+(\w+)", line)
        if match:
            cell = match.group(1)
            outputs[cell] = set()
            continue
        match = re.match(r"\s*output\s+(?:\[[^\]]*\]\s*)?(\w+)\s*;", line)
        if match and cell:
            outputs[cell].add(match.group(1))
    return outputs


# Verilog

def tokenize(text, source):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{source}:{line}: cannot parse near {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind != "space":
            if kind == "escaped":
                value = value[1:]
                kind = "name"
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def where(self):
        if self.index < len(self.tokens):
            return f"{self.source}:{self.tokens[self.index][2]}"
        return f"{self.source}:end"

    def fail(self, message):
        raise NetlistError(f"{self.where()}: {message}")

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, kind=None, value=None):
        if self.index >= len(self.tokens):
            self.fail("unexpected end of file")
        token_kind, token_value, _ = self.tokens[self.index]
        if (kind and token_kind != kind) or (value and token_value != value):
            self.fail(f"expected {value or kind}, found {token_value!r}")
        self.index += 1
        return token_value

    def bit_range(self):
        if self.peek() != "[":
            return None
        self.take(value="[")
        high = int(self.take("number"))
        self.take(value=":")
        low = int(self.take("number"))
        self.take(value="]")
        return high, low

    def net(self):
        kind = self.tokens[self.index][0] if self.index < len(self.tokens) else None
        if kind == "constant" or kind == "number":
            self.fail(f"constant {self.peek()} on a pin, map constants to tie cells")
        if self.peek() == "{":
            self.fail("concatenation on a pin")
        name = self.take("name")
        if self.peek() == "[":
            self.take(value="[")
            bit = self.take("number")
            self.take(value="]")
            name = f"{name}[{bit}]"
        return name

    def module(self):
        module = {"name": None, "ports": [], "vectors": {}, "wires": set(), "cells": []}
        self.take(value="module")
        module["name"] = self.take("name")
        if self.peek() == "(":
            self.take(value="(")
            while self.peek() != ")":
                module["ports"].append(self.take("name"))
                if self.peek() == ",":
                    self.take(value=",")
            self.take(value=")")
        self.take(value=";")

        while True:
            word = self.peek()
            if word is None:
                self.fail("missing endmodule")
            if word == "endmodule":
                self.take()
                return module
            if word == "assign":
                self.fail("assign statement, the netlist must contain cells only")
            if word in ("input", "output", "inout", "wire"):
                self.declaration(module)
            else:
                self.instance(module)

    def declaration(self, module):
        direction = self.take("name")
        bits = self.bit_range()
        while True:
            name = self.take("name")
            if bits:
                high, low = bits
                step = 1 if high >= low else -1
                module["vectors"][name] = list(range(high, low - step, -step))
                module["wires"].update(f"{name}[{bit}]" for bit in range(min(bits), max(bits) + 1))
            else:
                module["wires"].add(name)
            if direction != "wire" and name not in module["ports"]:
                self.fail(f"{direction} {name} is not in the port list")
            if self.peek() == ",":
                self.take(value=",")
                continue
            self.take(value=";")
            return

    def instance(self, module):
        cell = self.take("name")
        if self.peek() == "#":
            self.fail(f"parameters on {cell}")
        name = self.take("name")
        pins = {}
        self.take(value="(")
        while self.peek() != ")":
            self.take(value=".")
            pin = self.take("name")
            self.take(value="(")
            net = None if self.peek() == ")" else self.net()
            self.take(value=")")
            if pin in pins:
                self.fail(f"pin {pin} of {name} connected twice")
            pins[pin] = net
            if self.peek() == ",":
                self.take(value=",")
            elif self.peek() != ")":
                self.fail(f"expected , or ) in the pins of {name}")
        self.take(value=")")
        self.take(value=";")
        module["cells"].append((cell, name, pins, self.tokens[self.index - 1][2]))


def parse_verilog(path):
    tokens = tokenize(Path(path).read_text(), path)
    parser = Parser(tokens, path)
    modules = []
    while parser.peek() is not None:
        if parser.peek() != "module":
            parser.fail(f"expected module, found {parser.peek()!r}")
        modules.append(parser.module())
    if len(modules) != 1:
        raise NetlistError(f"{path}: expected one flat module, found {len(modules)}")
    return modules[0]


# SPICE

def spice_name(name):
    """Port bit code[5] becomes CODE5; other names keep their letters."""
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match:
        return f"{match.group(1)}{match.group(2)}".upper()
    return name.upper()


def port_bits(module):
    """Port bits in port-list order, the bits of one bus together and MSB first."""
    groups = {}
    order = []
    for port in module["ports"]:
        match = re.fullmatch(r"(.+)\[(\d+)\]", port)
        base, bits = (match.group(1), [int(match.group(2))]) if match else (port, None)
        if port in module["vectors"]:
            bits = module["vectors"][port]
        if base not in groups:
            groups[base] = []
            order.append(base)
        if bits is None:
            groups[base].append(None)
        else:
            groups[base].extend(bits)
    names = []
    for base in order:
        bits = groups[base]
        if bits == [None]:
            names.append(base)
        elif None in bits:
            raise NetlistError(f"port {base} is both a bus and a scalar")
        else:
            names.extend(f"{base}[{bit}]" for bit in sorted(bits, reverse=True))
    return names


def convert(module, kit_pins, kit_outputs, source, order=None):
    ports = port_bits(module)
    nets = {port: spice_name(port) for port in ports}
    if order is not None:
        by_name = {nets[port]: port for port in ports}
        if sorted(order) != sorted(by_name):
            raise NetlistError(f"{source}: --ports {' '.join(order)} is not an order of {' '.join(sorted(by_name))}")
        ports = [by_name[name] for name in order]
    for supply in SUPPLIES:
        if supply in nets.values():
            raise NetlistError(f"{source}: port {supply} clashes with the supply of the same name")

    used = {name.lower() for name in nets.values()} | {supply.lower() for supply in SUPPLIES}

    def net_name(net):
        if net in nets:
            return nets[net]
        if net not in module["wires"]:
            raise NetlistError(f"{source}: net {net} is not declared")
        name = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net.replace("]", "")).strip("_")
        while name.lower() in used:
            name += "_"
        used.add(name.lower())
        nets[net] = name
        return name

    lines = [f".subckt {module['name']} {' '.join(nets[port] for port in ports)} {' '.join(SUPPLIES)}"]
    instances = set()
    for cell, name, pins, line in module["cells"]:
        where = f"{source}:{line}"
        if cell not in kit_pins:
            raise NetlistError(f"{where}: unknown cell {cell} (instance {name})")
        order = kit_pins[cell]
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"{where}: {name} has pins {sorted(extra)} that {cell} lacks")
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        if instance.lower() in instances:
            raise NetlistError(f"{where}: instance name {instance} used twice")
        instances.add(instance.lower())

        fields = [instance]
        for pin in order:
            if pin in POWER:
                if pin in pins:
                    raise NetlistError(f"{where}: {name} connects supply pin {pin} itself")
                fields.append(POWER[pin])
            elif pins.get(pin) is not None:
                fields.append(net_name(pins[pin]))
            elif pin in kit_outputs.get(cell, set()):
                fields.append(net_name_unconnected(name, pin, used))
            else:
                raise NetlistError(f"{where}: input {pin} of {name} ({cell}) is not connected")
        fields.append(cell)
        lines.append(" ".join(fields))
    lines.append(f".ends {module['name']}")
    return lines


def net_name_unconnected(instance, pin, used):
    name = "nc_" + re.sub(r"_+", "_", re.sub(r"[^A-Za-z0-9_]", "_", f"{instance}_{pin}")).strip("_")
    while name.lower() in used:
        name += "_"
    used.add(name.lower())
    return name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--kit-spice", default=kit_path("spice", "sky130_fd_sc_hd.spice"))
    parser.add_argument("--kit-verilog", default=kit_path("verilog", "sky130_fd_sc_hd__blackbox.v"))
    parser.add_argument("--ports", help="the subcircuit's port order, as SPICE names; default the module's")
    args = parser.parse_args(argv)

    try:
        module = parse_verilog(args.verilog)
        order = args.ports.split() if args.ports else None
        lines = convert(module, read_kit_pins(args.kit_spice), read_kit_outputs(args.kit_verilog), args.verilog, order)
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1

    header = f"* {module['name']}: {len(module['cells'])} sky130_fd_sc_hd cells from {Path(args.verilog).name}"
    Path(args.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(args.spice).write_text("\n".join([header] + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
