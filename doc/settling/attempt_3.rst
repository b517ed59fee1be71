======================================================
Settling, attempt 3: the catch's switch below its sink
======================================================

When the catch of G engages, MK15 charges its own source node h from G
(design review, finding P1). In a copy of the tree the catch was redrawn
with the switch below the sink: MK16 from G to h with its gate on nb, and
MK15 from h to ground with its gate on the inverter's output, in both the
sense and the replica branch. The sizes were those of the settling
search's point (MKT1 at 3 units, 4 tail units, 19 sink units, C_m of
26 um, 23 sense units). ``adasize layout`` drew it with the committed
floorplan, ``signoff extract`` extracted it, and the step bench ran at
``itune_max`` (0.55 uA) on the extracted netlist, one ngspice run for
each corner.

1. Results
==========

The table below gives both edges after extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slew rise / fall (V/us)
     - Settling rise / fall (us)
   * - ss_m40
     - 0.86 / 0.74
     - 18.4 / 8.46
   * - tt_27
     - 1.08 / 0.94
     - 18.8 / 7.29
   * - ff_125
     - 1.28 / 1.16
     - 19.4 / 7.24

G no longer falls under its level when the catch engages, but it floats
above it until the inverter, which slews on 31 nA, turns the catch on,
and the rising edge settles later than with the catch as drawn (12.27 us
at ss_m40, attempt 1).

2. Verdict
==========

Not met, and slower than the catch as drawn.
