Design review
=============

This page holds the faults found in the plan of the ECCII biquad (Sanlyx
architecture), each shown by a concrete failing case, and the fixes made to the plan
for them. The first table gives, for each fault, the failing case, its severity, the
fix now in the plan and the test or run that covers it.

Many of those tests belong to parts that are not built yet. The project now contains
the library core, the primitives (guard rings, hbt_quad, the hv MOS arrays, the
rppd and cap_cmim arrays, and the ECCII's 96-unit gain_quad, each DRC and LVS
clean through ``signoff run``), the project's own layout checks, the hand analysis
and the ideal-ECCII reference netlist, and the ECCII: eccii and eccii_minus
(``sanlyx.blocks.eccii``) on gain_quad, laid out by ``sanlyx.blocks.eccii_layout``
as one column of 131.4 µm by 518.2 µm, DRC- and LVS-clean, with benches k,
eccii_ac, eccii_range, eccii_hd2, eccii_op, eccii_off and cascode_loops judged by
``signoff run`` on the extracted netlists at all five corners and, for k and HD2,
over 30 fixed-seed Monte Carlo samples at tt. The ECCII's figures below come from
``signoff run signoff/sanlyx.toml -j 8`` on 2026-12-25 at commit 0db0ae3 on the
netlists that ``make pex`` extracts (wiring capacitance, each MOS's fingers joined),
and where a schematic figure is given, from the run on the schematic of commit
0e94488 with Miller capacitors of 0.65 pF; doc/eccii.rst holds both. Since commit
de54c48 the rows at the corners run on netlists with each quad device's units joined
into one instance, and the sampled rows on netlists with every unit apart, in
signoff/sanlyx_mc.toml; where a figure below names that commit, it comes from
``.ci/run`` on a clean clone of it. The bias block exists (``sanlyx.blocks.bias``,
laid out by ``sanlyx.blocks.bias_layout``, its own cases at the end of this page);
there is no biquad or biquad bench yet. A row marked open tells you which bench,
cell or study must exist before the fix can be shown to hold.

Findings fixed in the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 25 µA input in mode 4 (Q = 1.41), node 1 carries the high-pass response
       and swings 0.884 V at f0 and 0.945 V at its peak. In mode 1, node 3 peaks at
       0.722 V, and five Z offsets of 1 µA move it another 125 mV away from VCM. The
       plan allowed only VCM ± 0.75 V, and the envelope row could not see clipping
       because clipping lowers i_x.
     - Serious
     - Every ECCII terminal must work over VCM ± 0.95 V at 3.3 V. The envelope bench
       drives each mode at the frequency of its largest node swing and also prints
       node_excursion_v and ix_over_ia_max, which project rows hold at 0.95 V
       and 0.8.
     - Open until the ECCII's terminal-range sweeps and the envelope bench exist.
   * - R2
     - npn13G2 has 28.5 Ω of emitter resistance at Nx = 1, and the PDK models
       mismatch as a 10 % sigma area factor on each instance whatever its Nx. With
       one instance per quad device, k(2) / 2 is 0.956 at slow_cold, and the worst
       of 30 Monte Carlo samples at tt is 0.949.
     - Serious
     - Each quad device is built from 12 separate instances (worst of 30 samples
       0.994). The k budget is 0.5 % systematic and 0.67 % sigma.
     - Partly covered. On the extracted ECCII (signoff run at commit 0db0ae3,
       2026-12-25), bench k gives k over nominal from 0.99612 to 1.0033 over five
       corners, I_B / I_A = 0.5, 1 and 2 and ydc = -0.8, 0 and 0.8 V, and the worst
       of 30 samples at tt is 0.98323 (limits 0.97 and 1.03); ECCII- reads 0.99635
       to 1.0034 and 0.9777. The schematic gave 0.9960 to 1.0032 and 0.9732.
       Magic gives the quad's wires no resistance, so its emitter tracks and the
       ECCII's leads from the quad's emitter pins enter the budget by hand
       calculation from the drawn layout (sanlyx.analysis.track_resistance,
       checked against a second simulation within 0.01 %): with 4 µm Metal4
       spines they add at most 0.44 % at k = 2 and −40 °C with the high-end
       sheet and via values, where the first 0.38 µm spines added 1.8 % in the
       quad alone. The biquad's f0 rows are open.
   * - R3
     - Bench k held X at VCM. In the biquad the output devices' drains follow X
       while the copies sit at the diode nodes. With lambda of 0.07 /V (hv nmos,
       L = 1 µm) the effective k rises by up to 5 % per ECCII, which moves f0 by 7 %
       while row 3 still reads 0 %.
     - Serious
     - Bench k loads X with 25 kΩ to VCM, senses i_x in that branch and sets Y to
       VCM + ydc for ydc = −0.8, 0 and +0.8 V, as the locked row k_error now states.
       The copies are cascoded or drain-matched.
     - Covered on the extracted netlists: bench k loads X with 25 kΩ, and the
       project rows k_x_shift and k_minus_x_shift hold the change of k between
       ydc = 0 and ±0.8 V within 1 %; signoff run at commit 0db0ae3 (2026-12-25)
       reads at most 0.379 % and 0.361 %, against 0.361 % and 0.347 % on the
       schematic. The copies are cascoded, with their drains held at the output
       devices' drain references.
   * - R4
     - The RC product spans 0.802 to 1.235 of typical, a ratio of 1.539 against the
       1.667 that the f0 window allows. With a drawn C of 42 pF, f0 reaches 189 kHz
       at slow_cold and fast_cold before any ECCII error. The follower's lag
       (+1.5 %) and the ±3 % that row 3 allows on each k take it to 193 kHz, above
       the 187.5 kHz limit of row 1.
     - Serious
     - A per-corner f0 budget centres typical f0 at 144.6 kHz with an effective
       integrating capacitance of 44.0 pF (the 42 pF array, node capacitance and at
       most 2.5 pF of named padding). k at k = 1 is held within ±0.5 % systematic,
       and lead resistors cancel the excess phase.
     - Partly covered. The project row on k at k = 1 reads 0.99732 to 1.0026 on
       the extracted netlists over all corners and ydc (limits 0.995 and 1.005;
       signoff run at commit 0db0ae3, 2026-12-25), after a 0.42 % trim of the
       copies' width and with each trimmed copy keeping the finger width of the
       device it copies. lp_ac on the biquad (row lp_f0 at every corner) is open.
   * - R5
     - With the ideal netlist at C = 42 pF, a transistor netlist centred at
       144.6 kHz reads 4.6 % low, outside the 3 % agreement bound on f0.
     - Serious
     - The symbolic model and the ideal netlist use the effective capacitance of
       the transistor netlist. The study also reports the marks at 42 pF.
     - Partly covered. The symbolic model and the ideal netlist take the
       capacitance as a parameter, and ``make agreement`` (in CI) runs both at
       44.0 pF and 42 pF in modes 1 to 7 and at k_a0 and k_b0 of 0.5 to 2: the
       largest differences are 0.0024 % on Q, under 0.0001 % on f0 and
       0.0002 dB on gain (doc/agreement.rst, 2026-12-25). The transistor column is open until the biquad exists.
   * - R6
     - Excess phase raises Q by about (3 k_b0 − 1) f0 / f_u. A 10 MHz follower gives
       Q = 1.53 instead of 1.41 in mode 4, and a second pole in the output mirrors
       adds about 1 %, past the 10 % agreement bound. A faster follower would cost
       about 50 µA per ECCII and break the supply row.
     - Serious
     - The ECCII's delay tau is measured, and each integrating capacitor returns to
       VCM through a lead resistor of 2 tau / C1 or tau / C2. The agreement bound on
       Q is 5 % in every mode.
     - Partly open. Bench eccii_ac measures tau at every corner: −12.3 to
       −14.9 ns with X into 25 kΩ on the schematic with Miller capacitors of
       0.65 pF, a phase lead, and −4.43 to +4.63 ns on the extracted netlists
       with 0.75 pF (−2.10 ns at tt; signoff run at commit 0db0ae3,
       2026-12-25), where C_x is 1.53 to 1.83 pF and tau0 33.9 to 50.4 ns. The copies pass on the current of every capacitance at X behind
       the output devices, the Miller capacitors among it, so i_z / i_x goes as
       (1 + s C_x R) exp(−s tau0) with X into R. Scratch runs with X into 6.25,
       12.5, 25 and 50 kΩ showed tau falling linearly with R, and the bench now
       reads tau into 12.5 kΩ as well: on the schematic C_x was 1.35 to 1.61 pF
       and tau0 19.0 to 27.9 ns (the Z mirrors' larger gates raised tau0 from
       about 8 ns). Every
       ECCII of the biquad but the first drives 25 kΩ from X, so its copied C_x
       gives about 37 ns of lead against tau0 and the follower's lag. The hand
       analysis (doc/hand_analysis.rst) derives the cancelling leads as 2 tau / C1
       and tau / C2 for every k, R and C, and without them f0 moves by tau / (R C)
       and Q by (3 k_b0 − 1) tau / (R C): with the extracted taus from −0.95 %
       (tt) to +2.11 % (slow_hot) on Q in mode 4 and −0.40 to +0.42 % on f0. Where
       tau is negative (tt and the cold corners) the cancelling leads come out
       negative (−95 and −48 Ω at tt with 44.0 pF) and can't be fitted, and a
       fixed lead can't follow a tau that changes sign over the corners, so the
       fix in this finding does not apply to the cell as designed; the spread has
       to be taken into the Q budget or reduced at its cause (the copied C_x
       against the follower's lag). The agreement study against the transistor
       netlist is open until the biquad exists.
   * - R7
     - The bias pins alone took 125 µA per ECCII (I_A 50 µA, I_B 50 µA, IF 25 µA).
       Turning a sourced I_B into the tail's sink cost another 50 µA, and splitting
       one I_A pin into two diode currents another 50 µA, which left 35 µA for the
       follower, the copies and the output mirrors. A realistic cell of 400 to
       450 µA puts modes 2 and 4 at 3.5 to 3.7 mA at tt.
     - Serious
     - I_B arrives as NMOS sink legs that form the tail, and I_A as two 25 µA legs
       into the diodes. Code 0 turns off the ECCII's whole slice, and r_x is required
       only up to 500 kHz. The per-branch budget at k = 0, 1 and 2 gives 2.12 mA
       typical in the worst modes, with a target of 3.0 mA at the worst corner.
     - Partly covered. Bench eccii_op reads the ECCII+'s VDD pin at tt as 160,
       288 and 416 µA at k = 0, 1 and 2 (156 to 419 µA over the five corners,
       signoff run of 2026-12-25), IA1, IA2, IF and IB's sink legs left out, against 255 µA
       at k = 1 and 430 µA at k = 2 in the per-branch budget; code 0 draws at
       most 0.040 µA, at fast_hot (bench eccii_off, the same run). The supply bench on the biquad and the
       crossing study at 3.6 V are open.
   * - R8
     - About 105 ECCII runs, 130 extracted-biquad runs and six fault copies, run two
       at a time on a share of the cores, were estimated at 53 to 66 minutes on two
       cores against the 60 minute CI limit.
     - Serious
     - CI targets 50 minutes on two cores, measured with the run pinned to two cores
       at the ECCII and biquad steps. Envelope transients are short and start near
       steady state. Each fault rebuilds only the cell it touches, and the
       agreement study reuses the extraction from signoff.
     - Not met. ``taskset -c 0,1 signoff run signoff/sanlyx.toml`` took 3833 s
       (63.9 minutes) at commit 59d86bc on 2026-12-25 with the rest of the
       machine idle: the spec check 3383 s and the faults 448 s, most of it the
       45 points of k_error that the fault gain_quad_ratio runs. That is past
       the 60 minute limit before any biquad bench. Of about 100 simulation
       minutes in the spec check, benches k and k_minus took 34, eccii_range
       21, eccii_hd2 16, eccii_op 13 (half of it the Z offset samples),
       eccii_off 11 and eccii_ac 6. The same run at commit 6f165b7, before the
       Z offset samples and the fault, took 2726 s while the gain-cell study
       held the other six cores, and the whole run takes 15 min 38 s on eight
       cores. The next cuts keep every corner, row and sample: the Z offset
       samples read from bench k's runs at k = 1, and eccii_range's and
       eccii_off's sweeps in fewer points. Since commit de54c48 the rows at the
       corners run on netlists with the quad units joined, and ``.ci/run`` on a
       fresh clone of that commit pinned with ``taskset -c 0,1`` took 2014 s
       (33.6 minutes) for pytest and both configurations, inside the target,
       with the biquad's benches still to come (finding R20).
   * - R9
     - With C1 open, the LP response has one pole near 152 kHz and one near 16 MHz.
       An f0 taken from the magnitude (−3 dB near 153 kHz) lands inside the window,
       and a phase point beyond the sweep voids the run instead of failing it.
     - Minor
     - lp_ac takes f0 where the phase has turned 90° from its DC value, over a sweep
       of 1 kHz to 100 MHz. The expected faulted f0 (about 1.5 MHz) is recorded with
       the fault.
     - Partly covered. ``sanlyx.analysis.fit`` takes the LP f0 where the phase has
       turned 90° from its DC value, and its test reads the C1-open response with
       poles at 152 kHz and 16 MHz as 1.56 MHz, outside the window, while a sweep
       that never turns 90° fails. lp_ac and the fault entry cmim_open_f0 are open
       until the biquad exists.
   * - R10
     - With the quad's own ring removed, the quad still sits inside the outer rings
       of the ECCII and the biquad, so a check that accepts any enclosing ring
       passes.
     - Minor
     - The check requires a closed substrate ring tied to VSS that encloses no
       device other than npn13G2. The fault runs on hbt_quad and on the biquad.
     - Covered by the tests of the guard-ring check (ring removed, a gap of one
       grid step, ring not tied to VSS, and a quad inside an outer ring that also
       holds a MOS device) and by the fault quad_ring_missing on hbt_quad. The same
       fault on the biquad is open until the biquad's layout exists.
   * - R11
     - A regulated cascode whose amplifier input sits at the mirror device's drain
       holds that drain at a V_GS (0.91 to 1.02 V at ss and −40 °C). Z then tops
       out near 2.24 V, short of the 2.6 V required.
     - Minor
     - The output mirrors use a low-voltage form in which the regulation amplifier
       holds the mirror device near V_DSsat + 0.1 V.
     - Met on the extracted netlists. Bench eccii_ac reads r_z of at least
       3.89 MΩ (4.27 MΩ for ECCII-) at every corner with Z at VCM and VCM ±
       1.25 V (signoff run at commit 0db0ae3, 2026-12-25; 4.2 MΩ on the
       schematic), against 0.071 MΩ before. Four changes made it. The regulation amplifiers
       of the Z mirrors are servos whose output rests near the cascode gate; the
       level-shifted amplifier had rested 1.5 V away and held the NMOS mirror's
       drain 35 mV off. The mirror devices are at W/L 200 (PMOS) and 120 (NMOS),
       in moderate inversion, with bias diodes that put the input drains 0.19 to
       0.24 V from their rails. The gate areas are 800 and 480 µm², because at
       the same W/L with a quarter of the area the worst of 30 k samples fell to
       0.966. An NMOS with its gate at VDD between Z and the NMOS output cascode
       takes the drop when Z is high, where that cascode's impact-ionisation
       current into the substrate (0.6 µS at Z = 2.9 V) bypassed its
       regulation.
   * - R12
     - With 12-instance quads, the gain cell alone gives a Z offset sigma of
       1.4 µA, so a bound of 1 µA cannot hold under mismatch.
     - Minor
     - The offset bound, now 0.25 µA, applies without mismatch, and its sigma is a
       datasheet figure. The 3 sigma DC offset of the integrating nodes is counted
       in the node swing.
     - Met without mismatch on the extracted netlists. Output device D takes its base
       current from diode B while C's comes from the feed loop of diode A, which
       gave a Z offset of I_B² / (beta I_A), up to 1.81 µA at slow_hot. A replica
       of D with 6 units, fed a copy of D's collector current so that it runs at
       D's current density and near D's collector-emitter voltage, now supplies
       its base current 16 times over into IA2. Bench eccii_op reads at most
       0.086 µA (fast_hot, I_B / I_A = 2; signoff run at commit 0db0ae3,
       2026-12-25; 0.084 µA on the schematic). Under mismatch the gain-cell
       study gives 1.676 µA sigma over 300 samples at 96 units
       (doc/gain_cell.rst), and the project rows on 30 seeds read 1.62 and
       1.80 µA on the extracted netlists with every unit apart (.ci/run at
       commit de54c48; 1.35 and 1.32 µA on the schematic)
       against 1.1; finding R17 gives the cause and signoff/pending the
       attempts.

The same review checked the following and found them sound. The node equations,
the ECCII polarities and the mode codes agree with equation (6) of High-Order
Current-Mode Tunable Filter Design with the CMOS ECCII and give a stable
denominator. The corner pairing reaches both RC extremes, rows 2 and 4 close with
the allowed k errors, and the DC stacks fit at 3.0 V. The faults gain_quad_ratio
(k falls to 0.885 to 0.891) and follower_short fail the rows they name when worked
through the plan. The fault entry gain_quad_ratio now runs on the extracted
ECCII+, where bench k reads 0.8896 at tt with Y at VCM (a Z offset of 33 µA at
k = 1) and every point of k_error fails (signoff run at commit 0db0ae3,
2026-12-25); follower_short waits for the biquad.

Cases from a second reading
---------------------------

The cases below were found by reading the plan and the specification a second time.
The plan has not been changed for them, so the fix column gives the change to adopt.
So far only the parts that exist could be simulated: the quad alone for S1 and S2
(HBT quad mismatch, the study's 300-sample run at tt) and the resistor array for S2
(its datasheet). Every row is open because the parts that would show the fix are not
built.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - ID
     - Failing case
     - Severity
     - Fix to adopt
     - Covered by
   * - S1
     - The 10 % sigma area factor gives each 12-unit quad device 10 % / √12 = 2.9 %
       sigma, so the translinear loop carries an error Δ of about 5.8 % sigma. HD2
       is about Δ x / 4, and ECCII-1, 6 and 8 at x = i_x / I_A = 0.5 in mode 1 add
       about 0.72 % sigma each, about 1.25 % sigma together, against the
       specification's 1 % THD limit (row 5). The THD budget counts only copy
       tracking, emitter resistance and output compliance, and lp_thd runs without
       mismatch.
     - Serious
     - Count quad mismatch in the THD budget and add a trim per quad or enough units
       to meet it. Add a fixed-seed Monte Carlo row on lp_thd.
     - The premise holds for hbt_quad. The 300-sample quad study gives 2.7 to
       3.0 % sigma per device and 5.9 % sigma of Δ, so HD2 at x = 0.5 is 0.73 %
       sigma for one cell and 1.27 % for three. With 96 units the gain-cell study
       (doc/gain_cell.rst, 2026-12-25) gives 0.146 % HD2 sigma at 25 µA peak, of
       which 0.137 % is the quad's. The lp_thd bench on the biquad and its Monte Carlo row are
       open.
   * - S2
     - Node 1 in mode 4 peaks at 25 µA × 25 kΩ × 1.512 = 0.945 V only at typical R.
       At res wcs and 125 °C, R is 1.118 times larger, which gives 1.06 V. The
       120 mV offset budget counts one quad device of four. All four give about
       1.44 µA sigma per Z, so node 3 holds about 242 mV at 3 sigma (270 mV hot).
       Node 3 in mode 1 then reaches about 1.08 V, and node 1 in mode 4 about
       1.18 V, beyond the VCM ± 0.95 V of R1.
     - Serious
     - Derive the terminal range from worst-case R and the four-device offset
       (about VCM ± 1.2 V at 125 °C and res wcs). Use it for the ECCII topology,
       its DC sweeps and the node-excursion row before the ECCII schematic is
       drawn.
     - The two inputs of the case hold for the built parts. The rppd_array8
       datasheet gives 28.00 kΩ at res wcs and 125 °C, 1.120 times typical, and
       the quad study gives 1.47 µA sigma of Z offset at I_B = 50 µA. Bench
       eccii_range now holds the ECCII's range against 1.2 V at −40 °C and 27 °C
       and 1.25 V at 125 °C, with a margin from 0.016 to 0.129 V on the
       extracted netlists (signoff run at commit 0db0ae3, 2026-12-25; 0.017 to
       0.132 V on the schematic). The envelope bench on the biquad is open.
   * - S3
     - The self-biased reference has a stable state at zero current. The plan
       requires it to start at every corner within 50 µs for supply ramps of 1 µs
       and 1 ms, but no bench ramps VDD and no row holds start-up, because every
       bench starts from a DC operating point.
     - Serious
     - Add a start-up testbench on the extracted bias block that applies both ramps
       from a discharged 0 V state. CI gates it on the final current and the
       settling time at every corner.
     - Bench startup, rows startup_current and startup_time, at every corner for
       both ramps on the extracted bias block: the reference current stays within
       5 % of its DC value from 12.5 µs after the ramp's end at most (slow_hot,
       1 µs ramp), and ends within 0.006 % of it (``signoff run
       signoff/sanlyx.toml -j 8``, 2026-12-26).

Cases from the review of the changed plan
-----------------------------------------

The plan was changed for S1 to S3. The copies and the output mirrors became 1:2, the
ECCII's own quad has 96 units per device, the terminal range is required per
temperature, the envelope bench holds a range margin, and the bias block has a
start-up bench. The change was reviewed with the specification and the plan alone,
with small ngspice runs on the kit's models, and the fixes below are now in the plan.
Beta, the gain cell's alpha-only k error, its device delay and the arithmetic of HD2,
offset, supply and THD were found sound.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The cold range assumed low R at cold, but the res corner does not follow
       temperature. At ss, −40 °C and res wcs, R is 27.23 kΩ (1.089 of typical),
       so node 1 in mode 4 peaks at 1.03 V, and at 1.11 V with its 3-sigma offset,
       against the VCM ± 0.95 V then required at the cold corners. None of the five
       paired corners runs this case.
     - Serious
     - The required range is set per temperature from the largest R at that
       temperature, VCM ± 1.2 V at −40 °C and 27 °C. The crossing study gains
       slow and cold with RC high at 3.3 V.
     - Partly covered. The terminal-range post script
       (``python3 -m sanlyx.analysis.terminal_range``) holds 1.20 V at −40 °C and
       27 °C and 1.25 V at 125 °C and refuses any other temperature, and its tests
       check each value and the margin on hand-made sweeps. Bench eccii_range runs
       at every corner, slow_cold among them, on the extracted netlists. The crossing slow_cold_rc_high is open, because the crossing
       study is not written.
   * - R14
     - At 125 °C and res wcs (28.00 kΩ), node 1 in mode 4 reaches 1.144 V with its
       offset, 6 mV inside the VCM ± 1.15 V then required. The residual excess
       phase that the f0 budget allows (+0.5 %) raises Q and takes the peak to
       1.093 V, k at its systematic limits adds 1.6 %, and the systematic Z and
       Y-X offsets add 12 to 19 mV, about 1.21 V in all. A THD row at IOUT cannot
       see a clipping node 1, which reads only 0.58 % THD at 95 % of its peak in
       mode 4.
     - Serious
     - The required range includes those terms, VCM ± 1.25 V at 125 °C. The
       envelope bench holds range_margin_v, the required range less each node's
       excursion plus its 3-sigma offset, at least 0 in every mode.
     - Partly covered. The terminal-range post script holds 1.25 V at 125 °C, and
       its tests include a hand case that misses it by 30 mV. Bench eccii_range at
       the hot corners gives 0.016 V of margin at fast_hot on the extracted
       netlists (signoff run at commit 0db0ae3, 2026-12-25; 0.017 V on the
       schematic), after the PMOS drain reference was moved 0.1 V closer to VDD
       (it missed by 11 mV before). Bench eccii_ac sets Z at VCM ± 1.25 V for
       r_z. The envelope bench's range_margin_v is open until the biquad exists.
   * - R15
     - The biquad now holds 3872 npn13G2 instances against 648. A 333 µs transient
       of the eight quads alone took 139 s, so the THD row at five corners and the
       THD Monte Carlo row at 30 samples cost about 100 CPU minutes with a
       four-period record, about 50 minutes on two cores before any other bench.
     - Serious
     - THD and envelope transients take one coherent period after half a period
       of settling, and the biquad's first issue times one extracted lp_thd run
       before it sets the CI plan. No corner, row or sample is cut.
     - Open until the biquad and its lp_thd bench exist and the two-core CI time
       is measured. The gain-cell study timed one ECCII transient on one thread at
       7, 13 and 21 s for 24, 48 and 96 units per device (doc/gain_cell.rst). The
       FFT script (``sanlyx.analysis.fft``) that the short record needs measures a
       single coherent period and refuses an incoherent record, as its tests show.
   * - R16
     - Halving x doubles the gain cell's noise referred to its signal. The LP
       output noise from 1 kHz to 1 MHz rises from about 11 to 21 nA rms, and the
       dynamic range at 25 µA falls from 64 to 59 dB.
     - Minor
     - The dynamic range is taken at the 1 % THD level, which lies above 25 µA.
       The legs, copies and mirrors are sized at low gm/I so that their noise
       stays below the gain cell's shot noise.
     - Open until the biquad and its lp_noise bench exist (stretch row
       dynamic_range). The noise of the ECCII schematic has not been simulated.
   * - R17
     - The plan predicts 0.1275 % HD2 sigma against a 0.15 % requirement, and a
       30-sample sigma spreads by about 13 %, so a cell exactly as predicted fails
       about 8 % of seed sets.
     - Minor
     - The gain-cell study decides the unit count on 300 samples. The CI row on
       the 30 fixed seeds stays at 0.15 %.
     - HD2 is met over 300 samples and now on the 30 fixed seeds, and the Z
       offset is not met. The gain-cell study
       (doc/gain_cell.rst, generator at commit 6f165b7, 2026-12-25) gives
       0.1463 % HD2 sigma and 1.676 µA Z offset sigma at 96 units per device, and
       0.1434 % and 1.561 µA at 128. HD2 meets at 96, and bench eccii_hd2's row
       over the 30 fixed seeds reads 0.155 % for eccii and 0.158 % for
       eccii_minus (signoff run, 2026-12-25), the spread that this finding
       predicts; on the extracted netlists it read 0.154 % and 0.192 %
       (signoff run at commit 0db0ae3, 2026-12-25). On the netlists with every
       unit apart and the one-rail dummies dropped, whose samples are other
       draws, it reads 0.123 % and 0.122 % (.ci/run on a clean clone of commit
       de54c48, 2026-12-25), so the row is met. Seeds 7 and 11 of the same
       netlists read 0.151 % and 0.157 % for eccii and 0.122 % and 0.135 % for
       eccii_minus (``signoff sim --seed``, 2026-12-25), so another draw of 30
       can miss, as this finding predicts. The fit over the counts puts
       1.33 µA of the offset outside the quad, so no count meets the offset, and
       gain_quad keeps 96. The project rows eccii_z_offset_mc and
       eccii_minus_z_offset_mc hold the offset to 1.1 µA over 30 seeds and read
       1.35 and 1.32 µA on the schematic, both with X open on bench eccii_op and,
       since commit 867bff5, at i_x = 0 with X loaded on bench k, and 1.62 and
       1.80 µA on the netlists with every unit apart (the run at commit
       de54c48). The split by
       device group over 40 seeds (doc/mismatch_groups.rst) gives the Z offset
       sigma as 0.99 µA from the quad, 1.02 µA from the copies of the output
       devices, 0.57 µA from the output devices, 0.41 µA from the 1:2 output
       mirrors and 0.33 µA from the diode sink. Three attempts at the
       copies and the count are recorded in signoff/pending under
       eccii_z_offset_mc. Larger copies cost the follower its phase margin,
       and 128 units cost about twice the transient time. The FFT script is
       covered by its tests, including a square-law record compared with a hand
       calculation.

Cases from the review of the corner and Monte Carlo split
---------------------------------------------------------

Before the biquad was drawn, eight extracted ECCIIs were wired as the biquad with
ideal R, C and bias currents, to time it. Newton's method failed at tt in mode 1,
and only ngspice's transient operating point converged, at an LP gain of −4.3 dB.
The plan was changed so that a corner configuration simulates the npn13G2 units of
each quad device joined into one instance and a Monte Carlo configuration keeps
them apart, the biquad seeds its operating point and forbids the transient
fallback, and the envelope comes from an AC sweep. The faults below were found in the
changed plan, each with a concrete case, and their fixes are now in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - Seeding each ECCII from a lone ECCII in its intended state lands Newton on
       that state, so lp_gain would read 0 dB while a powered part sits in the
       state that the transient operating point found (−4.3 dB, as a conductance
       of about 38 kΩ at node 3 would give). The off ECCIIs, whose inner nodes
       are held only by leakage, stop Newton even from seeds.
     - Serious
     - Every inner node of an off ECCII is driven to a rail, eccii_off converges
       without shunts, the biquad with its off ECCIIs matches the biquad without
       them, the −4.3 dB is explained node by node before any biquad figure is
       taken, and the bench powerup ramps VDD from 0 V in 1 µs and in 1 ms with
       no seeds and compares its state and LP gain with the seeded operating
       point.
     - Open until the biquad schematic and its powerup bench exist. The
       off ECCII still needs its 100 GΩ shunts. On the corner netlists, separate
       operating points of bench eccii_off at its Y and Z levels failed at
       random corners (every node NaN after gmin, source and transient
       stepping), so the bench now reaches the levels in one slow transient
       from the operating point at VCM, with a 10 ms hold at each. It read the
       same figures as the operating points wherever those converged, on the
       schematic and on the extracted netlists (signoff sim, 2026-12-25).
   * - R19
     - A fault whose build remakes only the cell that it touches leaves the
       parent's simulated netlist clean, so cmim_open_f0 would simulate the
       clean biquad and pass. A re-extracted faulted layout may also lose the
       inner nets that seeds name, and a run that does not converge is no
       catch.
     - Serious
     - Every fault that names a spec row rebuilds its parent cell's simulated
       netlists with ``sanlyx.extraction``, the seeding script seeds only the
       nets present, and each such fault must fail by its measured figure.
     - Covered for gain_quad_ratio. Its build rewrites gain_quad and the ECCII+
       layout and runs ``make pex`` on eccii, which writes both netlists again
       from a new extraction. On the faulted corner netlist, device A is one
       instance of 48 units, and bench k read 0.8896 at tt, k = 1 with Y at
       VCM (Z offset 33.3 µA) and 0.7267 and 1.1163 with Y at VCM ∓ 0.8 V, the
       same as with every unit apart, with all 45 points outside 0.97 to 1.03
       (.ci/run on a clean clone of commit de54c48, 2026-12-25). cmim_open_f0 and follower_short are open until the biquad
       and bench lp_ac exist.
   * - R20
     - Even if every corner run gains what bench k gained, the ECCII benches
       alone need about 75 minutes on two cores, before any biquad bench.
     - Serious
     - The Monte Carlo configuration lists only the cells with sampled rows, the
       CI plan is set from measured run counts and times per bench, the 8-core
       target is 40 minutes, and the two-core time is measured at every step and
       stays in signoff/pending while it is over 60 minutes.
     - Covered for the ECCII. ``.ci/run`` on a clean clone of commit
       de54c48 took 760 s (12.7 minutes) on eight cores, sanlyx.toml 414 s
       (spec 224 s, faults 119 s) and sanlyx_mc.toml 245 s (spec 192 s).
       Summed from the run folders' file times, its bench runs took 1614 s of
       single-core time at the corners and 1379 s in Monte Carlo samples,
       against 8415 s at commit bbae554 (28.1 minutes in all). Pinned to two
       cores with ``taskset -c 0,1``, the same ``.ci/run`` on a fresh clone
       took 2014 s (33.6 minutes): pytest 184 s, sanlyx.toml 1174 s and
       sanlyx_mc.toml 773 s. sanlyx_mc.toml lists only eccii and eccii_minus.
       The biquad's benches, and the CI plan with them, are open, and
       signoff/pending keeps the times under unbuilt:study:ci_time.
   * - R21
     - At 20 points a decade the nearest point of the AC envelope sweep can sit
       5.9 % from node 1's peak at Q = 1.41, which reads 0.83 % low, about 9 mV
       of a 40 mV margin at 125 °C.
     - Minor
     - The envelope sweep takes 200 points a decade from f0 / 2 to 2 f0.
     - Open until the biquad and its envelope bench exist, where it is checked
       once against a transient at the peak frequency.
   * - R22
     - ``signoff sim`` takes 0 or 300 samples, a THD bench in the corner
       configuration would sample joined quads (one 10 % draw per device, HD2
       near 1.25 % per cell), and a script that judged every sample would judge
       what signoff judges.
     - Minor
     - lp_thd_mc is a row of sanlyx_mc.toml with 30 samples in CI, and
       ``make mc300`` runs ``signoff sim signoff/sanlyx_mc.toml lp_thd
       --samples 300``.
     - Partly covered. signoff/sanlyx_mc.toml exists and carries every row with
       samples on the netlists with every unit apart. lp_thd_mc and
       ``make mc300`` are open until the biquad and its lp_thd bench exist.

Cases found while building the bias block
-----------------------------------------

The bias block was built from the plan's bias-block section, and its own benches
found the faults below in the first schematics. They change no part of the plan's
interfaces; each fix is in the generator, ``sanlyx.blocks.bias``.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The first cascode bias of the NMOS legs came from a copy of VGP, while VGP
       came through the conversion mirror, whose cascodes need that bias. At every
       corner the operating point sat with VGN at VDD and VCN near 0.4 V, and no
       leg carried current.
     - Serious
     - VCN comes from a copy of the core current, which needs no cascode bias, and
       VCP from VGN.
     - Bench bias_dc at every corner (I_A within 15 % of 50 µA).
   * - B2
     - Switching a slice's legs on and off through its cascode gates moved the other
       slices' legs by up to 37 % at tt for about 1 µs (the slice_switch deck on the
       schematic, run outside signoff, 2026-12-26). A leg that turns on takes charge from the shared
       cascode lines for its cascode gate, and its mirror device gives up gate
       charge between triode and saturation into VGN or VGP, which the conversion
       mirror carries on into VGP.
     - Serious
     - The diodes and the conversion mirror take their cascode bias from a pair of
       their own (VCN0, VCP0), so that the slices' pair can move without moving VGN
       and VGP; a slice's cascode gates have MOS capacitors, long switches to VCN
       and VCP, and pull-downs and pull-ups through limiters of about 75 nA, so
       that a leg turns on and off over several µs.
     - Row slice_switch_disturb (at most 0.5 %) at every corner, after extraction,
       with the legs held by sources. With an ECCII on the stepped slice it fails,
       which that row does not measure.
   * - B3
     - A NOR of the code pins with a PMOS stack leaves the stack's inner nodes
       floating when every pin is high. In 9 of 30 Monte Carlo samples at code 4
       ngspice's operating point failed Newton's method and came from the
       transient fallback. A slower ramp design with starved inverters and
       latching holds met the disturbance row at 0.25 % but took minutes of gmin
       stepping at the cold corners, and stacked pull-downs stopped the transient
       at a timestep of 6e-19 s (the bench decks run outside signoff,
       2026-12-26).
     - Minor
     - The NOR has a weak load (0.3/50 µm PMOS, gate on VSS) instead of the stack;
       every bias bench's post script refuses a run whose operating point came
       from the transient fallback.
     - Row slice_ratio_mc (30 samples at codes 1 to 4) and the check in
       ``sanlyx.analysis.bias_bench``.
   * - B4
     - The start-up bench from ``uic`` with every node at 0 V stopped at 1 ns on
       the extracted netlist at the hot corners (timestep too small at a cascode
       gate), and with the pins held at their ECCII voltages while VDD was 0 V the
       block's junctions were forward biased.
     - Minor
     - The transient starts from its own operating point at t = 0, where VDD and
       every node are at 0 V, and the pins' voltages rise with VDD.
     - Rows startup_current and startup_time at every corner for both ramps,
       after extraction.

When you change the architecture later, the change gets the same review, and its
findings are added here in the same form.
