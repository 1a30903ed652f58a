"""Turn a routed gate-level Verilog netlist into a SPICE subcircuit of kit standard cells."""

import argparse
import re
import sys
from pathlib import Path

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
MODULE = re.compile(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.DOTALL)
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.DOTALL | re.MULTILINE)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})?\s*\)")
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\b[^;]*;", re.MULTILINE)


class NetlistError(RuntimeError):
    pass


def read_subckt_pins(library_text):
    pins = {}
    for line in library_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError("no .subckt in the cell library")
    return pins


def read_outputs(lef_text):
    """Output pins of each macro in a LEF file."""
    outputs, macro, pin = {}, None, None
    for line in lef_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "MACRO":
            macro = fields[1]
            outputs[macro] = set()
        elif len(fields) >= 2 and fields[0] == "PIN":
            pin = fields[1]
        elif macro and pin and fields[:2] == ["DIRECTION", "OUTPUT"]:
            outputs[macro].add(pin)
    if not outputs:
        raise NetlistError("no MACRO in the LEF")
    return outputs


def plain(name):
    return name[1:] if name.startswith("\\") else name


def spice_name(name, used):
    """A node or instance name that ngspice reads, unique within the subcircuit."""
    text = re.sub(r"[^A-Za-z0-9_]", "_", plain(name))
    if used.setdefault(text, name) != name:
        raise NetlistError(f"{plain(name)!r} and {plain(used[text])!r} map to one name {text}")
    return text


def convert(verilog_text, library_text, lef_text, ports):
    modules = MODULE.findall(verilog_text)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    module, header, body = modules[0]
    if re.search(r"\bassign\b", body):
        raise NetlistError("the netlist has an assign statement, which is not a cell")

    module_ports = [plain(port.strip()) for port in header.split(",") if port.strip()]
    if sorted(module_ports) != sorted(ports):
        raise NetlistError(f"ports {module_ports} do not match {ports}")

    cell_pins = read_subckt_pins(library_text)
    cell_outputs = read_outputs(lef_text)
    statements = DECLARATION.sub("", body)
    nodes, instances = {}, {}
    for port in ports:
        spice_name(port, nodes)

    lines = [f".subckt {plain(module)} {' '.join(ports)}"]
    found = INSTANCE.findall(statements)
    for cell, name, connections in found:
        if cell not in cell_pins:
            raise NetlistError(f"cell {cell} of {plain(name)} is not in the cell library")
        wired = {}
        for pin, net in CONNECTION.findall(connections):
            if pin in wired:
                raise NetlistError(f"{plain(name)} connects {pin} twice")
            wired[pin] = net
        pins = cell_pins[cell]
        if set(wired) - set(pins):
            raise NetlistError(f"{plain(name)} ({cell}) has no pin {sorted(set(wired) - set(pins))}")

        # clock-tree dummy loads leave their outputs open, each on a node of its own
        for pin in pins:
            if not wired.get(pin):
                if pin not in cell_outputs.get(cell, ()):
                    raise NetlistError(f"{plain(name)} ({cell}) leaves input {pin} open")
                wired[pin] = f"{plain(name)}_{pin}_open"
        nets = [spice_name(wired[pin], nodes) for pin in pins]
        lines.append(f"x{spice_name(name, instances)} {' '.join(nets)} {cell}")

    leftover = INSTANCE.sub("", statements).strip()
    if leftover or not found:
        raise NetlistError(f"unread netlist text: {leftover[:80]!r}" if leftover else "no cell instances")
    lines.append(f".ends {plain(module)}")
    return "\n".join(lines) + "\n", len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("library", type=Path, help="the kit's standard-cell SPICE netlist")
    parser.add_argument("lef", type=Path, help="the kit's standard-cell LEF, for pin directions")
    parser.add_argument("output", type=Path)
    parser.add_argument("--ports", nargs="+", required=True, help="subcircuit port order")
    args = parser.parse_args(argv)

    try:
        text, count = convert(args.verilog.read_text(), args.library.read_text(),
                              args.lef.read_text(), args.ports)
    except (NetlistError, OSError) as error:
        print(f"verilog_spice: {error}", file=sys.stderr)
        return 1
    header = f"* {args.verilog.name} as kit cells, written by tools/verilog_spice.py ({count} cells)\n"
    args.output.write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
