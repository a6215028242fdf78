# WHEAT datasheet

WHEAT is the 2.4 GHz receive front end of a Bluetooth Low Energy radio on IHP SG13G2. One RF pin
(rf) carries the antenna and the power amplifier. In receive, an inductively degenerated cascode LNA
amplifies the pin voltage onto the gate of the mixer that follows. In transmit, a shunt NMOS at the LNA
gate grounds the receive arm. The same NMOS is the trigger of the pad ring's SCR clamp, so the pin
needs no separate trigger device, ballast or series resistor. This is the semi-self-protection scheme.
Two 4-bit codes, both pins, are set once in production: one recentres the input match and one sets the
LNA current.

These notes are for the designer who places the macro. All five leaves (the LNA core, the trigger, the
trim bank, the bias DAC and the control leaf) are drawn and extracted. Only the three coils are models
(Q of 8 at 2.44 GHz and 27 C, TopMetal2 spirals), so the macro has no complete layout yet.

## How it works

```
 antenna --10 pF--+                              +--10 pF-- PA: 50 Ohm in transmit,
                  |                              |          5 kOhm || 100 fF in receive
                  +-------------- rf ------------+
                                   |
       +---------------------------+----------------------------+
       |                           |                            |
   trimbank                    Lg 9.8 nH                   SCR clamp (the chip's),
   1 fixed + 15 switched           |                       placed in the empty site
   units of about 30 fF            |                       at the trigger's centre
       ^                      g ---+--- trigger: 4 NMOS 10/0.13 um to vss,
       | bank_m0..m3, hold         |    gates through 33 kOhm rhigh from tx_en
   control: m0..m3 through         +--- RB 10 kOhm from vb
   20 kOhm and 2 pF, hold          |
   on while en or tx_en       M1, Ls 0.35 nH to vss
   is high                         |
                          cascode: XM2, 44 fingers, gate on ibias, to the tank
                                   XM2h, 106 fingers, to the tank in high gain (lg low)
                                   XM2d, 420 fingers, to vdd_lna in low gain (lg high)
                                   |
                          Ld 4 nH, 0.55 pF, rppd to vdd_lna (tank Q about 3)
                                   |
                          Cc 1 pF ---> out ---> mixer gate

 iref 10 uA ---> biasdac (b0..b3, en) ---> ibias, 100 uA at code 8 ---> replica of M1 and M2 ---> vb
```

- **Receive arm.** The pin reaches the LNA gate (g) through the 9.8 nH gate coil, which tunes out the
  gate capacitance of M1. The 0.35 nH source coil sets the real part of the input impedance. M1 is 262.5 um
  wide, drawn as 15 instances of 10 fingers to keep the model's gate resistance low. The cascode is split
  in three parts (see Modes). XM2 and XM2h together have M1's 150 fingers and feed the tank in high
  gain, and XM2d adds 420 fingers to vdd_lna in low gain. The drain tank is damped by an rppd to a Q of
  about 3, which flattens the gain over the band, and a 1 pF capacitor couples it to out.
- **Trigger at the LNA gate.** Four sg13_lv_nmos fingers of 10 um by 0.13 um have their drains on g and
  their sources and bodies on vss. With tx_en high they ground g, so M1 turns off and the gate coil with
  the trigger's on-resistance forms a shunt branch at the pin. Isolation rests on the ratio of that
  branch's impedance to the on-resistance. With tx_en low the trigger is off and loads g with its drain
  capacitance only.
- **Bias.** The bias DAC sums a fixed part of 24 units and binary-weighted units switched by b0..b3,
  each unit 1/16 of the 10 uA reference, and a PMOS self-cascode mirror multiplies the sum by 5 into
  ibias. At code 8 that is 32 units and 100 uA. One code step is one unit, 1/32 of the nominal current,
  and codes 0 to 15 span 24/32 to 39/32 of it by design. ibias is itself the cascode gate, and a replica
  of the M1 and M2 stack below it sets vb, which reaches g through RB. The replica holds M1's
  drain voltage, so the LNA current follows ibias and not vdd_lna.
- **Bank at the pad.** The trim bank hangs 15 switched cap_cmim units of 29.7 fF (bit k has 2^k units)
  and 1 fixed unit directly on rf. Each switched unit has its own 10 um NMOS switch to vss, and an off
  switch's midpoint is held at half the supply through rhigh, which keeps its terminals within the kit's
  1.6 V at the rated PA power. The fixed unit and the PA's off-state capacitance put the best match near
  code 7 at tt.
- **Modes.** en low powers the macro down with its codes kept. The DAC cuts iref off at the pin with a
  series PMOS, pulls its unit gates to vss, its mirror to vdd and ibias to vss, so the replica, vb, g
  and the pin fall to 0 V. The control leaf switches the bank's hold supply off unless tx_en is high,
  so transmit works whatever en is. lg high is low gain: M2 is split into XM2 (44 fingers, always to
  the tank), XM2h (106 fingers, to the tank in high gain) and XM2d (420 fingers, to vdd_lna in low
  gain), each switched gate joined to ibias through a transmission gate and held at RF by its own 3 pF.
  An off gate is held at mid, the replica's copy of M1's drain, so the off part sits at or below zero
  Vgs, and at a switch the gate that turns off hands the replica about the charge that the other takes
  from ibias. M1 and its bias do not change, so the match and the codes stay as in high gain.

## Ports

| Port | Direction | Connects to | Levels |
|---|---|---|---|
| rf | inout | RF pad with the chip's SCR clamp at the trigger's centre, the antenna and the PA through coupling capacitors | Rests at the LNA gate bias in receive, 0.56 V at tt. Pulled to 0 V DC in transmit |
| out | out | Gate of the mixer's input transistor | AC coupled through 1 pF, DC set by the mixer's bias |
| tx_en | in | CMOS logic of the radio controller, vdd domain | High (vdd) in transmit, low (0 V) in receive |
| en | in | CMOS logic of the radio controller, vdd domain | High (vdd) for on, low (0 V) for power-down |
| lg | in | CMOS logic of the radio controller, vdd domain | High (vdd) for low gain |
| b0..b3 | in | Bias code, static after trim, b0 the LSB | 0 V or vdd, nominal code 8 |
| m0..m3 | in | Match code, static after trim, m0 the LSB | 0 V or vdd, nominal code 8 |
| iref | in | 10 uA reference current source | Current flows into the pin. None is taken in power-down, so the source must tolerate an open load |
| vdd_lna | supply | LNA stack | 1.08 to 1.32 V, 2.5 mA after trim in high gain, more in low gain |
| vdd | supply | Bias DAC, bank midpoint hold, code inverters, mode logic | 1.08 to 1.32 V |
| vss | ground | Ground and p-substrate | 0 V |

The rf rest level is g_final of bench function at tt (run sim, below). The port order of the subcircuit
is rf out tx_en en lg b0 b1 b2 b3 m0 m1 m2 m3 iref vdd_lna vdd vss.

## Operating conditions

The figures in these notes were simulated under the conditions below, which are also the parts of the benches.

| Condition | Value |
|---|---|
| Supplies vdd and vdd_lna | 1.08 to 1.32 V, both at the same value in the benches |
| Temperature | -20 to 85 C |
| Reference | 10 uA into iref, fed from vdd in the benches. The power-down and wake-up benches feed it from a PMOS mirror, so that the pin can float up when the macro takes nothing |
| Reference after trim | 9.62 to 10.35 uA over supply and temperature (below) |
| Package | At most 0.125 nH between the package pin and the pad (below) |
| PA in transmit | 50 Ohm source, rated at +4 dBm available at the PA port (1.0 V of EMF), through its 10 pF coupling capacitor |
| PA in receive | Must present 5 kOhm in parallel with 100 fF, behind its 10 pF coupling capacitor |
| Coupling capacitance on rf | 20 pF at most in all (10 pF from the PA and 10 pF from the antenna in the benches) |
| Antenna and tester port | 50 Ohm through 10 pF |
| Clamp on rf | The chip's SCR, modelled as 80 fF with 1 nA of leakage at 1.32 V |
| Load on out | Mixer input transistor, sg13_lv_nmos 20 um by 0.13 um in 4 fingers, gate biased at 0.5 V through about 39 kOhm of rhigh |
| tx_en driver | Two-stage CMOS buffer on vdd (PMOS 4 um, NMOS 2 um at the output) |
| Code and mode pin drivers | 0 V or vdd through 1 kOhm |
| Wire loads outside the drawn leaves | 20 fF from the pad to the gate coil, 15 fF on the route from out to the mixer gate (estimates; the leaves themselves are extracted). The benches put none on g, so the trigger's drains and the core's gate must meet at g with a short route, since capacitance on g detunes the match beyond what the bank recentres |

A few rules follow from these conditions.

- The pin rests at the LNA gate bias, so the board and the PA must couple to rf through capacitors.
  After a burst the pin has been pulled to 0 V, and RB recharges g together with those capacitors. With
  20 pF, g is back within 3 mV of its bias 0.97 to 1.73 us after tx_en falls (run CI). More coupling
  capacitance was not simulated.
- The PA must turn off before tx_en falls. The function bench turns it off 1 ns ahead.
- A PA that stays at 50 Ohm in receive halves the signal at the pin and takes the noise figure beyond the
  specification's limit. The bank's centre also allows for the PA's 100 fF.
- At +4 dBm the pin swings about 0.47 V peak at tt (run sim, bench function, rf_peak_v).
- The LNA current follows iref in proportion, about 0.25 mA per uA. The trim takes up the reference's
  value at 1.20 V and 27 C, but not its drift. After a trim at 10 uA the current stays within 2.375 to
  2.625 mA at every corner for iref from 9.62 to 10.35 uA, which the reference must hold over supply
  and temperature (`make review-iref`, runs at 8, 9, 10, 11 and 12 uA interpolated, mismatch not run).
  With iref open the LNA draws at most 20 uA, receives nothing (gain -27.3 dB at best, ff_hot), and the
  trim refuses the die at every corner.
- Added pin capacitance and package inductance move the match. The trim keeps a code spare at every
  corner for 0 to 0.125 nH between the package pin and the pad (`make review-package` on the macro
  before the LNA core was drawn, both ends run at every corner). On the drawn macro the ss_cold die
  keeps match code 0, the end of the bank, with 50 fF and with 62.5 fF of added pin capacitance, so no
  code is spare there; S11 still meets its limit (bench package at ss_cold on commit bdb0a01, in
  `doc/review_runs.md`). A bond wire of about 0.5 nH lies far beyond that range
  (an earlier run, before the modes, kept code 15 at ff_hot with 0.5 nH), so the macro needs a bump or
  a similar short path.
- From power-down, transmit starts with tx_en, which turns the bank's hold on. The half supply rises with
  the divider and its 1 pF, but each bias line starts only once half passes the PMOS threshold of its
  inverter, and that PMOS then charges the line's midpoints with little overdrive. At match code 0, where
  all 15 units are off, the lines are within 10 mV of their final value 3.32 us at most (ss_cold) after
  tx_en (run R, bench tx_wake), so the PA must wait 5 us after tx_en rises before its burst. A +4 dBm
  burst after that wait keeps every transistor at 1.349 V (ff_hot) or less and loses 0.57 dB (ss_hot) at
  most.
- In power-down the reference's open-circuit voltage must not exceed vdd. XMiref, which cuts the pin
  off, has its gate at vdd and its n-well on the pin, so a pin that floats higher turns it back on.

The review runs behind these figures, and the ESD pair in transmit, are described in `doc/review_runs.md`.

## Trim

Each die is trimmed once on the tester, at 1.20 V and 27 C with tx_en low and the PA off, and the codes
are then kept over the whole supply and temperature range. `trim/procedure.py` holds the procedure, and
the trimmed bench runs the same functions on each simulated die.

1. **Bias code.** With the match code at 8, I(vdd_lna) is read at each of the 16 bias codes. The code
   whose current is nearest 2.5 mA is kept. A tie goes to the code nearer 8.
2. **Match code.** At the kept bias code, the gain from a 50 Ohm source's EMF to the mixer gate is read
   at 2.40, 2.44 and 2.48 GHz for each of the 16 match codes, with the reflection at 2.44 GHz. Both band
   edges are read twice more with a detuning fixture in the tester's port, once through a 6.52 nH series
   inductor and once through a 0.652 pF series capacitor (100 Ohm each at 2.44 GHz). Near the match the
   plain port's gain moves only in the second order of the pad's detuning, about 0.05 dB over the whole
   bank, but the three readings at an edge give the impedance past the port. The procedure recovers it
   at both edges for every code, fits a constant conductance and a straight susceptance at the pad over
   the 16 codes (the bank adds one unit's susceptance a code), and keeps the code with the least
   reflection at the mean of the two edges. A reading that gives no passive impedance refuses the die.
3. **Pad-gain check.** The EMF gain at 2.44 GHz and the kept codes is converted to pad gain by
   subtracting 20 log10(abs(1 + S11)/2). It must be at least 15 dB plus the drop to the worst supply
   and temperature, taken as 2.0 dB, so 17.0 dB in all. The allowance is 0.2 dB above the largest drop
   that the trimmed bench gives over the corners and the 16 mismatch samples (gain_drop_db, 1.80 dB at
   ss_hot in run all-drawn; it was 1.59 dB in run CI, before the LNA core was drawn).

A die is refused with exit code 1 when the kept current lies outside 2.375 to 2.625 mA, when any reading
failed or cannot be read, when the match readings were taken at another bias code than the one kept, or
when the pad gain is short. A record or option that cannot be read gives exit code 2. A kept code of 0 or
15 is flagged in the output but not refused.

```
python3 -m trim RECORD.json --gain-drop-db 2.0
```

The record holds i_lna_ma (16 currents in mA) and a match object with bias_code and 16 values each of
gain_240_db, gain_244_db, gain_248_db, inductive_240_db, inductive_248_db, capacitive_240_db,
capacitive_248_db, reflection_244_re and reflection_244_im. For the example record
`tests/cases/record_typical.json` the command prints bias code 8, match code 9, 2.5075 mA and a pad gain
of 20.508 dB, and exits 0 with a drop of 2.0 dB.

The trimmed bench reads the gain as the voltage at out. On silicon that node is the mixer gate, with no
test access from the macro, so the gain readings must come through the receive chain that follows or
through a test access that the chip provides.

## Results

### Runs and netlists

Each figure below names one of these runs.

- **all-drawn.** `.ci/run` in a clean clone of commit fd4860b on 2026-12-23, with all five leaves drawn
  and extracted (the LNA core and the bias DAC as merged netlists). Its figures are the README's results
  tables, with the shift of the main figures from run drawn, whose DAC and control leaf were schematics.
  Where a table below differs from it, run all-drawn holds.
- **drawn.** `.ci/run` in a clean clone of commit f9d2f88 on 2026-12-23, with the LNA core drawn and
  extracted (merged netlist) and the gate coil at 9.8 nH. Its figures are the README's results tables,
  with the shift of the main figures from the schematic. The tables of this datasheet below that name
  run CI or run R are from the macro before the core was drawn, and were not redrawn from run drawn.
  Where they differ, run drawn holds.
- **CI.** `.ci/run` in a clean clone of commit 00855d7 on 2026-12-23 (`signoff run` on every
  configuration, each ending SIGNOFF PASS, 24.9 minutes on 8 cores). These are the figures of the README.
- **sim.** `signoff sim signoff/wheat.toml BENCH --corner CORNER`, one run for each bench and corner, on
  commit cc1e75f on 2026-12-23, before the modes. Its circuits and benches are those of 3427c4f.
- **crossings.** `make crossings` on commit a229b83 on 2026-12-22, recorded in the Crossings notes,
  before the modes.
- **curves.** `make plots` on commit 6e44b81 on 2026-12-23 (bench curves at every corner, then
  `doc/plots.py`). Its circuits are those of run CI.
- **review.** The review runs of the design review, named in each row (`make review-*`).
- **yield.** `make yield` as described in the model's section.
- **R.** `signoff sim signoff/wheat.toml BENCH --corner CORNER` for benches modes, powerdown and tx_wake
  at every corner and function at tt, on commit 98a123e, after the LNA leaf lost its coils and its
  estimated wire loads (the netlist below is mixed, less those loads).

The netlist column says what was simulated.

- **mixed.** The LNA, the bias DAC and the control leaf as schematics with junction areas and estimated
  wire loads, the trigger and the trim bank extracted from their layouts with capacitance only.
- **extracted.** The block alone, extracted from its layout with capacitance only.
- **model.** The real-number model.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical | typical |
| ss_cold | ss | 1.08 V | -20 C | low (bcs) | high (wcs) |
| ss_hot | ss | 1.08 V | 85 C | low (bcs) | low (bcs) |
| ff_cold | ff | 1.32 V | -20 C | high (wcs) | high (wcs) |
| ff_hot | ff | 1.32 V | 85 C | high (wcs) | low (bcs) |

### After trim

Bench trimmed trims each corner's die at 1.20 V and 27 C and then measures it at the corner's own
supply and temperature. Each of the 16 fixed-seed mismatch samples at tt is trimmed the same way and
then measured at 1.08 and 1.32 V and at -20 and 85 C with its codes kept, and the worst of those is its
figure. Transmit is measured with en high and with en low, and the worse counts. All rows are run CI
with the mixed netlist, in the default mode. Limits are the specification's.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst sample | Limit |
|---|---|---|---|---|---|---|---|
| Codes kept (bias, match) | 8, 7 | 8, 3 | 8, 6 | 8, 7 | 8, 11 | 5 to 11, 6 to 7 | |
| Gain at 2.44 GHz, pad to mixer gate | 19.4 dB | 20.8 dB | 17.4 dB | 21.0 dB | 17.9 dB | 17.9 dB | 15 dB or more |
| Noise figure at 2.44 GHz, from .noise | 2.97 dB | 2.28 dB | 3.85 dB | 2.31 dB | 3.82 dB | | 5.5 dB or less |
| S11, worst from 2.40 to 2.48 GHz | -23.4 dB | -20.6 dB | -21.0 dB | -17.7 dB | -22.3 dB | -19.2 dB | -10 dB or less |
| LNA supply current | 2.508 mA | 2.465 mA | 2.485 mA | 2.538 mA | 2.538 mA | 2.443, 2.578 mA | 2.375 to 2.625 mA |
| Transmit isolation, pad to LNA gate | 18.7 dB | 17.5 dB | 16.1 dB | 20.1 dB | 18.4 dB | | 10 dB or more |
| Transmit loss, PA port to pin | 0.55 dB | 0.50 dB | 0.63 dB | 0.49 dB | 0.62 dB | | 1.5 dB or less |
| Power in receive, both supplies and iref | 3.18 mW | | | | | | 6.5 mW or less, tt |
| Gain drop from the tester's conditions (gain_drop_db) | 0.08 dB | -0.97 dB | 1.59 dB | -0.90 dB | 1.25 dB | 1.55 dB | 2.0 dB allowed in the trim |

### Other rows

These benches run the macro at the nominal codes (bias 8, match 8), not at the trimmed codes.

| Figure | Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Run, netlist |
|---|---|---|---|---|---|---|---|---|
| Receive gain after a +4 dBm burst, whole macro in transient | function | 19.4 dB | 20.8 dB | 17.4 dB | 21.0 dB | 17.9 dB | 15 dB or more | CI, mixed |
| Receive settling, 20 pF on rf, g within 3 mV | function | 1.32 us | 1.17 us | 0.96 us | 1.72 us | 1.36 us | 10 us or less (project) | CI, mixed |
| Largest terminal voltage of a transistor, +4 dBm burst | function | 1.23 V | 1.11 V | 1.12 V | 1.34 V | 1.35 V | 1.6 V or less (project) | CI, mixed |
| Least stability factor mu, 0.1 to 20 GHz | stability | 1.0023 | 1.0027 | 1.0035 | 1.0017 | 1.0022 | 1 or more | CI, mixed |
| Off trigger capacitance at its drain, 2.44 GHz | trigger_cap | 41.4 fF | | | | | 60 fF or less, tt | CI, extracted |
| Trim bank Q at code 15, 2.44 GHz | trimbank | 37.6 | 29.3 | 30.2 | 41.1 | 40.5 | 20 or more (project) | CI, extracted |
| Model gain error at 2.44 GHz, largest over both gain modes | model | 0.035 dB | 0.038 dB | 0.031 dB | 0.042 dB | 0.058 dB | 0.5 dB or less | CI, model against mixed |

The model row compares the real-number model with the transistors (see the model's section below). A
limit marked (project) belongs to a row of the project, not of the specification.

- The least mu lies at 0.1 GHz, where the LNA has no gain and mu tends to 1/abs(S22).
- With one fixed unit the bank presents 192.5 fF at code 0 at tt, with a step of 20.5 fF a code (the
  recentring run of the bank's own bench, extracted).
- The crossings (run crossings) were recorded before the modes and the recentred bank, and were not run
  again.

### Modes

Bench modes trims each corner's die as production does and then, with the codes kept, measures both gain
modes at the corner's own supply and temperature: an .ac and a .noise in each mode, one transient a mode
whose tone level grows by 0.25 dB a cycle (compression and device voltages, read cycle by cycle), and a
-40 dBm tone during which lg toggles through its 1 kOhm pin driver. The device voltages cover every
transistor of the macro as the expanded netlist lists it (336 devices). Benches powerdown and wakeup run at
the nominal codes with a PMOS mirror as the reference. All rows are run CI with the mixed netlist, and
their limits are the project's.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Power-down current, vdd_lna, vdd and iref together | 0.013 uA | 0.001 uA | 0.032 uA | 0.028 uA | 0.450 uA | 1 uA at tt, 10 uA |
| Wake-up from en rising to current within 1 % and g within 3 mV, 20 pF on rf | 2.37 us | 2.26 us | 1.99 us | 2.82 us | 2.35 us | 5 us or less |
| Gain in high gain, pad to mixer gate | 19.4 dB | 20.8 dB | 17.4 dB | 21.0 dB | 17.9 dB | |
| Gain in low gain, pad to mixer gate | 2.5 dB | 3.9 dB | 0.3 dB | 4.3 dB | 0.8 dB | |
| Gain step | 16.9 dB | 16.9 dB | 17.0 dB | 16.6 dB | 17.2 dB | 10 to 20 dB |
| S11 in low gain, worst from 2.40 to 2.48 GHz | -14.5 dB | -15.2 dB | -13.5 dB | -16.3 dB | -13.9 dB | -10 dB or less |
| Noise figure in low gain, from .noise | 10.7 dB | 9.6 dB | 12.4 dB | 9.4 dB | 12.1 dB | printed |
| Input 1 dB compression in low gain | -3.1 dBm | -5.5 dBm | -8.7 dBm | -2.7 dBm or more | -2.6 dBm or more | -10 dBm or more |
| Input 1 dB compression in high gain | -11.5 dBm | -14.3 dBm | -15.6 dBm | -9.4 dBm | -10.3 dBm | printed |
| Largest transistor voltage in receive, -10 dBm low gain and -30 dBm high gain | 1.34 V | 1.23 V | 1.18 V | 1.51 V | 1.44 V | 1.6 V or less |
| Lowest input at which a transistor reaches 1.6 V in high gain | -17.7 dBm | -16.2 dBm | -10.9 dBm | -22.7 dBm | -19.1 dBm | printed |
| Gain switch, to within 0.5 dB of the final amplitude, worse direction | 0.12 us | 0.16 us | 0.09 us | 0.14 us | 0.08 us | 2 us or less |

- **Change to low gain.** The radio must switch to low gain above -24.5 dBm available at the antenna
  port, where a transistor first reaches the kit's 1.6 V in high gain at ff_cold on the drawn core (run
  drawn; -22.7 dBm in run CI). Below that level high gain keeps
  every transistor within 1.6 V and the high-gain compression lies 7 dB or more higher.
- In low gain at ff_cold and ff_hot the tone did not compress before the ramp's last level (-2 dBm,
  where ngspice stalls on the input coil), so the bench prints that level, a bound below the true figure.
- The worst device in every ramp is XM2, the cascode part that feeds the tank in both modes.
- Power-down leaves g and ibias within 0.14 mV of vss and the iref pin at the reference's compliance,
  and the codes are kept. The largest part is at ff_hot, 0.27 uA from vdd and 0.11 uA from vdd_lna
  (power-down bench on the powerdown branch, before the merge).
- The gain-switch row of this table was read within 160 ns, against an amplitude still moving. The
  tail it saw was not the bias DAC. With the off gates grounded, the gate that turned on took its charge
  from ibias, which dipped from 0.797 to 0.564 V at tt, and vb pulled g down. g then came back through
  RB and the 20 pF on rf with a time constant near 0.27 us. The off gates are now held at mid, and the
  rows below read the switch against the amplitude 2 us after each edge.

![Gain against input power in both modes](gain_vs_input_power.png)

The plot is drawn by `doc/plots.py` from the compression.csv files of bench modes in run CI. Its gain is
from the source EMF to out, which lies 6 dB under the pad gain at the match.

### Modes after the restructure

Run R on the macro whose LNA core carries no estimated wire loads. The modes bench trims each corner's
die as above, and the kept match codes differ from run CI's for the missing loads. Benches powerdown and
tx_wake run at bias code 8, powerdown at match code 8 and tx_wake at match code 0.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Codes kept (bias, match) | 8, 2 | 8, 0 | 8, 0 | 8, 3 | 8, 7 | |
| Lowest input at which a transistor reaches 1.6 V in low gain | -2.0 dBm or more | -2.0 dBm or more | -2.0 dBm or more | -6.4 dBm | -2.0 dBm or more | printed |
| Lowest input at which g swings below -0.3 V, high gain | -8.0 dBm or more | -8.0 dBm or more | -8.0 dBm or more | -8.0 dBm or more | -8.0 dBm or more | printed |
| Lowest input at which g swings below -0.3 V, low gain | -2.0 dBm or more | -2.0 dBm or more | -2.0 dBm or more | -2.7 dBm | -2.6 dBm | printed |
| Input 1 dB compression in low gain | -3.4 dBm | -5.9 dBm | -9.1 dBm | -2.7 dBm or more | -2.6 dBm or more | -10 dBm or more |
| Largest transistor voltage in receive, -10 dBm low gain and -30 dBm high gain | 1.340 V | 1.232 V | 1.179 V | 1.506 V | 1.440 V | 1.6 V or less |
| Gain switch, to within 0.5 dB of the amplitude 2 us after the edge, worse direction | 0.049 us | 0.064 us | 0.057 us | 0.035 us | 0.022 us | 2 us or less |
| Dip of ibias at the gain switch, worse direction | 130 mV | 95 mV | 89 mV | 167 mV | 150 mV | printed |
| LNA current within 1 % of its value 2 us after the edge, worse direction | 0.08 us | 0.29 us | 0.08 us | 0.20 us | 0.07 us | printed |
| Power-down current, vdd_lna, vdd, iref and the logic pins together | 0.017 uA | 0.001 uA | 0.032 uA | 0.043 uA | 0.485 uA | 1 uA at tt, 10 uA |
| Current into the macro from the logic pins in power-down | 2.8 nA | 0.3 nA | 0.5 nA | 15.3 nA | 28.8 nA | |
| Bank's bias lines within 10 mV after tx_en rises from power-down | 1.13 us | 3.32 us | 1.11 us | 1.38 us | 0.88 us | 5 us or less |
| Largest transistor voltage, +4 dBm burst 5 us after tx_en rises from power-down | 1.228 V | 1.113 V | 1.118 V | 1.344 V | 1.349 V | 1.6 V or less |
| Transmit loss in that burst, PA port to antenna | 0.46 dB | 0.46 dB | 0.57 dB | 0.40 dB | 0.50 dB | 1.5 dB or less |

- **Largest input in low gain.** The input must stay at or below -9 dBm available at the antenna port,
  under the lowest level at which a transistor reaches 1.6 V on the drawn core (-8.5 dBm at ff_cold, run
  drawn; -6.43 dBm in run R, where XM2 on the tank is the worst device of the ramp). A figure with "or more" is the ramp's last level, reached
  without the event.
- **g below ground.** In low gain g swings below -0.3 V from -2.66 dBm at ff_cold, the top of the ramp.
  In high gain it stays above -0.3 V up to -8 dBm, the top of that ramp, at every corner. Beyond that
  level the trigger's drain junction on g conducts and pumps g down over microseconds, which a ramp of
  0.25 dB a cycle does not show. The steady-tone run that measures this did not finish (see Not run).
- **Gain switch.** The bench toggles lg for 2 us each way during a -40 dBm tone. The tone runs unbroken
  for 120 ns after each edge and then in 10 ns windows, switched through a gate in the tester port, and
  the final amplitude is the window 2 us after the edge, which must lie within 0.1 dB of the window
  0.2 us before. At tt the bench takes 10.8 minutes, 6.9 of them in the switch's transient of 4.02 us
  with 29611 time points (commit 919376b). With the 160 ns read it took 11.7 minutes, 5.8 of them in a
  transient of 0.44 us with 21743 time points (commit 2cee50f). Both ran beside one other simulation.
- **Power-down pins.** m3 is the largest pin current, 28.7 nA at ff_hot, with match code 8. A pin counts
  only where its current flows into the macro.

### Power-down and wake-up with every leaf drawn

Run all-drawn, with the bias DAC and the control leaf extracted as the other leaves are. Benches
powerdown and wakeup run at the nominal codes 8 and 8 with a PMOS mirror as the reference, and bench
tx_wake at match code 0 and bias code 8. The limits are the project's.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Power-down current, vdd_lna, vdd, iref and the logic pins together | 0.015 uA | 0.001 uA | 0.032 uA | 0.039 uA | 0.472 uA | 1 uA at tt, 10 uA |
| Wake-up from en rising, current within 1 % and g within 3 mV, 20 pF on rf | 2.39 us | 2.28 us | 2.03 us | 2.84 us | 2.38 us | 5 us or less |
| Bank's bias lines within 10 mV after tx_en rises from power-down | 1.13 us | 3.31 us | 1.11 us | 1.39 us | 0.88 us | 5 us or less |

Against run drawn, whose DAC and control leaf were schematics with estimated wire loads, power-down moves
by 0.01 uA at most (ff_hot) and wake-up by 0.03 us at most (ss_cold, ss_hot and ff_hot).

### Stretch rows and untrimmed figures

These rows are printed and gate nothing. All are at the nominal codes except the noise-figure stretch
row, which takes the trimmed figure. All are run CI with the mixed netlist.

| Figure | Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | Aim |
|---|---|---|---|---|---|---|---|
| Gain at 2.44 GHz, untrimmed | gain | 19.42 dB | 20.78 dB | 17.39 dB | 20.95 dB | 17.91 dB | 15 dB or more |
| Noise figure at 2.44 GHz, untrimmed, from .noise | noise | 2.99 dB | 2.38 dB | 3.90 dB | 2.33 dB | 3.75 dB | 5.5 dB or less |
| S11 from 2.40 to 2.48 GHz, untrimmed | s11 | -23.6 dB | -23.4 dB | -20.0 dB | -17.9 dB | -24.0 dB | -10 dB or less |
| LNA supply current, untrimmed | current | 2.508 mA | 2.465 mA | 2.485 mA | 2.538 mA | 2.538 mA | 2.375 to 2.625 mA |
| Transmit isolation, untrimmed | tx | 18.70 dB | 17.50 dB | 16.11 dB | 20.14 dB | 18.41 dB | 10 dB or more |
| Transmit loss, untrimmed | tx | 0.56 dB | 0.58 dB | 0.65 dB | 0.51 dB | 0.59 dB | 1.5 dB or less |
| Power in receive, untrimmed | power | 3.18 mW | | | | | 6.5 mW or less, tt |
| Noise figure at the worst corner, after trim | trimmed | | | 3.85 dB | | | 4.5 dB or less |
| IIP3, two tones at 2.42 and 2.46 GHz | iip3 | -3.3 dBm | | | | | -10 dBm or more, tt |

### Curves at tt

These plots come from run curves (`make plots` on commit 6e44b81, whose circuits and benches are those of
run CI; the working tree differed only in documents), with the trimmed bias code at tt (8) and the mixed
netlist. The
pad gain does not depend on the match code, since the bank is a shunt at the pad, so its five curves lie
on one line. The gain from the source EMF and S11 show what the bank moves.

![Gain against frequency](gain_vs_frequency.png)

![S11 against frequency](s11_vs_frequency.png)

![Noise figure against frequency](nf_vs_frequency.png)

At match code 8 the noise figure is 2.98, 2.99 and 3.01 dB at 2.40, 2.44 and 2.48 GHz. The S11 minimum
lies at 2.40 to 2.44 GHz over the match codes, and the bank sets its depth, from -27.4 dB at code 0 to
-37.2 dB at code 8.

![LNA current against bias code at the corners](current_vs_bias_code.png)

The current steps by 72 to 77 uA a code over the corners, so the 2.375 to 2.625 mA window holds three or
four codes at each corner.

## Real-number model

`model/wheat.sv` gives the pad gain, the gain from the tester's EMF and the reflection at the tester's
port at 2.40, 2.44 and 2.48 GHz, and I(vdd_lna), for every bias and match code, in every mode (inputs en
and lg), and the power-down current. It is a small-signal
model, written as the equations of the network, with one parameter set for each corner. It compiles in
Icarus Verilog and lints clean in Verilator (`make lint`).

- **M1 with its source coil.** Z_m1 = R_g + W + Z_s (1 + g_m W), with W = 1/(j w C_gs) and
  Z_s = R_s + j w L_s. The gate-source voltage is v_g W / Z_m1.
- **Gate node.** Y_g = 1/Z_m1 + j w (C_gate + C_trigger) + G_trigger, where C_gate holds the gate wiring and
  M1's gate-drain capacitance.
- **Receive arm.** The gate coil's series branch R_Lg + j w L_g in series with the gate node.
- **Cascode and tank.** The drain current g_m v_gs reaches the drain through alpha/(1 + j w tau), into
  the drain load G + j w C + 1/(j w L), and reaches out through the 1 pF coupling capacitor as
  v_drain / (1 + C_load/C_c - j G_load/(w C_c)).
- **Pad.** The bank at code 0 with the clamp and the PA in receive, the step of each set bit, the LNA's own
  pad-side capacitance and the receive arm, all in parallel. The tester is 1 V of EMF behind 50 Ohm and
  10 pF.
- **Current.** I(vdd_lna) = k (I_0 + sum of the set bits' steps) + I_offset, from the DAC's steps and the
  replica mirror.
- **Low gain.** The cascode's share into the tank (alpha) and its time constant, the input device and the
  mirror line have their own parameters from low-gain block simulations, since the wider XM2d raises M1's
  drain voltage (2.68 against 2.51 mA at tt and code 8 before the own line was added). The tank and the
  output divider are shared with high gain.
- **Power-down.** The LNA has no g_m. The pad sees the unbiased gate node, the trigger at 0 V and the bank
  without its hold supply, and the output follows the gate through one fitted feedthrough term. The
  power-down current is a parameter from a transient of the macro at the same corner.

Every parameter comes from block simulations that the model bench runs at the same corner.

| Block simulation | Parameters |
|---|---|
| The lna, fed from its own bias DAC at each bias code in each gain mode, and once with en low, with the mixer load. One copy is driven at the pad, one at the gate and one at out, since XM2d's drain shares vdd_lna | Gate coil and the LNA's pad side (from the pad and gate drives together), C_gs, R_g, C_gate, R_s and L_s (gate fit with v_source/v_gate), g_m (operating point, summed over M1's cells), drain load, alpha and tau, output divider, all at each bias code. DAC steps and the mirror line from the same operating points |
| The trim bank (extracted), clamp and PA in receive, at match codes 0, 1, 2, 4 and 8 | Pad admittance at code 0, and each bit's step of conductance and capacitance |
| The trigger (extracted) off, its drain held at the LNA's gate bias, and at 0 V for power-down | G_trigger and C_trigger |
| The macro with en low, a transient with the bench's reference part | Power-down current |

At tt and bias code 8 the bench gives C_gs = 595 fF and g_m = 32.7 mS, and alpha is 1.01 in high gain
and 0.10 in low gain (run CI). Alpha lies
between 0.98 and 1.04 in high gain at the corners. It is not the cascode's loss alone, since it also
takes up M1's gate-drain and body currents, which the input equations leave out.

### Model bench

Bench model runs the block simulations, writes the parameter file, runs the model in Icarus at every code
and mode, and applies the trim's bias pick and match pick to the model in high gain at the corner's own
supply and temperature (the match pick takes the fixture readings from the model's plain-port gain and
reflection). The transistors of the whole macro then run .ac at the same codes in each gain mode: all 16
bias codes at the kept match code, and all 16 match codes at the kept bias code. The bench prints
gain_error_db, the largest difference at 2.44 GHz over those 64 settings of the pad gain and of the gain
from the tester's EMF, and the same for each mode. It also compares the power-down current and match.
Any failed simulation or unread figure stops it with a non-zero exit. The table is run CI, the model
against the mixed netlist.

| Corner | Kept codes on the model (bias, match) | Gain error, both modes | High gain | Low gain | Current error | Model gain step |
|---|---|---|---|---|---|---|
| tt | 8, 7 | 0.035 dB | 0.035 dB | 0.019 dB | 0.005 mA | 16.87 dB |
| ss_cold | 8, 9 | 0.038 dB | 0.038 dB | 0.021 dB | 0.009 mA | 16.85 dB |
| ss_hot | 8, 0 | 0.031 dB | 0.031 dB | 0.019 dB | 0.006 mA | 17.03 dB |
| ff_cold | 8, 11 | 0.042 dB | 0.042 dB | 0.021 dB | 0.004 mA | 16.61 dB |
| ff_hot | 7, 3 | 0.058 dB | 0.049 dB | 0.058 dB | 0.033 mA | 17.15 dB |

The codes differ from those of the trimmed bench, because the model bench trims at the corner's own
supply and temperature and the tester at 1.20 V and 27 C. In power-down the model's current agrees with
the transistors within 0.004 uA and its S11 within 0.05 dB at every corner (run CI), while its
feedthrough gain is a one-term fit 2.1 to 2.8 dB off (-55.7 against -53.3 dB at tt).

The figure below was drawn before the modes and the recentred bank and was not redrawn.

![Model against transistors at tt](model_vs_transistors.png)

The planted circuit fault dac_mirror_half (tests/faults/dac_mirror_half.patch) draws the DAC's PMOS mirror
with five output units instead of ten. In a patched copy at tt the model follows it, with g_m of 23.3 mS
and a pad gain of 17.9 dB at bias code 15, and the model row still holds (0.009 dB). No bias code then
reaches 2.375 mA, so the trim refuses the die at every corner and the current row fails, which is how
CI catches it.

### Trim yield on the model

`make yield` runs the Python trim on the model over many seeded dies. The model bench first gives
parameter sets at the tester's 1.20 V and 27 C for tt, for the four other corners' process and passives,
and for the 16 fixed-seed mismatch samples at tt. Each die is then the tt set, plus a uniform share of
the step from tt to one corner drawn at random, plus a mismatch part drawn with the covariance of the 16
samples. The trim of `trim/procedure.py` runs on each die's model with the trimmed bench's gain drop of
1.5 dB. One run (seed 1, 500 dies, parameter sets from commit 7544582, trim at commit 0afdcf7, on
2026-12-23) gave the following.

| Result | Value |
|---|---|
| Dies refused | 0 of 500 |
| Bias codes kept | 3 to 14, and 7 to 9 for 66 % of the dies |
| Match codes kept | 2 to 12, and 6 to 8 for 68 % of the dies |
| Kept code at 0 or 15 | none |
| LNA current after trim | 2.460 to 2.539 mA, mean 2.500 mA |
| Pad gain at 2.44 GHz after trim, 1.20 V and 27 C | 19.72 to 20.84 dB, mean 20.30 dB |

Note that the mismatch sets are an estimate of the spread, not of particular dies. In a mismatch sample
every block copy of the model bench has draws of its own, which differ from those of the macro's
transistors, so the model is not held to the transistors over mismatch. Over the 16 samples its gain
error reached 0.91 dB and its current error 0.47 mA (the runs above). The model row is judged at the
five corners, where the model and the transistors are the same circuit. The process part is a straight
line between tt and a corner, and the study holds the tester's conditions only.

## Layout

Every leaf is drawn from the kit's device generators by the Magic scripts in `layout/`, on the procedures
of `layout/draw.tcl`: the trigger, the trim bank, the LNA core, the bias DAC and the control leaf. Each
passes the kit's DRC and matches its schematic in run all-drawn (`signoff run` on signoff/trigger.toml,
signoff/trimbank.toml, signoff/lna.toml, signoff/biasdac.toml and signoff/control.toml), and the macro's
benches simulate all five extracted with capacitance only. The three coils stay models. The pictures are
drawn by `make pictures` from the GDS that `make layout` builds.

- The trigger's four fingers surround the empty 6 um clamp site with their sources inward.
- The bank places its 16 units in one array inside a ring of dummies.
- The LNA core leaves its three coils to the receive arm, with g and source on its south edge and drain,
  out and vdd_lna on its east edge. M1's 15 cells stand in one row with the replica in the middle and a
  dummy at each end, fed by an H-tree from g. The cascode fingers stand over M1 on a shared strap, with
  XM2d at both ends, and the MIMs form one row above. The gain switch is a small group between Clow and
  Chigh, and mid reaches its off-gate holds on a Metal3 riser from the replica.
- The bias DAC's 55 NMOS cells (16 reference, 24 fixed, 1, 2, 4 and 8 code cells) stand in one
  common-centroid array of 11 by 5 inside a ring of dummies. Each group is dealt out in pairs about the
  centre cell, which takes bit 0, so every group shares the array's centroid, and the reference cells are
  spread over every row so that a linear gradient cancels in the ratio of output to reference. Thirteen
  Metal3 tracks cross each row, and every cell reaches them through Metal2 stubs of one length, so the
  cells differ only in their Via2 cuts. The 12 PMOS self-cascode units stand in two mirrored columns of
  eight, the two diodes at the centre and a dummy at each end; the logic and the reference switch stand
  west of the array.
- The control leaf's four code-line capacitors stand in one row at their full 36.51 um, each with its
  rhigh and ports in a strip along its south edge, and the 0.5 pF hold capacitor sits over the NOR, the
  hold switch and the tx_en filter.

| Block | Area | Run |
|---|---|---|
| trigger | 295 um2 | CI |
| trimbank | 10,116 um2 | CI |
| lna core | 14,875 um2 (217.3 by 68.4 um) | CI |
| biasdac | 31,680 um2 (161.8 by 195.8 um) | all-drawn |
| control | 7,239 um2 (171.5 by 42.2 um) | all-drawn |
| All five, without the coils | 64,205 um2 | |

Each area is the bounding box of the drawn leaf (signoff's CELL.area_um2). The leaves are not yet placed
in one macro layout, so the sum leaves out the space between them and the three coils. The review that
sized the two last leaves from their devices estimated the DAC at about 18,000 um2. In the drawn DAC
the PMOS columns take 75 by 191 um (16 unit sites, each with its 80/4 um and 240/1 um devices, for 12
units), the NMOS array with its ring 51 by 183 um, and the Metal2 spines, the logic and the reference
switch a strip about 29 um wide along the west side (the instances' bounding boxes in the GDS of run
all-drawn).

### Bias DAC, drawn against its schematic

![Bias DAC current against code](dac_current_vs_code.png)

`make dac` on commit 93b7e9e runs the bench of signoff/biasdac.toml at tt on Magic's netlist of the drawn
DAC and on its schematic, each with the 16 mismatch samples, and `doc/plots.py` draws the result. The
bench sweeps the code in tenths, with 10 uA into iref and the DAC feeding the LNA core in high gain, so
that ibias sits at the replica's gate voltage (about 0.82 V at tt) as in the macro. The mismatch
samples' curves lie under the markers at this scale: their spread is about 0.2 uA a code.

| Figure | Schematic | Drawn, Magic's netlist | Drawn, merged netlist |
|---|---|---|---|
| Output current at code 0, tt | 75.13 uA | 75.13 uA | 75.13 uA |
| Output current at code 8, tt | 100.10 uA | 100.10 uA | 100.10 uA |
| Output current at code 15, tt | 121.90 uA | 121.90 uA | 121.90 uA |
| Mean step, tt | 3.118 uA | 3.118 uA | 3.118 uA |
| Largest step error, tt | 0.0027 step | 0.0026 step | 0.0027 step |
| Largest step error over the 16 samples at tt | 0.064 step (sample 12) | 0.072 step (sample 9) | 0.060 step (sample 8) |

The drawn DAC's wiring adds 2.71 pF in all: 1.37 pF on sum, the PMOS gate line, and 0.47 pF on gate,
the NMOS units' gate line (each coupling counted on both nets, from the merged netlist of commit
cc1fcd0). It moves no current by more than 0.01 uA. The mismatch samples differ between the columns
because each netlist lists its devices in its own order, and each device takes its draws in that order;
Magic's netlist also draws each finger apart. The merged column was run outside CI on commit 93b7e9e,
with a copy of signoff/biasdac.toml whose cell names `extracted = "build/extracted/biasdac_merged.spice"`;
the macro simulates that netlist. At the five corners without mismatch the largest step error is 0.021
step, at ss_cold, where the supply leaves the PMOS mirror least headroom over the replica's voltage
(`signoff run signoff/biasdac.toml` on commit 93b7e9e).

The LNA core's extraction holds 857 fF of wiring capacitance: 88 fF on g (45 fF to vss, 33 fF to
source), 359 fF on the cascode node, 138 fF on drain, 128 fF on source and 12 fF on out (`signoff
extract signoff/lna.toml lna` on commit 40d96e7, each coupling counted on both nets). With wire
resistance, g reaches each M1 cell's gates through 4.80 Ohm and a cell's sources reach the source port
through 2.17 to 2.30 Ohm (`make review-lna-rc` on commit 0c059ec).

| Trigger | Trim bank | LNA core |
|---|---|---|
| ![trigger](trigger_layout.png) | ![trim bank](trimbank_layout.png) | ![LNA core](lna_layout.png) |

| Bias DAC | Control leaf |
|---|---|
| ![bias DAC](biasdac_layout.png) | ![control leaf](control_layout.png) |

## Protection

The macro follows the semi-self-protection scheme of "Semiself-Protection Scheme for Gigahertz
High-Frequency Output ESD Protection" (Sections II.A and II.B). There the output transistor itself
triggers an SCR, and because its source lies closer to the SCR's cathode than its drain, the ESD current
passes through the SCR once it has turned on and not through the transistor (Section II.B). The paper's
failure analysis found no damage in the trigger (Section III.A). The scheme needs no ballast or series
resistor and no separate trigger device (Sections I and IV), which keeps the pad's capacitance low
(Section III.C). "Self-Triggered SCR in Output Driver for Enhanced ESD Robustness"
(Sections II.B and III) describes a related arrangement, in which the driver's own parasitic device
triggers the SCR and the current is routed away from the driver.

In WHEAT the trigger is the LNA's transmit shunt, and the design does the following for the scheme.

- The trigger's four 10 um fingers surround an empty 6 um square site for the clamp, 40 um of width in
  all, as in the paper's device.
- Each finger's source faces the site, toward the clamp's cathode, and its drain faces outward. The
  drain contacts are staggered against the source contacts, no silicide block is drawn, and a ptap ring
  surrounds the trigger. The bodies are tied to the substrate.
- No resistor, ballast or extra trigger device stands between the pin and any transistor. The pin
  reaches M1 and the trigger drains through the gate coil, and the bank's switches through their
  cap_cmim units. The resistors on RF nodes (RB at g and the bank's midpoint holds) only feed bias.
- The trigger's gates are tied and fed from tx_en through about 33 kOhm of rhigh, far above the gate
  reactance at 2.44 GHz, so the off device loads g with little more than its drain capacitance
  (41.4 fF extracted at tt, run CI).

The clamp itself belongs to the chip, and the chip's SCR must be placed in the empty site with its
cathode next to the trigger's sources. The benches model it as 80 fF with 1 nA of leakage.

In transmit the pin rests at 0 V, so the PA's swing takes it below ground by its full amplitude
(-0.47 V at +4 dBm). The benches' clamp part is linear. With the kit's pair for a 2 kV pad beside it
(diodevdd_2kv from the pin to vdd and diodevss_2kv from vss to the pin), the vss diode's conduction
current reaches 1 % of the PA's peak current from +7.4 dBm at the hot corners and +8.5 dBm at tt, and at
the rated +4 dBm the pair adds 0.033 dB of transmit loss (0.68 dB worst, ss_hot). The pin therefore stays
above the diodes' turn-on for PA powers up to +7.4 dBm at every corner (`make review-esd` on the macro
before the LNA core was drawn, see `doc/review_runs.md`).

No ESD event was simulated, because the kit gives no snapback model for its devices or for an SCR.
Whether the trigger turns the clamp on, and turns off after it, is therefore not shown. Note also that
the trigger's drains sit on g, behind the 9.8 nH gate coil, while the paper's output transistor has its
drain on the pad. The effect of the coil on triggering was not analysed.

## Not run, and open rows

These were not run, or were run only in part.

- No ESD event was simulated, as above. The kit's ESD diode pair was run in transmit only.
- The model bench runs at the five corners only, and compares gain at 2.44 GHz. Its S11 and current are
  printed and not judged. Over mismatch the model's blocks do not carry the macro's draws (see the yield
  study).
- Mismatch was run at tt alone and in the default mode. Over the samples, only gain, S11 and current are
  judged. The modes, power-down and wake-up benches were not run over mismatch.
- The function, stability and IIP3 benches run at the nominal codes only, not at each die's trimmed
  codes. The crossings were not run again after the modes were added.
- IIP3 and the trigger capacitance were run at tt only.
- Noise is a small-signal estimate from .noise. No noise is simulated in transient.
- tx_en falling before the PA turns off was not simulated. Transmit from power-down runs at match code
  0 and bias code 8 only, and a burst before the PA's wait was not judged.
- The steady-tone run (`make review-steady`) did not finish, so the difference between a steady tone
  and the ramp is not stated. At ff_cold the tone at the ramp's low-gain P1dB (-2.66 dBm) was stopped
  after 2 h 12 min of simulation short of 1.5 us, and the run at tt was stopped to free its slot for
  run R. The -7 dBm tone at ff_cold had not finished when these notes were written.
- Run R covers the modes, power-down, transmit-from-power-down and function benches. The trimmed, model,
  wake-up, stability and other benches were not run again after the gain switch changed and the tester's
  port gained its tone gate. The modes bench trims through that port at every corner of run R.
- The core's own wire loads are not in run R, and the low-gain limit and the -10 dBm row must be read
  again on the drawn core.
- The three coils are not drawn and stay models. The five leaves are drawn and extracted one by one, with
  capacitance only, but not yet placed in one macro layout, so the wiring between them and the coil
  leads stays estimated (20 fF at the pad, 15 fF to the mixer gate).
- The bank's plate-to-drain resistance (1.90 Ohm) was extracted before the bank was recentred. The
  switched units' drawing did not change, and the extraction was not run again.
- The model figure was drawn before the modes and the recentred bank. The other curves are from run
  curves and run CI.
- The bias DAC's output falls 0.42 to 0.60 % short of its ideal steps at codes 12 to 15 at ss_cold. That
  figure comes from the review of the first cut and was not run again. The dies of run CI kept bias
  codes from 5 to 11.

Two design aims that are not rows of the specification are missed. The trigger's on-resistance is
20.4 Ohm at ss_hot against an aim of 16 Ohm (14.9 Ohm at tt, run sim, bench trigger_ron), and the gate
coil was raised instead. The least mu from 1 to 5 GHz is 1.056 against an aim of 1.2 (run sim).

The open rows of signoff/pending, with their best figures:

| Row | State | Best figure |
|---|---|---|
| model_over_mismatch | The model is not held to the transistors over mismatch (not a row of the specification) | Gain error up to 0.91 dB and current error up to 0.47 mA over the 16 samples at tt (run yield), 0.058 dB at worst over the corners and both gain modes (run CI) |
| bank_hold_rf_loss | The bank's hold resistors lose power at RF as a distributed line, and no better hold was found (not a row of the specification) | With wire resistance and lumped holds, the recentred bank's Q is 17.6 at tt and 16.7 at ss_cold at code 0, and 27.0 at code 15 at ss_cold (`make review-rc` on commit 55883ef). With the holds split, the code-0 Q fell from 36.4 to 23.2 at tt and NF at match code 8 moved by 0.004 dB (`make review-holds`, before the bank was recentred) |
