====================================================
Settling, attempt 2: twice the multiplier's currents
====================================================

A copy of the tree was sized by hand from the block before the search:
MKT1 at 2 units and MKB1 at 8, so twice the sense and tuning current,
MKT2, MKT3 and MKT5 at 1 unit, 4 tail units (M7, M3 and M4), 26 sense
units to hold K, 17 sink units and C_m of 24.5 um. ``adasize layout``
drew it with the committed floorplan, ``signoff extract`` extracted it,
and the step bench ran at ``itune_max`` (0.55 uA) on the extracted
netlist, one ngspice run for each corner.

1. Results
==========

The table below gives both edges after extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slew rise / fall (V/us)
     - Settling rise / fall (us)
   * - ss_m40
     - 0.89 / 0.67
     - 10.3 / 7.14
   * - tt_27
     - 1.14 / 0.91
     - 7.89 / 6.03
   * - ff_125
     - 1.38 / 1.16
     - 7.78 / 5.36

The sizing's falling slew rule, (I_1 - I_tune)/C_m, gives 0.567 V/us at
ss_m40 against its 0.6 V/us at this point (point 32 of
``doc/settling_search.rst``, with 24 sense units), and the supply there
reads 14.63 uA on the parasitics reports. The supply was not run on the
extracted copy.

2. Verdict
==========

Not met. Every corner run is over 5 us, and the point fails the falling
slew rule.
