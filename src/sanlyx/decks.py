"""ECCII- benches from the ECCII+ ones"""

from __future__ import annotations

import re
import sys
from collections.abc import Sequence
from pathlib import Path

# Decks of the ECCII+ that have an ECCII- twin, in benches/
PLUS_DECKS = ("k", "eccii_ac", "eccii_hd2", "eccii_op", "eccii_off", "eccii_range")

TITLE = re.compile(r"^ECCII\+ ")
POLARITY = re.compile(r"^\.param polarity = 1$", re.MULTILINE)
INSTANCE = re.compile(r"^(xdut( \S+){9}) eccii$", re.MULTILINE)


class DeckError(ValueError):
    """A deck that the twin can't be made from; the message names it."""


def minus_text(text: str, source: str) -> str:
    """The ECCII- deck: its title, the polarity parameter and the cell changed, nothing else."""
    lines = text.split("\n", 1)
    if len(lines) < 2 or not TITLE.match(lines[0]):
        raise DeckError(f"{source}: the title line does not start with 'ECCII+ '")

    # Change the polarity line, where the deck has one, and exactly one instance
    body, polarities = POLARITY.subn(".param polarity = -1", lines[1])
    if polarities > 1:
        raise DeckError(f"{source}: {polarities} lines '.param polarity = 1', expected at most one")
    body, instances = INSTANCE.subn(r"\1 eccii_minus", body)
    if instances != 1:
        raise DeckError(f"{source}: {instances} instances of eccii with nine ports, expected one")

    title = TITLE.sub("ECCII- ", lines[0])
    note = f"* Written by python3 -m sanlyx.decks from {source}; edit that deck, not this one"
    return f"{title}\n{note}\n{body}"


def minus_path(plus: Path) -> Path:
    return plus.with_name(f"{plus.stem}_minus{plus.suffix}")


def write(folder: Path, names: Sequence[str] = PLUS_DECKS) -> list[Path]:
    written = []
    for name in names:
        plus = folder / f"{name}.spice"
        if not plus.is_file():
            raise DeckError(f"{plus}: missing")
        target = minus_path(plus)
        target.write_text(minus_text(plus.read_text(), f"benches/{plus.name}"))
        print(f"wrote {target}", file=sys.stderr)
        written.append(target)
    return written


def main(argv: Sequence[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    folder = Path(argv[0]) if argv else Path("benches")
    try:
        write(folder)
    except DeckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
