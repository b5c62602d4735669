# extracted coupling of twin nets
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "lc_ota.spice"
PAIRS = [("inn", "inp"), ("foldn", "foldp")]
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*$")


class CouplingError(Exception):
    pass


def value(word):
    """Read a SPICE number with an optional scale suffix."""
    match = NUMBER.match(word.lower())
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_capacitances(path):
    """Sum every capacitor of a flat netlist by its pair of nets; return {frozenset: farads}."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"cannot read {path}: {error}") from None
    capacitances = {}
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        words = line.split("$")[0].split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise CouplingError(f"{path} line {number}: a capacitor needs two nets and a value: {line.strip()}")
        first, second, size = words[1], words[2], words[3]
        if size.lower().startswith("c="):
            size = size[2:]
        try:
            farads = value(size)
        except ValueError:
            raise CouplingError(f"{path} line {number}: {size} is not a capacitance") from None
        if first != second:
            key = frozenset((first, second))
            capacitances[key] = capacitances.get(key, 0.0) + farads
    if not capacitances:
        raise CouplingError(f"{path} holds no capacitor between two nets")
    return capacitances


def compare(capacitances, pair, pairs):
    """Return rows (label, to the first net, to the second net) in farads for one pair of twin nets.

    Each other net gives a row. Another pair gives two more, each net of this pair against the
    same side of the other (foldn with inn against foldp with inp) and against the opposite side.
    """
    nets = {net for key in capacitances for net in key}
    missing = [net for net in pair if net not in nets]
    if missing:
        raise CouplingError(f"no capacitor reaches {', '.join(missing)}")
    first, second = pair
    rows = []
    for net in sorted(nets - set(pair)):
        rows.append((net, capacitances.get(frozenset((first, net)), 0.0),
                     capacitances.get(frozenset((second, net)), 0.0)))
    for other in pairs:
        if set(other) & set(pair) or not set(other) <= nets:
            continue
        own, opposite = other, other[::-1]
        for a, b in (own, opposite):
            rows.append((f"{a}|{b}", capacitances.get(frozenset((first, a)), 0.0),
                         capacitances.get(frozenset((second, b)), 0.0)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the extracted capacitance of each pair of twin nets to every other net.")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--pair", nargs=2, action="append", metavar=("FIRST", "SECOND"),
                        help="twin nets to compare (default inn inp and foldn foldp)")
    args = parser.parse_args(argv)
    pairs = [tuple(pair) for pair in args.pair] if args.pair else PAIRS
    try:
        capacitances = read_capacitances(args.netlist)
        print(f"coupling.py: {args.netlist}, {len(capacitances)} net pairs")
        for pair in pairs:
            rows = compare(capacitances, pair, pairs)
            print(f"coupling to {pair[0]} and {pair[1]}, fF")
            print(f"  {'net':<14} {pair[0]:>8} {pair[1]:>8} {'difference':>10}")
            for label, a, b in rows:
                print(f"  {label:<14} {a * 1e15:8.3f} {b * 1e15:8.3f} {(b - a) * 1e15:+10.3f}")
            nets = [row for row in rows if "|" not in row[0]]
            print(f"  {'total':<14} {sum(r[1] for r in nets) * 1e15:8.3f} {sum(r[2] for r in nets) * 1e15:8.3f}")
    except CouplingError as error:
        sys.exit(f"coupling.py: {error}")


if __name__ == "__main__":
    main()
