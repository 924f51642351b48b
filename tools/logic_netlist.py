#!/usr/bin/env python3
# ============================================================================
# logic_netlist.py
# Yosys JSON netlist to SPICE subcircuit of kit cells
# ============================================================================

import argparse
import json
import os
import re
import sys

KIT_CELLS_RELATIVE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS        = ("VDD", "VSS")
TIE_HIGH           = ("sg13g2_tiehi", "L_HI")
TIE_LOW            = ("sg13g2_tielo", "L_LO")
CONSTANT_BITS      = {"1": TIE_HIGH, "0": TIE_LOW}


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cell file
# ----------------------------------------------------------------------------

def read_kit_cells(path):
    """Map each cell name of the kit SPICE file to its .subckt pin order."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read kit cell file {path}: {error.strerror}")

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt found in kit cell file {path}")
    return cells


# ----------------------------------------------------------------------------
# Yosys netlist
# ----------------------------------------------------------------------------

def read_yosys_json(path):
    try:
        with open(path, encoding="utf-8") as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise NetlistError(f"netlist {path} is not valid JSON: {error}")
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"netlist {path} has no Yosys 'modules' table")
    return design


def pick_top(design, top, path):
    modules = design["modules"]
    if top is None:
        tops = [name for name, module in modules.items()
                if isinstance(module, dict)
                and _attribute_set(module.get("attributes", {}).get("top"))]
        if len(tops) != 1:
            raise NetlistError(f"netlist {path} does not mark exactly one top module; use --top")
        top = tops[0]
    module = modules.get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"module {top} not found in netlist {path}")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key, {}), dict):
            raise NetlistError(f"module {top} in {path} has a malformed '{key}' table")
    return top, module


def cell_directions(design, cell_type):
    """Pin directions of a cell type from its blackbox module, if the netlist has one."""
    module = design["modules"].get(cell_type)
    if not isinstance(module, dict) or not isinstance(module.get("ports"), dict):
        return {}
    return {pin: port.get("direction") for pin, port in module["ports"].items()
            if isinstance(port, dict)}


def _attribute_set(value):
    if isinstance(value, int):
        return value != 0
    if isinstance(value, str):
        return value.strip("0") != ""
    return False


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

def spice_name(name):
    name = name.lstrip("\\$")
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name or "n"


class NetNames:
    """Give every Yosys bit one SPICE node name, ports and public wires first."""

    def __init__(self, reserved):
        self.by_bit = {}
        self.used   = {name.lower() for name in reserved}

    def claim(self, bit, wanted):
        if bit in self.by_bit:
            return self.by_bit[bit]
        name = wanted
        if name.lower() in self.used:
            name = f"{wanted}_{bit}"
        while name.lower() in self.used:
            name += "_"
        self.used.add(name.lower())
        self.by_bit[bit] = name
        return name

    def fresh(self, wanted):
        name = wanted
        index = 0
        while name.lower() in self.used:
            index += 1
            name = f"{wanted}_{index}"
        self.used.add(name.lower())
        return name


def bit_names(name, bits):
    if len(bits) == 1:
        return [name]
    return [f"{name}_{index}" for index in range(len(bits))]


# ----------------------------------------------------------------------------
# Netlist writer
# ----------------------------------------------------------------------------

def build_subckt(design, json_path, kit_cells, port_order, top=None):
    top, module = pick_top(design, top, json_path)
    ports    = module.get("ports", {})
    cells    = module.get("cells", {})
    netnames = module.get("netnames", {})

    # Port order
    if sorted(port_order) != sorted(ports):
        raise NetlistError(
            f"--ports {','.join(port_order)} does not match the ports of {top}: "
            f"{','.join(sorted(ports))}")

    for cell_type, _ in (TIE_HIGH, TIE_LOW):
        if cell_type not in kit_cells:
            raise NetlistError(f"tie cell {cell_type} is missing from the kit cell file")

    reserved = SUPPLY_PINS + ("0", "gnd")
    nets = NetNames(reserved)
    subckt_pins = []
    driven_ports = []
    seen_port_bits = {}
    for port in port_order:
        bits = ports[port].get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} of {top} has no bits")
        for bit, name in zip(bits, bit_names(spice_name(port), bits)):
            if name.lower() in (word.lower() for word in reserved):
                raise NetlistError(f"port {port} of {top} clashes with the node name {name}")
            if isinstance(bit, int):
                if bit in seen_port_bits:
                    raise NetlistError(
                        f"ports {seen_port_bits[bit]} and {name} are the same net; "
                        f"SPICE cannot join two subcircuit pins without a cell")
                seen_port_bits[bit] = name
                nets.claim(bit, name)
            elif bit in CONSTANT_BITS and ports[port].get("direction") == "output":
                nets.fresh(name)
                driven_ports.append((name, bit))
            else:
                raise NetlistError(f"port {port} of {top} has the unplaceable bit {bit!r}")
            subckt_pins.append(name)

    # Public wires
    for name, net in netnames.items():
        if not isinstance(net, dict) or net.get("hide_name"):
            continue
        bits = net.get("bits", [])
        for bit, node in zip(bits, bit_names(spice_name(name), bits)):
            if isinstance(bit, int):
                nets.claim(bit, node)

    instances = []
    tie_nets = {}

    def tie_net(bit):
        if bit not in tie_nets:
            cell_type, pin = CONSTANT_BITS[bit]
            node = nets.fresh("tie_hi" if bit == "1" else "tie_lo")
            tie_nets[bit] = node
            instances.append((cell_type, {pin: node}))
        return tie_nets[bit]

    # Constant outputs
    for node, bit in driven_ports:
        cell_type, pin = CONSTANT_BITS[bit]
        instances.append((cell_type, {pin: node}))

    # Cells
    for cell_name, cell in cells.items():
        if not isinstance(cell, dict) or not isinstance(cell.get("connections"), dict):
            raise NetlistError(f"cell {cell_name} of {top} is malformed")
        cell_type = cell.get("type")
        if cell_type not in kit_cells:
            raise NetlistError(f"cell {cell_name} of type {cell_type} is not in the kit cell file")
        kit_pins = kit_cells[cell_type]
        directions = dict(cell_directions(design, cell_type))
        directions.update(cell.get("port_directions", {}))
        connections = {}
        for pin, bits in cell["connections"].items():
            if pin not in kit_pins or pin in SUPPLY_PINS:
                raise NetlistError(
                    f"cannot place pin {pin} of cell {cell_name}: {cell_type} has pins "
                    f"{' '.join(kit_pins)}")
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} is not a single bit")
            bit = bits[0]
            if isinstance(bit, int):
                connections[pin] = nets.claim(bit, f"n{bit}")
            elif bit in CONSTANT_BITS:
                connections[pin] = tie_net(bit)
            else:
                raise NetlistError(f"pin {pin} of cell {cell_name} is tied to {bit!r}")
        for pin in kit_pins:
            if pin in connections or pin in SUPPLY_PINS:
                continue
            if directions.get(pin) != "output":
                raise NetlistError(
                    f"cannot place pin {pin} of cell {cell_name}: it is not connected "
                    f"and not known as an output")
            connections[pin] = nets.fresh(f"nc_{spice_name(cell_name)}_{pin}")
        instances.append((cell_type, connections))

    # SPICE text
    lines = [
        f"* {top}: SG13G2 cell netlist from {os.path.basename(json_path)}",
        "",
        f".subckt {top} {' '.join(subckt_pins + list(SUPPLY_PINS))}",
    ]
    for index, (cell_type, connections) in enumerate(instances):
        nodes = [pin if pin in SUPPLY_PINS else connections[pin]
                 for pin in kit_cells[cell_type]]
        lines.append(f"X{index} {' '.join(nodes)} {cell_type}")
    lines += [f".ends {top}", ""]
    return "\n".join(lines), len(instances)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--ports", required=True,
                        help="comma-separated subcircuit pin order (Yosys does not keep the RTL order)")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("--cells", help="kit cell SPICE file (default: from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        cells_path = args.cells
        if cells_path is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise NetlistError("PDK_ROOT is not set and no --cells file was given")
            cells_path = os.path.join(pdk_root, KIT_CELLS_RELATIVE)
        port_order = [port for port in args.ports.split(",") if port]
        kit_cells = read_kit_cells(cells_path)
        design = read_yosys_json(args.netlist)
        text, count = build_subckt(design, args.netlist, kit_cells, port_order, args.top)
        try:
            with open(args.output, "w", encoding="utf-8") as handle:
                handle.write(text)
        except OSError as error:
            raise NetlistError(f"cannot write {args.output}: {error.strerror}")
    except NetlistError as error:
        print(f"logic_netlist: error: {error}", file=sys.stderr)
        return 1

    print(f"logic_netlist: wrote {args.output} with {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
