"""Wiring capacitance per net and clock coupling from an extracted netlist, P against N."""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

# run as a script from the tree, or imported as tools.wiring
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.merge_parallel import NetlistError, value  # noqa: E402


def read_capacitors(lines):
    """Capacitance between each pair of nets, in F, keyed by the pair in lower case."""
    pairs = defaultdict(float)
    for raw in lines:
        line = raw.strip()
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        if not line or line[0].upper() != "C":
            continue
        words = line.split()
        if len(words) < 4:
            raise NetlistError(f"capacitor with no value: {line!r}")
        first, second = words[1].lower(), words[2].lower()
        if first != second:
            pairs[frozenset((first, second))] += value(words[3])
    if not pairs:
        raise NetlistError("no capacitors")
    return pairs


def nets(pairs):
    return set().union(*pairs)


def wiring(pairs, net):
    """Every capacitance at the net, to ground and to other nets."""
    net = net.lower()
    if net not in nets(pairs):
        raise NetlistError(f"no net {net}")
    return sum(farads for pair, farads in pairs.items() if net in pair)


def coupling(pairs, net, other):
    for name in (net, other):
        if name.lower() not in nets(pairs):
            raise NetlistError(f"no net {name.lower()}")
    return pairs.get(frozenset((net.lower(), other.lower())), 0.0)


def difference(p, n):
    """P less N over their mean, in percent."""
    if p == n:
        return 0.0
    return 200.0 * (p - n) / (p + n)


def table(pairs, twins, clocks):
    """Rows of (figure, P in fF, N in fF, difference in percent)."""
    rows = []
    for p, n in twins:
        rows.append((f"{p}/{n} wiring", wiring(pairs, p) * 1e15, wiring(pairs, n) * 1e15))
    for clock in clocks:
        for p, n in twins:
            rows.append((f"{p}/{n} to {clock}", coupling(pairs, p, clock) * 1e15,
                         coupling(pairs, n, clock) * 1e15))
    return [(name, p, n, difference(p, n)) for name, p, n in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--twins", nargs="+", default=["INP:INN", "XP:XN", "OUTP:OUTN"],
                        help="P:N net pairs")
    parser.add_argument("--clocks", nargs="*", default=["phase", "chopb"])
    parser.add_argument("--within", type=float, help="largest difference allowed, in percent")
    args = parser.parse_args(argv)
    twins = []
    for text in args.twins:
        p, colon, n = text.partition(":")
        if not colon or not p or not n:
            raise SystemExit(f"not a P:N pair: {text}")
        twins.append((p, n))
    try:
        with open(args.netlist) as handle:
            rows = table(read_capacitors(handle), twins, args.clocks)
    except (OSError, NetlistError) as error:
        raise SystemExit(f"{args.netlist}: {error}")
    print(f"{'figure':24s} {'P fF':>9s} {'N fF':>9s} {'P-N %':>7s}")
    for name, p, n, percent in rows:
        print(f"{name:24s} {p:9.3f} {n:9.3f} {percent:7.2f}")
    worst = max(rows, key=lambda row: abs(row[3]))
    print(f"worst: {worst[0]}, {worst[3]:.2f} %")
    if args.within is not None and abs(worst[3]) > args.within:
        print(f"{worst[0]} differs by more than {args.within} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
