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
   +-----+--------------+-------------------------+
   |                    |                         |
 trimbank            lna: Lg 8.3 nH            clamp (the chip's SCR)
 15 x 30 fF cap_cmim    |
 + NMOS switches        g ---- trigger: 4 x NMOS 10u/0.13u to vss,
 m0..m3                 |      gates through rhigh from tx_en
                       M1 (Ls to vss), M2 cascode, Ld tank -> Cc -> out -> mixer gate
                        |
                      RB 10 kOhm from the replica's vb
                        |
 iref (10 uA) -> biasdac (b0..b3) -> ibias 100 uA at code 8 -> replica in lna
```

## Results at the typical corner

All figures are from the schematic, at the nominal codes (bias 8, match 8), untrimmed. They come from
the last CI run, `make check` in a clean clone of commit bb3f217 on 2026-12-22 (signoff run
signoff/wheat.toml, SIGNOFF OPEN). The worst corner is over the five corners of the locked limits. The
binding rows are judged after trim, and the trimmed bench is not built yet, so none of the rows on
gain, NF, S11, current, transmit or power is signed off.

| Figure | Bench | tt | Worst corner | Limit |
|---|---|---|---|---|
| Gain at 2.44 GHz, pad to mixer gate | gain | 20.4 dB | 18.5 dB (ss_hot) | 15 dB or more |
| Noise figure at 2.44 GHz, estimated from .noise | noise | 2.69 dB | 3.53 dB (ss_hot) | 5.5 dB or less |
| S11, worst from 2.40 to 2.48 GHz | s11 | -16.4 dB | -13.0 dB (ff_cold) | -10 dB or less |
| LNA supply current | current | 2.508 mA | 2.465 mA (ss_cold), 2.541 mA (ff_hot) | 2.375 to 2.625 mA |
| Transmit isolation, pad to LNA gate | tx | 18.7 dB | 16.1 dB (ss_hot) | 10 dB or more |
| Transmit loss, PA port to pin | tx | 0.49 dB | 0.59 dB (ss_hot) | 1.5 dB or less |
| Off trigger capacitance at its drain | trigger_cap | 34.9 fF | | 60 fF or less (extracted) |
| Power in receive | power | 3.17 mW | | 6.5 mW or less |
| Whole macro, receive gain after a 0 dBm burst | function | 20.2 dB | 18.3 dB (ss_hot) | 15 dB or more |
| Receive settling, 20 pF on rf | function | 1.21 us | 1.61 us (ff_cold) | 10 us or less |
| Least stability factor mu, 0.1 to 20 GHz | stability | 1.0023 | 1.0017 (ff_cold) | 1 or more |
| IIP3, two tones at 2.42 and 2.46 GHz | iip3 | -2.1 dBm | | -10 dBm or more (stretch) |

Each figure is printed by its bench as `name = value`, and `signoff run` keeps the table of every run in
`build/signoff/wheat/spec/table.md`.

## Running it

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. Until every part of the
specification is built, `signoff run` ends SIGNOFF OPEN, and `signoff/pending` lists what is still open.

```
make          # main job: the whole macro in transient at tt (bench function)
make check    # the tests: signoff run on every configuration in signoff/, then the pending list
```

`make bench BENCH=s11 CORNER=ss_hot` runs one bench at one corner, and `make ron` gives the trigger's
on-resistance at tt and ss_hot. There is nothing to compile yet, since every block is SPICE.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf | inout | RF pin. Rests at the LNA gate bias (about 0.56 V) in receive |
| out | out | LNA output, AC coupled, to the mixer gate |
| tx_en | in | High in transmit, when the trigger grounds the LNA gate |
| b0..b3 | in | Bias code, b0 the LSB, nominal 8 |
| m0..m3 | in | Match code, m0 the LSB, nominal 8 |
| iref | in | 10 uA reference current, flowing into the pin |
| vdd_lna | supply | LNA stack, 1.08 to 1.32 V |
| vdd | supply | Bias DAC and bank biasing, 1.08 to 1.32 V |
| vss | ground | Ground and p-substrate |

The board and the PA must couple to rf through capacitors, at most 20 pF in all. After a transmit burst
the pin discharges to 0 V, and in receive RB recharges it with those capacitors. With 20 pF the LNA gate
is back within 3 mV of its bias (about 5 % of the LNA current) within 10 us of tx_en falling.

## Blocks

| Block | File | Content |
|---|---|---|
| lna | cells/lna.sp | Gate coil, M1 with source coil, cascode M2, tank with an rppd for Q of about 3, 1 pF coupling capacitor, replica bias |
| trigger | cells/trigger.sp | Four 10 um NMOS fingers around the clamp site, gates through rhigh from tx_en |
| trimbank | cells/trimbank.sp | 15 unit cap_cmim of 30 fF, each with its own NMOS switch, off midpoints held at vdd |
| biasdac | cells/biasdac.sp | Cascoded NMOS unit cells, a fixed part of 24 units plus 1, 2, 4 and 8, into a PMOS self-cascode mirror of 5 |
| wheat | cells/wheat.sp | The macro, instances of the four blocks |
| coil | models/coil.sp | Coil model with Q of 8 at 2.44 GHz and 27 C, TopMetal2's resistance tempco and substrate capacitance |

The benches in `benches/` are plain ngspice decks. The clamp (80 fF and 1 nA at 1.32 V), the mixer's
input transistor, the tx_en driver and the code pin drivers are bench parts in `benches/parts/`. Antenna
and PA ports are 50 Ohm with 10 pF DC blocks.

The design review is in `doc/design_review.rst`, and the failures met while designing are in
`doc/failures.md`.
