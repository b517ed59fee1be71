====================================================
Settling, attempt 1: the settling search's point
====================================================

The block is sized at the point that ``make search`` chose
(``specs/cmult_ota.point``): the tuning diode MKT1 at 3 units, so 4/3 of
the sense and tuning current, 4 tail units (I_1 = 2 uA), 19 sink units
(I_2 = 9.5 uA), C_m of 26 um and 23 sense units. ``make converge
SPEC=specs/cmult_ota.tcl START=drawing`` sized and drew it on its own
parasitics reports in 2 rounds, and ``signoff run
signoff/cmult_ota.toml`` measured it after extraction. The step bench of
``benches/cmult_ota/step.sp`` was also run at ``itune_max`` (0.55 uA) at
every corner on signoff's extracted netlist, one ngspice run for each.

1. Results
==========

The table below gives both edges at ``itune_max`` after extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slew rise / fall (V/us)
     - Settling rise / fall (us)
   * - tt_27
     - 1.07 / 0.93
     - 9.62 / 5.36
   * - tt_m40
     - 1.05 / 0.89
     - 11.23 / 6.13
   * - tt_125
     - 1.05 / 0.97
     - 9.77 / 6.25
   * - ss_m40
     - 0.85 / 0.74
     - 12.27 / 7.06
   * - ss_27
     - 0.87 / 0.78
     - 11.44 / 6.66
   * - ss_125
     - 0.85 / 0.80
     - 10.07 / 7.38
   * - ff_m40
     - 1.27 / 1.07
     - 10.86 / 5.39
   * - ff_27
     - 1.28 / 1.12
     - 9.43 / 4.55
   * - ff_125
     - 1.27 / 1.15
     - 9.02 / 5.23

At the nominal tuning current signoff reads ``settling`` 12.07 us at
ss_m40, with the supply at 14.87 uA at ``itune_max`` (ff_125), the phase
margin at 59.9 degrees and the peak at 0.65 dB. The block before the
search read 15.56 us (15.79 us at ``itune_max``).

2. Verdict
==========

Not met. Every corner is over 5 us, and the rising edge sets it.
