#!/usr/bin/env python3
"""Draw an xschem schematic and symbol from a cell's device list (cells/NAME.net).

Each device is placed on a grid with a net label on every pin and its sizing note beside it,
so the schematic netlists exactly as listed. The .sch and .sym it writes say that they are
generated; edit the .net and run `make schematics` to redraw.
"""
import re
import sys
from pathlib import Path

KIT = "sg13g2_pr"

# pin offsets of the kit symbols, read from their .sym files
NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
TWO_PINS = [(0, -30), (0, 30)]

PITCH_X = 400
PITCH_Y = 220
COLUMNS = 6


class NetError(Exception):
    pass


def parse(path):
    cell = {"name": path.stem, "ports": [], "devices": [], "title": ""}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line, _, note = raw.partition(";")
        line, note = line.strip(), note.strip()
        if not line or line.startswith("*"):
            if line.startswith("**") and not cell["title"]:
                cell["title"] = line.lstrip("* ").strip()
            continue
        words = line.split()
        if words[0] == ".ports":
            for word in words[1:]:
                name, _, direction = word.partition(":")
                cell["ports"].append((name, direction or "inout"))
            continue
        kind = words[0][0].upper()
        if kind not in "MRCX":
            raise NetError(f"{path}:{number}: unknown device {words[0]}")
        cell["devices"].append({"line": number, "words": words, "note": note})
    if not cell["ports"]:
        raise NetError(f"{path}: no .ports line")
    return cell


def params(words):
    values = {}
    for word in words:
        if "=" not in word:
            raise NetError(f"parameter without a value: {word}")
        key, value = word.split("=", 1)
        values[key] = value
    return values


def attributes(values):
    return " ".join(f"{k}={v}" for k, v in values.items())


def place(index):
    return (index % COLUMNS) * PITCH_X, (index // COLUMNS) * PITCH_Y


def label(x, y, net, flip=False):
    rot = "2" if flip else "0"
    return f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l_{x}_{y} lab={net}}}"


def draw_device(device, x, y, cells_dir):
    words, note = device["words"], device["note"]
    name = words[0]
    kind = name[0].upper()
    out = []
    if kind == "M":
        if len(words) < 6:
            raise NetError(f"line {device['line']}: MOS needs D G S B MODEL")
        nets = dict(zip("DGSB", words[1:5]))
        model = words[5]
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise NetError(f"line {device['line']}: only sg13_lv devices are used, not {model}")
        values = {"name": name, "l": "1u", "w": "1u", "ng": "1", "m": "1"}
        values.update(params(words[6:]))
        values.update({"model": model, "spiceprefix": "X"})
        out.append(f"C {{{KIT}/{model}.sym}} {x} {y} 0 0 {{{attributes(values)}}}")
        pins = NMOS_PINS if model.endswith("nmos") else PMOS_PINS
        for pin, (dx, dy) in pins.items():
            out.append(label(x + dx, y + dy, nets[pin], flip=(pin != "G")))
    elif kind in "RC":
        if len(words) < 4:
            raise NetError(f"line {device['line']}: {name} needs two nets and a model")
        a, b, model = words[1:4]
        if model in ("rppd", "rhigh"):
            values = {"name": name, "w": "0.5e-6", "l": "10e-6", "model": model, "body": "VSS",
                      "spiceprefix": "X", "b": "0", "m": "1"}
            values.update(params(words[4:]))
            symbol = f"{KIT}/{model}.sym"
        elif model == "cap_cmim":
            values = {"name": name, "model": model, "w": "10e-6", "l": "10e-6", "m": "1",
                      "spiceprefix": "X"}
            values.update(params(words[4:]))
            symbol = f"{KIT}/cap_cmim.sym"
        elif model == "cparasitic":
            values = {"name": name, "model": model, "C": "1f", "spiceprefix": "X"}
            values.update(params(words[4:]))
            symbol = f"{KIT}/cap_cpara.sym"
        else:
            raise NetError(f"line {device['line']}: {name} has no kit model {model}")
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(values)}}}")
        for net, (dx, dy) in zip((a, b), TWO_PINS):
            out.append(label(x + dx, y + dy, net, flip=True))
    else:
        positional = [w for w in words[1:] if "=" not in w]
        sub = positional[-1]
        nets = positional[:-1]
        symbol_path = cells_dir / f"{sub}.sym"
        if not symbol_path.exists():
            raise NetError(f"line {device['line']}: no symbol {symbol_path.name}; draw {sub}.net first")
        pins = symbol_pins(symbol_path)
        if len(pins) != len(nets):
            raise NetError(f"line {device['line']}: {sub} has {len(pins)} pins, {len(nets)} nets given")
        values = {"name": name}
        values.update(params(w for w in words[1:] if "=" in w))
        out.append(f"C {{{sub}.sym}} {x} {y} 0 0 {{{attributes(values)}}}")
        for net, (pin, dx, dy) in zip(nets, pins):
            out.append(label(x + dx, y + dy, net, flip=dx > 0))
    if note:
        out.append(f"T {{{note}}} {x + 40} {y - 60} 0 0 0.2 0.2 {{}}")
    return out


def symbol_pins(path):
    pins = []
    for line in path.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if match:
            x1, y1, x2, y2 = map(float, match.groups()[:4])
            pins.append((match.group(5), int((x1 + x2) / 2), int((y1 + y2) / 2)))
    return pins


HEADER = "v {xschem version=3.4.4 file_version=1.2}\n"


def schematic(cell, cells_dir, source):
    lines = [HEADER.rstrip(), "G {}", "K {}", "V {}", "S {}", "E {}"]
    title = cell["title"] or cell["name"]
    lines.append(f"T {{{title}}} 0 -260 0 0 0.5 0.5 {{}}")
    lines.append(f"T {{generated by tools/netsch.py from {source}; edit that file, not this one}} "
                 f"0 -200 0 0 0.25 0.25 {{}}")
    for index, (port, direction) in enumerate(cell["ports"]):
        symbol = {"in": "ipin.sym", "out": "opin.sym"}.get(direction, "iopin.sym")
        lines.append(f"C {{{symbol}}} -300 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, device in enumerate(cell["devices"]):
        x, y = place(index)
        lines += draw_device(device, x, y, cells_dir)
    return "\n".join(lines) + "\n"


def symbol(cell):
    ports = cell["ports"]
    left = [p for i, p in enumerate(ports) if i % 2 == 0]
    right = [p for i, p in enumerate(ports) if i % 2 == 1]
    height = max(len(left), len(right)) * 20 + 20
    lines = [HEADER.rstrip(), "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}",
             f"B 4 -80 -20 80 {height - 20} {{}}"]
    order = []
    for column, group in ((-1, left), (1, right)):
        for row, (port, direction) in enumerate(group):
            x = column * 100
            y = row * 20
            lines.append(f"L 4 {x} {y} {column * 80} {y} {{}}")
            order.append((ports.index((port, direction)), port, direction, x, y))
    for _, port, direction, x, y in sorted(order):
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        anchor = 0 if x < 0 else 1
        lines.append(f"T {{{port}}} {x * 0.7} {y - 6} 0 {anchor} 0.15 0.15 {{}}")
    lines.append("T {@symname} -60 -16 0 0 0.2 0.2 {}")
    lines.append("T {@name} -60 -36 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


def children(cell):
    found = set()
    for device in cell["devices"]:
        if device["words"][0][0].upper() == "X":
            found.add([w for w in device["words"][1:] if "=" not in w][-1])
    return found


def leaves_first(cells):
    ordered, done = [], set()

    def visit(name, trail):
        if name in done or name not in cells:
            return
        if name in trail:
            raise NetError(f"{name} contains itself")
        for child in sorted(children(cells[name])):
            visit(child, trail | {name})
        done.add(name)
        ordered.append(name)

    for name in sorted(cells):
        visit(name, frozenset())
    return ordered


def main(argv):
    if len(argv) < 2:
        print("usage: netsch.py CELL.net [...]", file=sys.stderr)
        return 2
    try:
        paths = {Path(name).stem: Path(name) for name in argv[1:]}
        cells = {name: parse(path) for name, path in paths.items()}
        for name in leaves_first(cells):
            path = paths[name]
            path.with_suffix(".sym").write_text(symbol(cells[name]))
            path.with_suffix(".sch").write_text(schematic(cells[name], path.parent, path.name))
    except (NetError, OSError) as error:
        print(f"netsch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
