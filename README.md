# Sanlyx

Sanlyx is a Python 3.11 library of layout generators for current-mode continuous-time filters on the IHP SG13G2 process (ihp-sg13g2 under `$PDK_ROOT`). Each generator is a frozen dataclass with typed fields in micrometres, amperes, ohms and farads, and every field is checked against its range when the generator is made. A generator writes three views of its cell: a SPICE subcircuit, a GDS drawn through `klayout.db` with the kit's SG13_dev PCells (parameters passed as strings), and a LEF abstract.

The library is proved on the electronically tunable second-order filter of the ECCII paper (High-Order Current-Mode Tunable Filter Design with the CMOS ECCII, section 3), rebuilt at 3.3 V. The specification of that filter is the project's binding target.

## What exists

| cell | generator | contents | area (um2) |
|---|---|---|---|
| sub_ring | `guard_ring.GuardRing` | closed p+ substrate ring tied to VSS, around one npn13G2 | 99 |
| nwell_ring | `guard_ring.GuardRing` | closed n+ ring in NWell tied to VDD, around one sg13_hv_pmos | 34 |
| hbt_quad | `hbt_quad.HbtQuad` | npn13G2 devices A to D, 12 separate Nx = 1 units each, common centroid, a ring of dummies and its own substrate ring | 3223 |
| gain_quad | `hbt_quad.HbtQuad(units=96, self_heating=False)` | the ECCII's translinear quad: 96 units per device in a 20 by 20 grid with its dummy ring and its own substrate ring, 484 npn13G2 instances and 4 um Metal4 spines; 8758 fF of wiring capacitance by signoff's pex | 18170 |
| hv_nmirror | `mos_array.MosArray` | cascoded 1:1:1:1 sg13_hv_nmos mirror, 85 um2 of gate per leg, for the bias slices | 1804 |
| hv_pmirror | `mos_array.MosArray` | the same in sg13_hv_pmos | 1935 |
| hv_npair | `mos_array.MosArray` | sg13_hv_nmos differential pair, ABBA over BAAB | 365 |
| hv_ppair | `mos_array.MosArray` | sg13_hv_pmos differential pair, ABBA over BAAB | 401 |
| rppd_array8 | `res_array.ResArray` | eight interdigitated 25 kOhm rppd resistors (R1 to R8 of the biquad) | 2062 |
| cmim_array2 | `cap_array.CapArray` | two 42 pF cap_cmim capacitors from 16 units each, common centroid (C1 and C2 of the biquad) | 74740 |
| eccii, eccii_minus | `sanlyx.blocks.eccii.Eccii` | the ECCII+ and ECCII- at 3.3 V: a complementary-input, class-AB, Miller-compensated follower from Y to X, cascoded copies of its output devices, the translinear gain cell on gain_quad and 1:2 output mirrors with regulated cascodes; `polarity` picks +1 or -1. One column of 131.4 um by 518.205 um, the same for both polarities, with Y, X and Z at the bottom edge and IA1, IA2, IB and IF at the top | 68092 |
| bias | `sanlyx.blocks.bias.BiasBlock` | the bias block: PTAT plus CTAT reference on npn13G2 and rppd with its start-up circuit, the conversion mirror and cascode biases, and eight slices of switched, cascoded 25 uA legs (IA1, IA2, IF sourced, IB sunk, code pins Kj_0 to Kj_2); one row of 1287.8 um by 102.95 um, the slices at the ECCII's width with their output pins at the bottom edge under the ECCII's bias pins | 132577 |

The generators are in `sanlyx.primitives`. Every cell above passes DRC, LVS, PEX and LEF in `signoff run`, and the areas are the figures of that run. signoff's LVS needs at least one device in a schematic, so each ring is signed off around one device of the kind that it guards. Other generators call `draw_ring` to put the same ring around their own contents.

The ECCII's layout is judged on its extracted netlist: `make pex` (which `make test` runs before pytest and signoff) has signoff extract eccii and eccii_minus with wiring capacitance, and `python3 -m sanlyx.extraction` writes two netlists of each cell from that one extraction. Both join the fingers that the layout draws for each schematic MOS into one instance again, pass `selft=0` to every npn13G2, as the schematic does, and drop the dummies whose terminals all sit on one rail. The corner netlist (build/pex/corner/) also joins the npn13G2 units that share all four nets and every parameter into one kit instance with `m` set to their count, so each ECCII holds 6 npn13G2 instances. The units netlist (build/pex/units/) keeps each of its 391 units apart. Sign-off below says which configuration simulates which. Extraction with wire resistance (`parasitics = "rc"`) could not serve these cells: Magic cut every MOS finger onto a node of its own and gave the quad's emitter net resistances that its drawn 4 um metal does not have, and bench k found no operating point on that netlist. The tool rows of signoff/pending say what was seen, and the resistance of the quad's emitter tracks and of the ECCII's leads to them enters the k budget through a calculation from the drawn plan, `python3 -m sanlyx.analysis.track_resistance` (under hbt_quad below).

The ECCII's benches are in benches/ and in signoff/sanlyx.toml, each for both cells: `k` (the DC slope of i_z over i_x with X into 25 kOhm, at I_B / I_A = 0.5, 1 and 2 and Y at VCM - 0.8, VCM and VCM + 0.8 V, and with Y at VCM the Z offset, i_z interpolated to i_x = 0, whose Monte Carlo samples are the Z offset sigma rows), `eccii_ac` (the follower's unity-gain bandwidth and phase margin into 25 kOhm and open, r_x, r_z over Z's range, and the delay tau with X into 25 kOhm and into 12.5 kOhm, which split it into tau0 at zero load and the capacitance C_x at X whose current the copies pass on), `eccii_range` (DC sweeps of Y, X and Z over VCM +/- 1.4 V, post-processed into the terminal range and its margin), `eccii_hd2` (HD2 of i_z at 25 uA peak and 15 kHz from one coherent period after half a period of settling), `eccii_op` (the largest npn13G2 collector-emitter voltage, the base-current replica's included, at k = 0, 0.5, 1 and 2, the supply current at k = 0, 1 and 2, and the Y-X offset and the Z offset with X open, without mismatch), `eccii_off` (code 0: supply current and the currents into Y and Z) and `cascode_loops` (a command bench that breaks each regulated cascode of the Z mirrors at its gate and reads the loop gain by double injection). Each ECCII- deck is written from its ECCII+ deck by `python3 -m sanlyx.decks`; run it after you edit a deck, because a test compares them. Every simulation runs with one thread and `reltol=1e-5` (the `[spice]` table of the configuration), because at the default 1e-3 the DC slope of k moved by a few tenths of a percent between neighbouring points. The package `sanlyx.analysis` holds the scripts that benches post-process with: `fft` (HD2, HD3 and THD of a coherent record that ngspice wrote with `wrdata`), `terminal_range` (the terminal range and its margin against the required range at SIGNOFF_TEMP) and `loop_gain` (Middlebrook's combination of the two injections and the phase margin). `python3 -m sanlyx.datasheet` writes doc/eccii.rst from the spec/ folders of sign-off runs: give `--spec`, `--config` and `--run` once for each run, the corner configuration's first, and each row of the page names its run.

gain_quad and the cascode replica of the ECCII pass `selft=0` to the kit's npn13G2, which takes its thermal node out of the model. No unit of the quad dissipates more than 3 uW (about 30 mK of self-heating), while the thermal nodes of 484 instances made the DC solution take minutes of gmin stepping at some corners. hbt_quad keeps the kit's default.

`make gain-cell` runs the gain-cell study (300 fixed-seed Monte Carlo samples at 24, 48 and 96 units per device, three at a time; its last run, at 24, 48, 96 and 128 units four at a time while other runs shared the machine, spent 79 minutes of wall time in the Monte Carlo runs, as doc/gain_cell.rst records, so it is not part of `make test`); doc/gain_cell.rst holds its table and the count chosen. `make mismatch-groups` runs the same testbench over 40 seeds with the mismatch of one device group at a time and writes doc/mismatch_groups.rst, which shows where the HD2 and Z offset spread comes from; its last run, four jobs at a time while other runs shared the machine, took 83 minutes.

The bias block, `sanlyx.blocks.bias.BiasBlock` (cell bias), feeds the eight ECCIIs: a PTAT plus CTAT reference on npn13G2 and rppd with its start-up circuit, the conversion mirror that derives the NMOS gate line from the PMOS one, and one slice of switched, cascoded 25 uA legs per ECCII (IA1, IA2 and IF sourced, IB sunk, n x 25 uA for code n = Kj_0 + Kj_1 + 2 Kj_2). Its layout (`sanlyx.blocks.bias_layout`) puts the slices in one row at the ECCII's width with their output pins at the x of the ECCII's bias pins, so that the block sits on top of the row of ECCIIs. It is extracted by `make pex` like the ECCIIs. Its benches are `startup` (VDD ramped from a discharged 0 V in 1 us and in 1 ms), `bias_dc` (I_A, I_C / I_A, the block's own supply current and the start-up circuit's current after start), `slice_ratio` (I_B / (IA1 + IA2) against n / 2 at each code with the legs held at both ends of the ECCII pins' ranges, and the legs' current at code 0; its Monte Carlo row is in sanlyx_mc.toml) and `slice_switch` (one slice stepped from code 0 to 2 and back while the others stay at code 2, every leg held by a source at a fixed pin voltage). `sanlyx.analysis.bias_bench` reads their records, and refuses a run whose operating point came from ngspice's transient fallback. `python3 -m sanlyx.bias_datasheet` writes doc/bias.rst from the runs.

Everything else of the specification (the biquad and its benches) is not built yet. Each such part is a row of `signoff/pending`, which CI prints.

## Hand analysis and the reference model

`sanlyx.analysis.symbolic` writes the element equations of the ideal ECCII (v_x = v_y, i_y = 0, i_z = s k i_x), of the resistors and of the capacitors, wires eight of them as the architecture's biquad table gives, and solves the nodal equations with sympy for any k, R and C. It returns the current gain to IOUT and the transfer function to each node. Before it gives any f0, Q or gain, it recomputes f0 and Q from the derived denominator at k = 1 with equal R and C and refuses to go on unless they equal 1 / (2 pi R C) and 1 within 1e-9. The same module holds the delay study: each ECCII's i_z delayed by tau (as exp(-s tau) and as a pole at 1 / tau), the first-order shifts of f0 and Q, and the lead resistors in series with C1 and C2 that cancel them. `make hand-analysis` writes doc/hand_analysis.rst from it, with the delay table at the tau of each corner taken from doc/eccii.rst. The measured tau is negative, a phase lead, so the cancelling lead resistors come out negative and the page says so.

models/eccii_ideal.spice is the ideal ECCII of controlled sources, and benches/ideal_biquad.spice the biquad built from it with ideal R and C. They are a reference only and never part of a signed-off cell. `sanlyx.analysis.fit` reads an AC sweep that ngspice wrote with `wrdata` and gives f0, Q and gain: for LP f0 where the phase has turned 90 degrees from its DC value, for BP f0 at the phase crossing of the peak and Q from the -3 dB points, and for HP f0 where the phase is 90 degrees from its value at the top. `make agreement`, which `make test` runs, compares the symbolic model with the ideal netlist in modes 1 to 7 and with k_a0 and k_b0 at 0.5, 1, 1.5 and 2, at 44.0 pF and 42 pF, against 0.5 % on f0, 1 % on Q and 0.05 dB on gain, and writes doc/agreement.rst. The transistor netlist's column comes with the biquad.

veriloga/eccii.va is a behavioural ECCII for OpenVAF, written by veriloga/make_eccii.py from the tt figures of doc/eccii.rst: k = I_B / (I_A1 + I_A2) from the bias pins, r_x, r_z, the Y-X offset, the capacitance at X whose current the copies pass to Z, and tau0 as one pole. `make` compiles it into build/eccii.osdi, which is not committed, and tests/test_veriloga.py holds it at tt against the transistor schematic on k (within 0.5 % at I_B / I_A = 0.5, 1 and 2) and against the extracted ECCII+ of `make pex`, whose datasheet figures it takes, on r_x and tau (within 10 %). Against the schematic its tau misses by a factor of ten (-1.9 ns against -20.1 ns at tt, 2026-12-26), because tau is a small difference of two larger delays that the layout's capacitance shifts.

## Set-up

You need the machine's tools on `PATH` (KLayout, Magic, Netgen, ngspice, OpenVAF and `signoff`) and `PDK_ROOT` pointing at the folder that holds ihp-sg13g2. Install the package and its Python dependencies (klayout, numpy, sympy, pytest) with

    python3 -m pip install -e .

Then two commands do the work:

    make         # build every layout and netlist from source into build/
    make test    # extract the ECCIIs, run the tests, the project's own layout checks and both signoff configurations

`make` leaves the committed views alone. After you change a generator, run `make views` (or `python3 -m sanlyx build CELL`) to rewrite `cells/CELL.spice` and `lef/CELL.lef`, and commit them, because signoff compares the committed views with a fresh build.

## Sign-off

`signoff` is a tool that the project needs and does not contain. It runs the kit's DRC deck, extracts each layout with Magic and matches it to its schematic with Netgen, writes the netlist with parasitics, checks the LEF against the layout, compares the committed views with the fresh build, plants the faults listed in `signoff/sanlyx.toml` and holds every figure to the specification's rows in the locked `signoff/sanlyx.limits.toml`. Read `signoff help` for its checks.

The last line that `signoff run` prints is its verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the state of the project while parts of the specification are not built.

The project signs off in two configurations, and `make test` runs both whole, one after the other, failing when either fails:

| configuration | locked limits | what it judges | netlist of each ECCII |
|---|---|---|---|
| signoff/sanlyx.toml | signoff/sanlyx.limits.toml | every library cell (DRC, LVS, PEX, LEF, committed views), every row at the five corners, the faults | the corner netlist |
| signoff/sanlyx_mc.toml | signoff/sanlyx_mc.limits.toml | eccii and eccii_minus (DRC, LVS, PEX, LEF) and every row with fixed-seed samples at tt | the units netlist |

A corner has no mismatch, so the 96 parallel units of a quad device are exactly one device of 96 times the size. Bench k at tt and k = 2 reads k_over_nominal 0.999895 on the corner netlist of eccii and 0.999894 on its units netlist, in 2.3 s against 4.8 s for one run on one core (scratch runs at commit de54c48, 2026-12-25). The DC sweeps of eccii_range gain most: at the cold corners their runs took 431 to 515 s with every unit apart (.ci/run at commit 30bdc06) and 78 to 100 s on the corner netlist (.ci/run at commit de54c48). `.ci/run` on a clean clone of commit de54c48 took 12.7 minutes on eight cores, against 28.1 minutes at commit bbae554, when one netlist served both. With the bias block and its benches, `.ci/run` on a clean clone of commit bc3f3b3 took 16.9 minutes on eight cores, and 51.4 minutes on a clone of commit 5e073b7 pinned to two cores (2026-12-26). A Monte Carlo sample cannot take that netlist, because the kit draws one mismatch factor for each npn13G2 instance: an instance with `m = 4` takes one draw for all four units, which spreads about 10 % where four separate instances average it down. The sampled rows (k_error_mc of the specification, and the project's k_minus_error_mc and the HD2 and Z offset sigma rows of both polarities) therefore run on the units netlist. `m` is placed only on the kit's npn13G2, never on a subcircuit of the project. tests/test_pex_forms.py runs bench k at tt and k = 2 on both netlists of eccii and holds them within 0.01 % of each other.

## Using the generators

    from sanlyx.primitives.hbt_quad import HbtQuad

    quad = HbtQuad(name="gain_quad", units=12)
    quad.write_all("build/gds", "build/cells", "build/lef")

`python3 -m sanlyx list` prints the library's cells with their parameters and ports. A field out of its range raises `ValueError` naming the field, its value and the range. A kit other than ihp-sg13g2 is refused.

### hbt_quad

The units of each device are placed in pairs mirrored through the array centre, so the mean of each device's unit centres is the array centre. The unit count must therefore be even (2 to 256). The kit models npn13G2 mismatch as a 10 % area factor on each instance, whatever its Nx, so only separate instances average it down (2.9 % sigma per device with 12 units).

| port | meaning |
|---|---|
| CA, BA, EA | collector, base and emitter of device A |
| CB, BB, EB | device B |
| CC, BC, EC | device C |
| CD, BD, ED | device D |
| VSS | substrate, the guard ring and every dummy terminal |

Ports are on Metal4 spines at the top edge. Each row of units has one Metal3 track for each net, and each unit reaches its tracks through Metal2. `emitter_ratio_a` sets the emitter count of device A against the others (1 by default). The units of A that it leaves out stay in the array as dummies, so the centroid does not move. `spine_width` widens the spines (0.38 um by default, with one Via3 onto each track, and a row of vias at 0.41 um pitch when wider).

The spines and tracks carry each device's whole emitter current, and their resistance adds to the emitters in the translinear loop. Equal resistances cancel at k = 1, where the four devices carry equal currents, but not at k = 0.5 or 2. Magic's extraction gives the wires of a cell of npn13G2 no resistance, so `python3 -m sanlyx.analysis.track_resistance` works the emitter networks out from the widths and lengths that the generator draws, at the typical and high-end sheet and via resistances of the kit's Magic extraction rules, and gives k / k_0 = (1 + I_d R_d / V_T) / (1 + I_o R_o / V_T), with I_d = 25 uA in each diode and I_o = k x 25 uA in each output device. With `--simulate FOLDER` it also runs bench k at tt with the networks drawn into gain_quad as resistors. gain_quad has 4 um spines, which bring the emitter tracks to 1.40 to 1.53 ohm a device (typical) and k at k = 2 to 0.15 % low at 27 C and 0.24 % low at -40 C with the high-end values; the 0.38 um spines came to about 12 ohm and 1.5 % at -40 C. At k = 2 and tt the second simulation read -0.143 % against -0.147 % calculated, and at k = 0.5 +0.065 % against +0.067 % (2026-12-25). In the ECCII each emitter pin also has a lead to where its partner's current joins it: the Metal4 pin taken up into its channel, the Via3 array onto its 4 um Metal3 track, and for EA and EC the track as far as EB's and ED's pin. The report gives them from the plan that draws the cell, 0.75 to 1.15 ohm at typical values, which put k at k = 2 0.25 % low at 27 C (0.44 % at -40 C with the high-end values); `--eccii` simulates with them as well, and at k = 2 and tt read -0.245 % against -0.252 % calculated (2026-12-25). Beyond the join each track carries only the pair's bias sum, which shifts both emitters alike.

### Guard rings

`draw_ring(cell, inner_box, well, width, net)` draws a closed contacted ring whose Activ starts at `inner_box`. A substrate ring is p+ Activ in pSD, and an n-well ring is n+ Activ in an NWell that also covers the box inside.

### MOS arrays

`MosArray` draws sg13_hv_nmos or sg13_hv_pmos mirrors (1:N, optionally cascoded) and differential pairs, interdigitated or common-centroid, with dummy fingers at both ends of every row and the matching guard ring (a substrate ring for NMOS, an n-well ring for PMOS). The generator contacts every gate on poly itself, because the kit's PCells leave the gate bare.

| cell | ports | devices |
|---|---|---|
| hv_nmirror | D1 D2 D3 D4 G GC VSS | mirror legs W = 17 um, L = 5 um (gm/I 5.0 /V at 25 uA); cascodes W = 17 um, L = 1 um |
| hv_pmirror | D1 D2 D3 D4 G GC VDD | mirror legs W = 32 um, L = 2.65 um (gm/I 5.0 /V at 25 uA); cascodes L = 1 um |
| hv_npair | D1 D2 G1 G2 S VSS | W = 16 um, L = 1.6 um per side (gm/I 15 /V at 5 uA) |
| hv_ppair | D1 D2 G1 G2 S VDD | W = 36 um, L = 1 um per side (gm/I 15 /V at 5 uA) |

The gm/I figures come from ngspice at tt and 27 C with the kit's models.

### Resistor arrays

`ResArray` builds M equal rppd resistors from equal straight segments, each a kit PCell with its own heads and contacts, interleaved so that every resistor's centroid is the array centre, with a dummy segment at both ends of every row. rppd_array8 holds eight resistors of four 1 um by 24.055 um segments each. Its ports are R1A R1B to R8A R8B and VSS. The resistance of each resistor at typ, bcs and wcs is in doc/rppd_array8.rst, which `python3 -m sanlyx.primitives.res_array datasheet` writes from ngspice.

### Capacitor arrays

`CapArray` builds M capacitors from equal cap_cmim units in a common-centroid grid, with a ring of dummy units on the edge whose plates are tied to VSS. cmim_array2 holds C1 and C2, 16 units of 29.5 um by 59.16 um each (41.999 pF per capacitor at cap typ). Its ports are C1T C1B C2T C2B VSS, with T the top plate. Every cap_cmim line of the schematic gives the top plate first, as the LVS expects.

### Row blocks and the ECCII's layout

`sanlyx.layout.rows.RowBlock` places a cell as bands stacked upwards: rows of MOS units (`Mos`, sg13_hv_nmos or sg13_hv_pmos PCells fingered and contacted by the generator), a row of npn13G2 units (`Npn`) or library cells (`Macro`, whose Metal4 pins sit on their top edge). Every MOS or npn13G2 band has its own ring (a substrate ring for NMOS and npn13G2, an n-well ring for PMOS), and neighbouring rings of one kind share their edge. Between two bands runs a channel of Metal3 tracks, one for each net that the band below sends up or the band above takes down, each only as long as its connections. A net that reaches more than one channel, or a port, gets a Metal5 spine through Via3 and Via4 at each of its tracks, at a free place on a 0.8 um grid nearest the middle of its connections. VSS and VDD tracks end on Metal2 bars over the rings' left and right sides. Ports are Metal5 pins at the bottom edge or, for `top_ports`, at the top, and the rails are pinned on their bars at the top. `Macro(wide=True)` takes the tracks of a cell's Metal4 pins at the pins' width, up to 4 um, for pins that carry signal current. `sanlyx.layout.mim.MimCap` is one cap_cmim with both plates on Metal4 pins at its top, for a row block.

`sanlyx.blocks.eccii_layout` lays the ECCII out on a row block of 129.3 um inside the rings, the width of gain_quad's ring: at the bottom the follower's input pairs (hv_npair, hv_ppair) and the two Miller capacitors, then the follower's NMOS and PMOS rows alternating, so that its folded-cascode nodes cross one channel each, then the rest of the NMOS, the seven npn13G2 of the cascode replica and the cascodes, gain_quad, and the PMOS mirrors at the top. Each schematic MOS is split into fingers of at most 10 um (`fingers_of`), and the units of a row are ordered so that each shares the most nets with the few before it. eccii_minus takes the places and spines of eccii by device name, so both cells have one size and one set of pins.

## Layout checks

The project measures two things in its own layouts, besides what signoff judges. `make test` runs both on every signed-off cell.

    python3 -m sanlyx.checks.guard_ring build/gds/hbt_quad.gds

reports every npn13G2 that is not enclosed by a closed substrate ring tied to VSS that encloses no device other than npn13G2. An outer ring of a larger cell that also holds MOS gates, n+ Activ, NWell, resistors or capacitors does not count. It exits with 1 when it finds such a device and with 2 when it can't run (a missing or unreadable file, or a file with no npn13G2).

    python3 -m sanlyx.checks.rules build/gds/*.gds

measures the margin of every shape to two kit rules and prints the smallest margin per rule and cell:

| rule | what must hold |
|---|---|
| LU.b | every part of an N+ area outside a well lies within 20 um of a substrate tie |
| M1.e, M1.f | Metal1 space beside a line wider than 0.3 um over a run above 1 um is at least 0.22 um, and 0.6 um where width and run pass 10 um |
| Mn.e, Mn.f | Metal2 to Metal5 space beside a line wider than 0.39 um over a run above 1 um is at least 0.24 um, and 0.6 um where width and run pass 10 um |
| TopMetal2 | space beside a line wider than 5 um over a run above 50 um is at least 5 um |

Like the kit's deck, LU.b counts any p+ Activ outside NWell as a tie, contacted or not. The script measures each metal against itself, so it also sees two wide lines too close to each other. A run of the kit's deck on such a case (tests/cases/rules_m1_past.gds, two 0.31 um lines 0.219 um apart) reported nothing, which is why this script is run on every cell. It exits with 1 on a violation and with 2 when it can't run.

## Layout of the repository

| path | contents |
|---|---|
| src/sanlyx/ | the package: units, kit access, writers, primitives, blocks, checks and analysis scripts |
| benches/ | ngspice decks in signoff's format, the ideal biquad, and the study scripts (gain cell, mismatch groups, agreement, hand analysis) |
| models/ | the ideal ECCII of controlled sources, a reference only |
| veriloga/ | the behavioural ECCII and the script that writes it from the datasheet |
| cells/, lef/ | generated SPICE subcircuits and LEF abstracts, committed |
| signoff/ | the two signoff configurations, the locked limits copied from the project's lock, and `pending` |
| tests/ | pytest tests, with inputs written here in tests/cases/ and the fault patches in tests/faults/ |
| doc/ | the design review, the gain-cell study, the mismatch split by device group, the ECCII datasheet, the hand analysis and the agreement table |
| build/ | everything generated, never committed |
