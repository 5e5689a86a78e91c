# S net coupling

import argparse
import re
import sys
from collections import defaultdict

UNITS = [f"S{unit}" for unit in range(32)]
BINARY = [f"SB{bit}" for bit in range(5)]
CURRENT_UA = {**{net: 32.0 for net in UNITS}, **{f"SB{bit}": float(2 ** bit) for bit in range(5)}}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


def value(text):
    """Read a SPICE number such as 1.2e-15, 1.2f or 3.4fF, in farads."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_capacitors(path):
    """Return every capacitor of the netlist as (first net, second net, farads)."""
    with open(path) as handle:
        text = handle.read()

    # Join continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    capacitors = []
    for number, line in lines:
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"line {number}: capacitor without a value: {line.strip()}")
        try:
            capacitors.append((words[1], words[2], value(words[3])))
        except ValueError as error:
            raise ValueError(f"line {number}: {error}") from None
    return capacitors


def s_net(name):
    """Return the canonical S net name (S5, SB2), or None for any other net."""
    upper = name.upper()
    return upper if upper in CURRENT_UA else None


def measure(capacitors):
    """Sum the S-to-S coupling and each S net's wiring capacitance."""
    pairs = defaultdict(float)
    count = 0
    wiring = defaultdict(float)
    for first, second, farads in capacitors:
        a, b = s_net(first), s_net(second)
        if first == second:
            continue
        for net in (a, b):
            if net:
                wiring[net] += farads
        if a and b and a != b:
            pairs[tuple(sorted((a, b)))] += farads
            count += 1
    return pairs, count, wiring


def spread(values):
    return min(values), max(values), max(values) - min(values)


def main():
    parser = argparse.ArgumentParser(description="S-to-S and S wiring capacitance of the extracted cell array")
    parser.add_argument("netlist", nargs="?", default="build/extracted/cell_array.spice")
    parser.add_argument("--top", type=int, default=5, help="largest net pairs to list")
    arguments = parser.parse_args()

    # Read the extracted netlist
    print(f"coupling: reading {arguments.netlist}", flush=True)
    try:
        capacitors = read_capacitors(arguments.netlist)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"coupling: cannot read the netlist: {error}", file=sys.stderr)
        return 2
    print(f"  {len(capacitors)} capacitors", flush=True)

    # Check that every S net was extracted
    pairs, count, wiring = measure(capacitors)
    missing = [net for net in UNITS + BINARY if net not in wiring]
    if missing:
        print(f"coupling: no wiring capacitance on {', '.join(missing)}", file=sys.stderr)
        return 1

    # Report the coupling between different S nets
    total = sum(pairs.values())
    print(f"S-to-S total: {total * 1e15:.1f} fF in {count} capacitors between {len(pairs)} net pairs")
    units = {pair: farads for pair, farads in pairs.items() if pair[0] in UNITS and pair[1] in UNITS}
    print(f"S-to-S between units: {sum(units.values()) * 1e15:.1f} fF between {len(units)} net pairs")
    if pairs:
        ranked = sorted(pairs.items(), key=lambda item: -item[1])
        (a, b), largest = ranked[0]
        print(f"S-to-S largest: {largest * 1e15:.2f} fF ({a} to {b})")
        for (a, b), farads in ranked[:arguments.top]:
            print(f"  {a:>4} to {b:<4} {farads * 1e15:7.2f} fF")
    else:
        print("S-to-S largest: 0.00 fF")

    # Report each S net's coupling to other S nets
    coupled = defaultdict(float)
    for (a, b), farads in pairs.items():
        coupled[a] += farads
        coupled[b] += farads

    # Report the wiring of the units and the binary cells apart
    print(f"{'net':>5} {'wiring fF':>10} {'fF/uA':>7} {'to S fF':>8}")
    for net in UNITS + BINARY:
        farads = wiring[net]
        print(f"{net:>5} {farads * 1e15:10.2f} {farads * 1e15 / CURRENT_UA[net]:7.3f} "
              f"{coupled[net] * 1e15:8.2f}")
    low, high, width = spread([wiring[net] * 1e15 for net in UNITS])
    print(f"units S wiring: {low:.2f} to {high:.2f} fF, spread {width:.2f} fF")
    low, high, width = spread([wiring[net] * 1e15 for net in BINARY])
    print(f"binary S wiring: {low:.2f} to {high:.2f} fF, spread {width:.2f} fF")
    unit_per_ua = sum(wiring[net] for net in UNITS) / len(UNITS) / 32.0
    ratios = [wiring[net] / CURRENT_UA[net] / unit_per_ua for net in BINARY]
    print(f"binary S wiring per uA: {min(ratios):.2f} to {max(ratios):.2f} times a unit's mean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
