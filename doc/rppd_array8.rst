.. Written by python3 -m sanlyx.primitives.res_array datasheet with ngspice-45. Rerun the script after a change instead of editing this file.

rppd_array8
===========

rppd_array8 holds the eight 25 kOhm rppd resistors R1 to R8 of the biquad. Each resistor is a series string of 4 equal rppd segments, and the segments of all eight are interleaved in 2 rows in the order below, so every resistor has its centroid at the array centre. Each row ends in a dummy segment (D) on both sides, with both ends and the body tied to VSS. A substrate guard ring on VSS surrounds the array.

.. list-table:: Segment order, top row first
   :header-rows: 1

   * - row
     - segments from left to right
   * - 2
     - D R8 R7 R6 R5 R4 R3 R2 R1 R1 R2 R3 R4 R5 R6 R7 R8 D
   * - 1
     - D R1 R2 R3 R4 R5 R6 R7 R8 R8 R7 R6 R5 R4 R3 R2 R1 D

Segments
--------

Every segment is a straight kit rppd (b = 0) with its heads and contacts as the PCell draws them.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - segment width w
     - 1 um
   * - segment length l
     - 24.055 um
   * - segments in each resistor
     - 4
   * - rows
     - 2, each with 16 segments and 2 dummies
   * - cell size
     - 34.60 um by 59.58 um (2061 um2)

Ports
-----

The resistor ports leave the bottom edge on Metal2. VSS is the guard ring on Metal1.

.. list-table::
   :header-rows: 1

   * - port
     - meaning
   * - RnA, RnB (n = 1 to 8)
     - the two ends of resistor Rn
   * - VSS
     - substrate, guard ring and dummy segments

Resistance
----------

The values are ngspice operating points of the schematic, in which every segment is a kit rppd device, so they include the heads and contacts as the model has them. Each resistor has 0.1 V across it with its B end at 1.65 V, and VSS is at 0 V. You can rerun the table with ``python3 -m sanlyx.primitives.res_array datasheet``.

.. list-table:: Resistance in kOhm
   :header-rows: 1

   * - resistor
     - typ -40 C
     - typ 27 C
     - typ 125 C
     - bcs -40 C
     - bcs 27 C
     - bcs 125 C
     - wcs -40 C
     - wcs 27 C
     - wcs 125 C
   * - R1
     - 24.781
     - 25.001
     - 25.481
     - 22.333
     - 22.529
     - 22.959
     - 27.230
     - 27.473
     - 28.004
   * - R2
     - 24.781
     - 25.001
     - 25.481
     - 22.333
     - 22.529
     - 22.959
     - 27.230
     - 27.473
     - 28.004
   * - R3
     - 24.781
     - 25.001
     - 25.481
     - 22.333
     - 22.529
     - 22.959
     - 27.230
     - 27.473
     - 28.004
   * - R4
     - 24.781
     - 25.001
     - 25.481
     - 22.333
     - 22.529
     - 22.959
     - 27.230
     - 27.473
     - 28.004
   * - R5
     - 24.781
     - 25.001
     - 25.481
     - 22.333
     - 22.529
     - 22.959
     - 27.230
     - 27.473
     - 28.004
   * - R6
     - 24.781
     - 25.001
     - 25.481
     - 22.333
     - 22.529
     - 22.959
     - 27.230
     - 27.473
     - 28.004
   * - R7
     - 24.781
     - 25.001
     - 25.481
     - 22.333
     - 22.529
     - 22.959
     - 27.230
     - 27.473
     - 28.004
   * - R8
     - 24.781
     - 25.001
     - 25.481
     - 22.333
     - 22.529
     - 22.959
     - 27.230
     - 27.473
     - 28.004
