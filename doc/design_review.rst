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

Review of the landed macro
--------------------------

The macro signed off with one receive state, always on. This review worked strong signals, standby and
the drawn bank through it, and it added the modes that a product needs: power-down on en and a low-gain
receive state on lg. Every locked row stays met in the default mode (en high, lg low). Figures are from
the runs named in the last column, at the codes that the trim keeps unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - At -10 dBm at the antenna, the Bluetooth Low Energy receiver's maximum usable input, the tank
       swings M2's drain to 2.09 V at tt and 2.56 V at ff_cold, beyond the kit's 1.6 V. Input 1 dB
       compression is about -13 dBm at tt.
     - serious
     - Low gain on lg steers most of M1's signal current into vdd_lna at the cascode. M2 is split into
       XM2 (44 fingers, always to the tank), XM2h (106 fingers, to the tank in high gain) and XM2d (420
       fingers, to vdd_lna in low gain), so M1 and its bias stay as they are and the match holds. XM2d is
       wider than XM2h because low gain compresses where M1's drain swings into triode. With equal widths
       the low-gain P1dB was -12.9 dBm at ss_hot.
     - Bench modes at every corner, rows gain_step, s11_lg, p1db_lg, device_voltage_rx and gain_switch.
   * - 2
     - The macro drew 3.18 mW whenever it was supplied, and with iref open it drew 1.2 uA and received
       nothing.
     - serious
     - en low cuts iref off at the pin with a series PMOS, pulls the DAC's unit gate line to vss, its PMOS
       mirror to vdd and ibias to vss, and turns the bank's hold supply off unless tx_en is high. The unit
       gates left at the floating pin's voltage first leaked 0.49 uA at tt by gate tunnelling. A trim with
       iref open is refused by the current check at every corner.
     - Benches powerdown and wakeup at every corner, rows powerdown_current_tt, powerdown_current and
       wakeup. Fault iref_switch_on. ``make review-iref`` for iref open.
   * - 3
     - Transmit must work with en low, but the bank's off midpoints need their hold to stay within 1.6 V
       at +4 dBm.
     - serious
     - The hold supply is on while en or tx_en is high (control leaf). The trimmed bench measures transmit
       isolation and loss with en high and with en low and keeps the worse.
     - Bench trimmed, rows tx_isolation and tx_loss.
   * - 4
     - Bank resistance. With wire resistance extracted, about 10 Ohm lay between each switch's drain and
       its plate, and the worst bank Q fell to 28.1 (code 0, ss_cold) against 34 or more with capacitance
       only.
     - serious
     - Via arrays on every level under each plate, the drain under its plate with two contact columns and
       a drawn Via1 array, four TopVia2 cuts a column on a 4 um strap and a 4 um rf bus. The path is
       1.90 Ohm. With resistance, Q was 34.95 at code 0 and 35.51 at code 15 at ss_cold before the bank
       was recentred, and after it 17.6 at tt and 16.7 at ss_cold at code 0 and 27.0 at code 15 at
       ss_cold (``make review-rc`` on commit 55883ef), with one fixed unit in place of seven. The cut and
       square counts are beside the drawing code. Extraction in CI stays capacitance only.
     - ``make review-rc`` (outside CI), ``signoff run signoff/trimbank.toml``.
   * - 5
     - Hold resistors at RF. The kit's rhigh puts its body capacitance at its ends, while in silicon the
       160 kOhm hold is a distributed RC line.
     - minor for the macro
     - The loss is real in the bank. With every hold split into ten segments, the bank's Q at code 0 falls
       from 36.4 to 23.2 at tt and from 35.0 to 22.8 at ss_cold. At match code 8 the macro's NF moves from
       3.045 to 3.049 dB and S11 from -22.83 to -22.96 dB, because an off unit passes little current.
       No rhigh length helps (the line's impedance does not depend on its length), and a minimum MOS pair
       as the hold sagged 0.23 V below half the supply at tt and took more than 1 us to settle. The hold
       stays.
     - ``make review-holds`` (outside CI).
   * - 6
     - The match pick's signal was flat. The sum of the plain port's gains at 2.40 and 2.48 GHz varied by
       about 0.05 dB over the codes, and the kept code sat one or two below the deepest S11 at 2.44 GHz.
     - serious
     - The tester also reads both band edges through a 6.52 nH series inductor and a 0.652 pF series
       capacitor in its port (100 Ohm each at 2.44 GHz). From the three gains at each edge the trim
       recovers the impedance past the port, fits a constant conductance and a straight susceptance at the
       pad over the 16 codes, and keeps the code with the least reflection at the mean of the two edges. On
       the stored sweeps of the recentred bank the kept code is within one code of the deepest S11 in every
       one of 200 seeded draws at every corner, and the earlier steep synthetic case passes too.
     - tests/test_match_noise.py on the sweeps of ``make sweeps``, tests/test_trim.py.
   * - 7
     - Code pins took the RF. At +4 dBm the off bank switches pushed about 70 mV into m2 through the
       bench's 1 kOhm pin driver, and that bounce on the bit-2 inverter was the 1.39 V that the
       device-voltage row read.
     - minor
     - Each match code line passes through 20 kOhm and 2 pF in the control leaf, and tx_en through 20 kOhm
       and 50 fF before the hold's gate. The lines now carry 1.8 to 6.1 mV peak to peak, and the row reads
       the trigger, an RF device.
     - Bench function at every corner, row device_voltage.
   * - 8
     - The pin swings below ground in transmit, -0.47 V at +4 dBm and -0.94 V at +10 dBm, and the clamp
       part is linear.
     - to state
     - With the kit's 2 kV pad pair (diodevdd_2kv and diodevss_2kv) beside the clamp part, the vss diode
       conducts 1 % of the PA's peak current from +7.44 dBm at ff_hot and +8.54 dBm at tt. At +4 dBm the
       pair adds 0.033 dB of transmit loss (0.683 dB worst, ss_hot). The datasheet states +7.4 dBm as the
       PA power up to which the pin stays above the diodes' turn-on. The specification's clamp part stays
       the benches' default.
     - ``make review-esd`` (outside CI).
   * - 9
     - The reference range was not stated.
     - to state
     - After a trim at 10 uA, the LNA current stays within 2.375 to 2.625 mA at every corner for iref from
       9.62 to 10.35 uA (runs at 8, 9, 10, 11 and 12 uA, interpolated). The README states it as a
       requirement on the reference.
     - ``make review-iref`` (outside CI).
   * - 10
     - The package was not stated.
     - serious for a bonded package
     - The trim keeps a code spare at every corner for 0 to 62.5 fF of added pin capacitance and 0 to
       0.125 nH of series inductance between the package pin and the pad, on the final macro. A bond wire
       of about 0.5 nH lies far beyond (an earlier run before the modes kept code 15 at ff_hot with
       0.5 nH). The README states the limits. A bonded package would need the bank recentred for it,
       which was not done.
     - ``make review-package`` (outside CI).
   * - 11
     - The trim allowed 1.5 dB for the gain drop to the worst supply and temperature, 0.01 dB above the
       largest simulated drop.
     - minor
     - The allowance is 2.0 dB. In the CI run of commit 00855d7 the largest drop over the corners and
       samples is 1.59 dB at ss_hot (1.55 dB over the samples), which leaves 0.4 dB. The trimmed bench
       prints the drop of every run as gain_drop_db.
     - Bench trimmed at every corner and sample.
   * - 12
     - The split cascode's off XM2d loads M1's drain and moved the input match, so the trim kept code 0 at
       four corners.
     - serious
     - The bank's fixed part went from seven units to one, and its array is redrawn with eight columns.
       The deepest S11 at 2.44 GHz at tt is at code 7 again.
     - Bench trimmed (match_code) at every corner, ``make sweeps``, ``signoff run signoff/trimbank.toml``.

Review before the core is drawn
-------------------------------

The LNA leaf lost its coils and its estimated wire loads to the receive arm, and its core is being drawn.
This review read the modes, power-down and transmit benches on that schematic, whose LNA core carries no
estimated wire loads. Figures are from the runs named in the last column. Run R is ``signoff sim
signoff/wheat.toml BENCH --corner CORNER`` at every corner on commit 98a123e, where the modes bench trims
each corner's die first and the other benches run at the codes that their rows name.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The low-gain input limit was not stated. The modes bench printed the level at which a transistor
       reaches 1.6 V in low gain, -6.43 dBm at ff_cold, and no row or document carried it. The -10 dBm row
       (device_voltage_rx) holds at 1.506 V at ff_cold, 0.094 V from the limit.
     - serious
     - Row device_limit_lg (stretch) stands beside device_limit_hg. The README and the datasheet give -7 dBm
       at the antenna port as the largest input in low gain, under the lowest figure over the corners. XM2, on
       the tank, is the worst device of the low-gain ramp. The -10 dBm row was 1.51 V at ff_cold in the CI run
       on 00855d7, whose LNA carried estimated wire loads, and is 1.506 V without them, so loads of that size
       move it little. Both rows must be read again on the drawn core (the pending list).
     - Bench modes at every corner, rows device_limit_lg and device_voltage_rx (run R).
   * - 2
     - The gain switch was measured against a moving value. Switching to low gain dipped ibias from 0.797 to
       0.564 V and the LNA current from 2.51 to 1.13 mA at tt. vb took g down with it, g came back through RB
       and the 20 pF on rf with a time constant near 0.27 us, and the current was within 1 % of its final
       value 0.58 us after the edge (a transient of the macro with lg toggled and no tone, at tt on commit
       adba6be, not kept). The bench read its final amplitude within 160 ns, and its log at tt gave 0.1185 us
       with that window 0.292 dB from the final amplitude (bench modes at tt on commit 2cee50f).
     - serious for the method
     - An off switched gate is held at mid, the replica's copy of M1's drain, and not at vss, with the same
       ten devices in the gain switch. The off part sits at or below zero Vgs, and the gate that turns off
       hands the replica about the charge that the other takes from ibias. ibias still dips for some tens of
       ns, by 130 mV at tt against 233 mV before and by 167 mV at worst (ff_cold), but g is no longer pulled
       down, and the LNA current is within 1 % of its final value 0.08 us after an edge at tt and 0.29 us at
       worst (ss_cold, back to high gain). Holding the off gates at vb, 0.24 V under ibias, failed at ss_cold
       (see the failure notes). The bench toggles lg for 2 us each way and takes the final amplitude from a
       window 2 us after each edge, which must lie within 0.1 dB of the window 0.2 us before. After 120 ns the
       tone runs only in 10 ns windows. At tt the bench takes 10.8 minutes, 6.9 of them in the switch's
       transient of 4.02 us with 29611 time points (commit 919376b), against 11.7 minutes, 5.8 of them in a
       transient of 0.44 us with 21743 time points, before (commit 2cee50f). Both ran beside one other
       simulation. gain_switch is 0.064 us at worst (ss_cold).
     - Bench modes at every corner, row gain_switch, figures switch_ibias_dip_mv and switch_current_us (run
       R). tests/test_modes.py.
   * - 3
     - Compression was read too fast. The P1dB ramp rises 0.25 dB a cycle, while a steady low-gain tone that
       swings g below ground makes the trigger's drain junction conduct and pump g down over microseconds.
     - method
     - ``make review-steady`` holds a tone for 1.5 us in low gain at the ramp's P1dB and at the largest
       low-gain input, -7 dBm, and compares it with the ramp at the same level. It did not finish here (see the pending list). The modes bench
       prints the lowest level at which g swings below -0.3 V in each mode (stretch rows g_limit_hg and
       g_limit_lg). In low gain that is -2.66 dBm at ff_cold, the top of the ramp, and in high gain g stays
       above -0.3 V up to -8 dBm, the top of that ramp, at every corner. The README and the datasheet state
       both.
     - ``make review-steady`` (outside CI). Bench modes at every corner (run R).
   * - 4
     - The power-down row left out the logic pins. At ff_hot in power-down m3 takes 28.7 nA from its driver,
       outside the sum of vdd_lna, vdd and iref.
     - minor
     - The power-down bench reads every logic pin (en, lg, tx_en, b0..b3, m0..m3) through a 0 V source and
       adds to pd_total_ua each current that flows into the macro. The total is 0.001 to 0.485 uA over the
       corners, the most at ff_hot. The README states that the reference's open-circuit voltage must not
       exceed vdd, since XMiref's n-well sits on the pin.
     - Bench powerdown at every corner, rows powerdown_current_tt and powerdown_current (run R). Fault
       iref_switch_on.
   * - 5
     - Transmit from power-down was not run, and the PA's wait of 1 us rested on a 0.1 us estimate of the
       hold's time constant. The bank's bias lines start only once the half supply passes the PMOS threshold
       of their inverters, and ss_cold, where that is slowest, was not run.
     - minor
     - Bench tx_wake raises tx_en from power-down at match code 0, where all 15 units are off, reads when the
       four bias lines stay within 10 mV of their final value, and then bursts +4 dBm after the PA's wait,
       which it takes from the limit of row tx_wake_hold. The lines settle in 0.88 to 3.32 us, slowest at
       ss_cold, so the README sets the wait to 5 us. During the burst every transistor stays at 1.349 V
       (ff_hot) or less and the loss is 0.57 dB (ss_hot) at most.
     - Bench tx_wake at every corner, rows tx_wake_hold, device_voltage_tx_wake and tx_loss_wake (run R).
       tests/test_tx_wake.py.
   * - 6
     - Stale figures and words. The bank row of the review of the landed macro and the pending row
       bank_hold_rf_loss gave the bank's Q from before the recentring. The failure notes gave XM2d as 2.8
       times XM2h. The diagrams showed neither en, lg, the control leaf nor the split cascode, and the
       datasheet said that M2 has M1's fingers.
     - minor
     - With wire resistance the recentred bank's Q is 17.6 at tt and 16.7 at ss_cold at code 0, and 27.0 at
       code 15 at ss_cold (``make review-rc`` on commit 55883ef). The bank row and the pending row carry these
       figures. XM2d is 3.96 times XM2h and 2.8 times XM2 and XM2h together. Both diagrams show the mode pins,
       the control leaf and the three cascode parts, and the datasheet gives XM2 and XM2h together M1's 150
       fingers.
     - ``make review-rc`` (outside CI, not run again). Documents.

Review of the drawn core
------------------------

The LNA core is drawn, and the macro simulates it extracted, merged back into the schematic's
transistors. This review compared that netlist with Magic's own, recentred the match on it, and read the
paths of the drawing. Figures are from the runs named in the last column. Run CI is the clean-clone run
named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Magic extracts one transistor a finger, 743 in the core, and signoff simulates such RF
       transistors finger by finger. The trimmed bench at tt took about 14.5 minutes on that netlist,
       against 2 minutes on the merged one, both on a loaded machine.
     - serious (CI time)
     - The macro simulates the merged netlist of ``layout/merge_fingers.py``: every schematic transistor
       once, with its drawn width, finger count and summed junctions, and all of Magic's wiring capacitance.
     - ``make review-fingers`` at commit f9d2f88, and every wheat bench in run CI.
   * - 2
     - The two netlists disagree on the input. At tt the merged netlist keeps match code 6 and gives
       20.71 dB, NF 2.95 dB and S11 -18.4 dB. Magic's per-finger netlist keeps code 10 and gives 18.00
       dB, NF 3.12 dB and S11 -10.17 dB, with the same 2.508 mA. Each finger simulated as a device of
       one finger carries the model's per-device fringe and gate terms, and signoff's notes give up to
       20 % more gate capacitance for it.
     - serious (method)
     - No change. The merged netlist keeps the kit's multi-finger model as the schematic uses it. The
       per-finger netlist still meets every binding row at tt, with S11 0.17 dB inside its limit. The
       difference is printed in the README and the datasheet.
     - ``make review-fingers`` at commit f9d2f88.
   * - 3
     - The drawn core moved the match. With the 8.3 nH gate coil the trim kept match code 0 at tt with
       S11 -11.5 dB over the band, and the deepest S11 at 2.44 GHz lay below code 0.
     - serious
     - Gate coil 9.8 nH. The deepest S11 at 2.44 GHz then lies at codes 6 to 7 at tt, 3 at ss_cold, 6 at
       ss_hot and ff_cold and 10 to 11 at ff_hot. Row lna_gate_cap keeps the core's input capacitance
       within six codes of the bank either side of 497 fF.
     - Bench match_sweep at every corner on commit 47400a0; rows of bench trimmed and row lna_gate_cap
       in run CI.
   * - 4
     - Gate and source paths of M1. Unequal paths from g would weight the 15 cells unequally in noise
       and gain.
     - minor
     - An H-tree from g feeds every cell. With wire resistance, g to each cell's gates is 4.80 Ohm, all
       15 within 1 mOhm, and 0.81 Ohm to all 150 gates. A cell's sources reach the source port through
       2.17 to 2.30 Ohm, mostly its own contacts and vias, and all 150 through 0.17 Ohm.
     - ``make review-lna-rc`` at commit 0c059ec.
   * - 5
     - The largest transistor voltage in receive lies closest to its limit on the drawn core: 1.559 V at
       ff_cold with -10 dBm in low gain, against 1.6 V (XM2 and XM2h, drain to body).
     - minor
     - No change; the row is met. The low-gain input limit row device_limit_lg gives -8.5 dBm at
       ff_cold on the drawn core, and the README's largest low-gain input follows it.
     - Bench modes at ff_cold on commit f9d2f88, and rows device_voltage_rx and device_limit_lg in run
       CI.

Review of the drawn bias DAC and control leaf
---------------------------------------------

The bias DAC and the control leaf are drawn, so every leaf of the macro is extracted and only the three
coils stay models. This review read the DAC's drawing and its netlists, swept its codes against the
schematic, and read the macro's benches on the extracted leaves. Figures are from the runs named in the
last column. Run all-drawn is the clean-clone CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The finger merge found no instance for the DAC's unit cells. Inside equal subcircuits netgen
       pairs nets by choice, and signoff extract leaves 120 of the DAC's inner nets under Magic's place
       names.
     - serious (method)
     - ``layout/merge_fingers.py`` names each such net from its devices (model, length, terminal and
       the other terminals' names). The merged DAC gives the same currents as Magic's netlist to
       0.01 uA at tt; the LNA's merged netlist is unchanged byte for byte.
     - Unit tests of the merge on a case with unnamed inner nets; ``make dac`` at commit 93b7e9e and a
       copy of signoff/biasdac.toml on the merged netlist (datasheet, Bias DAC); every wheat bench in
       run all-drawn.
   * - 2
     - The DAC's code sweep read a step of 0.48 at code 15 in one sample of the schematic, where a
       single point gave the full step. At reltol 1e-4 the sweep stopped about 2 mV from the solution
       on sum.
     - serious (method)
     - The sweep runs at reltol 1e-6, in tenths of a code. The largest step error over the 16 samples
       is 0.043 step on the schematic and 0.067 step on the drawn DAC with ibias at 0.6 V, and 0.064
       and 0.072 step with the LNA core as the load (row 7).
     - ``make dac`` at commits 12fcfb4 and 93b7e9e; rows dac_step_error and dac_step_error_corners.
   * - 3
     - The model row failed at tt once the DAC was drawn: 5.14 dB of gain error at bias code 11.
       ngspice's dynamic gmin stepping returned that block point with g 60 mV below vb, as if gmin
       were still on, and M1's gm at half.
     - serious
     - The model bench checks that each copy's g lies within 1 mV of its vb and solves a point that
       fails again by source stepping. The model's gain error at tt is 0.039 dB again and its
       current error 0.005 mA. The other benches also pass through dynamic gmin stepping, and their
       operating points were not checked for the same error.
     - Bench model at every corner on commit fd4860b's bench (outside CI); row model in run
       all-drawn.
   * - 4
     - The drawn DAC takes 31,680 um2 against the 18,000 um2 that the sizing review estimated. Its
       PMOS columns take 75 by 191 um for 12 units in 16 sites, and the west strip of spines, logic
       and reference switch about 29 um.
     - minor
     - No change in this review. The area is stated in the README and the datasheet.
     - Figure biasdac.area_um2 in run all-drawn.
   * - 5
     - The two DAC faults patched the schematic only, while the macro now simulates the drawn DAC.
     - serious (method)
     - dac_mirror_half also draws the east column's five output units as dummies, and iref_switch_on
       runs the reference switch's gate to vss on Metal3. Each patched layout is DRC and LVS clean,
       and each fault's build makes the layout and the merged netlist again.
     - Check faults in run all-drawn.
   * - 6
     - The drawn leaves' effect on the macro. The DAC's wiring adds 2.71 pF (1.37 pF on sum) and the
       control leaf's 61.8 fF.
     - minor
     - No change. At tt the trimmed bench keeps the same codes with the same gain, NF, S11 and current
       to the printed digits. From the CI run of commit f9d2f88, whose DAC and control leaf were
       schematics, to run all-drawn, power-down and wake-up move by at most 0.01 uA and 0.03 us at any
       corner.
     - Benches trimmed, powerdown and wakeup at tt on the tree of commit cc1fcd0 (outside CI); every
       row in run all-drawn.
   * - 7
     - The leaf benches loaded their leaves with ideal parts: the DAC's ibias held at 0.6 V, where the
       LNA's replica sets it near 0.82 V at tt and leaves the PMOS mirror 0.22 V less, and the hold with
       an ideal 390 kOhm for the bank's divider.
     - minor (method)
     - The DAC's bench feeds the LNA core and the hold bench the trim bank's cell. The DAC's largest
       step error without mismatch rises to 0.021 step at ss_cold, and the hold's drop to 5.59 mV at
       ss_hot, both far inside their rows.
     - ``signoff run`` on signoff/biasdac.toml and signoff/control.toml at commit 93b7e9e.
   * - 8
     - Documents gave an 8.3 nH gate coil, a pin capacitance range run before the core was drawn, no
       rule for wiring on g, and vdd_lna's current without its mode.
     - minor
     - Corrected in the README, datasheet and review notes.
     - None.
