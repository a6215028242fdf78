# WHEAT

WHEAT is the 2.4 GHz receive front end of a Bluetooth Low Energy radio on IHP SG13G2. A single RF pin
carries both the antenna and the power amplifier. In receive, an inductively degenerated cascode LNA
amplifies the pin voltage onto the gate of the mixer that follows. In transmit, a shunt NMOS at the LNA
gate grounds the receive arm. The same NMOS triggers the pad ring's SCR clamp (semi-self-protection), so
the pin carries no separate trigger, ballast or series resistor. A 4-bit capacitor bank at the pin
recentres the match, and a 4-bit bias DAC sets the LNA current. Both codes are pins, set once in
production.

```
        rf (pin: antenna, PA, clamp site)
         |
   +-----+-------------------+----------------------------+
   |                         |                            |
 trimbank                 Lg 9.8 nH                    clamp (the chip's SCR)
 15 x 30 fF switched         |
 + 1 x 30 fF fixed           g ---- trigger: 4 x NMOS 10u/0.13u to vss,
   ^                         |      gates through rhigh from tx_en
   | bank_m0..3, hold       M1 (Ls to vss)
   |                         |
 control: m0..m3 filtered, cascode split for lg: XM2 to the tank always,
 hold on while en or         XM2h to the tank in high gain, XM2d to vdd_lna in low gain
 tx_en is high               |
                           Ld tank -> Cc -> out -> mixer gate

 iref (10 uA) -> biasdac (b0..b3, en) -> ibias 100 uA at code 8 -> cascode gates and the replica in lna
                                         replica's vb -> RB 10 kOhm -> g
```

The datasheet, `doc/datasheet.md`, holds the notes for placing the macro: operating conditions, the
trim, every result with its run, the curves, the real-number model and the protection scheme.

## Results after trim

Every die is trimmed once at the tester's 1.20 V and 27 C, and the codes are then kept over the whole
supply and temperature range. The figures below come from the last CI run, `.ci/run` in a clean clone
of commit fd4860b on 2026-12-23 with an empty HOME: SIGNOFF PASS on biasdac, control, lna, trigger,
trimbank and wheat, the planted faults caught and 247 unit tests passed, in 1673 s (27.9 minutes) on 8
cores of an otherwise idle machine. All five leaves are extracted layouts with capacitance only (the LNA
core and the bias DAC as their merged netlists); only the three coils are models. Each of the 16
mismatch samples at tt is also measured at 1.08 and 1.32 V and at -20 and 85 C with its codes kept, and
the worst of those is its figure. Every figure is in the default mode (en high, lg low) unless its row
says otherwise.

| Figure | Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst sample | Limit |
|---|---|---|---|---|---|---|---|---|
| Codes kept (bias, match) | trimmed | 8, 6 | 8, 3 | 8, 6 | 8, 6 | 8, 10 | 5 to 10, 6 |  |
| Gain at 2.44 GHz, pad to mixer gate | trimmed | 20.7 dB | 22.1 dB | 18.5 dB | 22.5 dB | 19.1 dB | 19.0 dB | 15 dB or more |
| Noise figure at 2.44 GHz, estimated from .noise | trimmed | 2.95 dB | 2.27 dB | 3.89 dB | 2.27 dB | 3.83 dB |  | 5.5 dB or less |
| S11, worst from 2.40 to 2.48 GHz | trimmed | -18.4 dB | -17.7 dB | -20.5 dB | -14.9 dB | -18.3 dB | -16.0 dB | -10 dB or less |
| S11 untrimmed, nominal codes | s11 | -18.4 dB | -18.7 dB | -20.0 dB | -15.2 dB | -18.5 dB |  |  |
| LNA supply current | trimmed | 2.508 mA | 2.465 mA | 2.485 mA | 2.538 mA | 2.539 mA | 2.431, 2.567 mA | 2.375 to 2.625 mA |
| LNA current untrimmed, nominal codes | current | 2.508 mA | 2.465 mA | 2.485 mA | 2.538 mA | 2.539 mA |  |  |
| Transmit isolation, pad to LNA gate, en high or low | trimmed | 20.1 dB | 18.9 dB | 17.5 dB | 21.6 dB | 19.8 dB |  | 10 dB or more |
| Transmit loss, PA port to pin, en high or low | trimmed | 0.49 dB | 0.46 dB | 0.57 dB | 0.45 dB | 0.56 dB |  | 1.5 dB or less |
| Off trigger capacitance at its drain, extracted | trigger_cap | 41.4 fF |  |  |  |  |  | 60 fF or less |
| Power in receive | trimmed | 3.18 mW |  |  |  |  |  | 6.5 mW or less at tt |
| Whole macro, receive gain after a +4 dBm burst | function | 20.7 dB | 22.1 dB | 18.4 dB | 22.5 dB | 19.1 dB |  | 15 dB or more |
| Receive settling, 20 pF on rf | function | 1.31 us | 1.17 us | 0.96 us | 1.71 us | 1.36 us |  | 10 us or less |
| Largest transistor terminal voltage, +4 dBm burst | function | 1.22 V | 1.11 V | 1.11 V | 1.34 V | 1.34 V |  | 1.6 V or less |
| Least stability factor mu, 0.1 to 20 GHz | stability | 1.002 | 1.003 | 1.003 | 1.002 | 1.002 |  | 1 or more |
| IIP3, two tones at 2.42 and 2.46 GHz | iip3 | -4.5 dBm |  |  |  |  |  | -10 dBm or more (stretch) |
| Real-number model against the transistors, largest gain error over both gain modes | model | 0.039 dB | 0.042 dB | 0.033 dB | 0.049 dB | 0.051 dB |  | 0.5 dB or less |
| Input capacitance of the LNA core at g, Magic's netlist | lna_core | 497 fF | 504 fF | 479 fF | 521 fF | 491 fF | | 437 to 557 fF (project row) |
| Largest error of one code step of the bias DAC, Magic's netlist | biasdac_dac | 0.0026 step | 0.0208 step | 0.0048 step | 0.0031 step | 0.0011 step | 0.072 step | 0.5 step or less (project rows) |
| Drop of the bank's hold at its load | control_hold | 3.00 mV | 3.64 mV | 5.59 mV | 1.79 mV | 2.84 mV | | 20 mV or less (project row) |

The worst sample is the worst of the 16 mismatch samples at tt, each at its own worst supply and
temperature. Over the samples only gain, S11 and current are judged. The least mu lies at 0.1 GHz, where
the LNA has no gain and mu tends to 1/abs(S22). The last three rows come from the leaves' own configurations, each
on Magic's netlist of its leaf alone: signoff/lna.toml in the same CI run, and signoff/biasdac.toml and
signoff/control.toml from `signoff run` on commit 93b7e9e, whose benches load the DAC with the LNA core
and the hold with the trim bank (the wheat benches are those of the CI run). The bias DAC's worst sample is over its 16 samples at tt, and its corner figures are
without mismatch.

### From schematic leaves to all five drawn

The schematic column is the CI run on commit f9d2f88, whose bias DAC and control leaf were schematics
with estimated wire loads and whose other three leaves were drawn, as in the section below. The drawn
column is the CI run above. The f9d2f88 figures are known to the digits printed here, so a shift under
the last digit reads 0. The worst corner is the one that is worst in either run.

| Figure | tt, schematic leaves | tt, all drawn | Shift | Worst, schematic leaves | Worst, all drawn | Shift |
|---|---|---|---|---|---|---|
| Gain at 2.44 GHz | 20.7 dB | 20.7 dB | 0 | 18.4 dB (ss_hot) | 18.45 dB (ss_hot) | 0 to +0.1 dB |
| Noise figure | 2.95 dB | 2.95 dB | 0 | 3.89 dB (ss_hot) | 3.89 dB (ss_hot) | 0 |
| S11 over the band | -18.4 dB | -18.4 dB | 0 | -14.9 dB (ff_cold) | -14.9 dB (ff_cold) | 0 |
| LNA current | 2.508 mA | 2.508 mA | 0 | 2.426 mA (a sample) | 2.431 mA (a sample) | +0.005 mA |
| Input P1dB in low gain | -4.4 dBm | -4.4 dBm | 0 | -9.0 dBm (ss_hot) | -9.0 dBm (ss_hot) | 0 |
| Largest device voltage in receive | 1.37 V | 1.37 V | 0 | 1.56 V (ff_cold) | 1.56 V (ff_cold) | 0 |
| Least mu | 1.002 | 1.002 | 0 | 1.002 | 1.002 | 0 |
| Power-down current | 0.016 uA | 0.015 uA | -0.001 uA | 0.48 uA (ff_hot) | 0.472 uA (ff_hot) | -0.01 uA |
| Wake-up | 2.37 us | 2.39 us | +0.02 us | 2.82 us (ff_cold) | 2.84 us (ff_cold) | +0.02 us |

The drawn DAC's wiring adds 2.71 pF, 1.37 pF of it on sum, the PMOS mirror's gate line (its merged netlist on
commit cc1fcd0), and the control
leaf's 61.8 fF (control.wiring_fF, `signoff run signoff/control.toml` on commit 93b7e9e). The largest
shifts over the five corners are 0.03 us of wake-up (ss_cold, ss_hot and ff_hot) and 0.01 uA of
power-down current (ff_hot). The bias DAC drawn against
its schematic is in the datasheet (Bias DAC, drawn against its schematic).

### From the schematic to the drawn core

The schematic column is the CI run on commit 00855d7, whose LNA carried estimated wire loads and an
8.3 nH gate coil. The drawn column is the CI run on commit f9d2f88, with the core extracted and the
gate coil recentred to 9.8 nH. The worst corner is the one that is worst in either run.

| Figure | tt, schematic | tt, drawn | Shift | Worst, schematic | Worst, drawn | Shift |
|---|---|---|---|---|---|---|
| Gain at 2.44 GHz | 19.4 dB | 20.7 dB | +1.3 dB | 17.4 dB (ss_hot) | 18.4 dB (ss_hot) | +1.0 dB |
| Noise figure | 2.97 dB | 2.95 dB | -0.02 dB | 3.85 dB (ss_hot) | 3.89 dB (ss_hot) | +0.04 dB |
| S11 over the band | -23.4 dB | -18.4 dB | +5.0 dB | -17.7 dB (ff_cold) | -14.9 dB (ff_cold) | +2.8 dB |
| LNA current | 2.508 mA | 2.508 mA | 0 | 2.538 mA (ff) | 2.538 mA (ff) | 0 |
| Input P1dB in low gain | -3.1 dBm | -4.4 dBm | -1.3 dB | -8.7 dBm (ss_hot) | -9.0 dBm (ss_hot) | -0.3 dB |
| Largest device voltage in receive | 1.34 V | 1.37 V | +0.03 V | 1.51 V (ff_cold) | 1.56 V (ff_cold) | +0.05 V |
| Least mu | 1.0023 | 1.002 | 0 | 1.0017 (ff_cold) | 1.002 | 0 |

The merged netlist and Magic's own netlist with one transistor a finger disagree on the input. At tt
the merged one keeps match code 6 with 20.71 dB, NF 2.95 dB and S11 -18.4 dB, and Magic's keeps code 10
with 18.00 dB, NF 3.12 dB and S11 -10.17 dB, at the same 2.508 mA (`make review-fingers` on commit
f9d2f88, 2 and 14.5 minutes at tt). Each finger simulated as a device of its own carries the model's
per-device terms, which add gate capacitance. CI simulates the merged netlist, which keeps the kit's
multi-finger model as the schematic uses it. See the design review.

### Modes

Project rows beyond the specification, from the same CI run. The receive figures are at the codes that
the trim keeps (bench modes trims each corner's die first). Power-down and wake-up run at the nominal
codes 8 and 8. The transmit-from-power-down rows run at match code 0, where the bank's hold takes longest.

| Figure | Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|---|
| Power-down current, vdd_lna, vdd, iref and the logic pins together | powerdown | 0.015 uA | 0.001 uA | 0.032 uA | 0.039 uA | 0.472 uA | 1 uA at tt, 10 uA |
| Wake-up from en rising, 20 pF on rf | wakeup | 2.39 us | 2.28 us | 2.03 us | 2.84 us | 2.38 us | 5 us or less |
| Gain step, high less low gain at 2.44 GHz | modes | 16.7 dB | 16.8 dB | 16.8 dB | 16.4 dB | 16.9 dB | 10 to 20 dB |
| S11 in low gain, worst from 2.40 to 2.48 GHz | modes | -16.3 dB | -16.9 dB | -14.8 dB | -18.2 dB | -15.4 dB | -10 dB or less |
| Input 1 dB compression in low gain | modes | -4.4 dBm | -6.7 dBm | -9.0 dBm | -2.8 dBm | -3.4 dBm | -10 dBm or more |
| Largest transistor voltage in receive, -10 dBm low gain, -30 dBm high gain | modes | 1.37 V | 1.26 V | 1.20 V | 1.56 V | 1.47 V | 1.6 V or less |
| Gain switch, to within 0.5 dB of the amplitude 2 us after the edge, worse direction | modes | 0.048 us | 0.064 us | 0.057 us | 0.034 us | 0.021 us | 2 us or less |
| Bank's bias lines within 10 mV after tx_en rises from power-down | tx_wake | 1.13 us | 3.31 us | 1.11 us | 1.39 us | 0.88 us | 5 us or less |
| Largest transistor voltage, +4 dBm burst after tx_en rises from power-down | tx_wake | 1.22 V | 1.11 V | 1.11 V | 1.34 V | 1.34 V | 1.6 V or less |
| Transmit loss in that burst | tx_wake | 0.41 dB | 0.41 dB | 0.50 dB | 0.36 dB | 0.45 dB | 1.5 dB or less |
| Noise figure in low gain | modes | 9.9 dB | 8.7 dB | 11.6 dB | 8.5 dB | 11.3 dB | printed |
| Input 1 dB compression in high gain | modes | -12.2 dBm | -15.1 dBm | -16.2 dBm | -11.1 dBm | -10.7 dBm | printed |
| Lowest input at which a transistor reaches 1.6 V in high gain | modes | -19.4 dBm | -18.2 dBm | -12.7 dBm | -24.5 dBm | -20.9 dBm | printed |
| Lowest input at which a transistor reaches 1.6 V in low gain | modes | -2.0 dBm or more | -2.0 dBm or more | -2.0 dBm or more | -8.5 dBm | -2.7 dBm | printed |
| Lowest input at which g swings below -0.3 V, high gain | modes | -8.0 dBm or more | -8.0 dBm or more | -8.0 dBm or more | -8.0 dBm or more | -8.0 dBm or more | printed |
| Lowest input at which g swings below -0.3 V, low gain | modes | -2.7 dBm | -2.7 dBm | -2.0 dBm or more | -3.5 dBm | -2.9 dBm | printed |

The radio must switch to low gain above -24.5 dBm at the antenna port, where a transistor of the macro
first reaches the kit's 1.6 V in high gain (ff_cold). In low gain the input must stay at or below
-9 dBm, under the lowest level at which a transistor reaches 1.6 V (-8.5 dBm at ff_cold, XM2 and XM2h
drain to body as the tank swings above the supply). A figure with "or more" is the ramp's last level,
reached without the event. Beyond the level at which g swings below -0.3 V, the trigger's drain junction
on g conducts and pumps g down over microseconds, which the ramp does not show (see the steady-tone run
in the Review runs notes). All powers are available power at the antenna port (50 Ohm through 10 pF).

![Gain against input power](doc/gain_vs_input_power.png)

The gain-against-power picture is from an earlier macro with the schematic LNA and was not drawn again.

The trimmed bench at the four crossings of the ranges is recorded in `doc/crossings.md`, for an earlier
macro without the modes.

## Layout

Every leaf of the macro is drawn: the trigger, the trim bank, the LNA core, the bias DAC and the control
leaf, each by a Magic script in `layout/` from the kit's device generators, with the procedures that they
share in `layout/draw.tcl`. Each passes the kit's DRC and matches its schematic in a configuration of
its own (`signoff run signoff/NAME.toml`), and the macro's benches simulate all five extracted with
capacitance only. Only the three coils stay models, since the kit has no inductor model and Magic
extracts no inductance.

The trigger's four fingers surround the empty 6 um clamp site with their sources inward. The bank places
its 16 units in one array inside a ring of dummies.

The LNA core leaves its three coils to the receive arm, and its g, source and drain ports sit on the edges
where the coils join. M1's 15 cells stand in one row with the replica in the middle and a dummy at each
end, fed by an H-tree from g, and the cascode fingers stand over them on a shared strap with XM2d at both
ends. The MIMs form one row above, and the gain switch is a small group of its own between Clow and Chigh.
`signoff/lna.toml` checks the core alone with the bench `benches/lna_core.sp`, whose row keeps the
input capacitance at g within the range that the bank recentres.

The bias DAC's 16 reference, 24 fixed and 15 code cells stand in one common-centroid array of 11 by 5
inside a ring of dummies, each group paired about the centre cell (bit 0), with the reference cells
spread over every row so that a linear gradient cancels in the ratio of output to reference. The 12
PMOS self-cascode units stand in two mirrored columns east of the array, the two diode units at the
centre and a dummy at each column's ends. `signoff/biasdac.toml` sweeps the codes with
`benches/biasdac_dac.sp`, and its rows keep the largest error of one code step under half a step over
the 16 samples at tt and at every corner.

The control leaf's four code-line filter capacitors stand in one row at their full 36.51 um, each with
its rhigh and ports in a strip along its south edge, and the 0.5 pF hold capacitor sits over the NOR and
the hold switch. `signoff/control.toml` keeps the hold's drop at its load with `benches/control_hold.sp`.

Magic extracts one transistor a finger, 743 in the LNA core and 621 in the bias DAC (layout/merge_fingers.py's
counts on commit cc1fcd0), and the macro's
benches ran about fifteen times longer on the LNA's netlist. The macro therefore simulates
`build/extracted/lna_merged.spice` and `build/extracted/biasdac_merged.spice`, which
`layout/merge_fingers.py` makes from Magic's extraction: every transistor of the schematic once, with its
drawn width, finger count and junctions, and every wiring capacitor that Magic finds. Nets that the
extraction leaves under Magic's place names, as inside the DAC's equal unit cells, are named from their
devices. signoff checks that each matches its schematic and holds Magic's capacitance. The leaves' own
configurations simulate Magic's netlist.

| Leaf | Area | Size |
|---|---|---|
| trigger | 295 um2 | |
| trimbank | 10,116 um2 | |
| lna core | 14,875 um2 | 217.3 by 68.4 um |
| biasdac | 31,680 um2 | 161.8 by 195.8 um |
| control | 7,239 um2 | 171.5 by 42.2 um |
| All five, without the coils | 64,205 um2 | |

The areas are signoff's CELL.area_um2 figures, the bounding box of each drawn leaf, from the CI run
of the results above. The leaves are not yet placed in one macro layout, so the sum leaves out the space between them
and the three coils.

| Trigger | Trim bank | LNA core |
|---|---|---|
| ![trigger](doc/trigger_layout.png) | ![trim bank](doc/trimbank_layout.png) | ![LNA core](doc/lna_layout.png) |

| Bias DAC | Control leaf |
|---|---|
| ![bias DAC](doc/biasdac_layout.png) | ![control leaf](doc/control_layout.png) |

## Running it

The project needs ngspice 45 (with its shared library), the IHP SG13G2 PDK under `$PDK_ROOT`, Magic,
KLayout's Python module, Python 3.11 with NumPy, Icarus Verilog and Verilator, and `signoff`, the
project's sign-off tool. Only a run
whose last line reads SIGNOFF PASS is signed off. `signoff/pending` lists what is still open, and CI
prints it.

```
make          # main job: the whole macro in transient at tt (bench function)
make check    # the tests: unit tests, the model's lint, the layouts, signoff run on every configuration, the pending list
```

`make bench BENCH=s11 CORNER=ss_hot` runs one bench at one corner. `make ron` gives the trigger's
on-resistance at tt and ss_hot, `make crossings` runs the trimmed bench at the crossings, and `make
sweeps` writes the match sweeps in `tests/cases/` that the match pick's noise test reads. `make model`
runs the model bench at every corner, `make plots` draws the datasheet's curves and `make compression`
the gain against input power, `make dac` the bias DAC's current at each code against its schematic
(all three install matplotlib in `build/venv` if it is missing), and `make yield`
trims many seeded dies on the model. `make review-rc`, `review-holds`, `review-lna-rc`, `review-fingers`,
`review-esd`, `review-iref`, `review-package` and `review-steady` are the review runs of the design review.
None of these is part of
CI.

## Trim

`trim/` is the production procedure. The bias code is the one whose I(vdd_lna) is nearest 2.5 mA over
all 16 codes at the nominal match code. For the match code the tester reads the gains at 2.40 and 2.48
GHz through its plain port and through a 6.52 nH and a 0.652 pF series fixture, recovers from them the
impedance past the port at every code, and keeps the code with the least fitted reflection, so a tester's
0.05 dB repeatability does not decide it. A die is refused, with a non-zero exit, when the kept current
is outside 2.375 to 2.625 mA, a reading failed, or the pad gain at 2.44 GHz is under 15 dB plus the drop
to the worst supply and temperature. The pad gain is the gain from the source's EMF less
20 log10(abs(1 + S11)/2). A kept code of 0 or 15 is flagged.

```
python3 -m trim RECORD.json --gain-drop-db 2.0
```

The record holds the 16 currents and the match readings (`tests/cases/record_typical.json` is an
example). The trimmed bench uses the same functions on a simulated die, with a drop of 2.0 dB. The
largest drop in the last CI run was 1.80 dB, at ss_hot.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf | inout | RF pin. Rests at the LNA gate bias (about 0.56 V) in receive, and at 0 V in transmit and power-down |
| out | out | LNA output, AC coupled, to the mixer gate |
| tx_en | in | High in transmit, when the trigger grounds the LNA gate. Works whatever en is |
| en | in | High for on. Low is power-down, with the codes kept |
| lg | in | High for low gain, with the same match and codes |
| b0..b3 | in | Bias code, b0 the LSB, nominal 8 |
| m0..m3 | in | Match code, m0 the LSB, nominal 8 |
| iref | in | 10 uA reference current, flowing into the pin. Takes no current in power-down |
| vdd_lna | supply | LNA stack, 1.08 to 1.32 V |
| vdd | supply | Bias DAC, bank biasing and the mode logic, 1.08 to 1.32 V |
| vss | ground | Ground and p-substrate |

en, lg and tx_en are driven at vdd level, like the code pins.

## Modes

| Mode | en | lg | tx_en | What runs |
|---|---|---|---|---|
| Power-down | 0 | x | 0 | Nothing. The DAC cuts iref off and grounds the LNA's bias, and the bank's hold is off |
| Receive, high gain | 1 | 0 | 0 | The LNA as trimmed, for inputs up to -30 dBm at the antenna |
| Receive, low gain | 1 | 1 | 0 | Most of the signal current is steered into vdd_lna at the cascode, for inputs up to -10 dBm |
| Transmit | x | x | 1 | The trigger grounds g, and the bank's hold is on whatever en is |

## Requirements on the neighbours

- The board and the PA must couple to rf through capacitors, at most 20 pF in all. After a transmit
  burst the pin discharges to 0 V, and in receive RB recharges it with those capacitors. With 20 pF the
  LNA gate is back within 3 mV of its bias (3.9 % of the LNA current) within 10 us of tx_en falling.
- The pin is rated for +4 dBm available at the PA port (Bluetooth power class 2). At that power every
  transistor of the macro stays within the kit's 1.6 V limits.
- In receive the PA must present an off-state impedance of 5 kOhm in parallel with 100 fF at the pin.
  The bank's centre allows for that capacitance. A PA left at 50 Ohm in receive would halve the signal
  and take NF beyond the specification.
- tx_en must fall only after the PA has turned off.
- After trim the reference must stay within 9.62 to 10.35 uA over supply and temperature, since the LNA
  current follows it in proportion (`make review-iref`, see `doc/review_runs.md`).
- The reference's open-circuit voltage must not exceed vdd. In power-down XMiref cuts the pin off with
  its gate at vdd and its n-well on the pin, so a pin that floats higher turns it back on and lets the
  reference's current into the DAC.
- In low gain the input must stay at or below -9 dBm at the antenna port, and the radio must switch to
  low gain above -24.5 dBm (see Modes under the results).
- The trim keeps a code spare at every corner only for up to 0.125 nH of series inductance between the
  package pin and the pad (`make review-package`, run before the LNA core was drawn). A bond wire of
  0.5 nH is beyond that. On the drawn macro the ss_cold die keeps match code 0, the end of the bank, with
  50 fF and with 62.5 fF of added pin capacitance, so no code is spare there; S11 still meets its limit
  (bench package at ss_cold on commit bdb0a01, see `doc/review_runs.md`).
- From power-down, the PA must wait 5 us after tx_en rises before it starts a burst. The bank's bias
  lines start only once the hold's half supply passes the PMOS threshold of their inverters, and at match
  code 0 they are within 10 mV of their final value 3.31 us at most (ss_cold) after tx_en (bench
  tx_wake). The bench bursts at +4 dBm after the wait at every corner.

## Blocks

| Block | File | Content |
|---|---|---|
| lna | cells/lna.sp | The drawn core: M1 in 15 cells, cascode M2 split for the gain step, the gain switch, tank capacitor and an rppd for Q of about 3, 1 pF coupling capacitor, replica bias. The coils join at its g, source and drain ports |
| trigger | cells/trigger.sp | Four 10 um NMOS fingers around the clamp site, gates through rhigh from tx_en |
| trimbank | cells/trimbank.sp | 15 switched unit cap_cmim of 30 fF, each with its own NMOS switch, off midpoints held at half the supply, and 1 fixed unit |
| biasdac | cells/biasdac.sp | Cascoded NMOS unit cells, a fixed part of 24 units plus 1, 2, 4 and 8, into a PMOS self-cascode mirror of 5, with the power-down switches on en |
| control | cells/control.sp | The bank's hold supply, on while en or tx_en is high, and an RC filter on each match code line |
| wheat | cells/wheat.sp | The macro: the receive arm (the LNA core with its gate, source and load coils) and the other four blocks |
| coil | models/coil.sp | Coil model with Q of 8 at 2.44 GHz and 27 C, TopMetal2's resistance tempco and substrate capacitance |
| model | model/wheat.sv | Real-number model of gain, match and current for each code, with its parameters from the model bench |

The benches in `benches/` are plain ngspice decks, except the trimmed bench (`benches/tester/`), which
drives one ngspice library session per die so that a mismatch sample keeps its draws through the trim
and the measurements, and the model bench (`benches/model/`), which simulates the blocks for the model's
parameters and compares the model with the transistors. The clamp (80 fF and 1 nA at 1.32 V), the PA (a 50 Ohm source in transmit, its
off-state impedance in receive), the mixer's input transistor, the tx_en driver and the code pin drivers
are bench parts in `benches/parts/`. Antenna and PA ports couple through 10 pF.

The design review is in `doc/design_review.rst`, and the failures met while designing are in
`doc/failures.md`.
