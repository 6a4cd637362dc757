"""Extracted netlist in the schematic's terms"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(hv|lv)_[np]mos$", re.IGNORECASE)
NPN = re.compile(r"^npn13g2$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)([munpf]?)$", re.IGNORECASE)


class Garbled(ValueError):
    """A line that this script can't read."""


def number(text: str) -> float:
    found = NUMBER.match(text)
    if not found:
        raise Garbled(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def parameters(words: list[str], line: str) -> dict[str, str]:
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise Garbled(f"{word!r} is not key=value in: {line}")
        values[key.lower()] = value
    return values


def convert(text: str, cell: str) -> tuple[str, dict[str, int]]:
    """Join each MOS's parallel fingers into one instance and give every npn13G2 selft=0.

    Magic writes a device for every finger. Fingers of one model with the same four nets, length and finger
    width become one instance whose w, ad, as, pd and ps are the sums and whose ng is the finger count;
    drain and source are taken in either order, as the models are symmetric."""
    lines = text.splitlines()
    opening = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    closing = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(opening) != 1 or len(closing) != 1 or closing[0] < opening[0]:
        raise Garbled("the netlist must hold exactly one .subckt and its .ends")
    if lines[opening[0]].split()[1] != cell:
        raise Garbled(f"the netlist's subcircuit is {lines[opening[0]].split()[1]}, not {cell}")

    groups: dict[tuple, list[dict[str, str]]] = {}
    kept: list[str] = []
    counts = {"fingers": 0, "instances": 0, "npn": 0}
    for line in lines[opening[0] + 1:closing[0]]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise Garbled(f"continuation lines are not read: {line}")
        kind = words[0][0].upper()
        if kind == "X" and len(words) >= 6 and MOS.match(words[5]):
            values = parameters(words[6:], line)
            if "w" not in values or "l" not in values:
                raise Garbled(f"a MOS without w or l: {line}")
            drain, gate, source, bulk = words[1:5]
            fingers = int(values.get("ng", "1"))
            finger = round(number(values["w"]) / fingers, 12)
            key = (words[5].lower(), *sorted((drain, source)), gate, bulk, values["l"], finger, values.get("pre_layout", "1"))
            groups.setdefault(key, []).append(values)
            counts["fingers"] += fingers
        elif kind == "X" and len(words) >= 6 and NPN.match(words[5]):
            values = parameters(words[6:], line)
            if "selft" not in values:
                line += " selft=0"
            counts["npn"] += 1
            kept.append(line)
        elif kind in "XCR":
            kept.append(line)
        else:
            raise Garbled(f"an element this script does not know: {line}")

    # One instance a group
    merged = []
    for index, (key, members) in enumerate(groups.items()):
        model, first, second, gate, bulk, length, _, pre_layout = key
        sums = {name: sum(number(values[name]) for values in members) for name in SUMMED if name in members[0]}
        if any(set(values) - {"ng"} != set(members[0]) - {"ng"} for values in members):
            raise Garbled(f"fingers of {first} {gate} {second} differ in the parameters they give")
        fingers = sum(int(values.get("ng", "1")) for values in members)
        words = [f"XM{index}", first, gate, second, bulk, model]
        words += [f"{name}={sums[name]:.9g}" for name in SUMMED if name in sums]
        words += [f"l={length}", f"ng={fingers}"]
        words += [f"{name}={value}" for name, value in members[0].items() if name not in (*SUMMED, "l", "ng")]
        merged.append(" ".join(words))
    counts["instances"] = len(merged)
    body = lines[:opening[0] + 1] + merged + kept + lines[closing[0]:]
    header = f"* {cell}, extracted by Magic through signoff extract, fingers joined by sanlyx.extraction"
    if body and body[0].startswith("*"):
        body = body[1:]
    return "\n".join([header, *body]) + "\n", counts


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sanlyx.extraction")
    parser.add_argument("netlist", type=Path, help="signoff extract's CELL.spice")
    parser.add_argument("out", type=Path)
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    try:
        text, counts = convert(args.netlist.read_text(), args.cell)
    except (OSError, Garbled) as error:
        print(f"sanlyx.extraction: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"{args.cell}: {counts['fingers']} MOS fingers in {counts['instances']} instances, "
          f"{counts['npn']} npn13G2 with selft=0, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
