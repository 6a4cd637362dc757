# Sanlyx

Sanlyx is a Python 3.11 library of layout generators for current-mode continuous-time filters on the IHP SG13G2 process (ihp-sg13g2 under `$PDK_ROOT`). Each generator is a frozen dataclass with typed fields in micrometres, amperes, ohms and farads, and every field is checked against its range when the generator is made. A generator writes three views of its cell: a SPICE subcircuit, a GDS drawn through `klayout.db` with the kit's SG13_dev PCells (parameters passed as strings), and a LEF abstract.

The library is proved on the electronically tunable second-order filter of the ECCII paper (High-Order Current-Mode Tunable Filter Design with the CMOS ECCII, section 3), rebuilt at 3.3 V. The specification of that filter is the project's binding target.

## What exists

| cell | generator | contents | status |
|---|---|---|---|
| sub_ring | `sanlyx.primitives.guard_ring.GuardRing` | closed p+ substrate ring tied to VSS, around one npn13G2 | DRC, LVS, PEX and LEF pass in `signoff run` |
| nwell_ring | `sanlyx.primitives.guard_ring.GuardRing` | closed n+ ring in NWell tied to VDD, around one sg13_hv_pmos | DRC, LVS, PEX and LEF pass in `signoff run` |
| hbt_quad | `sanlyx.primitives.hbt_quad.HbtQuad` | npn13G2 devices A to D, 12 separate Nx = 1 units each, common centroid, a ring of dummies and its own substrate ring | DRC, LVS, PEX and LEF pass in `signoff run` |

signoff's LVS needs at least one device in a schematic, so each ring is signed off around one device of the kind that it guards. Other generators call `draw_ring` to put the same ring around their own contents.

Everything else of the specification (the MOS, resistor and capacitor arrays, the ECCII, the bias block, the biquad, its benches and the studies) is not built yet. Each such part is a row of `signoff/pending`, which CI prints.

## Set-up

You need the machine's tools on `PATH` (KLayout, Magic, Netgen, ngspice and `signoff`) and `PDK_ROOT` pointing at the folder that holds ihp-sg13g2. Install the package and its Python dependencies (klayout, numpy, sympy, pytest) with

    python3 -m pip install -e .

Then two commands do the work:

    make         # build every layout and netlist from source into build/
    make test    # run the tests, the project's own layout checks and signoff run signoff/sanlyx.toml

`make` leaves the committed views alone. After you change a generator, run `make views` (or `python3 -m sanlyx build CELL`) to rewrite `cells/CELL.spice` and `lef/CELL.lef`, and commit them, because signoff compares the committed views with a fresh build.

## Sign-off

`signoff` is a tool that the project needs and does not contain. It runs the kit's DRC deck, extracts each layout with Magic and matches it to its schematic with Netgen, writes the netlist with parasitics, checks the LEF against the layout, compares the committed views with the fresh build, plants the faults listed in `signoff/sanlyx.toml` and holds every figure to the specification's rows in the locked `signoff/sanlyx.limits.toml`. Read `signoff help` for its checks.

The last line that `signoff run` prints is its verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the state of the project while parts of the specification are not built.

## Using the generators

    from sanlyx.primitives.hbt_quad import HbtQuad

    quad = HbtQuad(name="gain_quad", units=12)
    quad.write_all("build/gds", "build/cells", "build/lef")

`python3 -m sanlyx list` prints the library's cells with their parameters and ports. A field out of its range raises `ValueError` naming the field, its value and the range. A kit other than ihp-sg13g2 is refused.

### hbt_quad

The units of each device are placed in pairs mirrored through the array centre, so the mean of each device's unit centres is the array centre. The unit count must therefore be even (2 to 32). The kit models npn13G2 mismatch as a 10 % area factor on each instance, whatever its Nx, so only separate instances average it down (2.9 % sigma per device with 12 units).

| port | meaning |
|---|---|
| CA, BA, EA | collector, base and emitter of device A |
| CB, BB, EB | device B |
| CC, BC, EC | device C |
| CD, BD, ED | device D |
| VSS | substrate, the guard ring and every dummy terminal |

Ports are on Metal4 spines at the top edge. Each row of units has one Metal3 track for each net, and each unit reaches its tracks through Metal2. `emitter_ratio_a` sets the emitter count of device A against the others (1 by default). The units of A that it leaves out stay in the array as dummies, so the centroid does not move.

### Guard rings

`draw_ring(cell, inner_box, well, width, net)` draws a closed contacted ring whose Activ starts at `inner_box`. A substrate ring is p+ Activ in pSD, and an n-well ring is n+ Activ in an NWell that also covers the box inside.

## Layout check

    python3 -m sanlyx.checks.guard_ring build/gds/hbt_quad.gds

reports every npn13G2 that is not enclosed by a closed substrate ring tied to VSS that encloses no device other than npn13G2. An outer ring of a larger cell that also holds MOS devices, resistors or capacitors does not count. It exits with 1 when it finds such a device and with 2 when it can't run (a missing or unreadable file, or a file with no npn13G2).

## Layout of the repository

| path | contents |
|---|---|
| src/sanlyx/ | the package: units, kit access, writers, primitives and checks |
| cells/, lef/ | generated SPICE subcircuits and LEF abstracts, committed |
| signoff/ | the signoff configuration, the locked limits copied from the project's lock, and `pending` |
| tests/ | pytest tests, with inputs written here in tests/cases/ and the fault patches in tests/faults/ |
| doc/ | the design review |
| build/ | everything generated, never committed |
