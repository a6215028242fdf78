# Design failures

Each entry is a failure met while designing the first cut, with its cause and the fix. Figures are from
the schematic in ngspice 45, at the corner named. Most come from runs of a block alone, outside the
project's benches, and the bench is named where one gave the figure.

## LNA

- **Gain of 10 dB and NF of 4.9 dB with M1 as one 100-finger device.** With rfmode=1 the kit puts a
  fixed 40 Ohm gate resistance on every instance. M1 is now 15 instances of 10 fingers, about 3 Ohm.
- **Input resonance near 2.0 GHz.** Cgs with the Miller part was larger than the hand estimate, so Lg,
  Ls and the tank were scanned again in simulation.
- **Current 1.8 % high against the replica.** The replica M2 runs at a low Vds, which left the replica
  M1 at a lower Vds than M1. The replica M2 is now M2 over 21 while the replica M1 stays M1 over 25.
- **ibias node at 0.884 V at ss_cold, above the DAC's 0.88 V compliance.** The rhigh between the
  cascode gate and vb was cut from 2.9 to 2.4 kOhm, which costs about 0.1 dB of gain at ss_hot. The
  node still passes 0.88 V at ss_cold from about 115 uA (bias code 13 and up), where the DAC loses
  somewhat more than 1 %. This is open.
- **Transmit isolation of 13.1 dB at ss_hot with a 5.8 nH gate coil.** The trigger is fixed, so Lg
  was raised to 8.3 nH with a narrower M1, for about 0.1 dB more NF. The tx bench now gives 16.1 dB
  at ss_hot.
- **Cascode gate decoupling of 2 pF cost 0.5 dB of gain and 1.5 dB of S11.** It is now 4 pF.
- **Nonsense operating point at ss_hot with an ideal ibias source.** One intermediate sizing converged
  to 132 mA. It did not recur with the final sizes or with the DAC in place, and every current figure
  is taken from a transient.

## Benches

- **NF read 0.21 dB high.** An instance temp of 16.85 C on the source resistor made it noisy as at
  317 K in ngspice 45. The source resistor is now noiseless and its 290 K noise is added in the figure.

- **No IIP3 figure at first.** ngspice 45 has no sum() on vectors, so the two-tone amplitudes came out
  empty. They now use mean() over the window.
- **S11 bench refused to run with one port.** The sp analysis of ngspice needs at least two ports, so a
  second port of 1 MOhm only listens at out, beside the mixer load.
- **Function bench took 147 s at tt with a crude first LNA.** The 50 ps step limit held through the 12 us
  of settling, where no RF is present. The limit is now 0.5 ns and the step control follows the RF,
  which gave the same gain within 0.03 dB of a 20 ps run and brought the run to about 100 s with the
  real blocks.

## Bias DAC

- **NMOS mirror 7 % high at tt.** The reference diode sat at 0.33 V while the unit drains sat at 0.7 V,
  and the long sg13_lv_nmos still moves 4 to 7 %/V with drain voltage. Every unit now sits behind a
  low-voltage cascode, biased by the rhigh in the reference path.
- **PMOS output lost 11 % of its current near vdd - 0.2 V.** One long PMOS cannot hold 1 % with 0.2 V
  across it (even 160/10 um lost 1.2 %). Each output unit is now a self-cascode pair.
- **Very wide single-finger PMOS raised Vsg.** The model has a width effect, so the PMOS is drawn as
  fingers of about 10 um.
- **9 % overshoot on a code step from 8 to 15.** Units that switched on pulled their collapsed drains
  up and kicked the shared gate line for about 200 ns. Decoupling did not help. An off unit now steers
  its current to vdd, so its drain never collapses.

## Trim bank

- **Bank Q of 14 at code 0, ss_hot.** The 25 um rhigh that biases an off midpoint loaded the branch.
  It is now 50 um long, which raises Q to 23 for 9 fF more off capacitance.
- **Branch Q of 16 to 22 with 6 and 8 um switches at ss_hot and ss_cold.** The switches are now 10 um
  wide (ng = 2, drain in the middle), which gives Q of 27 or more at every corner.

## Trigger

- **On-resistance of 20.4 Ohm at ss_hot, against an aim of 16 Ohm.** The device is fixed at four 10 um
  fingers, so the lever is the gate coil. Transmit isolation still has margin (see the design review).
