# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic in
ngspice 45, at the corner named.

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
