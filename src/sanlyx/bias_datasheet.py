"""Bias block datasheet from sign-off runs"""

from __future__ import annotations

import argparse
import shlex
import sys
from pathlib import Path

from .blocks.bias import PIN_WEIGHTS, PMOS_LEGS, BiasBlock
from .datasheet import (REFUSED, Abstract, DatasheetError, collect_runs, figures_section, heading, read_figures,
                        read_lef, table, valid_date, write_page)

PROGRAM = "python3 -m sanlyx.bias_datasheet"
CELL = "bias"


def description(block: BiasBlock) -> list[str]:
    weights = ", ".join(f"Kj_{pin} adds {weight}" for pin, weight in enumerate(PIN_WEIGHTS[:block.code_pins]))
    return [
        "The bias block feeds the eight ECCIIs of the biquad. A self-biased reference sets the unit current of "
        "25 uA, so that each ECCII receives I_A = IA1 + IA2 = 50 uA and the follower bias IF = I_C / 4 = 25 uA, "
        f"and {block.slices} slices of switched, cascoded unit legs deliver the currents, one slice per ECCII. "
        "k = I_B / I_A depends only on the matching of the unit legs and of the conversion mirror, never on the "
        "reference's absolute value.",
        "",
        f"#. The reference is a PTAT plus CTAT sum on npn13G2 and rppd. Two NMOS of equal size hold the diode "
        f"Q1 and the top of R1 at one voltage, R1 sits over {block.ratio_units} units of Q2, and each branch "
        f"has R2 ({block.ctat_segments} segments of R1) from that voltage to VSS, so that the branch current is "
        "VT ln(ratio) / R1 plus V_BE / R2. The ratio of R2 to R1 gives the sum a slightly positive "
        "temperature coefficient, which offsets the rppd corners (low at the cold corners, high at the hot "
        "ones).",
        "#. The start-up circuit senses a small copy of the core current against a chain of long NMOS "
        "leakers. While the core is off, the leakers hold the sense node low, an inverter turns on an NMOS "
        "that pulls the core's PMOS gate down, and the core starts. Once it runs, the copy lifts the sense "
        "node and the injector is off. The leakers carry the start-up circuit's only current after start.",
        "#. The lines: a copy of the core current feeds the cascoded NMOS diode of the gate line VGN, and the "
        f"conversion mirror ({block.conversion_units} NMOS units from VGN into a cascoded PMOS diode of "
        f"{block.conversion_units} units) sets the PMOS gate line VGP. Two equal pairs of cascode biases "
        "serve the diodes and the slices apart, so that a switching slice, which pulls on its pair, does not "
        "move VGN and VGP. Each line carries MOS capacitors.",
        "#. Each slice has PMOS legs for " + ", ".join(PMOS_LEGS) + " and "
        f"{sum(PIN_WEIGHTS[:block.code_pins])} NMOS legs for IB, each a mirror device under a cascode. A leg "
        "is turned on and off through its cascode gate: a long switch takes the gate to VCN or VCP, and a "
        "switch in series with a limiter of about 75 nA takes it to its rail, with a MOS capacitor on the gate, "
        "so that a leg turns on and off over several us. The mirror device's gate charge, which changes between "
        "triode and saturation, then reaches the other slices through VGN and VGP slowly enough. This holds "
        "with the stepped slice's pins held at fixed voltages. With an ECCII on the stepped slice, the other "
        "slices' legs fail the 0.5 % of row slice_switch_disturb for a moment as the ECCII wakes and its bias "
        "pins jump from near 0 V to their operating voltages, so the other ECCIIs see a short bias glitch at a "
        "mode change.",
        "",
        f"The code of slice j is n = the sum of its code pins' weights ({weights}), and I_B = n x 25 uA, so "
        "k = n / 2. n = 0 turns every leg of the slice off, IA1, IA2 and IF included, and a leg that is off "
        "has its cascode gate at a rail.",
        "",
    ]


def ports(block: BiasBlock) -> list[str]:
    body = [
        ("IA1_j, IA2_j", "sourced", "25 uA each into the ECCII's gain-cell diodes, 0 at n = 0"),
        ("IF_j", "sourced", "25 uA of follower bias, 0 at n = 0"),
        ("IB_j", "sunk", "n x 25 uA, the tail of the ECCII's output pair"),
        *((f"Kj_{pin}", "input", f"code pin of weight {weight}, 3.3 V logic")
          for pin, weight in enumerate(PIN_WEIGHTS[:block.code_pins])),
        ("VDD, VSS", "supply", "3.3 V and 0 V"),
    ]
    return table("", ("pin", "direction", "meaning"), body) + [
        "", f"j runs from 1 to {block.slices}, one slice per ECCII in signal order.", ""]


def layout(abstract: Abstract, figures: dict[str, float]) -> list[str]:
    text = [
        "The slices sit in one row at the ECCII's width, with each slice's output pins on Metal5 at the bottom "
        "edge, at the x of the ECCII's bias pins, so that the block sits on top of the row of ECCIIs. The code "
        "pins leave the top edge within their slice, and the reference, start-up and line drivers sit beyond "
        "the last slice. The area and the wiring capacitance are signoff's figures of the run named below.",
        "",
    ]
    text += table("", ("cell", "size (um)", "area (um2)", "wiring (fF)"), [
        (abstract.cell, f"{abstract.size[0]:.3f} x {abstract.size[1]:.3f}",
         f"{figures[f'{abstract.cell}.area_um2']:.0f}", f"{figures[f'{abstract.cell}.wiring_fF']:.0f}")])
    slice_one = BiasBlock().slice_ports(1)
    first = [(name, layer, f"{(box[0] + box[2]) / 2:.3f}", f"{box[2] - box[0]:.3f}")
             for name, layer, box in sorted(abstract.pins, key=lambda pin: pin[2][0]) if name in slice_one]
    text += ["", "Pins of slice 1, x of each rectangle's centre from the cell's left edge:", ""]
    text += table("", ("pin", "layer", "x (um)", "width (um)"), first)
    return text


def render(entries: list, runs: list[str], date: str, command: str,
           drawn: tuple[Abstract, dict[str, float]] | None) -> str:
    block = BiasBlock()
    text = [f".. Generated by {command}. Rerun it after a sign-off run instead of editing this file.", ""]
    text += heading("Bias block", "=")
    text += description(block)
    text += heading("Pins", "-")
    text += ports(block)
    if drawn is not None:
        text += heading("Layout", "-")
        text += layout(*drawn)
    text += figures_section(entries, runs, date)
    return "\n".join(text).rstrip() + "\n"


def write(runs: list[tuple[Path, Path, str]], date: str, out: Path, command: str, lef: Path | None = None,
          report: Path | None = None) -> Path:
    """Write the page from the runs given as (spec folder, configuration, command); a row in two runs is refused."""
    entries = collect_runs(runs, (CELL,))
    if not entries:
        raise DatasheetError(f"no row of {CELL} in {', '.join(str(config) for _, config, _ in runs)}")

    drawn = None
    if lef is not None:
        drawn = (read_lef(Path(lef) / f"{CELL}.lef", CELL, BiasBlock().subckt().ports),
                 read_figures(report or Path(runs[0][0]).parent / "report.json", (CELL,)))
    page = render(entries, [command_line for _, _, command_line in runs], date, command, drawn)
    return write_page(out, page, entries)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Write the bias block's datasheet from the "
                                     "spec folders that signoff run or signoff sim leaves.")
    parser.add_argument("--spec", required=True, type=Path, action="append", help="folder with table.md and "
                        "values.csv; repeat with --config and --run for each further run")
    parser.add_argument("--config", required=True, type=Path, action="append", help="configuration of that run")
    parser.add_argument("--run", required=True, action="append", help="the command that made the spec folder")
    parser.add_argument("--date", required=True, type=valid_date, help="the day of the runs, YYYY-MM-DD")
    parser.add_argument("--out", type=Path, default=Path("doc/bias.rst"), help="page to write")
    parser.add_argument("--lef", type=Path, help="folder of the LEF, for the layout section")
    parser.add_argument("--report", type=Path, help="signoff's report.json, default beside the first spec folder")
    args = parser.parse_args(argv)
    if not len(args.spec) == len(args.config) == len(args.run):
        parser.error(f"{len(args.spec)} --spec, {len(args.config)} --config and {len(args.run)} --run given; "
                     "each run needs one of each")
    if not all(run.strip() for run in args.run):
        parser.error("--run is empty")
    try:
        write([(spec, config, run.strip()) for spec, config, run in zip(args.spec, args.config, args.run)],
              args.date, args.out, f"{PROGRAM} {shlex.join(argv)}", args.lef, args.report)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return REFUSED
    return 0


if __name__ == "__main__":
    sys.exit(main())
