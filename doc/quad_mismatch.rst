HBT quad mismatch
=================

The gain cell's quad (cell hbt_quad) holds four npn13G2 devices A, B, C and D, each
built from 12 separate Nx = 1 units. In the kit's mismatch sections of cornerHBT.lib
(hbt_typ_mismatch and the others ending in _mismatch) every npn13G2 instance gets its
own area factor, drawn by agauss with a sigma of 10 %. A device made of 12 units
therefore averages 12 independent draws. This study measures what that gives for
hbt_quad, to check case S1 of the design review (Design review, Cases from a second
reading), which predicts 2.9 % sigma per device and 5.8 % sigma for the loop error.

Testbench
---------

The deck benches/quad_mismatch.spice places hbt_quad from cells/hbt_quad.spice
with each device diode-connected (collector to base) and fed 25 µA, which is I_A/2
as in the gain cell. Emitters and the substrate are at 0 V. The corner is tt at
27 °C with the hbt_typ_mismatch section.

One ngspice run is one sample. The deck takes the seed from the command line
(``-D seed=N``), calls ``setseed`` and then ``mc_source``, because the areas are
drawn while the deck is parsed, before a seed set in the control section can act.
Each run then does three operating points.

1. The sample as drawn. V_BE and the mean of the 12 drawn unit areas of each device
   are recorded.
2. Mismatch off. Every unit's area is set back to 1, which is the only difference
   between the kit's hbt_typ and hbt_typ_mismatch sections. The four V_BE must agree.
3. The currents are stepped to 27.5 µA, which gives the slope S = dV_BE / d ln I.

Running the study
-----------------

The study is not part of CI. You run it from the project root::

    python3 benches/quad_mismatch.py --samples 30
    python3 benches/quad_mismatch.py --samples 300 --jobs 3

Seeds start at 1 (``--first-seed``). Each sample runs in its own folder under
build/quad_mismatch/samplesN/, with the kit's .spiceinit copied beside it, PDK set to
ihp-sg13g2 and OMP_NUM_THREADS=1. The script prints every sample's V_BE shifts and
then the statistics, and writes samples.csv. It stops on an ngspice error, a missing
or unreadable result file, a sample whose four V_BE agree with mismatch on, or one
whose mismatch-off values differ by more than 0.1 µV. 300 samples take about 20 s
with three jobs. tests/test_quad_mismatch.py checks the statistics and the result
file reader on hand-made values and does not run ngspice.

Evaluation
----------

Each device's area error is taken from its V_BE shift against the mismatch-off run.
A larger area needs less V_BE at the same current, so the sign is turned.

.. math::

   \frac{\Delta A_X}{A} = -\frac{V_{BE,X} - V_{BE,off}}{S}

The measured slope S is 26.53 mV against kT/q = 25.87 mV. The difference comes from
the model's emission coefficient (nf = 1.018) and its series resistances. Dividing
by kT/q instead would overstate every figure here by 2.6 %.

The loop error uses the pairing of the gain cell. There A and C share a base, B and
D share a base, A and B (the diodes) have a common emitter node and C and D (the
output pair) share the tail. The loop therefore runs up through A, down through C,
up through D and down through B.

.. math::

   \delta = \frac{V_{BE,A} - V_{BE,B} - V_{BE,C} + V_{BE,D}}{S}
          = \ln\frac{I_C / I_D}{I_A / I_B}

A positive δ gives C more current than the diodes ask for. The output pair then
carries I_B tanh(atanh x + δ/2) with x = i_x / I_A. For small δ and a sine of
amplitude x, HD2 is δ x / 4. The script checks this against the spectrum of the
exact expression, which agrees to better than 0.1 % at δ = 1 sigma.

Checks before the Monte Carlo
-----------------------------

With seed 1 and mismatch on, V_BE moved by −0.622 mV (A), −0.433 mV (B), −0.550 mV (C)
and +0.741 mV (D). With mismatch off, all four read 684.804 mV. A copy of the deck
with the hbt_typ section in place of hbt_typ_mismatch gave the same 684.804 mV on all
four devices at the first operating point.

In every sample of both runs, the area error from V_BE agrees with the logarithm of
the mean drawn unit area within 0.002 %. The extraction therefore has the right sign
and scale.

Results
-------

Both runs are at tt and 27 °C with 25 µA per device. The 30-sample run uses seeds 1 to
30, and the 300-sample run seeds 1 to 300. The model column is 10 % / √12 per device
and twice that for δ, since δ sums four independent devices.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Sigma
     - Case S1
     - Model
     - 30 samples
     - 300 samples
   * - ΔA/A of A
     - 2.9 %
     - 2.89 %
     - 2.51 %
     - 2.95 %
   * - ΔA/A of B
     - 2.9 %
     - 2.89 %
     - 2.79 %
     - 2.74 %
   * - ΔA/A of C
     - 2.9 %
     - 2.89 %
     - 2.49 %
     - 2.94 %
   * - ΔA/A of D
     - 2.9 %
     - 2.89 %
     - 3.41 %
     - 2.91 %
   * - δ
     - 5.8 %
     - 5.77 %
     - 5.53 % (4.1 to 7.0 %)
     - 5.88 % (5.4 to 6.3 %)
   * - HD2 at x = 0.5, one cell
     - 0.72 %
     - 0.72 %
     - 0.69 %
     - 0.73 %
   * - HD2 at x = 0.5, three cells (root-sum-square)
     - 1.25 %
     - 1.25 %
     - 1.20 %
     - 1.27 %

The ranges in parentheses are approximate 95 % intervals of the sigma. The premise
of case S1 holds for hbt_quad with the kit's models. Each device carries 2.9 % sigma,
the loop carries 5.8 to 5.9 % sigma, and the implied HD2 at x = 0.5 is about
0.73 % sigma per cell and 1.27 % sigma for three independent cells.

The same δ sets the Z offset at i_x = 0 to I_B δ/2. With the 300-sample sigma this is
1.47 µA at I_B = 50 µA, which agrees with the 1.44 µA per Z used in case S2.

What this study does not show
-----------------------------

No ECCII exists yet, so no THD was simulated. The HD2 figures follow from the
measured δ through the ideal gain-cell expression only. Note the following limits.

- The base currents, emitter resistance, cascodes and current copies of a real gain
  cell are not included, and neither are the ECCII's other distortion terms.
- The output pair was measured at 25 µA, not at its own I_B/2.
- The three-cell figure assumes that x = 0.5 holds in each cell and that the three
  HD2 terms reach the LP output with equal weight and in phase. The biquad's
  transfer from each ECCII to the output is not included.
- Only tt at 27 °C was run. The kit's mismatch is a pure area factor, so δ should not
  change with corner or temperature, but no other corner was simulated.
- The figures are those of the kit's mismatch model, not of measured silicon.

Known messages
--------------

Every run's log (quad_mismatch.log in its folder) contains "The temperature limiting function received NaN"
and notes on dynamic gmin stepping. They appear with the hbt_typ section as well,
and every operating point converges.
