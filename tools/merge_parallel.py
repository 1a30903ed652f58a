"""Merge the parallel fingers of an extracted netlist into one device with m=.

Magic writes every finger and every unit capacitor as a device of its own, which doubles the
channel's transient time. Fingers of one device share their four nodes and their size, so each
such group becomes one instance with m set to its count. Drain and source may be swapped between
fingers; their junction areas and perimeters follow the swap and are averaged over the group.
The kit scales mismatch with m*w*l, so a merged group keeps the statistics of its fingers.
"""
import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$")
CAPS = {"cap_cmim", "cap_rfcmim"}
SIZE = re.compile(r"^(-?[0-9.]+(?:e-?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def value(text):
    found = SIZE.match(text)
    if not found or found.group(2).lower() not in SCALE:
        raise NetlistError(f"unreadable value {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def parse_device(line):
    """Name, nodes, model and ordered parameters of one X line."""
    words = line.split()
    params = OrderedDict()
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text
        else:
            if params:
                raise NetlistError(f"node after a parameter: {line!r}")
            positional.append(word)
    if len(positional) < 2:
        raise NetlistError(f"device with no model: {line!r}")
    return words[0], positional[:-1], positional[-1], params


def group_key(nodes, model, params):
    """Devices that share a key are the same device in parallel; swapped marks drain and source."""
    if "m" in params and value(params["m"]) != 1:
        return None, False
    if MOS.match(model):
        drain, gate, source, body = nodes
        size = (params.get("w"), params.get("l"), params.get("ng", "1"))
        swapped = source < drain
        ends = (source, drain) if swapped else (drain, source)
        return (model, ends, gate, body, size), swapped
    if model in CAPS:
        return (model, tuple(nodes), (params.get("w"), params.get("l"))), False
    return None, False


def merge(lines):
    """The netlist with each parallel group as one device; returns the lines and the counts."""
    out = []
    groups = OrderedDict()
    devices = 0

    def flush():
        for key, members in groups.items():
            name, nodes, model, params, _ = members[0]
            if len(members) > 1 and MOS.match(model):
                for side in ("a", "p"):
                    drain_key, source_key = side + "d", side + "s"
                    drain_total = source_total = 0.0
                    for _, _, _, member_params, swapped in members:
                        drain_value = value(member_params.get(drain_key, "0"))
                        source_value = value(member_params.get(source_key, "0"))
                        if swapped:
                            drain_value, source_value = source_value, drain_value
                        drain_total += drain_value
                        source_total += source_value
                    params[drain_key] = f"{drain_total / len(members):.6g}"
                    params[source_key] = f"{source_total / len(members):.6g}"
                if members[0][4]:
                    params["ad"], params["as"] = params["as"], params["ad"]
                    params["pd"], params["ps"] = params["ps"], params["pd"]
            if len(members) > 1:
                params["m"] = str(len(members))
            text = " ".join([name] + nodes + [model] + [f"{k}={v}" for k, v in params.items()])
            out.append(text)
        groups.clear()

    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        if line[:1].upper() == "X":
            name, nodes, model, params = parse_device(line)
            key, swapped = group_key(nodes, model, params)
            devices += 1
            if key is None:
                out.append(line)
                continue
            groups.setdefault(key, []).append((name, nodes, model, params, swapped))
            continue
        if line.lower().startswith(".ends"):
            flush()
        out.append(line)
    if groups:
        raise NetlistError("devices after the last .ends")
    merged = sum(1 for line in out if line[:1].upper() == "X")
    return out, devices, merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    with open(args.source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{args.source}: no subcircuit")
    try:
        out, devices, merged = merge(lines)
    except NetlistError as error:
        raise SystemExit(f"{args.source}: {error}")
    with open(args.target, "w") as handle:
        handle.write(f"* {args.target}: written by tools/merge_parallel.py from {args.source}\n")
        handle.write("\n".join(out) + "\n")
    print(f"{args.source}: {devices} devices, {merged} after merging parallel fingers", file=sys.stderr)


if __name__ == "__main__":
    main()
