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
       Ron is missed. Lg was raised to 8.3 nH instead, which gives 18.7 dB of isolation and 0.67 dB of
       loss at tt, and 16.1 dB and 0.75 dB at ss_hot (bench tx on 2026-12-23, with the PA part and the
       drawn bank).
     - Benches trigger_ron (``make ron``) and tx at tt and ss_hot. Row tx_isolation at every corner after trim
       (bench trimmed).
   * - 2
     - ibias had no source. An NMOS mirror and an NMOS replica both sink, so vb falls to 0 V and the LNA
       draws nothing.
     - serious
     - The bias DAC ends in a PMOS mirror on vdd that sources ibias. Each output unit is a self-cascode
       pair, so ibias holds within 1 % up to 0.2 V below vdd at ss_cold, tt and ff_hot in runs of the DAC
       alone, outside the project's benches. The current
       bench gives 2.508 mA at code 8 at tt, 0.3 % above 2.5 mA.
     - Bench current at tt, and the trimmed bench at the crossings (doc/crossings.md).
   * - 3
     - The replica could not hold M1's Vds, because M2's gate sat on vdd_lna. A die trimmed at 1.20 V
       draws 2.33 mA at 1.08 V and 2.68 mA at 1.32 V.
     - serious
     - The cascode gate is the ibias node itself, one rhigh drop above vb, and the replica copies the
       M1 and M2 stack at that gate. With vdd_lna swept from 1.08 to 1.32 V at tt, I(vdd_lna) moves
       from 2.494 to 2.522 mA, a span of 1.1 % of the nominal.
     - Bench current (figure i_lna_drift_pct). Rows current and current_mismatch after trim (bench
       trimmed).
   * - 4
     - The trimmed bench re-trimmed at every supply and temperature, which hid drift after the
       production trim. Trigger leakage at ff_hot through a 13 kOhm RB moves g by 5.8 mV.
     - serious
     - The trimmed bench trims once at 1.20 V and 27 C and keep the codes. RB is 10 kOhm. The trigger's off
       leakage at ff_hot is 78 nA with g at 0.5 V, so g moves by 0.8 mV.
     - Leakage from an operating point of the trigger alone at ff_hot, outside the project's benches.
       The trimmed bench trims once at 1.20 V and 27 C and keeps
       the codes.
   * - 5
     - The lock paired passive corners with transistors so that they cancelled.
     - serious
     - The locked corners pair slow transistors with low resistors and fast ones with high resistors.
     - Every row at every corner, and the crossing runs (doc/crossings.md).
   * - 6
     - The match trim could not see the match, because the input loop Q is near 1.
     - minor
     - The trim keeps the code with the largest sum of the band-edge gains in dB, found by a fit over all
       codes (see the review of the first cut, row 4). Untrimmed S11 at tt is -16.4 dB (bench s11), below the
       -13 dB aim.
     - Known-answer tests of the trim (tests/test_trim.py).
   * - 7
     - The trim returned codes for a dead or out-of-range die.
     - minor
     - The trim refuses such a die with a non-zero exit.
     - Tests of the trim with a dead die, an out-of-range die and a garbled measurement
       (tests/test_trim.py, tests/test_command.py).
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
     - Bench trimmed, rows current_mismatch, gain_mismatch and s11_mismatch.
   * - 2
     - Receive settling had no limit and rested on an unstated board capacitor. With RB of 50 kOhm and
       1 nF on the pin, g needs 250 us, longer than the 150 us between packets.
     - serious
     - The pin may carry at most 20 pF of coupling capacitance. With that much, g must be within 3 mV of
       its bias 10 us after tx_en falls (project row settling). The function bench uses two 10 pF
       blocks and gives 1.32 us at tt with RB of 10 kOhm (2026-12-23, with the PA part and both drawn
       blocks).
     - Bench function at every corner, row settling.
   * - 3
     - The trim refused a die on gain from the source EMF, which reads 6 dB under the pad gain at match.
       A typical die with 20 dB of pad gain would read 14 dB and be refused.
     - serious
     - The refusal check converts the EMF gain to pad gain, and asks for 15 dB plus the simulated drop
       to the worst supply and temperature.
     - The trim procedure (pad_gain_db) and tests/test_trim.py.

Review of the first cut
-----------------------

The first cut was simulated at tt, ff_cold, ss_cold, ff_hot and the crossings, and its netlists and
waveforms were read. The rows below give what was found and what we changed. Figures are from the runs
named in the last column, with the trigger and the trim bank extracted and the other blocks as
schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The PA port was undefined in receive. The function bench left the PA as 50 Ohm on the pin, while
       the other receive benches had no PA at all. With 50 Ohm on the pin at tt, NF is 6.6 dB and S11
       -8.9 dB.
     - serious
     - The PA is one bench part (benches/parts/pa_port.sp). In transmit it is a 50 Ohm source. In receive
       it presents the off-state impedance that the macro requires of the PA, 5 kOhm in parallel with
       100 fF (README). Every receive bench and the trimmed bench carry it. At tt and nominal codes, NF is
       3.03 dB and S11 -22.8 dB (benches noise and s11).
     - Benches noise, s11, gain, stability, iip3, function and trimmed, at every corner.
   * - 2
     - Off bank switches came near the kit's 1.6 V limits, which ngspice never flags. An off midpoint
       rested at vdd and took two thirds of the pin swing, 1.56 V at ff_cold with 0 dBm from the PA.
     - serious
     - The pin is rated for +4 dBm available at the PA port (Bluetooth power class 2), and the function
       bench bursts at that power. Off midpoints are held at half the supply from a divider in the bank.
       Project row device_voltage takes the largest voltage on any terminal pair of a macro transistor
       during the burst: 1.39 V at ff_cold. With the hold back at vdd, a run with the bank as a schematic
       gives 1.70 V there.
     - Bench function at every corner, row device_voltage.
   * - 3
     - The match bank was not centred. Code 15 gave the best S11 at tt, and the best match lay about
       350 fF above code 8.
     - serious
     - Seven fixed units join the bank's array, which with the PA's off-state capacitance puts the best
       code at tt at 8 (tests/cases/match_sweep_tt.csv), with its S11 minimum at 2.43 GHz (bench s11,
       figure s11_min_ghz). The trimmed codes are 3 to 11 over the corners and 6 to 7 over the samples.
     - Bench trimmed (figure match_code) at every corner and sample.
   * - 4
     - The match trim's signal was small. The sum of the band-edge gains moved 0.18 to 0.33 dB over the
       bank, and a 0.1 dB hold rule decided one corner by 0.001 dB, against a tester's 0.05 dB.
     - serious
     - The pick fits a least-squares quadratic to the sum over all 16 codes and takes its peak. A test adds
       seeded 0.05 dB noise to stored sweeps at each corner's process (make sweeps) and checks that every
       pick has S11 of -10 dB or better. Now that the bank is centred, every code gives -16.7 dB or better
       at the tester's conditions, so the pick cannot go wrong there. On a steep synthetic sweep the fit
       still picks a bad code in 1 of 200 draws, which stays as a listed miss.
     - tests/test_match_noise.py.
   * - 5
     - The function bench's PA burst started as a step in mid-cycle, and its 0.5 ns step read the gain
       0.18 dB low against .ac.
     - minor
     - The burst envelope ramps over 2 ns. Breakpoints every 2 ps cover the last 5 ns, where the gain is
       read. At tt the bench gives 20.22 dB against 20.23 dB from .ac.
     - Bench function at every corner.
   * - 6
     - Minor slips: the mixer load's bias resistor is 39 kOhm, not 30. One comment was repeated on sixty
       lines of the bank. 3 mV on g is 3.9 % of the LNA current at a gm/Id of 13, not 5 %. The DAC's
       shortfall at ss_cold was not quantified. The least mu lies at 0.1 GHz, where it tends to
       1/abs(S22).
     - minor
     - Comments corrected. The failure note gives the DAC's shortfall. The stability bench prints the
       least mu from 1 to 5 GHz beside the least overall, and the README says why.
     - Bench stability.
