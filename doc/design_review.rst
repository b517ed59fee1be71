=======================
adasize design review
=======================

1. Scope
========

This file holds the findings of the reviews of the plan: R1 to R9 of the
plan review, the cases C1 to C5 of a second reading with the findings S1 and
S2 of the reference block's first landing and S3 and S4 of the central
block's, T1 to T5 of the review of the revised plan, U1 to U5 of the
review of the S3 revision, V1 to V6 of the central block's layout,
W1 to W3 of the slew-model study, Y1 to Y5 of the review of the
central block after extraction, Z1 to Z4 of the review of the revision
after extraction, Q1 and Q2 of the output stage's sizing, and P1 to P3 of
the settling search. Each row gives the failing case, its
severity, the fix that the revised plan carries or the reason for none,
and the test or run that covers it. Where the part is not built yet, the row names its
entries in ``signoff/pending`` and the project row of the plan, section 9,
that will hold it, and the fix column gives the rule that the part must
follow. A row that is still missed names its entry in ``signoff/pending``
and its best figure.

2. Plan review
==============

The findings of the plan review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - Above the multiplier bandwidth f_K the multiplier is a flat
       transconductance G_f = g_mK C_p/C_G from ``vout`` into node X. With
       C_X and C_L it closes a second loop around M5 whose second unity
       crossing has 18 to 28 degrees of margin, and a loop bench that reads
       only the first crossing passes it.
     - blocks the specification
     - Hybrid compensation: a direct Miller capacitor C_m with its nulling
       resistor carries the wideband part. The loop bench reports the least
       phase margin over every unity crossing up to 100 MHz, the gain
       margin and the crossing count. The plan's local-loop rule
       C_m >= 1.5 sqrt(G_f C_L C_X / g_m5) proved too weak (S3) and is
       removed from the equations and the sizing, which now grows C_m for
       the closed-loop peak.
     - The loop bench (``phase_margin_deg`` is the least margin over
       all crossings, ``unity_crossings``), run by ``signoff run
       signoff/miller_ota.toml`` and ``signoff/cmult_ota.toml`` at nine
       corners, and the rows ``closed_loop_peaking`` of both blocks and
       ``closed_loop_peaking_itune_max`` (S3). The copy without C_m rings in
       the step bench, with a ripple of 445 mV at tt 27 C (cmult-4.3 of
       ``tests/cmult_bench.test``), and peaks by 9.97 dB at 4.17 MHz in the
       closed loop (cmult-4.5). The loop bench reads one crossing, at 3.45 MHz,
       where the phase has risen to +148.5 degrees. It read that as a
       margin of 328.5 degrees until the bench took a margin over 180
       degrees less 360 (loop-4.7 and loop-4.8 of
       ``tests/loop_bench.test``), and it now reads -31.5 degrees, so
       cmult-4.2 fails the copy as R1 expects. Also
       ``tests/loop_bench.test`` on stand-ins with three unity crossings.
   * - R2
     - A branch-current error dI at node G moves G by dI K/g_mK and puts
       K dI into node X. A 1 % error gives 14 to 18 mV of input offset and
       at 5 % the pair is 80 % switched.
     - blocks the offset and K rows
     - MK7 is diode-connected and carries the whole sense current, so G sits
       at MK7's gate-source voltage and a branch error reaches X only as
       K dI_S. With I_S about 2.5 nA a 1 % error is about 0.25 mV at the
       input. The offset bench must print the G-to-MK2 difference and the
       multiplier's DC output current referred to the input.
     - The offset bench of ``cmult_ota`` prints ``g_skew_mv`` and
       ``ix_offset_mv`` on 40 mismatch samples (rows ``g_level_mismatch``
       and ``multiplier_offset``). ``tests/cmult_mismatch.test``
       cmult-mismatch-4.2 plants 1 % more current in MK5 of a copy of the
       netlist and finds ``ix_offset_mv`` moved by 0.282 mV against
       K dI_S/g_m1 = 0.289 mV.
   * - R3
     - During a slew C_p carries C_p SR into G, which moves by 0.93 V, so
       MK6 or MK7 leaves saturation and the pair stays switched after the
       slew. Without a direct Miller capacitor the OTA then rings.
     - degrades a figure
     - C_m keeps the OTA compensated while the multiplier is saturated. A
       current i_p into the diode-connected MK7 raises G by only
       n U_T ln(1 + i_p/I_S), so MK6 stays saturated and no clamp is needed.
       On the opposite edge the catch device of T4 restores S.
     - The step bench (``dip_mv``, ``settle_us``) on both edges at nine
       corners, now on the reference. On the central block not built yet
       (``adasize:cmult_ota``).
   * - R4
     - A switch across C_int makes the integrator a follower during reset,
       so every ramp starts at V_ref = 0.9 V and would have to end at
       1.9 V.
     - blocks the ramp INL row
     - Precharge reset: the output-side plate of C_int is tied to 0.4 V while
       the OTA holds the other plate at V_ref.
     - Not built yet: ``adasize:ramp_integrator``, ``adasize:bench:ramp``.
   * - R5
     - The integrator lags the ideal ramp by slope/(2 pi UGF), 6 to 9 LSB,
       settling in 0.6 to 0.9 us, so counting from reset release adds about
       9 LSB of INL.
     - blocks the ramp INL row
     - Counting starts 5 us after reset release and the ramp runs to about
       1.45 V. INL is taken over the counted window only.
     - Not built yet: ``adasize:bench:ramp`` (with a test of the INL
       computation on a synthetic ramp with a known bow).
   * - R6
     - With ``out`` held at a fixed voltage the kfactor bench measures the
       short-circuit gain, which does not depend on the output cascode, so
       removing the cascode fails no row.
     - blocks the fault proof
     - The kfactor bench terminates ``out`` in the node-X impedance of the
       sized OTA, so K under load falls to about two thirds of its value
       without the cascode. The project row ``k_loaded`` catches it.
     - The kfactor bench of ``signoff/cmult_ota.toml`` (``out`` in R_X
       and C_X of the sized OTA, ``rout_mohm``), the row ``k_loaded`` and
       the fault entry ``cascode_removed_k``. The patch changes the netlist
       and both drawn cells, so the fault is caught after extraction
       (``k_loaded`` 2.33 at ff_125). The entry ``cascode_removed_pm`` is
       the listed miss ``cmult_ota:faults:cascode_removed_pm``: without the
       cascode the margin after extraction is 48.8 to 61.9 degrees, and
       the row fails without the fault too (V2).
   * - R7
     - Magic extracts the substrate as one net, so deleting one p+ ring
       leaves its devices tied to ``vss`` through the other rings and LVS
       still matches.
     - blocks the fault proof
     - Two faults: the input pair's p+ ring deleted, caught by the project's
       own KLayout guard-ring check, and an n-well ring deleted, caught by
       LVS because that ring is the well's only tie.
     - ``lib/adasize/guard_rings.py`` (``make rings``, tests in
       ``tests/guard_rings.test``: a ring with a gap, a ring of the wrong
       type, groups of 6 and 2 devices with either one unguarded, and a
       missing, garbled, cut or empty GDS). The fault ``pplus_ring`` of
       ``signoff/cmult_ota.toml`` leaves 17 of 224 devices of ``cmult_ota``
       unguarded and the check fails, while LVS still matches. The fault
       ``nwell_ring`` is caught by ``lvs`` (6 pfet bodies on a well of
       their own).
   * - R8
     - With about 4 s of model loading per ngspice run, the central block's
       sign-off needs 37 core-minutes, and CI as a whole 53 to 69
       core-minutes, over 60 minutes on two cores run one at a time.
     - may break the CI limit
     - The slew-model fault runs six points around the validity boundary,
       the full sweep runs outside CI (``make study``), and the signoff
       configurations run side by side.
     - The timing of one ``signoff run`` and of ``.ci/run`` on two cores in
       the README's test section (1 min 55 s and 3 min 54 s for the
       reference alone).
   * - R9
     - The first cut asked for gm/ID = 20 on the input pair, but the
       ff 125 C table reaches only about 18 /V, so the lookup fails.
     - minor
     - The sizing picks each device's inversion level so that every
       corner's table reaches it, and reports the limiting corner.
     - ``tests/sizing.test`` (sizing-1.4 finds ff_125 as the limiting
       corner, sizing-1.6 refuses a pair gm/ID just past its reach and
       sizing-1.7 accepts one just inside), and ``pair_reach`` in
       ``build/size/miller_ota.dict``.

3. Second review
================

The cases C1 to C5 of a second reading were found without simulation on the
first version of the plan, which held node G with a low-pass, a
pseudo-resistor and a clamp, and each held for that version. Their failing
cases describe it. The fixes are those of the revised plan, section 7.3, and
all five concerned parts that were not built then. The first landing of the
reference block added S1 and S2, found on the built reference, and the
first landing of the central block added S3 and S4, found on its schematic.
The findings of the second review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - C1
     - Node G sits where two bias currents meet, with only r_o7 (about
       30 MOhm) to absorb their difference. A 10 nA error moves G by 0.3 V,
       so MK6 or MK7 leaves saturation and K collapses. The low-pass of the
       first R2 fix follows G and does not hold its level, and kfactor and
       loop run without mismatch.
     - blocks the K and phase-margin rows
     - MK7 is diode-connected and carries the whole sense current, so G
       sits at MK7's gate-source voltage at every sample and corner, and a
       replica branch (MK5R to MK9R) sets MK2's gate. The error left at X is
       K dI_S, so I_S is about 2.5 nA. The kfactor, loop and offset benches
       must run on mismatch samples.
     - The rows ``k_loaded_mismatch`` (10 samples, least 103.45),
       ``phase_margin_mismatch`` (10 samples, least 62.98 degrees) and
       ``g_level_mismatch`` (40 samples, at most 11.57 mV) on the schematic
       at tt 27 C (S4).
       With MK7 and MK7R at W 0.42/L 0.5 um the skew reached 44 mV, so both
       are now W 2/L 1 um (S4).
   * - C2
     - Every fast edge charges the low-pass capacitor through the clamp
       (about 20 fC at 1 V/us), and a slow ramp never returns it. After
       some 15 conversions the pair is fully steered.
     - blocks the K and offset rows in the ADC
     - The multiplier has no clamp and no low-pass (C1), and none of its
       nodes has a time constant above 10 us, so no charge is carried from
       one edge to the next. The ramp bench runs four consecutive
       conversions in CI, fifty outside it, and prints the drift of the
       start level.
     - Not built yet: ``adasize:case:c2_clamp_charge``,
       ``adasize:bench:ramp``. To be held by the project row
       ``ramp_start_drift`` (at most 0.5 LSB).
   * - C3
     - The comparator must trip anywhere on the counted ramp (0.45 V to
       1.45 V), but an NMOS pair works only from about 0.65 V to 1.20 V at
       ss -40 C. No bench runs the comparator.
     - blocks the ADC
     - The comparator samples its input on a capacitor and is auto-zeroed,
       so its own input stays at its trip point. A capacitor to ground
       halves the move of the sampled node (T5). A comparator bench measures
       trip error and delay at 0.45, 0.9 and 1.45 V at every corner.
     - Not built yet: ``adasize:case:c3_comparator_range``,
       ``adasize:comparator``. To be held by the project rows
       ``comparator_spread`` and ``comparator_delay``.
   * - C4
     - ``cmult_ota`` has no tuning port, and if MK7's branch is biased from
       ``itune`` too, doubling ``itune`` doubles g_mK and halves r_o7, so
       K and C_eq do not move. The specification asks for a C_p tunable by
       its tuning current.
     - misses a requirement
     - ``itune`` is a port of ``cmult_ota``, and the sense branch takes its
       own fixed bias through ``isense``. With MK7 and the pair in weak
       inversion, K = g_mK/g_m7 is close to I_tune/(2 I_S) and follows
       I_tune. The kfactor bench prints ``k_tune_ratio`` at twice the
       tuning current.
     - The kfactor bench's ``k_tune_ratio`` and the row ``k_tuning`` at
       nine corners, and ``tests/cmult_bench.test``, which compares the
       ratio with g_mK at the two tuning currents.
       ``adasize:bench:kfactor``. To be held by the project row
       ``k_tuning`` (at least 1.5).
   * - C5
     - At power-up MK2's gate reaches G only through the pseudo-resistor,
       with a time constant above 0.16 s at 125 C and far longer at
       -40 C. Until then the pair is steered and puts up to I_tune into X
       (about 82 mV of input offset). Every bench starts from a solved
       operating point.
     - degrades start-up
     - The multiplier has no low-pass or pseudo-resistor (C1), so it is
       ready within microseconds of power-up. A startup bench ramps the
       supply and both bias currents from zero at every corner and prints
       ``startup_us``.
     - The startup bench and the row ``startup`` at nine corners. The
       signoff run reads 2.3 to 7.0 us on the schematic, worst 7.0 us at
       ss_m40, against at most 100 us, so the row is met. At 0.45 and
       0.55 uA of tuning current ``signoff sim`` reads 2.2 to 7.1 us over
       the nine corners. cmult-mismatch-7.1 to 7.3 of
       ``tests/cmult_mismatch.test`` compare the start-up of the block at
       tt -40 C (6.18 us) with the slowest time constants of the bias
       network (0.47 us) and of the loop (0.11 us). The estimate of 2.75 us
       misses it, because it leaves out the slow return of node G, so 7.2
       and 7.3 are the listed miss ``adasize:miss:cmult-mismatch-7.2``.
   * - S1
     - The plan compared the falling slew with I_2/(C_L + C_c) where the
       classic model holds. With I_2 tripled the falling edge stays near
       I_1/C_c, about a third of I_2/(C_L + C_c), because C_c draws its
       current from node X, which the first stage feeds with at most I_1.
     - minor, the plan was wrong
     - The plan, section 8, now has both edges slew at I_1/C_c where the
       classic model holds, and I_2/(C_L + C_c) bounds the falling edge
       only where it fails. ``::adasize::equations::slew_fall`` takes I_1/C_c
       where I_2 > (1 + C_L/C_c) I_1 and equation (24) of An Analytical
       Model for the Slewing Behavior of CMOS Two-Stage Operational
       Transconductance Amplifiers otherwise. The failing case stays in as
       a listed miss.
     - ``tests/step_bench.test``: step-2.4 (knownBug, listed as
       ``adasize:miss:step-2.4``), step-2.5 (the falling edge near I_1/C_c)
       and step-3.1 to step-3.5 (the edge at I_2/(C_L + C_c) where the
       condition fails). ``tests/equations.test``, the model selection on
       both sides of the validity boundary. ``make study``
       (``doc/slew_study.rst``): the reference's falling edge is within
       25 % of its model at 6 of 6 points where the classic model holds
       and at 18 of 19 where it fails. In CI, ``make slew`` runs six points
       that straddle the boundary, and the fault ``slew_model`` of
       ``signoff/miller_ota.toml`` (the classic I_1/C_c kept where equation
       (24) applies) is caught there at I_2 of 4 uA with C_c of 2 pF
       (+46.8 %) and 2 uA with 4 pF (+146.7 %), but not at 8 uA with 1 pF
       (+23.5 %).
   * - S2
     - The tables are taken at V_SB = 0, so the sizing predicted 0.11 V of
       tail margin at ss -40 C where the operating point shows 44 mV, and
       the tail current there is 16 % under its mirror ratio. The worst
       rising slew (0.655 V/us) is at that corner, and the central block's
       pair sits closer to the edge.
     - degrades the slew rows at ss -40 C
     - The tool must check the saturation margin of every tail with an
       ngspice operating point at every corner, and raise the pair's gm/ID
       or lower I_1 where the margin is short.
     - ``adasize size`` solves the operating point at every corner. For
       the reference it reports the least tail margin (43.6 mV at
       ss -40 C) and the least tail current on the slewing edge (1.205 uA
       of 1.5 uA at ss -40 C), and stops when a tail leaves saturation
       (``tests/multiplier.test``). The central block's sizing does the same
       for its tail and MK8. The margins are reported, not yet raised, and
       the crossing at 1.62 V has not been run (``adasize:crossings``).
   * - S3
     - As first landed (C_p 5.3 um, K 130 to 150, C_m 1.05 pF) the central
       block rings at 1.2 to 1.4 MHz (2.6 MHz at ss -40 C), so the output
       keeps swinging by about 50 mV after a 10 mV step, and neither
       settling nor start-up reads a figure. The loop bench breaks only the
       outer loop at ``vinn`` and reads one crossing with 106 to 114
       degrees.
     - blocks the specification (settling)
     - The multiplier puts C_eq dv_out/dt into node X but draws only
       C_p dv_out/dt from ``vout``, and C_m returns the move of X to
       ``vout``. The second stage therefore has a right-half-plane pole
       when C_m (C_eq - C_L - C_p) > C_X (C_L + C_m + C_p), and the finite
       bandwidth of the multiplier turns it into the oscillation. C_p
       (1 + K) is held to at most 0.4 C_L at the greatest in-band K at
       ``itune_max``, with C_p at high passives and K under the node-X
       load of the kfactor bench, as the sizing's rule on that K. C_m is
       grown until the closed-loop peak is at most 1 dB at every corner
       at both ends of the tuning range, and the sizing aims at 0.8 dB to
       leave room. The transient rows hold the stability, because the
       linear benches are solved about an operating point that a ringing
       block never holds.
     - The equation ``feedback_bound`` and equations-12.1 to 12.5 of
       ``tests/equations.test``. ``tests/feedback_bound.test`` finds the
       sign change with ngspice on a copy of the block at tt 27 C, with the
       side of C_p swept. An earlier run, on the cells before the catch of
       U1 (K 173, C_X 140 fF, C_m 22.88 um), found sides of 2.5 to 3.5 um
       decaying and 4 to 6 um swinging, a boundary of 30.3 fF against
       33.5 fF from the equation (ratio 0.90). On the cells with the catch
       and 10 sink units (K 165.7, C_m 1.215 pF) the boundary lay between
       2.5 and 3 um, 16.7 fF measured against 34.5 fF predicted (ratio
       0.48), and the 3 um copy kept swinging by about 11 mV near 2 MHz.
       In that copy node A swung by 125 mV and G by 34 mV at 1.96 MHz, the
       same with the catch of G held off, so the loop of MK9 and MK6 that
       holds S is the likely mechanism. With 18 sink units (Y1; K 169.5,
       C_X 133.6 fF) the boundary lies between 3 and 3.5 um, 23.0 fF
       measured against 33.5 fF predicted (ratio 0.69), within the factor
       of 1.6 of feedback-1.1. With 17 sink units and 23 sense units it
       lay between 2.5 and 3 um (ratio 0.54) and the test stood as a
       listed miss, and at the settling search's point (19 sink units,
       C_m 26 um) between 3 and 3.5 um again, 23.0 fF against 30.7 fF
       (ratio 0.75), so it passes. The sizing's ``feedback_check`` gives
       C_p (1 + k_max) of 1.96 pF (0.392 C_L) with C_p 11.2 fF at high
       passives and k_max 173.4 at 0.55 uA, against about 0.78 C_L where
       the 10 mV step stopped decaying. Before the layout the signoff run
       read ``closed_loop_peaking`` at most 0.30 dB and
       ``closed_loop_peaking_itune_max`` 0.40 dB, both at ff_125, and
       ``startup`` at most 7.0 us at ss_m40 against 100 us. After
       extraction with 18 sink units they read 0.65 dB, 0.69 dB and 15.6
       us (ss_27). ``settling`` is
       given under U1. cmult-5.1 of ``tests/cmult_bench.test`` checks that
       a 10 mV step leaves no lasting swing.
   * - S4
     - With MK7 and MK7R at W 0.42/L 0.5 um, the offset bench of the
       central block read G up to 44 mV from MK2's gate over 40 samples and
       an offset sigma of 9.8 mV, 8.9 mV of it from the multiplier. The
       threshold spread of two 0.21 um2 devices is about 18 mV, and it
       reaches the input times g_mK/g_m1 (about 0.6).
     - blocks ``g_level_mismatch`` and the offset rows
     - MK7 and MK7R are W 2/L 1 um, which holds the skew to 11.57 mV and
       costs K about a fifth, which the sizing wins back with 20 sense
       units for K of 105 at ``itune_min`` (0.45 uA). The multiplier's
       share is still 5.46 mV of sigma. It is spread
       over MK5 against MK5R (a sense-current error of some 7 % a sigma in
       weak inversion, not the 1 % of the plan, which reaches X as K dI_S),
       the fold's sources MK12 and MK14 with their bias MKT1 to MKT5, MK7
       and the pair. With every group grown four times in area, 40 samples
       still give 2.57 mV (``build/explore/mm``), and MK7 and the pair sit
       on G, where area lowers f_K (T1).
     - The signoff run on the schematic at tt 27 C reads
       ``g_level_mismatch`` at most 11.57 mV against 20 mV,
       ``phase_margin_mismatch`` at least 62.98 degrees (sample 3) and the
       stretch row ``k_loaded_mismatch`` at least 103.45. The stretch rows
       ``multiplier_offset`` (5.46 mV of sigma against 2 mV) and
       ``offset_sigma`` (7.40 mV against 3 mV) are missed
       (``adasize:stretch:cmult_ota:multiplier_offset`` and
       ``adasize:stretch:cmult_ota:offset_sigma``).

4. Review of the revision
=========================

The revised plan was read once more against the specification, with small
ngspice runs of single devices on the kit models and small-signal and step
models of the first cut. All five findings concern the multiplier, the
central block, the ramp integrator or the comparator, none of which is built
yet. The findings of this review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - T1
     - A diode-connected MK7 puts its own gate on G. At 5 nA and
       W 0.42/L 8 um it gives K of 64 to 68 over tt 27, ss -40 and
       ff 125 C. A stack long enough for K of 96 to 104 adds 151 fF, so f_K
       falls to 63 to 73 kHz, ``k_loaded`` fails at every corner, and the
       loop crosses at 1.9 to 2.1 MHz on C_m alone with 53 to 61 degrees.
       Since K f_K = g_mK/(2 pi C_G), K of 100 at 0.9 MHz leaves about
       13 fF for all of C_G.
     - blocks the K rows and the phase margin
     - MK7 is short and in weak inversion like the pair, so K is close to
       I_tune/(2 I_S) with I_S about 2.5 nA. C_G counts the gates of MK7
       and MK1, MK6's drain and the wiring, and the tool must size K and
       f_K from an ngspice AC run of the multiplier at every corner. C_p is
       kept well above C_G, because the threshold mismatch at G reaches the
       input multiplied by g_mK/g_m1 >= 3 C_G/C_p.
     - The sizing of ``cmult_ota`` runs the multiplier's AC at every corner
       and grows the sense units until K under load reaches its target of
       105 at ``itune_min`` (0.45 uA), which takes 20 units, and it stops
       when f_K falls under its least of 200 kHz at any corner. Its AC runs
       read f_K of 807 kHz at ff_125 to 938 kHz (``tests/multiplier.test``,
       and the row ``k_loaded``). The stretch row ``multiplier_offset``
       reads 5.46 mV of sigma over 40 samples, against 2 mV
       (``adasize:stretch:cmult_ota:multiplier_offset``).
   * - T2
     - With an NMOS MK7, G sits at 0.39 to 0.59 V over five corners, so the
       source node of an NMOS pair sits at -24 to +29 mV and MK8 cannot
       carry I_tune. The operating-point check covered only the OTA's tail.
     - blocks the specification
     - MK7 and the pair are of opposite types. The operating-point check of
       S2 must cover every tail, MK8 included, at every corner and at twice
       I_tune.
     - MK7 is a PMOS diode and the pair is NMOS. The sizing solves the
       operating point at every corner, at the nominal and twice the
       tuning current, and stops when the OTA's tail or MK8 leaves
       saturation. It reports each least margin with its corner
       (``tests/multiplier.test``). The rows ``k_loaded`` and ``k_tuning``.
   * - T3
     - On the rising edge ``vinn`` falls to 0.4 V and one input device
       carries the tail, which gave only 73 to 79 % of I_1 in the reference
       at ss -40 C. The central block's starved slew is
       (I_1 - I_tune)/C_m, a difference that magnifies that loss. A step
       model of the first cut gives 0.42 to 0.80 V/us for I_1 of 0.73 to
       1.0 uA.
     - blocks the specification
     - The tail current on the slewing edge is taken from an operating
       point with ``vinp`` at 0.9 V and ``vinn`` at 0.4 V at every corner,
       and (I_1 on that edge - I_tune)/C_m must reach 0.6 V/us. The first
       cut moves to I_1 of 1.3 uA and I_tune of 0.45 uA. That starved rule
       no longer describes the rising edge, because the catch of G (MK15 to
       MK18, U1) keeps the pair balanced on that edge, so the pair takes
       nothing from node X. The sizing therefore checks the slew with the
       step bench at ``itune_max`` at every corner, against at least 1.1
       times the row of the specification.
     - The worst rising slew is 0.723 V/us at ss_m40 at ``itune_max``. At
       tt 27 C the rising slew is 0.993 V/us, against 1.102 V/us from the
       coded rule I_1/(C_m + C_p) and 0.699 V/us from the starved rule.
       cmult-3.3 of ``tests/cmult_bench.test`` holds it to the coded rule,
       and cmult-3.1, which expects the starved value, stays the listed
       miss ``adasize:miss:cmult-3.1``. The slew rows of
       ``signoff/cmult_ota.toml`` on the schematic. The slew-model study
       (``doc/slew_study.rst``, W1 and W2) sweeps both rules.
   * - T4
     - A 1 V fall draws 24 nA out of S against 5 nA of sense current. S
       drops from 0.89 to 0.42 V, G collapses to 0.25 V, and the pair sinks
       I_tune from X for about 6 us. The step model gives a 75 mV dip and
       11.6 us of settling (200 mV and 15 us at 2.5 nA). The ramp's reset
       release is such an edge, so the ramp INL is -2.3 LSB (-62 LSB at
       2.5 nA), and the start drift reads zero because every conversion
       repeats the same reset.
     - degrades the dip, settling and ramp INL
     - A catch device, off at the operating point and replicated on the
       reference side, feeds S from the supply once S has dropped 50 to
       100 mV. G then recovers at I_S/C_G, well under 1 us.
     - In the drawn multiplier MK7 is a PMOS diode, so S sits low and the
       edge that cuts MK6 off is the rising one. The catch device MK11 runs
       from S to node A, MK6's gate node, and sinks S once MK9 has pulled A
       down. On the same edge MK15 to MK18 catch G (U1). The row
       ``settling`` is missed on the schematic at 3 of 9 corners, the ss
       corners, worst 5.30 us at ss_125 at the nominal tuning current and
       5.53 us at ss_m40 at ``itune_max``, in the signoff run on the
       schematic before the layout was drawn. After extraction it is missed
       at every corner (V3). The stretch row
       ``recovery_dip`` reads 7.3 to 101.5 mV, worst at ff_27, with 3 of 9
       corners over 50 mV (``adasize:stretch:cmult_ota:recovery_dip``). Not
       built yet: ``adasize:bench:ramp``.
   * - T5
     - After auto-zero the sampled node moves with the ramp less the input,
       so for an input of 1.4 to 1.45 V it starts at -0.05 to -0.1 V. At
       ff 125 C an NMOS switch of W 0.42/L 0.5 leaks 24 pA at 0 V and
       280 pA at -0.1 V, which takes 2 to 4 mV from a 100 to 200 fF node.
       Typical runs pass.
     - blocks ``comparator_spread`` and the ADC INL
     - A capacitor to ground halves the move of the node and keeps its
       junctions inside the rails. The comparator bench runs at 0.45, 0.9
       and 1.45 V.
     - Not built yet: ``adasize:comparator``,
       ``adasize:case:c3_comparator_range``. To be held by the project row
       ``comparator_spread`` (at most 0.5 LSB, 0.49 mV).

5. Review of the S3 revision
============================

The revision that followed S3 was read once more against the specification,
with ngspice runs on copies of the landed cells in which only C_p, C_m and
the tuning current were changed and each corner took its own passives. The
figures of the signoff run are those of ``signoff run signoff/cmult_ota.toml``
on the schematic, and those of the sizing come from ``adasize size
specs/cmult_ota.tcl``. The findings of this review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - U1
     - With C_p at 2.5 um the least C_m that keeps the peak under 1 dB is a
       25 um square, and the 1 V step then settles in 7.6 us at tt 27 C and
       9.2 us at ss -40 C. The output closes its last 82 mV with a time
       constant of about 1.15 us, which node G shows too, and a larger C_m
       is slower still.
     - blocks the ``settling`` row
     - Settling is a design rule with C_p, I_1 and I_S as its knobs, and
       the sizing runs the step bench at ``itune_max`` at every corner. It
       stops on a settling miss unless the miss is listed as
       ``adasize:schematic:cmult_ota:settling`` in ``signoff/pending``. The
       row is not met. The tail that is left belongs to the falling edge,
       where C_p draws C_p SR (about 7 nA) out of G against a sense current
       I_S of about 1.6 nA. G droops by n U_T ln(1 + C_p SR/I_S), 70 to
       80 mV, and returns with the slow pole of the multiplier. K is close
       to I_tune/(2 I_S), so with K of at least 100 at ``itune_min`` the
       sense current cannot grow without more tuning current, which costs
       slew and supply current. The attempts are given in section 5.1.
     - Before the layout, ``settling`` read 5.30 us at ss_125 at the
       nominal tuning current (3 of 9 corners over 5 us) and
       ``settling_itune_max`` 5.53 us at ss_m40 in the signoff run on the
       schematic. The sizing now reads 5.76 us at ss_125 at ``itune_max``
       and returns it as a miss, listed as
       ``adasize:schematic:cmult_ota:settling``. After extraction the row
       reads 14.25 us (V3).
       multiplier-1.6 and multiplier-6.1 to 7.3 of
       ``tests/multiplier.test``.
   * - U2
     - With the passives of each corner the 22.88 um C_m is 0.94 pF at ff
       and 1.19 pF at ss. With C_p at 2.5 um it peaks by 1.09 dB at
       ff 27 C and 1.85 dB at ff 125 C. A 25 um C_m passes, but it is
       1.42 pF at ss, where I_1 of 1.3 uA with 0.45 uA of tuning current
       gives a rising slew of 0.497 V/us at ss -40 C.
     - blocks the specification
     - C_m is sized for the peak at ff with low passives, and the slew is
       checked at ss with high passives. The sizing runs the loop bench at
       every corner at ``itune_min`` and ``itune_max`` and grows C_m in
       0.5 um steps, which ends at 24.5 um. The tail stays at 1.5 uA. The
       rising edge is no longer starved by I_tune, because the catch of U1
       holds G.
     - The sizing reads a peak of 0.40 dB at ff_125 at ``itune_max``, and
       the signoff run reads ``closed_loop_peaking_itune_max`` 0.40 dB at
       ff_125, ``slew_rise_itune_max`` 0.723 V/us and
       ``slew_fall_itune_max`` 0.642 V/us at ss_m40, and ``slew_rise``
       0.73 V/us at ss_m40 at the nominal tuning current.
   * - U3
     - With C_p 2.5 um and C_m 25 um, K at 1 kHz at ss rises from 130 at
       0.5 uA to 199 at 1.0 uA, and C_eq from 0.44 to 0.67 C_L. The rising
       slew at ss -40 C falls from 0.62 to 0.21 V/us and the peak reaches
       1.74 dB at ff 125 C, yet no bench ran at twice the tuning current
       apart from ``k_tuning``.
     - blocks the slew rows over the tuning range
     - The specification of ``cmult_ota`` gives ``itune_min`` (0.45 uA)
       and ``itune_max`` (0.55 uA) beside ``itune`` (0.5 uA), and the
       reader refuses them out of order. The range is narrow because the
       S3 bound with C_p at the least MiM side allows k_max of about 177,
       while ``k_loaded`` needs at least 100 at ``itune_min`` over
       temperature. ``k_loaded`` is read at ``itune_min``, and slew, peak
       and settling at ``itune_max``. ``k_tuning`` stays the ratio of K at
       twice the nominal to K at the nominal, since it shows that C_p is
       tunable.
     - The sizing reads K at ``itune_min`` of 106 at ss_125 to 124 at
       ff_m40 and runs every ``itune_max`` check at all nine corners. The
       signoff run reads ``k_loaded`` at least 109.9 at ss_125 and
       ``k_tuning`` at least 1.526 at ff_m40 against 1.5, and runs the
       rows ending in ``_itune_max`` at ss_m40 and ff_125.
       spec-itune-min-above and spec-itune-max-below of
       ``tests/spec.test``.
   * - U4
     - K rises within the band (130 at 1 kHz, 153 at 100 kHz and 156 at
       200 kHz at tt 27 C), and the kfactor bench printed only its least
       value. At ss C_eq is 0.44 C_L at 1 kHz but 0.51 C_L at 100 kHz. The
       damping is worst at ff 125 C, so the corner of highest K is not the
       one that binds.
     - degrades a figure
     - The kfactor bench prints ``k_max``, the greatest K from 10 Hz to
       100 kHz at ``itune_max``. The rule takes the greatest C_p over the
       corners (high passives at ss) against the greatest ``k_max``, and
       the peaking rows at every corner find the corner that binds. Note
       that the extracted coupling from ``vout`` to S and G is not in the
       rule yet, because the layout is not drawn. Each femtofarad of it
       adds 0.13 to 0.16 pF to C_eq, and the layout must add it.
     - ``feedback_check`` in the sizing (C_p 11.2 fF at ss, k_max 170.7 at
       ff_m40), multiplier-5.1 to 5.3 of ``tests/multiplier.test`` and
       cmult-6.1 to 6.8 of ``tests/cmult_bench.test``. The coupling waits
       for the layout (``adasize:cmult_ota``).
   * - U5
     - With C_p replaced by 1 Ohm on the schematic and C_m at 25 um, the
       phase margin rises to 80.6 to 85.9 degrees at all nine corners (63
       to 122 intact). The DC gain falls to 45.8 to 47.6 dB and the supply
       current rises to 12.7 to 15.4 uA.
     - minor
     - The design is not changed to make the phase margin catch the fault.
       The fault keeps its ``lvs`` entry and takes ``spec:dc_gain`` as its
       second catch, and an entry on ``spec:phase_margin`` stays as a
       listed miss with these figures. The fault entries come with the
       layout, so none changed here.
     - Not built yet: ``adasize:fault:cp_shorted``.

5.1 Settling attempts
---------------------

The attempts of U1 are listed in the table below. Each is a run of the step
bench on copies of the cells with C_m at 25 um, and gives the worst edge
settling to 1 mV. Each variant names the changes it carries. The runs were
made in ``build/explore``, which is not committed.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 34

   * - Variant
     - tt 27 C (us)
     - ss -40 C (us)
     - ff 125 C (us)
     - ss 125 C (us)
     - Remark
   * - C_p 2.5 um, as found in U1
     - 7.61
     - 9.21
     - 6.58
     -
     -
   * - C_p 2.0 um (the least MiM side)
     - 6.53
     - 7.86
     - 5.67
     -
     -
   * - C_p 2.0 um, catch of G on the rising edge (MK15 to MK18)
     - 5.22
     - 5.96
     - 3.49
     - 6.13
     - An inverter on node A switches a second sense sink onto G while MK6
       is cut off. The rising edge settles in 3.2 to 3.5 us, and the
       falling edge, where G droops by about 74 mV, sets the figure.
   * - C_p 2.0 um, a PMOS catch driven by A instead
     - 5.24
     - 7.74
     - 4.41
     -
     - Its body effect keeps it off at ss -40 C.
   * - C_p 2.0 um, catch, replica branch at eight sense units
     - 4.38
     - 5.49
     - 3.61
     - 5.60
     - The common source of the pair no longer kicks GR.
   * - C_p 2.0 um, catch, replica, I_1 at 4 tail units (2 uA)
     - 4.49
     - 3.08
     - 4.62
     - 5.14
     - Recovery dips of 105 to 297 mV, and a 1.7 dB peak at ff 125 C at
       0.55 uA, so C_m would have to grow.
   * - C_p 2.0 um, I_S and I_tune 1.3 times, no catch
     - 6.38
     - 7.69
     -
     -
     - The rising slew falls to 0.50 V/us at ss -40 C.
   * - C_p 2.0 um, catch, replica, MK7 at W 1 um
     - 4.22
     - 5.37
     -
     - 5.57
     -
   * - As sized (20 sense units), itune 0.55 uA, C_m 24.5 um, pair MK1 and
       MK2 at W 1 um instead of 3 um
     -
     - 4.76
     -
     - 5.03
     - The pair's gate leaves node G. K falls by about 9 %, so the sizing
       takes 22 sense units and grows C_m to 25 um for a 0.75 dB peak, and
       its own step check then reads 5.43 us at ss 125 C against 5.66 us.
   * - As sized, itune 0.825 uA with 14 sense units (I_S and I_tune 1.5
       times), C_m 24.5 um
     - 4.89
     - 5.71
     -
     - 5.95
     - The falling slew drops to 0.54 V/us at ss -40 C.
   * - As sized, itune 0.55 uA, C_m 24.5 um, pair at W 1 um, MK6's current
       limited to twice I_S by a PMOS between G and MK6, and a clamp that
       feeds S from the supply
     - 6.95
     - 4.03
     -
     - 8.41
     - G droops only 41 mV, but node A stays at the supply for about 3 us
       after the falling edge, and recovery dips reach 122 mV.
   * - As sized, R_z 60 kOhm instead of 30 kOhm, C_m 23 um
     - 2.84
     - 4.98
     -
     - 5.01
     - At 0.5 uA. At itune_max the same copy reads 5.28 us at ss -40 C and
       5.39 us at ss 125 C, and no corner peaks. With R_z at 60 to 80 kOhm
       a C_m of 21.5 to 22.5 um keeps the peak under 0.8 dB and settles in
       4.9 to 5.1 us at itune_max, but the loop gain then crosses unity
       three times at ss -40 C and ss 27 C (58 to 83 degrees at each
       crossing), which the sizing refuses. From 23 um it crosses once.
   * - As sized, itune 0.55 uA, C_m 23 um, R_z 45 kOhm, pair at W 1.5 um,
       21 sense units
     -
     - 4.99
     -
     - 5.00
     - One crossing and no peak at the ss corners, with no margin left on
       the row. The same copy at R_z 60 kOhm reads 5.21 and 5.09 us and
       crosses three times, and with the pair at W 1 um and 22 sense units
       it reads 5.64 and 5.00 us.

6. Layout of the central block
==============================

``cmult_ota`` and ``cap_multiplier`` were drawn by the layout writer from
their block descriptions and checked after extraction with ``signoff run
signoff/cmult_ota.toml``. The sensitivities come from ngspice runs of the
loop and kfactor benches on the extracted netlists at ff 125 C and tt 27 C,
with chosen wiring capacitors deleted or added. The findings are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - V1
     - In the first drawing the buses and trunks of G and GR lay side by
       side in every row and in the channel, 25 fF of coupling. The signal
       on G reached MK2's gate, and K under load fell to 58 after
       extraction. Node A also coupled 11 fF to the catch inverter's output
       B, whose gain multiplies it.
     - blocks ``k_loaded``
     - The bus and trunk orders keep G apart from GR, and A apart from B.
       The groups of the sense branch and of MK7 stand in the column
       against the channel (aligned right), with MK1 and MK2 at the channel
       end, so the buses of G stay short. G carries 21 fF of wiring.
     - ``k_loaded`` 102.4 at ff_125 after extraction (113.0 on the
       schematic), ``k_loaded_mismatch`` 100.3 at its worst sample.
       layout-4.1 to 4.11 of ``tests/layout.test``.
   * - V2
     - After extraction the phase margin falls from 60.5 to 49.5 degrees
       at ff_125 and the closed-loop peak rises from 0.50 to 1.69 dB. With
       all wiring capacitors deleted the netlist reads 58.0 degrees, and
       60.5 without junction areas too. On the schematic 1, 2 and 5 fF
       more at node A give 58.6, 56.1 and 44.4 degrees, and 5 fF at S
       gives 55.7. The drawn A carries 38 fF and S 35 fF. Six layout
       variants (bus orders, one row for each sequence, empty tracks beside
       the sensitive buses) read 46.3 to 49.5 degrees, because the margin
       is not monotonic in the capacitance of A: it is least near 10 fF
       and levels off near 50 degrees above 40 fF.
     - blocks the binding row ``phase_margin``
     - Met by the output stage (Y1), not by the layout. The loop of MK9
       and MK6 that holds S still costs the margin, and it is the same
       loop that finding S3 named as the likely mechanism of the 10 mV
       step that stopped decaying. Doubling or quadrupling MK10's
       current on the extracted netlist lowered the margin to 47.3 and
       46.8 degrees. A larger C_m raised it to 52.1, 54.6 and 56.9 degrees
       at sides of 26, 27.5 and 29 um at ff_125, but the falling slew at
       ss_m40 then dropped to 0.52 V/us at 28 um and 0.48 V/us at 29 um.
       With 18 sink units of M6 (I_2 = 9 uA) extraction still takes 13.9
       degrees at ff_125, against 11.0 degrees with 10 units (Q2).
     - ``signoff run signoff/cmult_ota.toml``: ``phase_margin`` 59.49
       degrees and ``closed_loop_peaking`` 0.65 dB at ff_125 after
       extraction, met, with ``phase_margin_mismatch``,
       ``phase_margin_itune_max`` and ``closed_loop_peaking_itune_max``
       (section 8, Y1).
   * - V3
     - Settling after extraction takes 10.5 to 14.3 us at every corner,
       against 3.1 to 5.8 us on the schematic, even at ss -40 C where the
       margin is 62.7 degrees and the peak 0.50 dB.
     - blocks ``settling``
     - Not met. The wiring on G adds to the slow return of G after the
       falling edge (U1), and the ringing of V2 adds to it at the ff
       corners.
     - ``cmult_ota:spec:settling`` (14.25 us at ss_m40) and
       ``settling_itune_max`` (14.47 us) in ``signoff/pending``.
   * - V4
     - With one unit each, MK1 and MK2 cannot be drawn in common centroid.
     - may break the match at node X
     - MK1 and MK2 are two units of W 1.5 um each, drawn BAAB in one row
       with dummies. K falls by about 2 % with the narrower units, so the
       sizing takes 21 sense units, and C_eq at ``itune_max`` rises to
       0.397 C_L on the schematic. After extraction the greatest in-band K
       at ``itune_max`` is 139.8 and C_p gains 0.92 fF of coupling from S
       to ``vout``, so C_eq is at most about 0.34 C_L.
     - The sizing (``build/size/cmult_ota.dict``), layout-4.4 of
       ``tests/layout.test``.
   * - V5
     - The drawn block covers 13,938 um2 against the row of 10,000 um2.
       The multiplier's devices with their dummies and their share of the
       rings take 7,282 um2, against 807 um2 for the whole compensation
       network of the reference.
     - blocks the binding row ``area``
     - Not met. The writer gives every net of a row its own bus, so a row
       of small devices with many nets is mostly buses. Sharing a track
       between buses that do not overlap is the next step. The comparison
       of compensation areas at equal specification belongs to the
       compensation-area study.
     - ``cmult_ota:spec:area`` in ``signoff/pending``, the table of
       ``adasize areas`` and areas-1.1 to 3.2 of ``tests/areas.test``.
   * - V6
     - The plan puts the bottom plates of C_c and C_p on the side of the
       high-impedance node. C_p's bottom plate is on S, as planned, but the
       bottom plates of C_c in the reference and of C_m in the central
       block are on ``vout``, the low-impedance side, as the blocks'
       netlists give them.
     - none
     - Left as drawn, because the bottom plate's own capacitance is best
       carried by ``vout``. The plan's statement should be checked.
     - ``blocks/miller_ota.spice``, ``blocks/cmult_ota.spice``.

7. Slew-model study
===================

``make study`` compared the tool's slew predictions with the step bench
at tt 27 C over I_2 of 1 to 16 uA and C_c or C_m of 0.1 to 4 pF, and over
the central block's tuning current (``doc/slew_study.rst``). The findings
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - W1
     - Where the classic model holds, the coded rule I_1/(C_m + C_p) of
       the multiplier paper is 39 to 54 % high on the central block's
       falling edge (7 points). On that edge the multiplier's pair takes
       current out of node X, 0.325 uA of its 0.5 uA at the 50 % point at
       I_2 of 16 uA and C_m of 1 pF, as finding T4 describes, so the edge
       is starved, and the starved rule (I_1 - I_tune)/C_m comes within
       9 %.
     - degrades a figure (the predicted falling slew of ``cmult_ota``)
     - None in the equations, which are coded from the sources. The misses
       stand as rows ``adasize:prediction:slew:cmult_ota:...:fall:coded``
       with this reason, and the slew rows of the central block are held
       by the step bench, which the sizing runs at every corner.
     - ``make study``, the table of the coded rule in
       ``doc/slew_study.rst``, and the rows in ``signoff/pending``.
   * - W2
     - The starved rule is 27 to 35 % low on the central block's rising
       edge at every point from 0.5 pF, and 73 % low at 1 uA of tuning
       current. The catch MK15 to MK18 holds node G, so the pair puts only
       0.04 uA into X at the 50 % point, and the rising edge follows the
       coded rule within 11 %.
     - minor, the plan's first cut was wrong
     - The plan's table of section 7.3 gives the starved rule for the
       rising edge. The study shows it on the falling edge (W1) instead.
       The misses stand as rows ``...:rise:starved``.
     - ``make study``, cmult-3.1 of ``tests/cmult_bench.test``
       (``adasize:miss:cmult-3.1``).
   * - W3
     - At C_c or C_m of 0.1 pF the rising slew I_1/C_c (13.1 V/us) is 42
       to 150 % high in both blocks. The edge would need about 66 uA from
       M5, so node X swings far and its own capacitance, the gate of M5,
       takes much of I_1. At 1 uA M5 saturates with X at 0.07 V. Both
       blocks also ring there. From 19 to 24 us after the falling edge the
       reference still swings by 113, 40 and 2.6 mV peak to peak at 1, 2
       and 4 uA, and the central block by 0.12 to 0.36 V at every I_2
       (copies of the points' step decks run to 50 us).
     - minor, outside the sized range
     - None. The classic model takes C_c far larger than the capacitance
       at node X, and such a C_c leaves the block unstable at this load.
       The misses are listed with their reason.
     - ``make study``, the rows ``...:i2_*_cc_0.1p:...`` and
       ``...:i2_*_cm_0.1p:...`` in ``signoff/pending``.

8. Review of the central block after extraction
===============================================

The review ran copies of the extracted netlist of the landed central block
with device widths or currents changed. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - Y1
     - The sizing held the output stage at 10 sink units (I_2 = 5 uA) and
       left 5.3 uA of the supply row unused. After extraction the margin
       was 49.5 degrees at ff_125 and the closed-loop peak 1.69 dB.
     - blocks the specification
     - I_2 is a knob of the sizing. It takes the least number of sink
       units of M6 whose margin on the schematic reaches the spec's 55
       degrees plus an allowance of 18 degrees for extraction (Q2), at
       every corner and both ends of the tuning range, within the supply
       row (Z1). From the plan's first cut of 15 units the search read
       69.3, 74.6, 72.1 and 73.4 degrees at 15, 19, 17 and 18 units and
       chose 18 units (9 uA). The block of 10 units read 59.8 degrees. M5
       keeps 9 units (Q1).
     - ``signoff run signoff/cmult_ota.toml``: ``phase_margin`` 59.49
       degrees and ``closed_loop_peaking`` 0.65 dB at ff_125,
       ``phase_margin_itune_max`` 59.33 degrees and
       ``closed_loop_peaking_itune_max`` 0.69 dB at ff_125, and
       ``phase_margin_mismatch`` 64.42 degrees at its worst sample, all
       after extraction. multiplier-9.1 to 9.9 of
       ``tests/multiplier.test`` (the least margin in either order, a
       margin just under and at the target, the search's steps and its
       end on a margin curve from three starts).
   * - Y2
     - After extraction the rising edge set the settling time: 11.0 us at
       tt 27 C against 5.9 us on the falling edge. The catch held G about
       115 mV under its level for some 4 us, and node A climbed back only
       when it let go.
     - blocks ``settling``
     - Not met. The sizing runs the step bench at every corner at
       ``itune_max`` on the netlist with the layout's parasitics, and
       prints each edge. The settling search (``make search``) runs over
       the multiplier's current scale, I_1, I_2 and C_m. Runs of copies of
       the annotated netlist found the cause of the catch's pull on G
       (P1). Neither a current scale within the supply row nor a catch of
       another form brings either edge under 5 us (P2, P3).
     - ``signoff run signoff/cmult_ota.toml`` on a copy of the tree of
       the commit that added the settling search: ``settling`` 12.07 us
       at ss_m40 and ``settling_itune_max`` 12.26 us, 15.56 and 15.79 us
       before it. The rows ``settling_rise`` and ``settling_fall`` read
       8.76 to 12.07 us and 4.29 to 7.01 us over the corners, and
       ``g_shift_rise`` and ``g_shift_fall`` 16.9 to 49.4 mV and -99.1 to
       -68.3 mV. ``cmult_ota:spec:settling`` in ``signoff/pending`` and
       the row's ``out_of_reach`` records ``doc/settling/attempt_1.rst``
       to ``attempt_3.rst`` hold the three attempts after extraction, and
       ``doc/settling/step_ss_m40.svg`` plots the step. measure-2.6 to 7.3
       of ``tests/step_measure.test``, and step-4.1 and 4.2 of
       ``tests/step_bench.test`` (the reference's settling within 30 % of
       its slew and one closed-loop pole).
   * - Y3
     - The sizing checked the schematic, which has no junction areas and
       no wiring. Its 60.5 degrees at ff_125 became 49.5 degrees after
       extraction and its 5.4 us of settling 10.5 to 14.3 us. With 18
       sink units the schematic read 73.4 degrees against 59.49 after
       extraction.
     - blocks the specification
     - The layout build writes a parasitics report for each drawn cell
       (wiring capacitance of every net from the drawn conductors with the
       kit's extraction values, and the junctions of one unit of each
       device), and every ngspice check of the sizing runs on the sized
       netlists with the committed reports. The allowance on the margin
       falls from 18 to 1.5 degrees. The block is sized and drawn again
       until neither changes (Z4).
     - ``signoff run signoff/cmult_ota.toml`` on the block sized on its
       reports, beside the sizing's figures at the same corner (``make
       compare``), both in the ``.ci/run`` of commit 1a94bc9: ``phase_margin`` 58.63 against 59.07 degrees and
       ``closed_loop_peaking`` 0.682 against 0.677 dB at ff_125,
       ``k_loaded`` 109.3 against 107.6, and the supply rows equal; the
       gaps of every row that the sizing runs are under 2 %, and 5.5 % on
       ``settling_itune_max``. wiring-1.1 to 3.7 of ``tests/wiring.test``
       (hand calculations of a lone wire, two wires side by side and a
       crossing), wiring-4.1 (node A: 40.2 fF in the report against 37.0
       fF in Magic's extraction of the same drawing), and
       ``tests/parasitics.test``.
   * - Y4
     - A random draw scaled M5's unit width in the reference's sizing
       output from 0.73 to 0.51 um, and ``signoff run`` passed. The
       change moves node X and gives a systematic offset, which no row
       measured.
     - minor
     - Both configurations print the offset without mismatch at every
       corner as the stretch row ``offset_systematic``, with no limit, and
       the reference's datasheet gives it.
     - ``offset_systematic`` after extraction: -0.077 mV at tt_27 in
       ``miller_ota`` (its datasheet, section 3) and -1.12 mV in
       ``cmult_ota`` (-2.99 to +0.39 mV over the corners). A copy of the
       reference's schematic with the mutated M5 reads -0.125 mV in the
       offset deck at tt 27 C against -0.077 mV unchanged, a shift of
       0.049 mV, a quarter of the review's hand estimate of 0.2 mV
       (offset-4.1 and 4.2 of ``tests/offset_bench.test``).
   * - Y5
     - With I_2 at 7.5 uA and the cascode MK13 removed from the extracted
       netlist the margin is 57.5 to 70.4 degrees at six corners. K still
       collapses, so ``k_loaded`` catches the fault, but
       ``spec:phase_margin`` cannot.
     - minor
     - ``cascode_removed_pm`` stays a listed miss with its figures on the
       block that meets its margin. The design is not weakened to make it
       catch.
     - The fault entries of ``signoff/cmult_ota.toml`` on the block with
       18 sink units: ``cascode_removed_pm`` reads 59.7 to 71.4 degrees
       after extraction (59.5 at ff_125 without the fault) and stands as
       ``cmult_ota:faults:cascode_removed_pm``, and
       ``cascode_removed_k`` catches the fault with ``k_loaded`` at 1.36
       at ff_125. ``cp_shorted_pm`` reads 83.9 to 89.8 degrees (U5).

9. Review of the revision after extraction
==========================================

One reviewer read the plan as revised after extraction. Z5 belongs to the
area row, which is not built yet. The findings covered so far are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - Z1
     - The tuning current costs about 3.8 times its value in supply,
       because ``itune`` is copied into MK8 and into the cascode-bias
       branches. The sizing's guard summed I_ref (1 + tail + sink units),
       7.0 uA for a block that draws 9.65 uA, and no bench measured the
       supply at ``itune_max``.
     - blocks the specification
     - The sizing's guard takes the greatest supply current over the
       corners from operating points at ``itune_min``, the nominal
       ``itune`` and ``itune_max``, and stops past the spec's ``idd``. The
       row ``supply_current_itune_max`` runs the supply bench at
       ``itune_max`` at every corner. MKT2 and MKT5 copy a quarter of the
       tuning current into the bias of MK12 and MK13, with MKT3 at one
       unit, so the bias branches draw 0.53 uA less at ``itune_max``
       (12.99 against 13.52 uA on the reports of the block before the
       search). On the schematic at tt 27 C the offset sigma of the
       search's point reads 6.77 mV with them against 6.20 mV with whole
       copies, within the spread of 40 samples.
     - ``supply_current`` 14.70 uA and ``supply_current_itune_max`` 14.87
       uA at ff_125 after extraction on the search's point (13.83 and
       14.03 uA at ff_m40 when this row was written, with whole copies);
       the sizing's guard read 14.87 uA at ff_125 at ``itune_max`` on the
       search's point. multiplier-8.1 to 8.5 of
       ``tests/multiplier.test`` (a supply just inside and just past 15
       uA, the greatest over corners and tuning ends in either order, a
       missing or garbled operating point) and multiplier-8.6 (the
       sizing's operating point against the supply bench at tt_27, within
       0.1 %, at the nominal and the greatest tuning current).
   * - Z2
     - The slew rule of section 7.3 took the rising edge's reduced tail
       and subtracted ``itune_max``, which is taken only on the falling
       edge, and rejected the landed block at 0.405 V/us.
     - blocks the settling search
     - One rule for each edge at every corner, each at least 0.6 V/us:
       I_1/(C_m + C_p) on the rising edge with the tail current of an
       operating point at ``vinn`` 0.4 V, and (I_1 - I_tune)/C_m on the
       falling edge with that at 1.4 V, both with node X held, C_m and C_p
       measured with the corner's passives, and I_tune the pair's tail at
       ``itune_max``. The sizing stops on either, and the search refuses a
       point on either before its loop and step runs.
     - multiplier-11.1 to 11.7 of ``tests/multiplier.test`` (the least
       rate of each edge in either order, a rate just under 0.6 V/us on
       each edge, and the hand values 1.225 and 0.782 V/us of the block
       before the search). At the chosen point the rules give 0.999 V/us
       rising and 0.743 V/us falling at ss_m40, against 0.848 and 0.740
       V/us in the sizing's step check (``doc/settling_search.rst``).
   * - Z3
     - One point of a settling search costs about 640 core-seconds on the
       extracted netlist, so a search inside the sizing would break the
       CI budget.
     - blocks the CI row
     - The search runs outside CI (``make search``), over a grid of 36
       points bounded by its count, on the sized netlists with the
       committed parasitics reports. It writes the chosen point to
       ``specs/cmult_ota.point``, which the sizing reads (the units of the
       tuning diode, the tail and sink units as a floor, C_m and the sense
       units), and its report with the best figure of every refused point
       to ``doc/settling_search.rst``. CI sizes once from that point.
     - ``make search`` on a copy of the tree of the commit that added it:
       36 points in about 21 minutes on eight cores, of which 19 stopped
       at the supply row or the falling slew rule before their loop runs,
       10 at the margin or the peak, and 7 reached the step check.
       search-1.1 to 6.2 of ``tests/search.test``, multiplier-12.1 to
       14.3 (the floor of the sink units and the units of the tuning
       diode), and converge-3.4 and 3.5 of ``tests/converge.test``. CI
       sizes from ``specs/cmult_ota.point``, and the ``[[rebuilt]]``
       entries hold the drawing of that point.
   * - Z4
     - With 15 sink units the writer re-wrapped the output stage and the
       multiplier's bias rows, so the wiring changed although no device of
       the multiplier did. A commit holding the report of an earlier
       drawing passed every ``[[rebuilt]]`` entry, and so would a loop that
       alternates between two layouts.
     - degrades a figure
     - Each report has its own ``[[rebuilt]]`` entry. The loop (``make
       converge``) keeps the floorplan of its first round (the column width
       and the place of each group, written into the script and the
       report), stops only when the devices and the reports are both
       unchanged, and fails at its round limit naming the devices and nets
       that still change between the last two layouts. The first loop run
       swung between 17 and 16 sink units: on the drawing of 17 units 16
       read 0.796 dB, under the 0.8 dB target, and on its own drawing
       0.817 dB, because one unit less moves MS and M8 between the rows of
       the bias group and the buses of ``isense``, ``ibias`` and ``tail``
       with them. A count under the drawn one must now clear the targets
       by 0.5 degrees and 0.05 dB.
     - ``adasize converge specs/cmult_ota.tcl -rounds 6`` from the
       schematic, on a copy of the tree that became commit 1a94bc9 before
       f_K at the operating point took G's wiring (which changes no
       device), took 3 rounds: 18 sink units and 21 sense units on the
       schematic, 17 and 23 on the reports of that drawing, and no change
       in round 3. The
       ``[[rebuilt]]`` entries of both reports in CI. converge-1.1 to 2.3
       of ``tests/converge.test`` (a loop that settles in its last round
       and one just past it, two layouts that alternate, a garbled round
       limit) and multiplier-10.1 to 10.7 (the band just inside and just
       past each target, in either order of figures).

10. Output stage of the central block
=====================================

Sizing I_2 for the margin (Y1) brought two findings of its own. They come
from runs of the sizing and of ``signoff sim`` on copies of the block with
10, 15 and 18 sink units, and from copies of the sizing's AC check of the
multiplier at ss_m40 with C_X changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - Q1
     - With M5 following M6 (15 units each), the gates of M5 raise C_X
       from 0.148 to 0.221 pF at ss_m40. K under the node-X load at 100
       kHz then rises, because the multiplier's output resistance is not
       far above R_X: at ``itune_max`` k_max reads 170.6, 176.1, 180.5,
       186.3 and 196.5 at C_X of 0.148, 0.17, 0.19, 0.221 and 0.3 pF.
       C_p (1 + k_max) reaches 0.43 C_L (k_max 191.5 at ff_m40), and the
       sizing stops at the capacitive-feedback bound, where the block of
       10 units already sat at 0.397 C_L.
     - blocks the sizing
     - M5 keeps 9 units while M6 grows, so at 18 sink units M5 runs at
       twice its former density and C_X stays near its former value. The
       cost is a lower node X (67 mV at tt_27), a DC gain of 72.6 dB at
       ss_m40 against 75.2 dB, and a systematic offset of -1.12 mV at
       tt_27 against -0.47 mV. A multiplier whose output resistance is far
       above R_X would let M5 follow M6 again.
     - The sizing's feedback bound in ``build/size/cmult_ota.dict``
       (0.392 C_L), ``offset_systematic`` and ``dc_gain`` of ``signoff
       run signoff/cmult_ota.toml``.
   * - Q2
     - On the schematic the margin at ff_125 moves by about 5 degrees for
       each 0.5 um of C_m near 24.5 um (69.5, 74.3 and 82.6 degrees at
       24, 24.5 and 25.5 um with 18 sink units and M5 at 10), while after
       extraction it moved by about 1.7 degrees for each um (V2).
       Extraction takes 11.0 degrees at 10 sink units, 13.2 at 15 and
       13.9 at 18. A sizing that started C_m at 24 um held the peak there
       and needed 22 units, 16.1 uA, for the schematic target.
     - degrades a figure (the sizing's margin)
     - The sizing starts C_m at the 24.5 um that the peak needed at 5 uA
       and buys the margin with I_2. Its allowance of 18 degrees is 4
       degrees over the loss measured at 18 units, because the extracted
       peak passes 1 dB when the extracted margin falls under about 57.5
       degrees (15 units read 56.8 degrees and 1.05 dB at ``itune_max``).
       The sizing with the layout's parasitics (Y3) replaced the
       allowance with 1.5 degrees on the reports, and keeps 18 degrees for
       the schematic, which the first round of the loop sizes.
     - The sizing's margin of 73.4 degrees at ff_125 on the schematic
       against 59.49 degrees after extraction, in ``signoff run
       signoff/cmult_ota.toml``.

11. Settling search of the central block
========================================

The settling search and the runs beside it brought the findings below.
Runs marked annotated used the step bench on the sized netlists with the
committed parasitics reports, at ``itune_max``; runs marked extracted
used the step bench on Magic's extraction of a copy drawn with the
committed floorplan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - P1
     - When the catch engages, MK15 charges its own source node h (about
       28 fF with its wiring) from G. At tt 27 C the current through
       MK15 reaches 17 nA for 1.5 us while MK16 sinks 1.4 nA, so G is
       pulled 130 mV under its level, the output overshoots by 70 mV, and
       node A stays under 0.6 V until the catch lets go at 7.5 us.
     - degrades ``settling``
     - None kept. With the switch below the sink (MK16 from G to h, MK15
       from h to ground) the pull is gone, but G floats 80 mV above its
       level until the inverter MK17 and MK18, which slews on 31 nA,
       turns the catch on 1.5 us after the edge, and the rising edge
       settles later. A catch made four times stronger, an always-on
       sink beside the diode, and an extra bias current through MK6 that
       bypasses the diode did not help either.
     - At ss_m40 and ``itune_max``, on the block before the search. The
       rising edge, annotated: 16.7 us as drawn, 21.1 us with the switch
       below the sink, 19.3 us without the catch, 15.4 us with an
       always-on sink (K halved), 17.3 us with 11 nA more through MK6 from
       ideal sources in the copy. Extracted: 15.8 us as drawn, 15.9 us
       with MK17 and MK18 four times wider. On the chosen point of the
       search, extracted: 18.4 us with the switch below the sink, against
       12.26 us as drawn (``cmult_ota:spec:settling``).
   * - P2
     - The current scale that the plan names cannot reach 5 us within
       the supply row. Four thirds of the sense and tuning current fail
       the falling slew rule with three tail units (0.44 to 0.56 V/us),
       and with four they need C_m of 26 um and 19 sink units for the
       peak. Twice the current fails the rule with three tail units (0.20
       to 0.26 V/us) and with four at C_m of 24.5 and 26 um (0.567 and
       0.504 V/us), the margin at 23 um (48.5 degrees), and the supply row
       with 19 sink units (15.66 uA). An earlier run of the search with
       MKT1 at one unit, four times the currents, read 16.6 to 18.7 uA at
       every point. The point that the search chose settles in 12.95 us
       on the rising edge, against 16.67 us for the block before it, both
       on the parasitics reports.
     - blocks ``settling``
     - Not met. The sense branch's time constants follow I_S, which K
       ties to the tuning current, and the pair's tail comes off node X
       on the falling edge, so each step of the scale needs more I_1, and
       both cost supply. The best figure stands in ``signoff/pending``.
     - ``doc/settling_search.rst`` (36 points). Extracted, twice the
       sense and tuning current with four tail units and 26 sense units:
       10.3 us rising and 7.1 us falling at ss_m40, 7.9 and 6.0 us at
       tt_27, 7.8 and 5.4 us at ff_125.
   * - P3
     - The wiring between nodes A and S (9.7 fF in the report) is a
       Miller capacitor across MK9 and damps the sense loop. Moved to
       ground in the annotated netlist, it lengthens the rising edge
       from 16.7 to 18.8 us at ss_m40 and ``itune_max``, and the falling
       edge from 8.8 to 13.2 us.
     - degrades ``settling`` where a layout separates A and S
     - The drawing keeps the two trunks side by side. A layout that
       shares tracks (the area row) must keep this coupling or replace it
       with a drawn capacitor, and the sizing's step check on the new
       reports shows it.
     - Annotated runs at tt_27 and ss_m40.
