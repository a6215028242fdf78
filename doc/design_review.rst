Design review
=============

The plan was reviewed before any circuit existed, and a second time later by reading the plan and the
specification. Each finding below gives the failing case that was shown, its severity, what we changed,
and the run in this project that covers it. Figures are from the schematic with ngspice 45, at the
nominal codes (bias 8, match 8), from ``signoff sim signoff/wheat.toml BENCH --corner CORNER`` on
2026-12-22 unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Transmit isolation rule too weak. With Lg near 6 nH, a trigger of a third of the coil's impedance
       gives 7.6 dB of isolation at ss_hot, under the 10 dB limit.
     - serious
     - Rule is now Ron of 16 Ohm or less at ss_hot for a 16 dB aim. The trigger is fixed at four 10 um
       fingers and measures 14.9 Ohm at tt and 20.4 Ohm at ss_hot (bench trigger_ron), so the aim on
       Ron is missed. Lg was raised to 8.3 nH instead, which gives 18.7 dB of isolation and 0.49 dB of
       loss at tt, and 16.1 dB and 0.59 dB at ss_hot (bench tx).
     - Benches trigger_ron (``make ron``) and tx at tt and ss_hot. Row tx_isolation at every corner after trim
       belongs to the trimmed bench, not built yet.
   * - 2
     - ibias had no source. An NMOS mirror and an NMOS replica both sink, so vb falls to 0 V and the LNA
       draws nothing.
     - serious
     - The bias DAC ends in a PMOS mirror on vdd that sources ibias. Each output unit is a self-cascode
       pair, so ibias holds within 1 % up to 0.2 V below vdd at ss_cold, tt and ff_hot in runs of the DAC
       alone, outside the project's benches. The current
       bench gives 2.508 mA at code 8 at tt, 0.3 % above 2.5 mA.
     - Bench current at tt. The crossing run at ss, -20 C, 1.08 V is not run yet.
   * - 3
     - The replica could not hold M1's Vds, because M2's gate sat on vdd_lna. A die trimmed at 1.20 V
       draws 2.33 mA at 1.08 V and 2.68 mA at 1.32 V.
     - serious
     - The cascode gate is the ibias node itself, one rhigh drop above vb, and the replica copies the
       M1 and M2 stack at that gate. With vdd_lna swept from 1.08 to 1.32 V at tt, I(vdd_lna) moves
       from 2.494 to 2.522 mA, a span of 1.1 % of the nominal.
     - Bench current (figure i_lna_drift_pct). Rows current and current_mismatch after trim belong to
       the trimmed bench, not built yet.
   * - 4
     - The trimmed bench re-trimmed at every supply and temperature, which hid drift after the
       production trim. Trigger leakage at ff_hot through a 13 kOhm RB moves g by 5.8 mV.
     - serious
     - The trimmed bench is to trim once at 1.20 V and 27 C and keep the codes. RB is 10 kOhm. The trigger's off
       leakage at ff_hot is 78 nA with g at 0.5 V, so g moves by 0.8 mV.
     - Leakage from an operating point of the trigger alone at ff_hot, outside the project's benches.
       The trimmed bench is not built yet and stands in the
       pending list with this rule.
   * - 5
     - The lock paired passive corners with transistors so that they cancelled.
     - serious
     - The locked corners pair slow transistors with low resistors and fast ones with high resistors.
     - Every row at every corner. The crossing runs are not run yet.
   * - 6
     - The match trim could not see the match, because the input loop Q is near 1.
     - minor
     - The trim is to keep the code with the largest sum of the band-edge gains in dB, and the nominal code
       unless another gains more than 0.1 dB. Untrimmed S11 at tt is -16.4 dB (bench s11), below the
       -13 dB aim.
     - Known-answer tests of the trim, not built yet.
   * - 7
     - The trim returned codes for a dead or out-of-range die.
     - minor
     - The trim is to refuse such a die with a non-zero exit.
     - Tests of the trim with a dead die, an out-of-range die and a garbled measurement, not built yet.
   * - 8
     - mu of 1.2 over 0.1 to 20 GHz cannot be met, since mu is near 1/abs(S22) where the LNA has no gain.
     - minor
     - The bar stays at 1 over the sweep. The bench prints the frequency of the minimum. At tt mu_min is
       1.0023 at 0.1 GHz. The aim of 1.2 from 1 to 5 GHz is missed, with 1.056 at 1.02 GHz
       (figure mu_band_min), where the output tank gives the LNA little gain. A run of the LNA alone, outside the project's
       benches, put abs(S22) there at 0.95.
     - Bench stability at every corner (row stability).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A mismatch sample runs at one corner only. At tt the trim and the measurement share 1.20 V and
       27 C, so a die whose replica and M1 differ by 10 mV passes even though its current drifts back
       out by 1.5 to 2.7 % at -20 C.
     - serious
     - Each trimmed mismatch sample keeps its codes and is also measured at the supply and temperature
       extremes, and the worst value is reported.
     - The trimmed bench, not built yet. The rule stands in its pending row.
   * - 2
     - Receive settling had no limit and rested on an unstated board capacitor. With RB of 50 kOhm and
       1 nF on the pin, g needs 250 us, longer than the 150 us between packets.
     - serious
     - The pin may carry at most 20 pF of coupling capacitance. With that much, g must be within 3 mV of
       its bias 10 us after tx_en falls (project row settling). The function bench uses two 10 pF
       blocks and gives 1.21 us at tt with RB of 10 kOhm.
     - Bench function at every corner, row settling.
   * - 3
     - The trim refused a die on gain from the source EMF, which reads 6 dB under the pad gain at match.
       A typical die with 20 dB of pad gain would read 14 dB and be refused.
     - serious
     - The refusal check converts the EMF gain to pad gain, and asks for 15 dB plus the simulated drop
       to the worst supply and temperature.
     - The trim procedure and its tests, not built yet. The rule stands in its pending row.
