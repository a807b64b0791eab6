#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

SIDES = "ab"

# Magic adds metal4-over-metal3 capacitance across each flying MiM plate, although the capm plate tied to metal4 lies
# between the two metals and the MiM model already counts that area, so the copy leaves it out


def pair(side):
    return {f"fly_{side}", f"drv_{side}"}


def strip(text):
    """text without exactly one capacitor between fly and drv on each side; returns the text and the removed lines."""
    kept, removed = [], {side: [] for side in SIDES}
    for line in text.splitlines(keepends=True):
        words = line.split()
        side = next((side for side in SIDES if words[:1] and words[0][0] in "cC" and len(words) >= 4
                     and set(word.lower() for word in words[1:3]) == pair(side)), None)
        if side is None:
            kept.append(line)
        else:
            removed[side].append(line.strip())
    for side, lines in removed.items():
        if len(lines) != 1:
            raise ValueError(f"found {len(lines)} capacitors between fly_{side} and drv_{side}, expected exactly one")
    return "".join(kept), [removed[side][0] for side in SIDES]


def main():
    parser = argparse.ArgumentParser(description="copies an extracted core without the fly to drv capacitors")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    if not args.netlist.is_file():
        sys.exit(f"without_overlap: {args.netlist} is missing")
    try:
        text, removed = strip(args.netlist.read_text())
    except ValueError as error:
        sys.exit(f"without_overlap: {args.netlist}: {error}")
    args.out.write_text(text)
    for line in removed:
        print(f"without_overlap: removed {line}")


if __name__ == "__main__":
    main()
