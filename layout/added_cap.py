"""Wiring capacitance that an extracted netlist adds on each named net, summed over its capacitors."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from extract import ExtractError, logical_lines, net, number, print_added  # noqa: E402


def added(text, nets):
    """Per named net, the capacitance to every other net in farads."""
    found = {name: defaultdict(float) for name in nets}
    seen = set()
    for line_number, line in logical_lines(text):
        words = line.split()
        seen.update(net(word) for word in words[1:] if "=" not in word)
        if not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise ExtractError(f"line {line_number}: capacitor not understood: {line}")
        try:
            farads = number(words[3])
        except ValueError:
            raise ExtractError(f"line {line_number}: capacitor value not understood: {line}") from None
        a, b = net(words[1]), net(words[2])
        for side, other in ((a, b), (b, a)):
            if side in found:
                found[side][other] += farads
    missing = [name for name in nets if name not in seen]
    if missing:
        raise ExtractError(f"no net {' '.join(missing)} in the netlist")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    options = parser.parse_args()
    try:
        found = added(Path(options.netlist).read_text(), options.nets)
    except (ExtractError, OSError) as error:
        print(f"added_cap: {error}", file=sys.stderr)
        return 1
    print_added(found, options.nets)
    return 0


if __name__ == "__main__":
    sys.exit(main())
