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
RAILS = ("VDD", "VSS")
FORMS = ("corner", "units")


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


def same_value(text: str) -> str | float:
    """A parameter's value as a number where it is one, so that 0.9u and 9e-7 compare equal."""
    try:
        return number(text)
    except Garbled:
        return text.lower()


def on_one_rail(nets: list[str], rails: tuple[str, ...]) -> bool:
    """Every terminal on the same supply net, so the device carries no current and its capacitances are shorted."""
    names = {net.lower() for net in nets}
    return len(names) == 1 and names <= {rail.lower() for rail in rails}


def instance_order(name: str) -> tuple[str, int, str]:
    found = re.match(r"^(\D*)(\d+)$", name)
    return (found.group(1).lower(), int(found.group(2)), name) if found else (name.lower(), -1, name)


def convert(text: str, cell: str, form: str = "corner",
            rails: tuple[str, ...] = RAILS) -> tuple[str, dict[str, int]]:
    """The netlist that signoff simulates, from Magic's netlist of the cell.

    Both forms join each MOS's parallel fingers into one instance, give every npn13G2 selft=0 unless it has a
    value, and drop every kit device whose terminals all sit on one rail. Fingers of one model with the same four
    nets, length and finger width become one instance whose w, ad, as, pd and ps are the sums and whose ng is the
    finger count; drain and source are taken in either order, as the models are symmetric.

    The corner form also joins npn13G2 units whose four nets and every parameter agree into one instance with
    m = N, which is exact without mismatch. The units form keeps every npn13G2 unit its own instance, because the
    kit draws one mismatch factor for each instance and an m = N instance would take one draw for all N."""
    if form not in FORMS:
        raise ValueError(f"form {form!r} is none of {', '.join(FORMS)}")
    lines = text.splitlines()
    opening = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    closing = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(opening) != 1 or len(closing) != 1 or closing[0] < opening[0]:
        raise Garbled("the netlist must hold exactly one .subckt and its .ends")
    if lines[opening[0]].split()[1] != cell:
        raise Garbled(f"the netlist's subcircuit is {lines[opening[0]].split()[1]}, not {cell}")

    groups: dict[tuple, list[dict[str, str]]] = {}
    units: dict[tuple, list[tuple[str, list[str], dict[str, str]]]] = {}
    kept: list[str] = []
    counts = {"fingers": 0, "instances": 0, "npn": 0, "npn_instances": 0, "dropped": 0}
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
            if on_one_rail(words[1:5], rails):
                counts["dropped"] += 1
                continue
            drain, gate, source, bulk = words[1:5]
            fingers = int(values.get("ng", "1"))
            finger = round(number(values["w"]) / fingers, 12)
            key = (words[5].lower(), *sorted((drain, source)), gate, bulk, values["l"], finger, values.get("pre_layout", "1"))
            groups.setdefault(key, []).append(values)
            counts["fingers"] += fingers
        elif kind == "X" and len(words) >= 6 and NPN.match(words[5]):
            values = parameters(words[6:], line)
            values.setdefault("selft", "0")
            if on_one_rail(words[1:5], rails):
                counts["dropped"] += 1
                continue
            count = values.pop("m", "1")
            if not count.isdigit() or int(count) < 1:
                raise Garbled(f"an npn13G2 whose m is not a whole number of units: {line}")
            counts["npn"] += int(count)
            if form == "units":
                given = [f"{name}={value}" for name, value in values.items()]
                names = [words[0]] if int(count) == 1 else [f"{words[0]}_{unit}" for unit in range(1, int(count) + 1)]
                kept += [" ".join([name, *words[1:6], *given]) for name in names]
            else:
                key = (words[5].lower(), *(net.lower() for net in words[1:5]),
                       *sorted((name, same_value(value)) for name, value in values.items()))
                units.setdefault(key, []).extend([(words[0], words[1:6], values)] * int(count))
        elif kind in "XCR":
            kept.append(line)
        else:
            raise Garbled(f"an element this script does not know: {line}")

    # One MOS instance a group of fingers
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

    # One npn13G2 instance a group of equal units, in an order that does not depend on the extraction's
    joined = []
    if form == "corner":
        for key in sorted(units, key=lambda key: tuple(map(str, key))):
            members = units[key]
            name, terminals, values = min(members, key=lambda member: instance_order(member[0]))
            words = [name, *terminals, *(f"{parameter}={value}" for parameter, value in values.items())]
            if len(members) > 1:
                words.append(f"m={len(members)}")
            joined.append(" ".join(words))
        counts["npn_instances"] = len(joined)
    else:
        counts["npn_instances"] = counts["npn"]

    body = lines[:opening[0] + 1] + merged + joined + kept + lines[closing[0]:]
    how = "npn13G2 units joined with m" if form == "corner" else "every npn13G2 unit apart"
    header = (f"* {cell}, extracted by Magic through signoff extract; {form} netlist written by sanlyx.extraction "
              f"with MOS fingers joined, {how}, and devices with every terminal on one rail dropped")
    if body and body[0].startswith("*"):
        body = body[1:]
    return "\n".join([header, *body]) + "\n", counts


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sanlyx.extraction")
    parser.add_argument("netlist", type=Path, help="signoff extract's CELL.spice")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", type=Path, help="write the corner netlist here")
    parser.add_argument("--units", type=Path, help="write the Monte Carlo netlist, every npn13G2 unit apart, here")
    parser.add_argument("--rail", action="append", help="a supply net (default VDD and VSS)")
    args = parser.parse_args(argv)
    targets = {form: path for form, path in (("corner", args.corner), ("units", args.units)) if path is not None}
    if not targets:
        parser.error("give --corner, --units or both")
    rails = tuple(args.rail) if args.rail else RAILS

    # Convert both forms before writing either
    written = {}
    try:
        text = args.netlist.read_text()
        for form in targets:
            written[form] = convert(text, args.cell, form, rails)
    except (OSError, UnicodeDecodeError, Garbled) as error:
        print(f"sanlyx.extraction: {error}", file=sys.stderr)
        return 1
    for form, path in targets.items():
        netlist, counts = written[form]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist)
        print(f"{args.cell} {form}: {counts['fingers']} MOS fingers in {counts['instances']} instances, "
              f"{counts['npn']} npn13G2 units in {counts['npn_instances']} instances, "
              f"{counts['dropped']} devices on one rail dropped, written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
