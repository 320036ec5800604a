"""Extracted netlist of a drawn block for the whole macro, with the devices whose every terminal
lies on one net left out (dummies tied to vss carry no current and only cost simulation time)."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from extract import ExtractError, logical_lines  # noqa: E402


def strip_tied(text, terminals=4):
    """The netlist without X lines of npn13G2 whose terminals all share one net, and their count."""
    out, dropped, subckt = [], 0, False
    for line_number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            subckt = True
        if head.startswith("x") and any(word.lower() == "npn13g2" for word in words):
            nets = words[1:1 + terminals]
            if len(words) < 2 + terminals or words[1 + terminals].lower() != "npn13g2":
                raise ExtractError(f"line {line_number}: npn13G2 with other than {terminals} nets: {line}")
            if len(set(nets)) == 1:
                dropped += 1
                continue
        out.append(line)
    if not subckt:
        raise ExtractError("no .subckt in the netlist")
    return "\n".join(out) + "\n", dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("out")
    options = parser.parse_args()
    try:
        text, dropped = strip_tied(Path(options.netlist).read_text())
    except (ExtractError, OSError) as error:
        print(f"macro_netlist: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(f"* {Path(options.netlist).name} for the whole macro, written by "
                                 f"layout/macro_netlist.py (generated): {dropped} tied devices left out\n" + text)
    print(f"{options.out}: {dropped} devices with every terminal on one net left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
