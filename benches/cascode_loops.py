"""Output-cascode loop margins of the ECCII"""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from sanlyx.analysis.loop_gain import LoopError, break_gate, combine, margin, read_ratio  # noqa: E402

# Regulated cascodes of the Z mirrors: the cascode's drain and source nets (XMPZOC and XMNZOC of the
# schematic) and the net its amplifier drives
LOOPS = {"pmos": (("Z", "QZO"), "RGP"), "nmos": (("ZX", "WZO"), "RGN")}

# Z loads as (25 kOhm branch, 42 pF branch, 0 V sense branch) resistances; 1e12 is off
LOADS = {"c42p": ("1e12", "1m", "1e12"), "r25k": ("25k", "1e12", "1e12"), "sense": ("1e12", "1e12", "1m")}

DECK = """ECCII output-cascode loops, {cell}
.include {header}
.include {netlist}
.param ia = 25u
.param vcm = {{vdd / 2}}

vdd vdd 0 {{vdd}}
vcm vcm 0 {{vcm}}
iia1 vdd ia1 {{ia}}
iia2 vdd ia2 {{ia}}
iif vdd if {{ia}}
iib ib 0 {{2 * ia}}
vy y 0 {{vcm}}
xdut y x z ia1 ia2 ib if vdd 0 {ports} {cell}
rx x vcm 25k

* Z loads; the inductor holds Z at VCM for the OP and opens above a few hertz
lz z vcm 1e6
rzr z vcm 1e12
rzc z zc 1e12
czc zc vcm 42p
rzs z vcm 1e12

{sources}
.control
set num_threads=1
set wr_singlescale
{runs}
.endc
.end
"""


def sources() -> str:
    lines = []
    for name, (_, gate) in LOOPS.items():
        lines.append(f"vinj_{name} {gate.lower()}_drive {gate.lower()} dc 0 ac 0")
        lines.append(f"iinj_{name} 0 {gate.lower()}_drive dc 0 ac 0")
    return "\n".join(lines)


def runs(points: int, start: str, stop: str) -> str:
    lines = []
    for load, (resistor, capacitor, sense) in LOADS.items():
        lines += [f"alter rzr {resistor}", f"alter rzc {capacitor}", f"alter rzs {sense}"]
        for name, (_, gate) in LOOPS.items():
            drive, back = f"{gate.lower()}_drive", gate.lower()

            # Inject a voltage in series with the cascode gate
            lines += [f"alter vinj_{name} ac = 1", f"ac dec {points} {start} {stop}",
                      f"let tv = -v({back}) / v({drive})",
                      f"let tvr = real(tv)", f"let tvi = imag(tv)",
                      f"wrdata {load}_{name}_v.txt tvr tvi", f"alter vinj_{name} ac = 0"]

            # Inject a current into the gate side
            lines += [f"alter iinj_{name} ac = 1", f"ac dec {points} {start} {stop}",
                      f"let ia = i(vinj_{name})", "let ti = ia / (1 - ia)",
                      f"let tir = real(ti)", f"let tii = imag(ti)",
                      f"wrdata {load}_{name}_i.txt tir tii", f"alter iinj_{name} ac = 0"]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True, help="eccii or eccii_minus")
    parser.add_argument("--points", type=int, default=20, help="points a decade")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        # Break both loops; each stays closed while its sources are off
        text = netlist.read_text()
        for device, gate in LOOPS.values():
            text = break_gate(text, arguments.cell, device, gate, f"{gate}_DRIVE")
        broken = folder / "loops_cells.spice"
        broken.write_text(text)
        ports = " ".join(f"{gate.lower()} {gate.lower()}_drive" for _, gate in LOOPS.values())
        deck = folder / "loops.sp"
        deck.write_text(DECK.format(cell=arguments.cell, header=header, netlist=broken, ports=ports,
                                    sources=sources(), runs=runs(arguments.points, "10k", "1g")))
        print(f"wrote {deck}", file=sys.stderr)

        # Simulate on one thread
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
        (folder / "loops.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "Error" in result.stdout + result.stderr:
            raise LoopError(f"ngspice failed with exit code {result.returncode}; see {folder / 'loops.log'}")

        # Combine the injections of each loop and load
        figures = []
        for load in LOADS:
            for name in LOOPS:
                freq, tv = read_ratio(folder / f"{load}_{name}_v.txt")
                freq_i, ti = read_ratio(folder / f"{load}_{name}_i.txt")
                if not np.allclose(freq, freq_i):
                    raise LoopError(f"the two injections of {load} {name} differ in frequencies")
                result_margin = margin(freq, combine(tv, ti))
                figures.append((f"pm_{name}_{load}_deg", result_margin.phase_margin_deg))
                figures.append((f"ugb_{name}_{load}_mhz", result_margin.crossover_hz / 1e6))
    except (LoopError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    worst = min(value for name, value in figures if name.startswith("pm_"))
    print(f"pm_min_deg = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
